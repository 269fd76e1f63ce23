# ======================================================================
# logic_cases.py  Cases of the controller logic bench
# ======================================================================
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

from plant import Params, Pll, close_loop, detune, preset_ohm_for  # noqa: E402

RESULTS = Path(os.environ.get("WHIRL_LOGIC_RESULTS", "logic_results.jsonl"))

# Sequencer states, in the order of whirl_seq's enumeration
START, CAL, REALIGN, ACQUIRE, LOCKED, NOREF, ENTRY, CLOSE, STOP, STANDBY, EXIT_WAIT, FAIL = range(12)

# Reset values of the outputs, as the interface gives them
RESET_VALUES = {
    "gate_en": 0, "cp_en": 0, "preset": 1, "vt_code": 32, "band": 0b1000,
    "vco_en": 1, "icp": 0b01, "itail": 0b01, "gear": 0, "div_sync": 0,
    "lock": 0, "prdata": 0, "pready": 1, "tail_fast": 1,
}
OUTPUTS = ("band", "itail", "icp", "vt_code", "gear", "cp_en", "preset", "vco_en",
           "div_sync", "gate_en", "lock", "prdata", "pready", "tail_fast")

CTRL, BAND, STATUS, COUNT, VTUNE, PUMP, TIMEOUT = range(7)
TAP_V = 0.0143

# ----------------------------------------------------------------------
# Counts of reference cycles
# ----------------------------------------------------------------------

REF_PERIOD_PS = round(1e12 / Params.nominal().fref_hz)

COLD_START_CYCLES = 2500     # reset release to lock, 25 us
RELOCK_CYCLES     = 200      # standby exit to within 5 ps, 2 us
RETURN_CYCLES     = 500      # return of the reference or standby exit to lock
TRACK_CYCLES      = 300      # lock to the first committed code
STEP_CYCLES       = 400      # one tracking step
SEARCH_CYCLES     = 800      # windows of 64, 64, 128, 256 and 256, with settling
EDGE_CYCLES       = 4        # longest gap between two clk_div or pclk edges
SEED_CYCLES       = 64       # seed approximation after the vtune check, 6 bits of 8 and 8 to commit
CASE_CYCLES       = 100_000  # whole case, a backstop behind the bounded waits
TIMEOUT_BOUND     = 2000     # acquisition time-out, where the controller has no count of its own


class Stalled(Exception):
    """A wait ran out of its cycles."""


def record(name, ok, reason="", misses=(), figures=None, acquire_cycles=None):
    entry = {"case": name, "pass": bool(ok), "reason": reason}
    if misses:
        entry["misses"] = [{"key": key, "text": text} for key, text in misses]
    if figures:
        entry["figures"] = figures
    if acquire_cycles is not None:
        entry["acquire_cycles"] = acquire_cycles
    with RESULTS.open("a") as handle:
        handle.write(json.dumps(entry) + "\n")


def tap_v(code):
    return 0.4 + TAP_V * code


def now_s():
    return get_sim_time("ps") * 1e-12


def cycles_s(cycles):
    return cycles * REF_PERIOD_PS * 1e-12


def parameter(dut, path):
    handle = dut
    for part in path.split("."):
        handle = getattr(handle, part)
    return int(handle.value)


def parameter_or_none(dut, path):
    try:
        return parameter(dut, path)
    except AttributeError:
        return None


@dataclasses.dataclass(frozen=True)
class Timing:
    """Counts of the controller, read from its parameters."""
    start:       int
    check:       int
    restore:     int
    check_steps: int
    gear:        int
    quiet:       int
    acquire:     int | None

    @classmethod
    def read(cls, dut):
        return cls(start=parameter(dut, "sequencer.START_CYCLES"),
                   check=parameter(dut, "band_calibration.CHECK_CYCLES"),
                   restore=parameter(dut, "band_calibration.RESTORE_CYCLES"),
                   check_steps=parameter(dut, "band_calibration.CHECK_STEPS"),
                   gear=parameter(dut, "GEAR_CYCLES"),
                   quiet=parameter(dut, "lock_detector.QUIET_CYCLES"),
                   acquire=parameter_or_none(dut, "sequencer.ACQUIRE_CYCLES"))

    @property
    def calibration(self):
        """Longest calibration, with every check and restore and the seed
        approximation after the last check, plus a quarter."""
        nominal = (self.start + SEARCH_CYCLES + (self.check_steps + 1) * self.check
                   + self.check_steps * self.restore + SEED_CYCLES)
        return math.ceil(1.25 * nominal)

    @property
    def recheck(self):
        """From the sync of one check to that of the next."""
        return self.check + self.restore + 16


# ======================================================================
# Bench around one controller and one plant
# ======================================================================

class Bench:
    current = None

    def __init__(self, dut, pll):
        self.dut = dut
        self.pll = pll
        self.loop_task = None
        self.pclk = None
        self.changes = {}
        self.watchers = []
        self.unknown = 0
        self.timing = Timing.read(dut)
        self.released_at = math.nan
        self.states = []
        self.probe_acquisition = True
        Bench.current = self

    # ---- Start and stop ------------------------------------------------

    async def start(self, en=1):
        dut = self.dut
        for name in ("stby", "wide", "vt_lo", "vt_hi", "vt_above", "psel", "penable",
                     "pwrite", "paddr", "pwdata", "clk_div", "ref"):
            getattr(dut, name).value = 0
        dut.en.value = en
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(1, "ns")
        self.reset_sample = {name: getattr(dut, name).value for name in OUTPUTS}
        self.pclk = Clock(dut.pclk, 20, "ns")
        self.pclk.start()
        self.loop_task = cocotb.start_soon(close_loop(dut, self.pll, cycles_s(CASE_CYCLES)))
        await Timer(100, "ns")
        for name in OUTPUTS:
            self.watchers.append(cocotb.start_soon(self.watch(name)))
        self.watchers.append(cocotb.start_soon(self.watch_state()))
        dut.rst_n.value = 1
        dut.presetn.value = 1
        self.released_at = now_s()

    async def stop(self):
        for task in self.watchers:
            task.cancel()
        self.watchers = []
        if self.probe_acquisition:
            Longest.acquire_cycles = max(Longest.acquire_cycles, self.longest_acquisition())
        if self.loop_task is not None:
            self.loop_task.cancel()
            self.loop_task = None
        if self.pclk is not None:
            self.pclk.stop()
            self.pclk = None
        await Timer(1, "ns")

    async def watch_settling(self, ps=5):
        """settled_at: the instant from which the model has stayed within ps of lock."""
        self.settled_at = math.nan
        while True:
            await self.wait(1)
            if not self.pll.locked_within(ps):
                self.settled_at = math.nan
            elif math.isnan(self.settled_at):
                self.settled_at = now_s()

    async def watch_state(self):
        signal = self.dut.sequencer.state
        self.states.append((now_s(), int(signal.value)))
        while True:
            await signal.value_change
            self.states.append((now_s(), int(signal.value)))

    def longest_acquisition(self):
        """Longest stay in ACQUIRE that ended in LOCKED, in reference cycles."""
        longest = 0.0
        for (entered, state), (left, following) in zip(self.states, self.states[1:]):
            if state == ACQUIRE and following == LOCKED:
                longest = max(longest, (left - entered) / cycles_s(1))
        return longest

    def watch_more(self, *names):
        """Record the changes of more of the DUT's signals, from now until stop()."""
        for name in names:
            self.watchers.append(cocotb.start_soon(self.watch(name)))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        history = self.changes.setdefault(name, [(now_s(), str(signal.value))])
        while True:
            await signal.value_change
            value = str(signal.value)
            if any(bit not in "01" for bit in value):
                self.unknown += 1
            history.append((now_s(), value))

    # ---- Waits, each bounded by a count of reference cycles --------------

    async def wait(self, cycles):
        await Timer(round(cycles * REF_PERIOD_PS), "ps")

    async def wait_for(self, condition, cycles, poll=2):
        """True as soon as condition() holds, False once cycles have passed."""
        for _ in range(0, cycles, poll):
            if condition():
                return True
            await self.wait(poll)
        return condition()

    async def edge(self, name, cycles):
        """The next rising edge of name; raises Stalled when none comes in time."""
        timer = Timer(round(cycles * REF_PERIOD_PS), "ps")
        if await First(RisingEdge(getattr(self.dut, name)), timer) is timer:
            raise Stalled(f"no rising edge of {name} within {cycles} reference cycles")

    async def cycles(self, count):
        for _ in range(count):
            await self.edge("clk_div", EDGE_CYCLES)

    async def count_edges(self, name, cycles):
        signal = getattr(self.dut, name)
        count = 0

        async def counter():
            nonlocal count
            while True:
                await RisingEdge(signal)
                count += 1

        task = cocotb.start_soon(counter())
        await self.wait(cycles)
        task.cancel()
        return count

    # ---- Probes --------------------------------------------------------

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def state(self):
        return int(self.dut.sequencer.state.value)

    def committed(self):
        return int(self.dut.committed.value)

    def valid(self):
        return int(self.dut.valid.value)

    def locked(self):
        return self.value("lock") == 1

    def rose(self, name, since, until=math.inf):
        history = self.changes.get(name, [])
        return [t for t, v in history if since <= t <= until and v == "1"]

    def values_between(self, name, since, until=math.inf):
        history = self.changes.get(name, [])
        before = [v for t, v in history if t < since]
        inside = [v for t, v in history if since <= t <= until]
        return ([before[-1]] if before else []) + inside

    # ---- Register bus --------------------------------------------------

    async def apb(self, address, data=None):
        dut = self.dut
        await self.edge("pclk", EDGE_CYCLES)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await self.edge("pclk", EDGE_CYCLES)
        dut.penable.value = 1
        await self.edge("pclk", EDGE_CYCLES)
        read = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read

    # ---- Common sequences ----------------------------------------------

    async def lock(self, cycles=COLD_START_CYCLES):
        return await self.wait_for(self.locked, cycles, 10)

    async def tracked(self, cycles=TRACK_CYCLES):
        return await self.wait_for(lambda: self.valid() == 1, cycles, 5)

    async def tracking_step(self, cycles=STEP_CYCLES):
        """Wait for the next change of vt_code while locked and tracking."""
        code = self.value("vt_code")
        for _ in range(cycles):
            await self.edge("clk_div", EDGE_CYCLES)
            if self.value("vt_code") != code and self.valid() and self.state() == LOCKED:
                return True
            code = self.value("vt_code")
        return False


