# ======================================================================
# model_cases.py  Cold start and relock of whirl_ctrl around the model
# ======================================================================
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.cosim import close_loop      # noqa: E402
from whirl.model import Params, Pll     # noqa: E402

INPUTS = ("stby", "wide", "vt_lo", "vt_hi", "vt_above", "psel", "penable", "pwrite",
          "paddr", "pwdata", "clk_div", "ref")
STEP_S = 20e-9
COUNT = 3    # whirl_bandcal's state of a counting window


def model_time(pll):
    return get_sim_time("ps") * 1e-12 - pll.cosim_origin_ps * 1e-12


async def wait_s(seconds):
    await Timer(max(round(seconds * 1e12), 1), "ps")


async def wait_for(dut, name, value, timeout_s):
    waited = 0.0
    while int(getattr(dut, name).value) != value:
        if waited > timeout_s:
            return False
        await wait_s(STEP_S)
        waited += STEP_S
    return True


def errors_since(pll, start):
    return [(t, e) for t, e in pll.errors if t > start]


def hold_temperature(pll, tap_v, error_v):
    """Temperature that puts the lock point error_v below the held tap."""
    params = pll.params
    target = params.n * params.fref_hz
    table_hz = params.frequency(pll.band, tap_v - error_v)
    return params.table_temp_c + (target / table_hz - 1) / (params.drift_ppm_per_c * 1e-6)


async def first_count(dut, pll, result):
    """vtune against the held tap as the first band count begins."""
    state = dut.band_calibration.state
    while int(state.value) != COUNT:
        await state.value_change
    result["count_s"] = model_time(pll)
    result["count_vtune_error_v"] = pll.vtune - pll.params.tap_v(int(dut.vt_code.value))


@cocotb.test()
async def cold_start_and_relock(dut):
    setup = json.loads(Path(os.environ["MODEL_CASES_IN"]).read_text())
    params = Params(**{key: tuple(map(tuple, value)) if key == "band_hz" else
                       tuple(value) if isinstance(value, list) else value
                       for key, value in setup["params"].items()})
    pll = Pll(params, seed=1, start_v=setup["cold_start_v"])
    result = {"cases": []}

    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.en.value = 1
    dut.rst_n.value = 0
    dut.presetn.value = 0
    Clock(dut.pclk, 20, "ns").start()
    loop = cocotb.start_soon(close_loop(dut, pll, setup["run_s"]))

    # ---- Cold start ------------------------------------------------
    # vtune and C1 start discharged, with the preset closed through reset.
    # With a power-up run, model time starts at the supply ramp, the VCO
    # starts where that run's clk_div does, and reset is released there too.
    start = setup.get("powerup")
    if start:
        pll.vco_on_at = start["vco_on_s"]
        await wait_s(start["release_s"])
    else:
        await wait_s(100e-9)
    counting = cocotb.start_soon(first_count(dut, pll, result))
    dut.rst_n.value = 1
    dut.presetn.value = 1
    release = model_time(pll)
    locked = await wait_for(dut, "lock", 1, setup["cold_timeout_s"])
    await wait_s(setup["settle_s"])
    if not counting.done():
        counting.cancel()
    result["release_s"] = release
    result["cold_locked"] = locked
    result["cold_errors"] = errors_since(pll, release)
    result["band"] = pll.band

    # ---- Standby and exit ------------------------------------------
    home = pll.temperature_c
    for error_v, residual_s in setup["cases"]:
        dut.stby.value = 1
        entered = await wait_for(dut, "vco_en", 0, 5e-6)
        await wait_s(setup["standby_s"])
        held_v = params.tap_v(pll.vt_code)
        pll.temperature_c = hold_temperature(pll, held_v, error_v)
        pll.realign_residual_s = residual_s
        exit_at = model_time(pll)
        dut.stby.value = 0
        await wait_s(setup["relock_run_s"])
        result["cases"].append({
            "error_v": error_v, "residual_s": residual_s, "entered": entered,
            "held_v": held_v, "exit_s": exit_at, "lock": int(dut.lock.value),
            "errors": errors_since(pll, exit_at)})

        # back to the home temperature, and let the tracking follow
        pll.temperature_c = home
        pll.realign_residual_s = None
        await wait_s(setup["retrack_s"])

    loop.cancel()
    Path(os.environ["MODEL_CASES_OUT"]).write_text(json.dumps(result))
