# ======================================================================
# cosim.py  Loop model closed around the controller in cocotb
# ======================================================================
import heapq
import itertools

from cocotb.triggers import ReadOnly, ReadWrite, Timer
from cocotb.utils import get_sim_time

FLAGS = ("wide", "vt_lo", "vt_hi", "vt_above")
CONTROLS = ("band", "itail", "icp", "vt_code", "gear", "cp_en", "preset", "vco_en",
            "div_sync", "gate_en")

# "ref" is a keyword of SystemVerilog, so the reference port may carry another name
REFERENCE_PORTS = ("ref_clk", "refclk", "ref")
REF_HIGH_PS = 5000

# same-instant order
FALL, RISE = 0, 1


class CosimError(RuntimeError):
    pass


def reference_port(dut):
    for name in REFERENCE_PORTS:
        try:
            return getattr(dut, name)
        except AttributeError:
            continue
    raise CosimError(f"the DUT has no reference clock port ({', '.join(REFERENCE_PORTS)})")


def control_value(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise CosimError(f"controller output {name} is {value} at "
                         f"{get_sim_time('ns'):.3f} ns")
    return int(value)


def copy_controls(dut, pll):
    for name in CONTROLS:
        setattr(pll, name, control_value(dut, name))


async def close_loop(dut, pll, duration_s):
    """Run the model against the DUT's controls for duration_s of model time.

    The first call maps the model's time onto the simulator's, and later
    calls continue on the same time line, so the simulator must not run
    ahead of the model between them. Each edge is driven one delta after
    the flags that the model holds at it, so a register clocked by that
    edge samples the circuit's value."""
    if getattr(pll, "cosim_origin_ps", None) is None:
        pll.cosim_origin_ps = get_sim_time("ps") - round(pll.time * 1e12)
    stop_s = pll.time + duration_s
    clocks = {"ref": reference_port(dut), "div": dut.clk_div}
    order = itertools.count()
    queue = []

    def push(when, kind, action):
        heapq.heappush(queue, (when, kind, next(order), action))

    def schedule(edge, now):
        """Queue the edge and its fall; edges closer than 1 ps go 1 ps apart."""
        t, name = edge
        signal = clocks[name]
        when = max(pll.cosim_origin_ps + round(t * 1e12), now + 1)
        flags = {flag: int(bool(getattr(pll, flag))) for flag in FLAGS}
        if name == "ref":
            high = REF_HIGH_PS
        else:
            frequency = pll.frequency_hz
            high = round(0.5 * pll.params.n / frequency * 1e12) if frequency > 0 else REF_HIGH_PS

        async def rise():
            for flag, value in flags.items():
                getattr(dut, flag).value = value
            signal.value = 0
            await ReadWrite()
            signal.value = 1

        async def fall():
            signal.value = 0

        push(when, RISE, rise)
        push(when + high, FALL, fall)

    def next_edge(now):
        """Queue the model's next edge unless it lies past the stop."""
        edge = getattr(pll, "cosim_edge", None) or pll.next_edge()
        pll.cosim_edge = None
        if edge[0] > stop_s:
            pll.cosim_edge = edge
        else:
            schedule(edge, now)

    next_edge(get_sim_time("ps") - 1)
    while queue:
        when, kind, _, action = heapq.heappop(queue)
        now = get_sim_time("ps")
        if when < now:
            raise CosimError(f"model event at {when} ps is behind the simulator ({now} ps)")
        if when > now:
            await Timer(when - now, unit="ps")
        await action()
        if kind == RISE:
            # controls act from the edge that clocked them
            await ReadOnly()
            copy_controls(dut, pll)
            next_edge(get_sim_time("ps"))
            await Timer(1, unit="ps")