# ======================================================================
# Verdicts
# ======================================================================

class Longest:
    """Longest acquisition seen by the benches of the running case."""
    acquire_cycles = 0.0


class Verdict:
    current = None

    def __init__(self, name):
        self.name = name
        self.problems = []
        self.notes = []
        self.misses = []
        self.figures = {}
        self.closed = False
        Verdict.current = self

    def check(self, ok, message):
        if not ok:
            self.problems.append(message)
        return ok

    def miss(self, ok, key, message):
        """A shortfall listed under key in signoff/pending: reported, not failed."""
        if not ok:
            self.misses.append((key, message))
        return ok

    def figure(self, name, value):
        self.figures[name] = value

    def note(self, message):
        self.notes.append(message)

    def close(self, bench=None):
        if bench is not None and bench.unknown:
            self.problems.append(f"{bench.unknown} unknown output values")
        reason = "; ".join(self.problems[:3]) if self.problems else ", ".join(self.notes)
        record(self.name, not self.problems, reason, self.misses, self.figures,
               Longest.acquire_cycles or None)
        self.closed = True


def logic_case(body):
    """A cocotb test whose stalled wait fails its verdict with the reason."""
    async def case(dut):
        Bench.current = Verdict.current = None
        Longest.acquire_cycles = 0.0
        try:
            await body(dut)
        except Stalled as exc:
            verdict = Verdict.current
            if verdict is None or verdict.closed:
                verdict = Verdict(body.__name__)
            verdict.check(False, str(exc))
            if Bench.current is not None:
                await Bench.current.stop()
            verdict.close(Bench.current)
    case.__name__ = case.__qualname__ = body.__name__
    return cocotb.test(timeout_time=CASE_CYCLES * REF_PERIOD_PS, timeout_unit="ps")(case)


# ======================================================================
# Checks shared by the cases
# ======================================================================

async def locked_bench(dut, params=None, **hooks):
    pll = Pll(params or Params.nominal(), seed=1)
    for key, value in hooks.items():
        setattr(pll, key, value)
    bench = Bench(dut, pll)
    await bench.start()
    locked = await bench.lock()
    return bench, locked


REFERENCE_BAND = {}


async def reference_band(dut):
    """Band of an undisturbed cold start on the nominal plant."""
    if "band" not in REFERENCE_BAND:
        bench, locked = await locked_bench(dut)
        REFERENCE_BAND["band"] = bench.value("band") if locked else None
        await bench.stop()
    return REFERENCE_BAND["band"]


def gate_only_in_lock(bench, since=0.0):
    """gate_en never high while lock is low (sampled at every change)."""
    gate = bench.changes.get("gate_en", [])
    lock = bench.changes.get("lock", [])
    events = sorted([(t, "g", v) for t, v in gate] + [(t, "l", v) for t, v in lock])
    g = l = "0"
    for t, kind, v in events:
        if kind == "g":
            g = v
        else:
            l = v
        if t >= since and g == "1" and l != "1":
            # gate_en and lock are registered on the same edge
            same = [x for x in events if x[0] == t]
            if not any(x[1] == "l" and x[2] == "1" for x in same):
                return False
    return True


# ======================================================================
# Reset and cold start
# ======================================================================

@logic_case
async def reset_values(dut):
    verdict = Verdict("reset_values")
    bench = Bench(dut, Pll(Params.nominal(), seed=1))
    await bench.start()
    for name, expected in RESET_VALUES.items():
        value = bench.reset_sample[name]
        verdict.check(value.is_resolvable and int(value) == expected,
                      f"{name} is {value} in reset, not {expected}")
    await bench.stop()
    verdict.close()


