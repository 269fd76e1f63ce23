# ======================================================================
# cosim_closure.py  cocotb side of the closure test
# ======================================================================
import json
import os

import cocotb
from cocotb.triggers import Timer

from whirl.cosim import close_loop
from whirl.model import Params, Pll


@cocotb.test()
async def lock_around_fixed_controls(dut):
    dut.rst_n.value = 0
    for name in ("ref_clk", "clk_div", "wide", "vt_lo", "vt_hi", "vt_above"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 1

    pll = Pll(Params.nominal())
    pll.realign_residual_s = 200e-12
    await close_loop(dut, pll, 2e-6)
    first = {"time_s": pll.time, "div_count": int(dut.div_count.value)}
    await close_loop(dut, pll, 3e-6)

    result = {
        "first": first,
        "band": pll.band,
        "vt_code": pll.vt_code,
        "preset": pll.preset,
        "div_count": int(dut.div_count.value),
        "ref_count": int(dut.ref_count.value),
        "wide_count": int(dut.wide_count.value),
        "locked": bool(pll.locked_within(5)),
        "phase_error_ps": pll.phase_error_s * 1e12,
        "static_offset_ps": pll.static_offset_s() * 1e12,
        "time_s": pll.time,
    }
    with open(os.environ["CLOSURE_RESULT"], "w") as handle:
        json.dump(result, handle)