@logic_case
async def cold_start(dut):
    verdict = Verdict("cold_start")
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    bench.watchers.append(cocotb.start_soon(bench.watch_settling()))
    locked = await bench.lock()
    verdict.check(locked, f"no lock within {COLD_START_CYCLES} reference cycles")
    if locked:
        lock_at = bench.rose("lock", bench.released_at)[0]
        await bench.wait(bench.timing.gear)
        settled = not math.isnan(bench.settled_at)
        settle_s = bench.settled_at - bench.released_at
        verdict.check(settled, "not within 5 ps of lock")
        verdict.check(not settled or settle_s <= cycles_s(COLD_START_CYCLES),
                      f"within 5 ps only {settle_s * 1e6:.2f} us after reset")
        verdict.check(0.6 <= pll.vtune <= 1.1, f"vtune {pll.vtune:.3f} V out of window")
        verdict.note(f"lock {(lock_at - bench.released_at) * 1e6:.2f} us and within 5 ps "
                     f"{settle_s * 1e6:.2f} us after reset, band {bench.value('band')}, "
                     f"vtune {pll.vtune:.3f} V")
        verdict.check(await bench.tracked(), "VTUNE never valid after lock")
        await bench.wait(100)
        status = await bench.apb(STATUS)
        band = await bench.apb(BAND)
        vtune = await bench.apb(VTUNE)
        verdict.check(status & 0b1011001 == 0b1001001,
                      f"STATUS {status:08b} lacks locked, calibrated and output on")
        verdict.check(band >> 4 == bench.value("band"), f"BAND reads {band >> 4}, band is {bench.value('band')}")
        verdict.check(vtune == 0x80 | bench.committed(), f"VTUNE reads {vtune:#x}")
        verdict.check(abs(tap_v(bench.committed()) - pll.vtune) < 0.03,
                      f"held tap {tap_v(bench.committed()):.3f} V far from vtune {pll.vtune:.3f} V")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def tail_fast_start(dut):
    verdict = Verdict("tail_fast_start")
    bench = Bench(dut, Pll(Params.nominal(), seed=1))
    await bench.start()
    amplitude = parameter(dut, "sequencer.AMPLITUDE_CYCLES")
    sample = bench.reset_sample["tail_fast"]
    verdict.check(sample.is_resolvable and int(sample) == 1, f"tail_fast is {sample} in reset")

    # High until the amplitude wait ends, then low
    fell = await bench.wait_for(lambda: bench.value("tail_fast") == 0, amplitude + 20, 1)
    verdict.check(fell, f"tail_fast still high {amplitude + 20} cycles after reset")
    if fell:
        fall_at = [t for t, v in bench.changes["tail_fast"] if v == "0"][0]
        after = (fall_at - bench.released_at) / cycles_s(1)
        verdict.check(amplitude <= after <= amplitude + 8,
                      f"tail_fast fell {after:.1f} cycles after reset, amplitude wait {amplitude}")
        verdict.note(f"tail_fast fell {after:.1f} cycles after reset")
    verdict.check(await bench.lock() and await bench.tracked(), "no tracked lock")

    # Low through standby and a loss of reference
    since = now_s()
    dut.stby.value = 1
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped by stby")
    dut.stby.value = 0
    verdict.check(await bench.lock(RETURN_CYCLES), "no relock after standby")
    bench.pll.reference_on = False
    await bench.wait(100)
    verdict.check(int(dut.ref_lost.value) == 1, "loss of reference not declared")
    bench.pll.reference_on = True
    verdict.check(await bench.lock(RETURN_CYCLES), "no relock after the reference returned")
    verdict.check(not bench.rose("tail_fast", since), "tail_fast rose in standby or loss of reference")

    # High at once while en is low, low again after the amplitude wait
    dut.en.value = 0
    await Timer(1, "ns")
    verdict.check(bench.value("tail_fast") == 1, "tail_fast not high 1 ns after en fell")
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0 and bench.value("tail_fast") == 1,
                  "VCO running or tail_fast low while en is low")
    rose_at = now_s()
    dut.en.value = 1
    fell = await bench.wait_for(lambda: bench.value("tail_fast") == 0, amplitude + 40, 1)
    verdict.check(fell, f"tail_fast still high {amplitude + 40} cycles after en rose")
    verdict.check(bench.values_between("tail_fast", rose_at, rose_at + cycles_s(amplitude))[-1] == "1",
                  f"tail_fast fell within {amplitude} cycles of en rising")
    verdict.check(await bench.lock(), "no lock after en rose")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


# Slowest preset of the middle tap from 0 V on the hold bench (ss, -40 C,
# 1.71 V, C1 of 200 pF)
SLOWEST_PRESET_S = 0.393e-6
COUNT = 3    # whirl_bandcal's state of a counting window


@logic_case
async def cold_start_preset(dut):
    verdict = Verdict("cold_start_preset")
    params = Params.nominal()
    params = dataclasses.replace(params, preset_ohm=preset_ohm_for(params, SLOWEST_PRESET_S))
    pll = Pll(params, seed=1, start_v=0.0)
    bench = Bench(dut, pll)
    await bench.start()
    calibration = dut.band_calibration
    counting = await bench.wait_for(lambda: int(calibration.state.value) == COUNT,
                                    bench.timing.start + SEARCH_CYCLES, 1)
    verdict.check(counting, "the band search never counted")
    if counting:
        started_s = now_s() - bench.released_at
        tap = params.tap_v(bench.value("vt_code"))
        error = pll.vtune - tap
        verdict.check(abs(error) <= 5e-3,
                      f"first band count {started_s * 1e6:.2f} us after reset with vtune "
                      f"{error * 1e3:+.1f} mV from the tap")
        verdict.note(f"first band count {started_s * 1e6:.2f} us after reset, vtune "
                     f"{error * 1e3:+.2f} mV from the tap")
    verdict.check(await bench.lock(), f"no lock within {COLD_START_CYCLES} reference cycles")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


async def cannot_succeed(dut, name, shift_hz):
    verdict = Verdict(name)
    params = detune(Params.nominal(), shift_hz)
    bench = Bench(dut, Pll(params, seed=1))
    await bench.start()
    failed = await bench.wait_for(lambda: bench.state() == FAIL, bench.timing.calibration, 10)
    verdict.check(failed, "calibration did not fail")
    await bench.wait(200)
    status = await bench.apb(STATUS)
    verdict.check(status & 0x10, f"STATUS {status:08b} lacks calibration failed")
    verdict.check(not bench.rose("gate_en", 0.0), "gate_en rose")
    verdict.check(bench.value("preset") == 1 and bench.value("cp_en") == 0,
                  "loop left closed after the failure")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def cal_fail_above_band0(dut):
    await cannot_succeed(dut, "cal_fail_above_band0", -0.35e9)


@logic_case
async def cal_fail_below_band15(dut):
    await cannot_succeed(dut, "cal_fail_below_band15", +0.40e9)


async def failed_bench(dut, verdict):
    """A bench whose calibration has failed (band table 350 MHz low), or None."""
    bench = Bench(dut, Pll(detune(Params.nominal(), -0.35e9), seed=1))
    await bench.start()
    failed = await bench.wait_for(lambda: bench.state() == FAIL, bench.timing.calibration, 10)
    if verdict.check(failed, "calibration did not fail"):
        await bench.wait(100)
        return bench
    await bench.stop()
    verdict.close(bench)
    return None


async def standby_from_fail(dut, name, request, release):
    verdict = Verdict(name)
    bench = await failed_bench(dut, verdict)
    if bench is None:
        return
    since = now_s()
    await request(bench)
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped")
    await release(bench)
    await bench.wait(bench.timing.start + SEARCH_CYCLES // 2)
    verdict.check(not [t for t, v in bench.changes["band"] if t > since],
                  "band searched again after the standby")
    verdict.check(bench.state() == FAIL, f"state {bench.state()} after the standby, not FAIL")
    status = await bench.apb(STATUS)
    verdict.check(status & 0x18 == 0x10, f"STATUS {status:08b}: failed not held, or calibrated set")
    verdict.check(bench.value("vco_en") == 1, "VCO left stopped")
    verdict.check(not bench.rose("gate_en", 0.0), "gate_en rose")
    verdict.check(bench.value("preset") == 1 and bench.value("cp_en") == 0, "loop closed in FAIL")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def fail_standby_pin(dut):
    async def request(bench):
        bench.dut.stby.value = 1

    async def release(bench):
        bench.dut.stby.value = 0

    await standby_from_fail(dut, "fail_standby_pin", request, release)


@logic_case
async def fail_standby_register(dut):
    async def request(bench):
        await bench.apb(CTRL, 0x53)

    async def release(bench):
        await bench.apb(CTRL, 0x51)

    await standby_from_fail(dut, "fail_standby_register", request, release)


@logic_case
async def fail_en_cycle(dut):
    verdict = Verdict("fail_en_cycle")
    bench = await failed_bench(dut, verdict)
    if bench is None:
        return
    dut.en.value = 0
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped by en")
    rose_at = now_s()
    dut.en.value = 1
    searched = await recalibration_searched(bench, rose_at)
    verdict.check(searched, "no new search after en rose")
    if searched:
        status = await bench.apb(STATUS)
        verdict.check(not status & 0x10, f"STATUS {status:08b} still failed during the new search")
    failed = await bench.wait_for(lambda: bench.state() == FAIL, bench.timing.calibration, 10)
    verdict.check(failed, "the new search did not fail again")
    await bench.wait(100)
    status = await bench.apb(STATUS)
    verdict.check(status & 0x10, f"STATUS {status:08b} lacks calibration failed")
    verdict.check(not bench.rose("gate_en", 0.0), "gate_en rose")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def ref_loss_before_commit(dut):
    """Reference removed between the vtune check and the tracking's first
    commit (about 140 cycles): the held tap must be the lock point."""
    verdict = Verdict("ref_loss_before_commit")
    params = Params.nominal()
    # one tap step plus the plant's comparator offset, half its hysteresis included
    budget = params.tap_step_v + abs(params.hold_offset_v) + 0.5 * params.hold_hyst_v
    bench, locked = await locked_bench(dut, params)
    await bench.wait(300)
    lock_v = bench.pll.vtune
    await bench.stop()
    if not verdict.check(locked, "no undisturbed lock"):
        verdict.close(bench)
        return
    worst, far = 0.0, []
    for delay in range(0, 144, 16):
        pll = Pll(params, seed=1)
        bench = Bench(dut, pll)
        await bench.start()
        closed = await bench.wait_for(lambda: bench.state() == ACQUIRE, bench.timing.calibration, 1)
        if not verdict.check(closed, f"{delay} cycles: the vtune check never passed"):
            await bench.stop()
            continue
        await bench.cycles(delay)
        pll.reference_on = False
        await bench.wait(100)
        verdict.check(bench.state() == NOREF and bench.value("preset") == 1,
                      f"{delay} cycles: state {bench.state()}, preset {bench.value('preset')} "
                      "after the loss")
        held = params.tap_v(bench.value("vt_code"))
        worst = max(worst, abs(lock_v - held))
        if abs(lock_v - held) > budget:
            far.append(f"{delay} cycles: tap {bench.value('vt_code')} ({held:.3f} V)")
        verdict.check(not bench.unknown, f"{delay} cycles: {bench.unknown} unknown output values")
        await bench.stop()
    verdict.check(not far, f"held tap over {budget * 1e3:.1f} mV from the lock point "
                           f"{lock_v:.3f} V: " + ", ".join(far[:3]))
    verdict.note(f"held tap at most {worst * 1e3:.1f} mV from the lock point {lock_v:.3f} V")
    verdict.close()


@logic_case
async def ref_late_start(dut):
    verdict = Verdict("ref_late_start")
    band = await reference_band(dut)
    pll = Pll(Params.nominal(), seed=1)
    pll.reference_on = False
    bench = Bench(dut, pll)
    await bench.start()
    await bench.wait(500)
    verdict.check(bench.state() == START, "left the start state without a reference")
    pll.reference_on = True
    verdict.check(await bench.lock(), "no lock after the reference started")
    verdict.check(bench.value("band") == band, f"band {bench.value('band')}, undisturbed {band}")
    await bench.stop()
    verdict.close(bench)


# ======================================================================
# Loss of reference
# ======================================================================

async def ref_loss_window(dut, window):
    name = f"ref_loss_search_w{window}"
    verdict = Verdict(name)
    band = await reference_band(dut)
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    calibration = dut.band_calibration
    found = await bench.wait_for(
        lambda: int(calibration.step.value) == window and int(calibration.state.value) == 3,
        bench.timing.start + SEARCH_CYCLES, 1)
    verdict.check(found, f"window {window} never started")

    # Halfway through the window: a toggle edge stands for two reference cycles
    await bench.wait(int(calibration.window_edges.value))
    pll.reference_on = False
    await bench.wait(100)
    verdict.check(bench.state() == START, f"state {bench.state()} after the loss, not a restart")
    verdict.check(bench.value("band") == 8 and bench.value("preset") == 1, "search not restarted from the preset")
    pll.reference_on = True
    verdict.check(await bench.lock(), "no lock after the reference returned")
    verdict.check(bench.value("band") == band, f"band {bench.value('band')}, undisturbed {band}")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


for _window in range(5):
    def _make(window):
        async def case(dut):
            await ref_loss_window(dut, window)
        case.__name__ = case.__qualname__ = f"ref_loss_search_w{window}"
        return logic_case(case)
    globals()[f"ref_loss_search_w{_window}"] = _make(_window)


def loss_latency(bench, verdict, since, label):
    """clk_div cycles and ns from the last reference edge to the pump's disable,
    and ns of DN into the enabled pump, or None when the history cannot tell.

    ref and clk_div must be watched (Bench.watch_more) from before since, a
    reference period or more ahead of the loss. The clk_div edge within half a
    reference period of the last reference edge is that edge's own comparison
    and is not counted; the next one finds no reference edge and raises DN."""
    refs = bench.rose("ref", since)
    if not verdict.check(refs, f"{label}: no reference edge recorded before the loss"):
        return None
    last_ref = refs[-1]
    falls = [t for t, v in bench.changes.get("cp_en", []) if t > last_ref and v == "0"]
    if not verdict.check(falls, f"{label}: pump not disabled after the last reference edge"):
        return None
    edges = bench.rose("clk_div", last_ref + cycles_s(0.5), falls[0])
    if not verdict.check(edges, f"{label}: no clk_div edge between the last reference edge "
                                "and the pump's disable"):
        return None
    return len(edges), (falls[0] - last_ref) * 1e9, (falls[0] - edges[0]) * 1e9


def held_on_loss(bench, verdict, committed, since):
    """After a declared loss: gate closed, pump off, preset on the committed code."""
    verdict.check(bench.value("gate_en") == 0, "gate still open")
    verdict.check(bench.value("cp_en") == 0, "pump still enabled")
    verdict.check(bench.value("preset") == 1, "preset open")
    verdict.check(bench.value("vt_code") == committed,
                  f"preset holds code {bench.value('vt_code')}, committed {committed}")
    codes = set(bench.values_between("band", since))
    verdict.check(len(codes) <= 1, f"band moved during the loss: {sorted(codes)}")


@logic_case
async def ref_loss_mid_lock(dut):
    verdict = Verdict("ref_loss_mid_lock")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    await bench.wait(200)
    committed = bench.committed()
    band = bench.value("band")
    removed = now_s()
    bench.pll.reference_on = False
    await bench.wait(100)
    verdict.check(int(dut.ref_lost.value) == 1, "loss not declared")
    verdict.check(bench.value("vco_en") == 1, "VCO stopped")
    held_on_loss(bench, verdict, committed, removed)
    status = await bench.apb(STATUS)
    verdict.check(status & 0x04, f"STATUS {status:08b} lacks loss of reference")
    verdict.check(bench.committed() == committed, "VTUNE changed on the loss")
    bench.pll.reference_on = True
    verdict.check(await bench.lock(RETURN_CYCLES), "no relock after the reference returned")
    verdict.check(bench.value("band") == band, "band changed")
    verdict.check(not [t for t in bench.rose("div_sync", removed) if t < removed + cycles_s(100)],
                  "realigned without a reference")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def ref_loss_after_step(dut):
    verdict = Verdict("ref_loss_after_step")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    moved, latencies = [], []
    bench.watch_more("ref", "clk_div")
    for phase in range(16):
        if not await bench.tracking_step():
            verdict.check(False, f"phase {phase}: no tracking step")
            continue
        await bench.cycles(phase)
        removed = now_s()
        committed = bench.committed()
        bench.pll.reference_on = False
        held = []
        for _ in range(8):
            await bench.wait(10)
            held.append(bench.committed())
        latency = loss_latency(bench, verdict, removed - cycles_s(2), f"phase {phase}")
        if latency:
            latencies.append(latency)
        if any(code != committed for code in held) or bench.value("vt_code") != committed:
            moved.append(phase)
        bench.pll.reference_on = True
        if not (await bench.lock(RETURN_CYCLES) and await bench.tracked()):
            verdict.check(False, f"phase {phase}: no relock")
            break
        await bench.wait(50)
    verdict.check(not moved, f"VTUNE moved on the loss at phases {moved}")
    if latencies:
        cycles, ns, dn_ns = zip(*latencies)
        verdict.figure("ref_loss_pump_off_cycles_min", min(cycles))
        verdict.figure("ref_loss_pump_off_cycles_max", max(cycles))
        verdict.figure("ref_loss_pump_off_ns_max", max(ns))
        verdict.figure("ref_loss_dn_ns_max", max(dn_ns))
        verdict.note(f"pump disabled {min(cycles)} to {max(cycles)} clk_div cycles "
                     f"({min(ns):.1f} to {max(ns):.1f} ns) after the last reference edge "
                     f"in {len(latencies)} losses, DN into the enabled pump "
                     f"{min(dn_ns):.1f} to {max(dn_ns):.1f} ns")
    await bench.stop()
    verdict.close(bench)


async def realign_loss(dut, name, prepare, params=None):
    """Reference removed on the edge that raises div_sync.

    prepare() leads up to the sync and returns the cycles within which it
    must come, or 0 when the lead-up failed."""
    verdict = Verdict(name)
    if params is None:
        band = await reference_band(dut)
    else:
        bench, locked = await locked_bench(dut, params)
        band = bench.value("band") if locked else None
        syncs = len(bench.rose("div_sync", 0.0))
        await bench.stop()
        verdict.check(syncs >= 2, f"undisturbed start realigned {syncs} times before lock")
    pll = Pll(params or Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    cycles = await prepare(bench, verdict)
    if cycles:
        await bench.edge("div_sync", cycles)
        pll.reference_on = False
        edges = await bench.count_edges("clk_div", 50)
        verdict.check(edges > 20, f"clk_div gave {edges} edges in 50 reference cycles after the sync")
        verdict.check(int(dut.ref_lost.value) == 1, "loss not declared")
        verdict.check(bench.state() in (START, NOREF), f"state {bench.state()} after a sync with no reference")
        verdict.check(bench.value("gate_en") == 0 and bench.value("preset") == 1, "loop not opened")
        pll.reference_on = True
        verdict.check(await bench.lock(), "no lock after the reference returned")
        verdict.check(bench.value("band") == band, f"band {bench.value('band')}, undisturbed {band}")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def ref_loss_realign_recheck(dut):
    # 40 MHz steps with the target half a step above band 7, whose lock
    # point (1.15 V) lies above the window: the check steps to band 6
    # (0.64 V), and the reference goes on the second check's sync.
    params = detune(Params.nominal(), 0.0, code=7, share=0.5, step_hz=40e6)

    async def prepare(bench, verdict):
        await bench.edge("div_sync", bench.timing.calibration)
        return bench.timing.recheck
    await realign_loss(dut, "ref_loss_realign_recheck", prepare, params)


@logic_case
async def ref_loss_realign_check(dut):
    async def prepare(bench, verdict):
        return bench.timing.calibration
    await realign_loss(dut, "ref_loss_realign_check", prepare)


@logic_case
async def ref_loss_realign_return(dut):
    async def prepare(bench, verdict):
        if not verdict.check(await bench.lock(), "no first lock"):
            return 0
        bench.pll.reference_on = False
        await bench.wait(50)
        bench.pll.reference_on = True
        return RETURN_CYCLES
    await realign_loss(dut, "ref_loss_realign_return", prepare)


@logic_case
async def ref_loss_realign_exit(dut):
    async def prepare(bench, verdict):
        if not verdict.check(await bench.lock() and await bench.tracked(), "no first lock"):
            return 0
        bench.dut.stby.value = 1
        await bench.wait(50)
        bench.dut.stby.value = 0
        return RETURN_CYCLES
    await realign_loss(dut, "ref_loss_realign_exit", prepare)


# ======================================================================
# Standby
# ======================================================================

async def standby_cycle(bench, verdict, label, request, release, hold=100):
    """One standby by request()/release(); checks hold, band and relock."""
    band = bench.value("band")
    committed = bench.committed()
    valid = bench.valid()
    since = now_s()
    await request()
    await bench.wait(hold)
    stopped = bench.value("vco_en") == 0
    await release()
    relocked = await bench.lock(RETURN_CYCLES)
    verdict.check(relocked, f"{label}: no relock")
    verdict.check(bench.value("band") == band, f"{label}: band changed")
    verdict.check(int(bench.dut.calibrated.value) == 1, f"{label}: calibration lost")
    searched = [t for t, v in bench.changes.get("band", []) if t >= since]
    verdict.check(not searched, f"{label}: band searched again")
    if valid:
        verdict.check(abs(bench.committed() - committed) <= 2,
                      f"{label}: VTUNE {committed} became {bench.committed()}")
    verdict.check(gate_only_in_lock(bench, since), f"{label}: gate_en high without lock")
    return stopped


async def pin_pulse(bench, cycles):
    bench.dut.stby.value = 1
    await bench.cycles(cycles)
    bench.dut.stby.value = 0


@logic_case
async def standby_pin(dut):
    verdict = Verdict("standby_pin")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")

    async def request():
        dut.stby.value = 1

    async def release():
        dut.stby.value = 0

    stopped = await standby_cycle(bench, verdict, "pin", request, release)
    verdict.check(stopped, "VCO not stopped by stby")
    verdict.check(bench.rose("preset", 0.0), "preset never closed")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_pin_pulses(dut):
    verdict = Verdict("standby_pin_pulses")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    for cycles in range(1, 9):
        async def request(cycles=cycles):
            await pin_pulse(bench, cycles)

        async def release():
            pass

        await standby_cycle(bench, verdict, f"{cycles}-cycle pulse", request, release, 30)
        verdict.check(bench.value("vco_en") == 1, f"{cycles}-cycle pulse: VCO left stopped")
        await bench.wait(50)
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_register(dut):
    verdict = Verdict("standby_register")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")

    async def request():
        await bench.apb(CTRL, 0x53)

    async def release():
        await bench.apb(CTRL, 0x51)

    stopped = await standby_cycle(bench, verdict, "register", request, release)
    verdict.check(stopped, "VCO not stopped by CTRL.standby")
    status = await bench.apb(STATUS)
    verdict.check(status & 0x80 == 0, "STATUS standby still set after the exit")

    async def short_request():
        await bench.apb(CTRL, 0x53)
        await bench.apb(CTRL, 0x51)

    async def nothing():
        pass

    await standby_cycle(bench, verdict, "register pulse", short_request, nothing, 30)
    verdict.check(bench.value("vco_en") == 1, "register pulse: VCO left stopped")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_pin_and_register(dut):
    verdict = Verdict("standby_pin_and_register")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")

    # Pin first, register overlapping, pin released first
    async def request():
        dut.stby.value = 1
        await bench.wait(20)
        await bench.apb(CTRL, 0x53)
        await bench.wait(20)
        dut.stby.value = 0
        await bench.wait(30)
        verdict.check(bench.value("vco_en") == 0, "VCO restarted while CTRL.standby is set")

    async def release():
        await bench.apb(CTRL, 0x51)

    await standby_cycle(bench, verdict, "pin then register", request, release, 20)

    # Register first, pin overlapping, register released first
    async def request2():
        await bench.apb(CTRL, 0x53)
        await bench.wait(20)
        dut.stby.value = 1
        await bench.apb(CTRL, 0x51)
        await bench.wait(30)
        verdict.check(bench.value("vco_en") == 0, "VCO restarted while stby is high")

    async def release2():
        dut.stby.value = 0

    await standby_cycle(bench, verdict, "register then pin", request2, release2, 20)
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_during_exit_wait(dut):
    verdict = Verdict("standby_during_exit_wait")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    for delay in range(0, 8):
        async def request():
            dut.stby.value = 1
            await bench.wait(30)
            dut.stby.value = 0
            await bench.edge("vco_en", 10)
            await bench.cycles(delay + 1)
            dut.stby.value = 1
            await bench.wait(30)

        async def release():
            dut.stby.value = 0

        await standby_cycle(bench, verdict, f"again {delay + 1} cycles into the wait",
                            request, release, 10)
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_late_reference(dut):
    verdict = Verdict("standby_late_reference")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    committed = bench.committed()
    dut.stby.value = 1
    await bench.wait(100)
    # The reference stops at the exit itself, because a model with neither a
    # reference nor a running VCO has no edge at which to see vco_en rise.
    bench.pll.reference_on = False
    dut.stby.value = 0
    exit_at = now_s()
    await bench.wait(30)
    verdict.check(not bench.rose("div_sync", exit_at), "realigned without a reference")
    preset = bench.values_between("preset", exit_at)
    verdict.check(preset == ["1"], f"preset opened before the reference returned ({preset})")
    verdict.check(bench.value("vt_code") == committed, "preset not on the committed code")
    verdict.check(bench.value("cp_en") == 0, "pump enabled without a reference")
    bench.pll.reference_on = True
    verdict.check(await bench.lock(RETURN_CYCLES), "no relock after the reference returned")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_step_phases(dut):
    verdict = Verdict("standby_step_phases")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    worst = 0.0
    for phase in range(-16, 16):
        if not await bench.tracking_step():
            verdict.check(False, f"phase {phase}: no tracking step")
            break

        # Negative phases are taken before the following step
        await bench.cycles(phase if phase >= 0 else 16 + phase)
        vtune = bench.pll.vtune
        dut.stby.value = 1
        await bench.wait(30)
        held = tap_v(bench.value("vt_code"))
        worst = max(worst, abs(held - vtune))
        verdict.check(held <= vtune + 0.005, f"phase {phase}: held tap {held:.4f} V above vtune {vtune:.4f} V")
        dut.stby.value = 0
        if not (await bench.lock(RETURN_CYCLES) and await bench.tracked()):
            verdict.check(False, f"phase {phase}: no relock")
            break
        await bench.wait(30)
    verdict.check(worst <= 0.025, f"held tap up to {worst * 1e3:.1f} mV from vtune")
    verdict.note(f"held tap at most {worst * 1e3:.1f} mV from vtune")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def standby_before_lock(dut):
    verdict = Verdict("standby_before_lock")
    band = await reference_band(dut)
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    passed = await bench.wait_for(lambda: bench.state() == ACQUIRE, bench.timing.calibration, 1)
    verdict.check(passed, "vtune check never passed")

    # Halfway through the quiet count that asserts lock
    wait = bench.timing.quiet // 2
    await bench.cycles(wait)
    verdict.check(not bench.locked(), f"locked within {wait} cycles of the check")
    vtune = pll.vtune
    dut.stby.value = 1
    await bench.wait(100)
    held = tap_v(bench.value("vt_code"))
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped")
    verdict.check(bench.valid() == 1, "no valid code at standby entry")
    verdict.check(abs(held - vtune) <= 0.03, f"held tap {held:.3f} V, vtune was {vtune:.3f} V")
    dut.stby.value = 0
    verdict.check(await bench.lock(RETURN_CYCLES), "no relock")
    verdict.check(bench.value("band") == band, "band changed")
    await bench.stop()
    verdict.close(bench)


# ======================================================================
# Enable
# ======================================================================

@logic_case
async def en_low_search(dut):
    verdict = Verdict("en_low_search")
    band = await reference_band(dut)
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    calibration = dut.band_calibration
    found = await bench.wait_for(lambda: int(calibration.step.value) == 2,
                                 bench.timing.start + SEARCH_CYCLES, 1)
    verdict.check(found, "search never reached its third window")
    dut.en.value = 0
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped by en")
    verdict.check(bench.value("gate_en") == 0 and bench.value("cp_en") == 0, "loop or gate left on")
    dut.en.value = 1
    verdict.check(await bench.lock(), "no lock after en rose")
    verdict.check(bench.value("band") == band, f"band {bench.value('band')}, undisturbed {band}")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def en_low_locked(dut):
    verdict = Verdict("en_low_locked")
    bench, locked = await locked_bench(dut)
    verdict.check(locked, "no first lock")
    band = bench.value("band")
    since = now_s()
    dut.en.value = 0
    await bench.wait(100)
    verdict.check(bench.value("vco_en") == 0, "VCO not stopped by en")
    dut.en.value = 1
    verdict.check(await bench.lock(), "no lock after en rose")
    verdict.check(bench.value("band") == band, "band changed")
    verdict.check(len(bench.rose("div_sync", since)) >= 1, "no realignment")
    verdict.check(len([t for t, v in bench.changes["band"] if t > since]) >= 2, "no new search (not a cold start)")
    await bench.stop()
    verdict.close(bench)


# ======================================================================
# Band search accuracy and drift
# ======================================================================

async def target_offset(dut, share):
    name = f"target_{int(round(share * 10))}tenths_step"
    verdict = Verdict(name)
    misses, held = [], []
    for phase in range(16):
        step_hz = 22e6 if phase % 2 else 40e6
        sign = 1 if phase % 4 < 2 else -1
        params = Params.nominal()
        params = detune(params, 0.0, code=7, share=sign * share, step_hz=step_hz)
        pll = Pll(params, seed=1 + phase)
        pll.ref_phase_s = phase / 16 * 10e-9
        bench = Bench(dut, pll)
        await bench.start()
        locked = await bench.lock()
        if locked:
            await bench.wait(200)
        vtune = pll.vtune
        flagged = pll.vt_lo or pll.vt_hi or not 0.4 <= vtune <= 1.3
        start = f"phase {phase} ({'+' if sign > 0 else '-'}{step_hz / 1e6:.0f} MHz): "
        if locked and bench.state() != FAIL and flagged and held_by_hysteresis(pll):
            held.append(f"{start}band {bench.value('band')}, vtune {vtune:.4f}")
        elif not locked or flagged or bench.state() == FAIL:
            misses.append(f"{start}{'locked' if locked else 'no lock'}, band {bench.value('band')}, "
                          f"vtune {vtune:.2f}")
        await bench.stop()
    verdict.check(not misses, f"{len(misses)} of 16 missed: " + "; ".join(misses[:2]))
    verdict.miss(not held, HYSTERESIS_KEY,
                 f"{len(held)} of 16 locked inside the window with a flag held by the "
                 f"comparator's hysteresis: " + "; ".join(held[:2]))
    verdict.close()


# A lock point inside the window but within half the hysteresis of a trip
# keeps the flag that the pull-in's overshoot set, since vtune never comes
# back past the release. The band is right; only the flag is stale.
HYSTERESIS_KEY = "logic_check_hysteresis_flag"


def held_by_hysteresis(pll):
    params, vtune = pll.params, pll.vtune
    high = pll.vt_hi and not pll.vt_lo and (
        params.vt_hi_v - 0.5 * params.vt_hi_hyst_v < vtune < params.vt_hi_v)
    low = pll.vt_lo and not pll.vt_hi and (
        params.vt_lo_v < vtune < params.vt_lo_v + 0.5 * params.vt_lo_hyst_v)
    return high or low


for _share in (0.3, 0.4, 0.5):
    def _make(share):
        async def case(dut):
            await target_offset(dut, share)
        case.__name__ = case.__qualname__ = f"target_{int(round(share * 10))}tenths_step"
        return logic_case(case)
    globals()[f"target_{int(round(_share * 10))}tenths_step"] = _make(_share)


RAMP_STEP_C      = 1.0
RAMP_STEP_CYCLES = 20
SPAN_KEY         = "logic_temperature_span"


async def ramp(dut, name, start_c, end_c, figure):
    """Calibrate at start_c and ramp to end_c in steps of 1 K.

    The span held (lock and vtune inside the window at every sample) is a
    figure and, while it falls short of the range, a listed miss. Once lock
    is lost the acquisition must time out, with no recalibration while
    TIMEOUT.recalibrate is clear."""
    verdict = Verdict(name)
    pll = Pll(Params.nominal(), seed=1)
    pll.temperature_c = start_c
    bench = Bench(dut, pll)
    bench.probe_acquisition = False
    await bench.start()
    if not verdict.check(await bench.lock(), "no lock at the calibration temperature"):
        await bench.stop()
        verdict.close(bench)
        return
    band = bench.value("band")
    since = now_s()
    steps = round(abs(end_c - start_c) / RAMP_STEP_C)
    held_c, lost = start_c, ""
    outside = False
    for k in range(1, steps + 1):
        pll.temperature_c = start_c + (end_c - start_c) * k / steps
        await bench.wait(RAMP_STEP_CYCLES)
        inside = 0.6 <= pll.vtune <= 1.1
        outside = outside or not inside
        if lost:
            continue
        if bench.locked() and inside:
            held_c = pll.temperature_c
        else:
            lost = (f"{'vtune left the window' if bench.locked() else 'lock lost'} at "
                    f"{pll.temperature_c:.0f} C (vtune {pll.vtune:.3f} V)")
    span = abs(held_c - start_c)
    verdict.figure(figure, span)
    verdict.miss(not lost, SPAN_KEY,
                 f"{lost}, {span:.0f} K held after a calibration at {start_c:.0f} C")

    verdict.check(not bench.rose("div_sync", since), "loop realigned during the ramp")
    verdict.check(not [t for t, v in bench.changes["band"] if t > since], "band moved")
    verdict.check(gate_only_in_lock(bench, since), "gate_en high without lock")
    status = await bench.apb(STATUS)
    verdict.check(bool(status & 0x20) == outside,
                  f"STATUS vtune flag {bool(status & 0x20)}, vtune left the window {outside}")

    # Out of lock at the end: the acquisition times out and waits
    limit = bench.timing.acquire
    verdict.check(limit is not None, "the controller has no acquisition time-out")
    limit = limit or TIMEOUT_BOUND
    if not bench.locked():
        falls = [t for t, v in bench.changes["lock"] if v == "0"]
        waited = (now_s() - falls[-1]) / cycles_s(1)
        if waited < limit + 60:
            await bench.wait(math.ceil(limit + 60 - waited))
        flags = await bench.apb(TIMEOUT)
        verdict.check(flags & 0x10, f"TIMEOUT {flags:#04x} lacks the time-out "
                                    f"{limit + 60} cycles after lock was lost")
        verdict.check(bench.state() == ACQUIRE, f"state {bench.state()} after the time-out, "
                                                "not ACQUIRE, with the recalibration off")
        verdict.check(bench.value("band") == band and not bench.rose("div_sync", since),
                      "recalibrated with TIMEOUT.recalibrate clear")
        if not 0.6 <= pll.vtune <= 1.1:
            await bench.apb(STATUS, 0x20)
            await bench.wait(20)
            status = await bench.apb(STATUS)
            verdict.check(status & 0x20, "STATUS vtune flag not set again out of lock "
                                         f"with vtune at {pll.vtune:.2f} V")
    else:
        flags = await bench.apb(TIMEOUT)
        verdict.check(not flags & 0x10, "time-out flagged with the loop in lock")
    verdict.note(f"{span:.0f} K held after a calibration at {start_c:.0f} C")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def temperature_ramp_up(dut):
    await ramp(dut, "temperature_ramp_up", -40.0, 125.0, "held_span_cold_cal_c")


@logic_case
async def temperature_ramp_down(dut):
    await ramp(dut, "temperature_ramp_down", 125.0, -40.0, "held_span_hot_cal_c")


@logic_case
async def acquisition_timeout(dut):
    verdict = Verdict("acquisition_timeout")
    bench, locked = await locked_bench(dut)
    bench.probe_acquisition = False
    pll = bench.pll
    if not verdict.check(locked and await bench.tracked(), "no tracked lock"):
        await bench.stop()
        verdict.close(bench)
        return
    limit = bench.timing.acquire
    verdict.check(limit is not None, "the controller has no acquisition time-out")
    limit = limit or TIMEOUT_BOUND
    band = bench.value("band")

    # Pump held off and the VCO moved 23 MHz: the loop can never lock again
    pll.pump_blocked = True
    pll.temperature_c += 40.0
    dropped = await bench.wait_for(lambda: not bench.locked(), 300, 1)
    verdict.check(dropped, "lock held with the pump off and the VCO 23 MHz away")
    lost_at = now_s()
    await bench.wait(int(0.9 * limit))
    early = await bench.apb(TIMEOUT)
    verdict.check(not early & 0x10, f"time-out flagged {int(0.9 * limit)} cycles after "
                                    f"lock was lost, count {limit}")
    await bench.wait(limit - int(0.9 * limit) + 60)
    flags = await bench.apb(TIMEOUT)
    verdict.check(flags & 0x10, f"TIMEOUT {flags:#04x} lacks the time-out {limit + 60} cycles "
                                "after lock was lost")
    verdict.check(bench.state() == ACQUIRE, f"state {bench.state()}, not ACQUIRE, "
                                            "with the recalibration off")
    verdict.check(bench.value("band") == band and not bench.rose("div_sync", lost_at),
                  "recalibrated with TIMEOUT.recalibrate clear")
    verdict.check(bench.value("gate_en") == 0, "gate open without lock")

    # Recalibration enabled: a new search at once, and lock once the pump works
    enabled_at = now_s()
    await bench.apb(TIMEOUT, 0x01)
    restarted = await bench.wait_for(lambda: bench.state() in (START, CAL), 20, 1)
    verdict.check(restarted, "no recalibration after TIMEOUT.recalibrate was set")
    pll.pump_blocked = False
    verdict.check(await bench.lock(bench.timing.calibration + limit),
                  "no lock after the recalibration")
    searched = [t for t, v in bench.changes["band"] if t > enabled_at]
    verdict.check(len(searched) >= 2, "no new search")
    flags = await bench.apb(TIMEOUT)
    verdict.check(flags == 0x11, f"TIMEOUT reads {flags:#04x}, not 0x11")
    await bench.apb(TIMEOUT, 0x11)
    flags = await bench.apb(TIMEOUT)
    verdict.check(flags == 0x01, f"TIMEOUT reads {flags:#04x} after clearing the flag")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    await bench.stop()
    verdict.close(bench)


# ======================================================================
# Pump current step
# ======================================================================

def temperature_for(pll, vtune):
    """Temperature at which the locked loop sits at vtune."""
    params = pll.params
    table_hz = params.frequency(pll.band, vtune)
    return params.table_temp_c + (params.n * params.fref_hz / table_hz - 1) / (
        params.drift_ppm_per_c * 1e-6)


async def sweep_temperature(bench, start_c, end_c, cycles, steps=60):
    """Move the temperature in even steps; True if vtune stayed in the window while locked."""
    inside = True
    for k in range(1, steps + 1):
        bench.pll.temperature_c = start_c + (end_c - start_c) * k / steps
        await bench.wait(cycles // steps)
        inside = inside and 0.6 <= bench.pll.vtune <= 1.1
    return inside


async def icp_ramp(dut, name, step_on):
    """Lock at 25 C, carry vtune four taps past the upper threshold and back."""
    verdict = Verdict(name)
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    up = parameter(dut, "ICP_STEP_UP")
    down = parameter(dut, "ICP_STEP_DOWN")
    if not step_on:
        await bench.apb(PUMP, 0x00)
    if not (await bench.lock() and await bench.tracked()):
        verdict.check(False, "no tracked lock")
        await bench.stop()
        verdict.close(bench)
        return
    await bench.wait(200)
    start_tap = bench.committed()
    verdict.check(start_tap < down, f"committed tap {start_tap} not below the lower threshold {down}")
    home_c = pll.temperature_c
    top_c = temperature_for(pll, tap_v(up + 4))
    since = now_s()

    inside = await sweep_temperature(bench, home_c, top_c, 3000)
    await bench.wait(400)
    top_tap = bench.committed()
    top_icp = bench.value("icp")
    top_read = await bench.apb(PUMP)
    inside = await sweep_temperature(bench, top_c, home_c, 3000) and inside
    await bench.wait(400)
    end_tap = bench.committed()
    end_read = await bench.apb(PUMP)

    changes = [v for t, v in bench.changes["icp"] if t > since]
    moments = [t for t, v in bench.changes["icp"] if t > since]
    verdict.check(all(bench.values_between("gear", t, t)[0] == "0" and
                      bench.values_between("lock", t, t)[0] == "1" for t in moments),
                  "icp changed in gear or out of lock")
    lost = [t for t, v in bench.changes["lock"] if t > since and v == "0"]
    verdict.check(top_tap >= up, f"committed tap reached only {top_tap}, threshold {up}")
    verdict.check(end_tap <= down, f"committed tap came back only to {end_tap}, threshold {down}")
    if step_on:
        verdict.check(changes == ["00", "01"], f"icp changed as {changes}, not 01 to 00 and back")
        verdict.check(top_icp == 0b00 and top_read == 0x01,
                      f"icp {top_icp:02b} and PUMP {top_read:#04x} at the top")
    else:
        verdict.check(not changes, f"icp changed as {changes} with the step off")
        verdict.check(top_icp == 0b01 and top_read == 0x10,
                      f"icp {top_icp:02b} and PUMP {top_read:#04x} at the top")
    verdict.check(end_read == (0x11 if step_on else 0x10), f"PUMP reads {end_read:#04x} at the end")
    verdict.check(not lost, f"lock lost {len(lost)} times during the ramp")
    verdict.check(not bench.rose("div_sync", since), "loop realigned during the ramp")
    verdict.check(inside, "vtune left the window")
    verdict.note(f"taps {start_tap}, {top_tap}, {end_tap}, icp {' '.join(['01'] + changes)}")
    await bench.stop()
    verdict.close(bench)


@logic_case
async def icp_step_ramp(dut):
    await icp_ramp(dut, "icp_step_ramp", True)


@logic_case
async def icp_step_off(dut):
    await icp_ramp(dut, "icp_step_off", False)


# ======================================================================
# Relock and lock detection
# ======================================================================

@logic_case
async def relock_worst_tap(dut):
    verdict = Verdict("relock_worst_tap")
    slow = []
    worst = 0.0
    took = []
    for k in range(8):
        # Comparator 10 mV high with no hysteresis, lock point 9 mV above
        # tap 41: the hold keeps tap 40, about 23 mV under the lock point.
        params = dataclasses.replace(Params.nominal(), hold_offset_v=0.010, hold_hyst_v=0.5e-3)
        params = detune(params, 0.0, code=7, vtune=tap_v(41) + 0.009)
        pll = Pll(params, seed=1 + k)
        bench = Bench(dut, pll)
        await bench.start()
        if not (await bench.lock() and await bench.tracked()):
            verdict.check(False, f"residual {k}: no first lock")
            await bench.stop()
            continue
        await bench.wait(100)
        held = bench.committed()
        error = pll.vtune - tap_v(held)
        worst = max(worst, abs(error))
        dut.stby.value = 1
        await bench.wait(500)
        pll.realign_residual_s = (k - 4) * 417e-12 / 8
        dut.stby.value = 0
        exit_at = now_s()
        relocked = await bench.wait_for(lambda: pll.locked_within(5), RELOCK_CYCLES, 1)
        if relocked:
            took.append(now_s() - exit_at)
        else:
            slow.append(f"{pll.realign_residual_s * 1e12:.0f} ps")
        verdict.check(bench.value("band") == 7, f"band {bench.value('band')} after the relock")
        await bench.stop()
    verdict.check(worst >= 0.015, f"tap error only {worst * 1e3:.1f} mV, not the worst case")
    verdict.check(worst <= 0.025, f"tap error {worst * 1e3:.1f} mV over 25 mV")
    verdict.check(not slow, f"not within 5 ps {RELOCK_CYCLES} reference cycles after the exit "
                            "for residuals " + ", ".join(slow))
    if took:
        verdict.note(f"within 5 ps {min(took) * 1e6:.2f} to {max(took) * 1e6:.2f} us after the exit, "
                     f"tap {worst * 1e3:.1f} mV low")
    verdict.close()


async def phase_step(bench, step_s, cycles=300):
    """Jump the reference phase and watch wide against lock."""
    since = now_s()
    bench.pll.ref_phase_s += step_s
    wides = []
    for _ in range(cycles):
        await bench.edge("clk_div", EDGE_CYCLES)
        wides.append(int(bench.dut.wide_sync.value))
    return since, wides


@logic_case
async def wide_errors(dut):
    verdict = Verdict("wide_errors")
    bench, locked = await locked_bench(dut)
    verdict.check(locked, "no lock")
    exercised = False
    for ns in range(1, 10):
        for sign in (1, -1):
            label = f"{sign * ns:+d} ns"
            if not await bench.lock(RETURN_CYCLES):
                verdict.check(False, f"{label}: not locked before the step")
                continue
            await bench.wait(100)
            since, wides = await phase_step(bench, sign * ns * 1e-9)
            twice = any(sum(wides[k:k + 16]) >= 2 for k in range(len(wides)))
            lost = [t for t, v in bench.changes.get("lock", []) if t > since and v == "0"]
            verdict.check(bool(lost) == twice,
                          f"{label}: lock dropped {bool(lost)}, two wide cycles in 16 {twice}")
            exercised = exercised or (twice and bool(lost))
    verdict.check(exercised, "no step raised two wide cycles")
    verdict.check(gate_only_in_lock(bench), "gate_en high without lock")
    status = await bench.apb(STATUS)
    verdict.check(status & 0x02, "STATUS lacks the loss-of-lock flag")
    await bench.stop()
    verdict.close(bench)


# ======================================================================
# Registers
# ======================================================================

@logic_case
async def recalibrate(dut):
    verdict = Verdict("recalibrate")
    bench, locked = await locked_bench(dut)
    verdict.check(locked and await bench.tracked(), "no tracked lock")
    band = bench.value("band")
    since = now_s()
    await bench.apb(CTRL, 0x55)
    await bench.wait(30)
    verdict.check(bench.valid() == 0, "valid bit not cleared by the recalibration")
    verdict.check(bench.value("gate_en") == 0, "gate left open during the search")
    verdict.check(await bench.lock(), "no lock after the recalibration")
    verdict.check(bench.value("band") == band, "band differs after the recalibration")
    verdict.check(len([t for t, v in bench.changes["band"] if t > since]) >= 2, "no new search")
    ctrl = await bench.apb(CTRL)
    verdict.check(ctrl == 0x51, f"CTRL reads {ctrl:#04x}")
    await bench.stop()
    verdict.close(bench)


async def recalibration_searched(bench, since):
    return await bench.wait_for(
        lambda: len([t for t, v in bench.changes["band"] if t > since]) >= 2,
        bench.timing.start + SEARCH_CYCLES, 5)


@logic_case
async def recalibrate_bus_reset(dut):
    verdict = Verdict("recalibrate_bus_reset")
    for writes in (1, 2):
        label = f"after {writes} write{'s' if writes > 1 else ''}"
        bench, locked = await locked_bench(dut)
        if not verdict.check(locked and await bench.tracked(), f"{label}: no tracked lock"):
            await bench.stop()
            continue
        for write in range(writes):
            since = now_s()
            await bench.apb(CTRL, 0x55)
            verdict.check(await recalibration_searched(bench, since),
                          f"{label}: write {write + 1} started no search")
            verdict.check(await bench.lock() and await bench.tracked(),
                          f"{label}: no lock after write {write + 1}")
        await bench.wait(50)
        band = bench.value("band")
        reset_at = now_s()
        dut.presetn.value = 0
        await bench.wait(10)
        dut.presetn.value = 1
        await bench.wait(300)
        verdict.check(not [t for t, v in bench.changes["band"] if t > reset_at],
                      f"{label}: the bus reset started a search")
        verdict.check(not bench.rose("div_sync", reset_at), f"{label}: realigned after the bus reset")
        verdict.check(not [t for t, v in bench.changes["lock"] if t > reset_at and v == "0"],
                      f"{label}: lock lost after the bus reset")
        verdict.check(bench.value("band") == band and bench.valid() == 1,
                      f"{label}: band or VTUNE lost after the bus reset")
        ctrl = await bench.apb(CTRL)
        verdict.check(ctrl == 0x51, f"{label}: CTRL reads {ctrl:#04x} after the bus reset")

        # The crossing still works after the bus reset
        since = now_s()
        await bench.apb(CTRL, 0x55)
        verdict.check(await recalibration_searched(bench, since),
                      f"{label}: a write after the bus reset started no search")
        verdict.check(await bench.lock(), f"{label}: no lock after the last write")
        verdict.check(not bench.unknown, f"{label}: {bench.unknown} unknown output values")
        verdict.check(gate_only_in_lock(bench), f"{label}: gate_en high without lock")
        await bench.stop()
    verdict.close()


@logic_case
async def manual_band(dut):
    verdict = Verdict("manual_band")
    pll = Pll(Params.nominal(), seed=1)
    bench = Bench(dut, pll)
    await bench.start()
    await bench.apb(BAND, 0x07)
    await bench.apb(CTRL, 0x5d)
    verdict.check(await bench.lock(), "no lock in the manual band")
    verdict.check(bench.value("band") == 7, f"band {bench.value('band')}, not 7")
    await bench.apb(CTRL, 0x91)
    await bench.wait(20)
    verdict.check(bench.value("icp") == 1 and bench.value("itail") == 2, "icp or itail not written")
    await bench.stop()
    verdict.close(bench)
