#!/usr/bin/env python3
# ======================================================================
# loop.py  WHIRL loop settling and ten-cycle transistor runs
# ======================================================================
import argparse
import dataclasses
import importlib.util
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl import measure                                  # noqa: E402
from whirl.corners import setup                            # noqa: E402
from whirl.measure import MeasureError, NoCrossingError    # noqa: E402
from whirl.spice import SimulationError, run               # noqa: E402

PARENT = ROOT / "circuits" / "whirl_pll.spice"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VCO_PARENT = ROOT / "circuits" / "whirl_vco.spice"
TARGET_HZ = 2.40e9
FREF = 100e6
TMAX = 8e-12                 # 1/(50 f) at the locked 2.4 GHz
STEP = 200e-12               # reference phase step at release
T_SYNC = 30e-9               # realignment request
T_RELEASE = 60e-9            # preset opens, pump enabled in gear
GEAR_CYCLES = 130            # whirl_ctrl GEAR_CYCLES, doc/notes/loop-gear-count.md
AFTER_GEAR = 30              # reference cycles run once gear has dropped

# settling run: a second step in lock once gear has dropped, which no gear
# change ends, so the model is compared on the loop's own dynamics
DROP_CYCLES = 30             # reference cycles from the gear drop to the second step
SECOND_STEP = 100e-12
SECOND_CYCLES = 100          # reference cycles run after the second step
WINDOW = 20                  # reference cycles judged for lock
SETTLED_COUNT = 5            # last offsets averaged for the settled value
SETTLE_TOLERANCE = 5e-12
POWER_SPAN = 200e-9          # supply averaged over the last part
ITAIL_NOMINAL = 1
ICP_NOMINAL = 1              # 75 %: the measured Kvco is 1.4 times the plan
LOCK_VTUNES = np.round(np.arange(0.40, 1.301, 0.05), 3)
TAP_OFFSET = 28             # whirl_vtdac tap k at (28 + k) / 126 of vdd
LADDER_UNITS = 126
TAP_COUNT = 64
N = 24

# ten-cycle run on transistors, started in lock
SHORT_SYNC = 12e-9
SHORT_RELEASE = 30e-9
SHORT_CYCLES = 10
SHORT_OFFSET = 50e-12        # reference moved late at release
SHORT_POWER_CYCLES = 5
COUNT_TOLERANCE = 0.25       # VCO periods
VTUNE_LEAD = 1e-9            # vtune read this long before a reference edge

# settling run
# At 20 ps the settled offsets read 5 to 6 ps high against runs at 10 and
# 5 ps, which agree within 0.5 ps (doc/notes/loop-settling-timestep.md)
SETTLING_TMAX = 10e-12
EDGE_SHARPNESS = 20          # tanh gain on the divided sine
ALIGN_EDGE = 35e-9           # reference edge that the divided phase is set on
PHASE_START = 20e-9          # the divided phase runs from here


class BenchError(RuntimeError):
    pass


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Band and tap choice, as the calibration makes them
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class LockPoint:
    band: int
    centres: tuple           # every band's frequency at the preset vtune
    vtunes: np.ndarray
    curve: np.ndarray        # the band's frequency at vtunes
    vtune: float
    code: int


def lock_band(header, netlist, vdd, workdir):
    """Code whose frequency at the preset vtune is nearest the target."""
    vco = load_bench("vco")
    table = vco.band_table(header, netlist, vdd, True, workdir,
                           codes=range(16), vtunes=(vco.VTUNE_MID,))
    mid = {code: table[(code, vco.VTUNE_MID)][0] for code in range(16)}
    band = min(mid, key=lambda code: abs(mid[code] - TARGET_HZ))
    return band, mid


def lock_curve(header, netlist, vdd, band, workdir):
    """The band's frequency against vtune, on a 50 mV table."""
    vco = load_bench("vco")
    table = vco.band_table(header, netlist, vdd, True, workdir,
                           codes=(band,), vtunes=LOCK_VTUNES)
    return LOCK_VTUNES, np.array([table[(band, vtune)][0] for vtune in LOCK_VTUNES])


def lock_vtune(header, netlist, vdd, band, workdir):
    """vtune at which the band runs at the target."""
    vtunes, curve = lock_curve(header, netlist, vdd, band, workdir)
    return crossing_vtune(vtunes, curve, TARGET_HZ)


def crossing_vtune(vtunes, frequencies, target):
    """The one vtune where a tuning curve crosses the target."""
    try:
        found = measure.crossings(vtunes, frequencies - target, 0.0, "both")
    except NoCrossingError as exc:
        raise BenchError(f"tuning curve does not reach {target / 1e9:.3f} GHz") from exc
    if found.size != 1:
        raise BenchError(f"tuning curve crosses {target / 1e9:.3f} GHz {found.size} times")
    return float(found[0])


def tap_code(vtune, vdd):
    """whirl_vtdac code of the tap nearest vtune."""
    code = int(round(vtune / vdd * LADDER_UNITS - TAP_OFFSET))
    if not 0 <= code < TAP_COUNT:
        raise BenchError(f"lock vtune {vtune:.3f} V lies outside the tap range")
    return code


def tap_voltage(code, vdd):
    return (TAP_OFFSET + code) / LADDER_UNITS * vdd


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    sync: float
    release: float
    step: float
    gear_off: float
    gate_on: float
    stop: float
    second_at: float = float("inf")
    second_step: float = 0.0
    preset_off: float = None     # preset opening, at release unless given
    fast_off: float = 0.0        # tail_fast falls, low throughout unless given


def whole_stimulus():
    gear_off = T_RELEASE + GEAR_CYCLES / FREF
    return Stimulus(T_SYNC, T_RELEASE, STEP, gear_off, gear_off, gear_off + AFTER_GEAR / FREF)


def settling_stimulus():
    gear_off = T_RELEASE + GEAR_CYCLES / FREF
    second = gear_off + DROP_CYCLES / FREF
    return Stimulus(T_SYNC, T_RELEASE, STEP, gear_off, gear_off,
                    second + SECOND_CYCLES / FREF, second, SECOND_STEP)


def short_stimulus():
    # The tenth pumped edge is followed by 6 ns, enough for its divided
    # edge and pump pulse. Gear stays on, as after every realignment.
    stop = SHORT_RELEASE + (SHORT_CYCLES - 0.5) / FREF + 6e-9
    return Stimulus(SHORT_SYNC, SHORT_RELEASE, SHORT_OFFSET, 2 * stop, 0.0, stop,
                    fast_off=40e-12)


def reference_pwl(vdd, stop, release=T_RELEASE, step=STEP, edge=100e-12,
                  second_at=float("inf"), second_step=0.0):
    """100 MHz reference whose edges move by step at release, and by
    second_step more from second_at."""
    points = [(0.0, 0.0)]
    period = 1 / FREF
    start = 5e-9
    count = int((stop - start) / period) + 1
    for index in range(count):
        rise = start + index * period
        if rise > release:
            rise += step
        if rise > second_at:
            rise += second_step
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def gear_end():
    return T_RELEASE + GEAR_CYCLES / FREF


def run_stop():
    return gear_end() + AFTER_GEAR / FREF


def pwl_step(start, low, high, edge=100e-12):
    if start <= 0:
        return f"dc {high:g}"
    return f"pwl(0 {low:g} {start:.4e} {low:g} {start + edge:.4e} {high:g})"


def controls(band, code, vdd, stimulus=None):
    stimulus = stimulus or whole_stimulus()
    levels = {
        "band3": (band >> 3) & 1, "band2": (band >> 2) & 1,
        "band1": (band >> 1) & 1, "band0": band & 1,
        "itail1": (ITAIL_NOMINAL >> 1) & 1, "itail0": ITAIL_NOMINAL & 1,
        "icp1": (ICP_NOMINAL >> 1) & 1, "icp0": ICP_NOMINAL & 1,
        "vco_en": 1,
    }
    levels.update({f"vt_code{bit}": (code >> bit) & 1 for bit in range(6)})
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {vdd * level:.4f}", f"R{pin} {pin}_src {pin} 1k"]
    sync = stimulus.sync
    preset_off = stimulus.release if stimulus.preset_off is None else stimulus.preset_off
    gate = (f"pwl(0 0 {stimulus.gate_on:.4e} 0 {stimulus.gate_on + 100e-12:.4e} {vdd})"
            if stimulus.gate_on > 0 else f"dc {vdd}")
    fast = (f"pwl(0 {vdd:g} {stimulus.fast_off:.4e} {vdd:g} {stimulus.fast_off + 10e-12:.4e} 0)"
            if stimulus.fast_off > 0 else "dc 0")
    lines += [
        "* tail_fast high through the operating point bypasses the tail mirror's",
        "* and the core gate's slow filters, so the transient op that ff needs",
        "* leaves them at their DC levels rather than 0.3 V and 0.1 V short.",
        f"Vtail_fast tail_fast_src 0 {fast}",
        "Rtail_fast tail_fast_src tail_fast 1k",
        f"Vpreset preset_src 0 {pwl_step(preset_off, vdd, 0)}",
        "Rpreset preset_src preset 1k",
        f"Vcp_en cp_en_src 0 {pwl_step(stimulus.release, 0, vdd)}",
        "Rcp_en cp_en_src cp_en 1k",
        f"Vsync sync_src 0 pwl(0 0 {sync:.4e} 0 {sync + 100e-12:.4e} {vdd} "
        f"{sync + 5e-9:.4e} {vdd} {sync + 5.1e-9:.4e} 0)",
        "Rsync sync_src div_sync 1k",
        f"Vgear gear_src 0 {pwl_step(stimulus.gear_off, vdd, 0)}",
        "Rgear gear_src gear 1k",
        "* The gate stays closed until gear drops, as the controller keeps it",
        "* closed until lock. It then opens, so the supply figure holds the output.",
        f"Vgate_en gate_en_src 0 {gate}",
        "Rgate_en gate_en_src gate_en 1k",
    ]
    return lines


def parent_with_fixed_hold(netlist, code):
    """whirl_pll as whirl_pll_tap, whose hold is whirl_vtdac_tap at code."""
    text = PARENT.read_text()
    if text.count(" whirl_vtdac\n") != 1 or text.count(".subckt whirl_pll ") != 1:
        raise BenchError(f"{PARENT} does not hold one whirl_vtdac instance in whirl_pll")
    text = text.replace(".subckt whirl_pll ", ".subckt whirl_pll_tap ")
    text = text.replace(".ends whirl_pll", ".ends whirl_pll_tap")
    text = text.replace(" whirl_vtdac\n", " whirl_vtdac_tap\n")
    return hold_stand_in(netlist, code) + text


def loop_deck(header, netlist, vdd, band, code, stop, stimulus=None, saves=(),
              fixed_hold=False):
    """Whole loop; with fixed_hold, whirl_vtdac's selector is fixed at code
    (hold_stand_in), since the preset is open for the whole run."""
    stimulus = stimulus or whole_stimulus()
    vectors = " ".join(["v(xpll.ref) v(clk_div) v(vtune) i(vsense) v(clk_out) v(wide)", *saves])
    parent = (parent_with_fixed_hold(netlist, code) if fixed_hold
              else f".include {PARENT}")
    top = "whirl_pll_tap" if fixed_hold else "whirl_pll"
    return "\n".join([
        "* WHIRL loop on transistors",
        f".include {header}",
        f".include {Path(os.environ['PDK_ROOT']) / CELL_LIBRARY}",
        f".include {netlist}",
        f".include {VCO_PARENT}",
        parent,
        ".options method=trap klu gmin=1e-15 abstol=1e-11",
        f"Vdd vdd_src 0 {vdd}",
        "Vsense vdd_src vdd 0",
        f"Vref ref_src 0 pwl({reference_pwl(vdd, stop, stimulus.release, stimulus.step)})",
        "Rref ref_src ref_in 50",
        *controls(band, code, vdd, stimulus),
        "Cload_div clk_div 0 10f",
        "Xpll ref_in band3 band2 band1 band0 itail1 itail0 icp1 icp0",
        "+ gear cp_en preset vco_en tail_fast div_sync gate_en",
        "+ vt_code5 vt_code4 vt_code3 vt_code2 vt_code1 vt_code0",
        f"+ clk_out clk_div wide vt_lo vt_hi vt_above vtune vdd 0 {top}",
        "Cclk_out clk_out 0 250f",
        "* At ff the whole deck's operating point is found only by the",
        "* transient op, whose long steps let the tank ring up until they",
        "* fail. 20 ohm across the tank holds it still there and opens before",
        "* the kick, and the coil shorts it at DC. 100 ohm leaves the start-up",
        "* gain near one once tail_fast gives the tail its full current.",
        "Vdamp damp 0 pwl(0 1 40p 1 50p 0)",
        "Sdamp xpll.outp xpll.outn damp 0 tank_damp",
        ".model tank_damp sw vt=0.5 vh=0.1 ron=20 roff=1e12",
        "* differential kick to leave the operating point",
        "Ikick xpll.outn xpll.outp pulse(0 0.5m 0.1n 20p 20p 60p 1)",
        f".ic v(vtune)={tap_voltage(code, vdd):.4f}",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TMAX} {stop:.6e} 0 {TMAX}",
        f"wrdata loop.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------
# Behavioural oscillator and dividers
# ----------------------------------------------------------------------

# whirl_vtdac instances that the stand-in leaves out: the code drivers, the
# selector's transmission gates and the selector's wire loads. The names are
# used, since the simulated netlist need not keep the file's comments.
HOLD_DROPPED = re.compile(r"^(X[IJ]c\d|X[NP]\d_\d+[ab]|Cw[cb]\d|Cwn\d+)\b", re.IGNORECASE)


def hold_stand_in(netlist, code):
    """whirl_vtdac at a fixed code, as the subcircuit whirl_vtdac_tap.

    The code is fixed for the whole run and the preset is open, so the
    64-way selector and its drivers (most of the block's MOSFETs) never
    switch. Everything else (ladder, bias, follower, comparator, their wire
    loads) is taken from the simulated netlist itself, with the follower's
    input on tap code of the ladder."""
    if not 0 <= code < TAP_COUNT:
        raise BenchError(f"vt_code {code} is outside 0 to {TAP_COUNT - 1}")
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt whirl_vtdac .*?^\.ends whirl_vtdac\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BenchError(f"{netlist} holds no whirl_vtdac subcircuit")
    lines = match.group(0).splitlines()
    header, body = lines[0], lines[1:-1]
    tap = f"t{code}"
    kept, dropped = [], 0
    for line in body:
        if HOLD_DROPPED.match(line):
            dropped += 1
            continue
        words = line.split()
        if words and not line.startswith(("*", "+")):
            line = " ".join(tap if word.lower() == "sel" else word for word in words)
        kept.append(line)
    if dropped < 2 * TAP_COUNT:
        raise BenchError(f"whirl_vtdac's selector was not found ({dropped} instances left out)")
    if not any(tap in line.split() for line in kept):
        raise BenchError(f"whirl_vtdac's ladder has no node {tap}")
    if any("sel" in line.lower().split() for line in kept):
        raise BenchError("whirl_vtdac's node sel is still driven after the selector was left out")
    return "\n".join([re.sub("whirl_vtdac", "whirl_vtdac_tap", header, count=1), *kept,
                      ".ends whirl_vtdac_tap", ""])


def frequency_pwl(vtunes, frequencies, control="v(xvar.gatep)"):
    """B-source pwl of the divided frequency error against the varactor gate.

    The VCO follows the varactors' gate-to-channel voltage. The channel
    nodes are held stiff, so the gate node behind its resistor is the
    control, and at DC it sits at vtune, where the tuning curve was read."""
    pairs = [f"{vtune:.4f}, {(frequency - TARGET_HZ) / N:.6e}"
             for vtune, frequency in zip(vtunes, frequencies)]
    return f"pwl({control}, " + ", ".join(pairs) + ")"


def settling_deck(header, netlist, vdd, code, curve, stop, align=0.0, stimulus=None,
                  start_vtune=None, saves=(), tmax=SETTLING_TMAX, output="settling.txt",
                  phase_start=PHASE_START):
    """PFD, pump, filter, hold and bias on transistors, the rest behavioural.

    The phase node holds the divided phase in cycles away from the 100 MHz
    grid, so its value stays small and keeps its resolution over the run.
    vtune and C1 start at start_vtune, or at the tap's voltage."""
    stimulus = stimulus or settling_stimulus()
    reference = reference_pwl(vdd, stop, stimulus.release, stimulus.step,
                              second_at=stimulus.second_at, second_step=stimulus.second_step)
    vtunes, frequencies = curve
    first_edge = 5e-9 + 50e-12
    phase = -first_edge * FREF + align
    vectors = " ".join(["v(ref) v(clk_div) v(vtune) i(vsense) v(phase)", *saves])
    if start_vtune is None:
        initial = f"v(vtune)={tap_voltage(code, vdd):.4f}"
    else:
        initial = f"v(vtune)={start_vtune:.6f} v(xlpf.rc)={start_vtune:.6f}"
    return "\n".join([
        "* WHIRL loop settling with a behavioural oscillator and dividers",
        f".include {header}",
        f".include {Path(os.environ['PDK_ROOT']) / CELL_LIBRARY}",
        f".include {netlist}",
        ".options method=trap klu gmin=1e-15 abstol=1e-11",
        f"Vdd vdd_src 0 {vdd}",
        "Vsense vdd_src vdd 0",
        f"Vref ref_src 0 pwl({reference})",
        "Rref ref_src ref_in 50",
        *controls(0, code, vdd, stimulus),
        "",
        "* ---- Transistor blocks, wired as in whirl_pll ----",
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "Xref ref_in ref vdd 0 whirl_refbuf",
        "Xpfd ref clk_div 0 up upb dn dnb wide vdd 0 whirl_pfd",
        "Xcp up upb dn dnb cp_en preset gear icp1 icp0 iref vhold vtune vdd 0 whirl_cp",
        "Xlpf vtune gear vdd 0 whirl_lpf",
        "Xmon vtune vt_lo vt_hi vdd 0 whirl_vtmon",
        "* whirl_vtdac with its selector fixed at the run's code",
        hold_stand_in(netlist, code),
        "Xhold vtune vt_code5 vt_code4 vt_code3 vt_code2 vt_code1 vt_code0",
        "+ vhold vt_above vdd 0 whirl_vtdac_tap",
        "",
        "* ---- Loads of the missing blocks ----",
        "* The VCO's tail draws ibias through its reference diode, so the tail",
        "* is kept with its enable low and its tank pins held at vdd.",
        "Xtail vdd vdd vdd vdd ibias 0 0 itail1 itail0 vdd 0 whirl_vco_tail",
        "* The varactors load vtune with about 5 pF behind 1 k, mostly their",
        "* tank coupling capacitors, so they are kept with the tank at vdd.",
        "Xvar vdd vdd vtune vbvar vdd 0 whirl_varactor",
        "* the divider's retimer clocks from ref",
        "Xretime ref vdd 0 0 vdd vdd retimed sky130_fd_sc_hd__dfxtp_1",
        "Cload_div clk_div 0 10f",
        "",
        "* ---- Oscillator and divide-by-24 ----",
        "* The phase is clamped to zero until PHASE_START and integrates from",
        "* there. At ff every homotopy of the operating point fails, and the",
        "* transient op left up to 0.44 cycles on a free phase node, a different",
        "* amount in the aligning run than in the run it aligns.",
        f"Bphase 0 phase I = u(time - {phase_start:.4e}) * {frequency_pwl(vtunes, frequencies)}",
        f"Bclamp phase 0 I = 1e3 * v(phase) * (1 - u(time - {phase_start:.4e}))",
        "Cphase phase 0 1",
        f"Bdiv divided 0 V = {vdd / 2:.4f}*(1 + tanh({EDGE_SHARPNESS}*sin(2*pi*"
        f"({FREF:g}*time + {phase:.6f} + v(phase)))))",
        "Xdivbuf divided 0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_4",
        "",
        f".ic {initial} v(phase)=0",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tmax:g} {stop:.6e} 0 {tmax:g}",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

SETTLING = {
    "step_s": STEP,
    "release_s": T_RELEASE,
    "tolerance_s": SETTLE_TOLERANCE,
    "settled_count": SETTLED_COUNT,
    "definition": "integral of the offset's distance from its settled value (the mean of "
                  "the last settled_count offsets of the record) from the second step on, "
                  "over the second step",
}


def figures(path, vdd, stop, reference="v(xpll.ref)"):
    time, ref, div, vtune, current = measure.read_signals(
        path, "time", reference, "v(clk_div)", "v(vtune)", "i(vsense)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > T_RELEASE]
    times, offsets = measure.edge_offsets(ref_edges, div_edges)
    settled, departure = measure.lock_error(offsets, window=WINDOW, settle=SETTLED_COUNT)
    power = vdd * measure.average(time, current, stop - POWER_SPAN, stop)
    found = {
        "lock_error_ps": departure * 1e12,
        "static_offset_ps": settled * 1e12,
        "power_mw": power * 1e3,
        "vtune_v": float(np.mean(vtune[time > stop - POWER_SPAN])),
    }
    try:
        found["settle_us"] = (measure.settling_time(times, offsets, SETTLE_TOLERANCE, settled)
                              - T_RELEASE) * 1e6
    except MeasureError as exc:
        print(f"# not settled: {exc}", file=sys.stderr)
    return found, (times, offsets, time, vtune)


def lock_point(header, netlist, vdd, workdir):
    """Band, tuning curve, lock vtune and tap, as the calibration finds them."""
    band, mid = lock_band(header, netlist, vdd, workdir / "bands")
    vtunes, curve = lock_curve(header, netlist, vdd, band, workdir / "lock_vtune")
    vlock = crossing_vtune(vtunes, curve, TARGET_HZ)
    return LockPoint(band, tuple(float(mid[code]) for code in range(16)), vtunes, curve,
                     vlock, tap_code(vlock, vdd))


def transistor_loop(header, netlist, vdd, workdir, corner):
    """Whole loop at a corner: figures, phase-error trace and settling definition.

    The loop starts on the corner's own band and on the tap nearest its lock
    vtune, both read from the vco bench's band table."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    point = lock_point(header, netlist, vdd, workdir)
    band, vlock, code = point.band, point.vtune, point.code
    stop = run_stop()
    start = monotonic()
    run(loop_deck(header, netlist, vdd, band, code, stop), workdir, "loop")
    minutes = (monotonic() - start) / 60
    found, trace = figures(workdir / "loop.txt", vdd, stop)
    found.update({"run_minutes": minutes, "lock_band": band, "lock_vtune_v": vlock,
                  "vt_code": code})
    times, offsets, _, _ = trace
    return {
        "corner": corner,
        "figures": found,
        "trace": {"time_s": times, "offset_s": offsets},
        "settling": dict(SETTLING, gear_cycles=GEAR_CYCLES, record_end_s=stop),
        "waveforms": trace,
    }


# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------

def alignment(path, vdd, edge=ALIGN_EDGE):
    """Divided phase, in reference cycles, that puts clk_div on the aligning edge."""
    time, ref, div, phase = measure.read_signals(path, "time", "v(ref)", "v(clk_div)",
                                                 "v(phase)")
    if abs(phase[0]) > 1e-9:
        raise BenchError(f"the divided phase began at {phase[0]:.3g} cycles, not at zero")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    times, offsets = measure.edge_offsets(ref_edges, div_edges)
    nearest = int(np.argmin(np.abs(times - edge)))
    if abs(times[nearest] - edge) > 1e-9:
        raise BenchError(f"no divided edge paired with the reference edge at {edge:.3g} s")
    return float(offsets[nearest] * FREF)


def settled_before(times, offsets, at, what):
    """Mean of the last settled_count offsets whose reference edge comes before at."""
    before = offsets[times < at - 1e-9]
    if before.size < SETTLED_COUNT:
        raise BenchError(f"{before.size} comparisons before {what}, "
                         f"{SETTLED_COUNT} needed")
    return float(np.mean(before[-SETTLED_COUNT:]))


def settling_figures(times, offsets, stimulus):
    """Offsets in and out of gear, the gear-drop step, and the second step's settling.

    settle_us is the integrated settling after the second step, which no
    gear change ends; settle_band_us the last exit from the 5 ps band, which
    jumps with the threshold where a slow tail grazes the band."""
    settled, departure = measure.lock_error(offsets, window=WINDOW, settle=SETTLED_COUNT)
    in_gear = settled_before(times, offsets, stimulus.gear_off, "the gear drop")
    free = settled_before(times, offsets, stimulus.second_at, "the second step")
    found = {
        "lock_error_ps": departure * 1e12,
        "static_offset_ps": settled * 1e12,
        "gear_offset_ps": in_gear * 1e12,
        "free_offset_ps": free * 1e12,
        "gear_step_ps": (free - in_gear) * 1e12,
    }
    found["settle_us"] = measure.integrated_settling(
        times, offsets, stimulus.second_at, stimulus.second_step, settled) * 1e6
    for name, start, stop in (("settle_first_us", stimulus.release, stimulus.gear_off),
                              ("settle_band_us", stimulus.second_at, stimulus.stop)):
        span = (times > start) & (times <= stop)
        level = in_gear if stop == stimulus.gear_off else settled
        try:
            found[name] = (measure.settling_time(times[span], offsets[span],
                                                 SETTLE_TOLERANCE, level) - start) * 1e6
        except MeasureError as exc:
            print(f"# {name} not settled: {exc}", file=sys.stderr)
    return found


def settling_loop(header, netlist, vdd, workdir, corner, point=None):
    """Settling after the phase steps with the oscillator and dividers behavioural.

    The divided phase is set on the reference edge at 35 ns by a short first
    run, as the realignment at 30 ns sets it in the whole loop. Returns what
    transistor_loop returns."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    point = point or lock_point(header, netlist, vdd, workdir)
    band, vlock, code = point.band, point.vtune, point.code
    curve = (point.vtunes, point.curve)
    stimulus = settling_stimulus()
    start = monotonic()
    run(settling_deck(header, netlist, vdd, code, curve, T_RELEASE), workdir / "align", "settling")
    align = alignment(workdir / "align" / "settling.txt", vdd)
    run(settling_deck(header, netlist, vdd, code, curve, stimulus.stop, align), workdir,
        "settling")
    minutes = (monotonic() - start) / 60
    time, ref, div, vtune = measure.read_signals(
        workdir / "settling.txt", "time", "v(ref)", "v(clk_div)", "v(vtune)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    times, offsets = measure.edge_offsets(ref_edges[ref_edges > T_RELEASE], div_edges)
    found = settling_figures(times, offsets, stimulus)
    found.update({"run_minutes": minutes, "lock_band": band, "lock_vtune_v": vlock,
                  "vt_code": code, "alignment_ps": align / FREF * 1e12,
                  "vtune_v": float(np.mean(vtune[time > stimulus.stop - POWER_SPAN]))})
    return {
        "corner": corner,
        "figures": found,
        "trace": {"time_s": times, "offset_s": offsets},
        "settling": dict(SETTLING, gear_cycles=GEAR_CYCLES, record_end_s=stimulus.stop,
                         second_at_s=stimulus.second_at, second_step_s=stimulus.second_step),
        "waveforms": (times, offsets, time, vtune),
    }


# ----------------------------------------------------------------------
# Ten cycles on transistors, started in lock
# ----------------------------------------------------------------------

def short_figures(path, vdd, gain_sign, stimulus):
    time, ref, div, clock, vtune, current = measure.read_signals(
        path, "time", "v(xpll.ref)", "v(clk_div)", "v(xpll.clkp)", "v(vtune)", "i(vsense)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > stimulus.release]
    power_start = stimulus.stop - SHORT_POWER_CYCLES / FREF
    power = vdd * measure.average(time, current, power_start, stimulus.stop) * 1e3
    try:
        vco_edges = measure.crossings(time, clock, vdd / 2, "rise")
    except NoCrossingError:
        # A VCO that never starts divides nothing, so both checks fail.
        print(f"# ten-cycle run: the VCO did not start (clkp {clock.min():.3f} "
              f"to {clock.max():.3f} V)")
        return {"count_ok": False, "correction_ok": False, "power_mw": power}
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    if ref_edges.size != SHORT_CYCLES:
        raise BenchError(f"{ref_edges.size} reference edges after release, "
                         f"{SHORT_CYCLES} expected")
    times, offsets = measure.edge_offsets(ref_edges, div_edges)
    pumped = div_edges[(div_edges > stimulus.release - 5e-9) & (div_edges < vco_edges[-1])]

    # vtune before the first pumped edge and after the last
    before = np.interp(ref_edges[0] - VTUNE_LEAD, time, vtune)
    after = np.interp(stimulus.stop, time, vtune)
    move = float(after - before)

    return {
        "count_ok": measure.count_ok(vco_edges, pumped, N, COUNT_TOLERANCE),
        "correction_ok": measure.correction_ok(offsets, move, gain_sign),
        "power_mw": power,
        "short_offset_ps": float(np.mean(offsets)) * 1e12,
        "short_vtune_move_mv": move * 1e3,
        "short_worst_count": float(np.max(np.abs(
            measure.division_counts(vco_edges, pumped) - N))),
    }


def ten_cycle_loop(header, netlist, vdd, workdir, corner, point=None):
    """Whole loop for ten reference cycles from lock, with the reference 50 ps late."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    point = point or lock_point(header, netlist, vdd, workdir)
    band, vlock, code = point.band, point.vtune, point.code
    slope = np.gradient(point.curve, point.vtunes)
    gain_sign = 1 if np.interp(vlock, point.vtunes, slope) > 0 else -1
    stimulus = short_stimulus()
    start = monotonic()
    run(loop_deck(header, netlist, vdd, band, code, stimulus.stop, stimulus,
                  saves=("v(xpll.clkp)",), fixed_hold=True), workdir / "short", "loop")
    minutes = (monotonic() - start) / 60
    found = short_figures(workdir / "short" / "loop.txt", vdd, gain_sign, stimulus)
    found["short_run_minutes"] = minutes
    return {"corner": corner, "figures": found}


def plot(trace, band, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    times, offsets, time, vtune = trace
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(times * 1e6, offsets * 1e12, ".-", markersize=3)
    top.set_ylabel("div - ref edge (ps)")
    top.set_title(f"WHIRL loop settling, behavioural oscillator and dividers, {corner}, "
                  f"band {band}\n(benches/loop.py --corner {corner}, schematic)", fontsize=9)
    top.grid(True)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e6, vtune[::step])
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


def stamp(step, started):
    print(f"# {step} done at {(monotonic() - started) / 60:.1f} min", file=sys.stderr, flush=True)


def stages(jobs, started, work):
    """Taker of each named stage's result, run in order or side by side.

    With one job a stage runs when its result is first taken, in the order
    taken. With more, the stages start in the order given as jobs come free,
    each in its own ngspice runs."""
    done = {}

    def timed(name):
        if name not in done:
            done[name] = work[name]()
            stamp(name, started)
        return done[name]

    if jobs == 1:
        return timed, None
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = {name: pool.submit(timed, name) for name in work}
    return (lambda name: futures[name].result()), pool


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--plot")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole loop on transistors after the phase step")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=1,
                        help="settling run, ten-cycle run and model fit side by side, "
                             "started in that order")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"build/runs/loop/{corner}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, _ = setup(corner, workdir)

    if args.whole:
        result = transistor_loop(header, netlist, vdd, workdir, corner)
        show(result["figures"])
        if args.plot:
            plot(result["waveforms"], result["figures"]["lock_band"], corner, args.plot)
        return

    started = monotonic()
    point = lock_point(header, netlist, vdd, workdir)
    stamp("lock point", started)

    # The model takes this run's band table, tuning curve and lock vtune.
    model = load_bench("model")
    take, pool = stages(args.jobs, started, {
        "settling run": lambda: settling_loop(header, netlist, vdd, workdir, corner, point),
        "ten-cycle run": lambda: ten_cycle_loop(header, netlist, vdd, workdir, corner, point),
        "model fit": lambda: model.fit_for_step(header, netlist, vdd, workdir / "model",
                                                corner, point),
    })
    try:
        report(take, model, workdir, started)
    finally:
        if pool is not None:
            pool.shutdown(cancel_futures=True)
    if args.plot:
        plot(take("settling run")["waveforms"], point.band, corner, args.plot)


def report(take, model, workdir, started):
    settling = take("settling run")
    print("# lock_error_ps from the settling run (behavioural oscillator and dividers)")
    show(settling["figures"])
    print("# power_mw, count_ok and correction_ok from the ten-cycle run on transistors")
    show(take("ten-cycle run")["figures"])
    try:
        params, fitted = take("model fit")
        found = settling["figures"]
        free, gear = model.charges_from_offsets(params, found["gear_offset_ps"] * 1e-12,
                                                found["free_offset_ps"] * 1e-12)
        params = dataclasses.replace(params, static_charge_c=free, gear_static_charge_c=gear)
        (workdir / "model" / "params.txt").write_text(repr(params) + "\n")
        step = model.step_settling(params, model.step_start(settling), settling["settling"])
        model_settle = step["settle_s"] * 1e6
        error = model.settle_error_pct(model_settle, found["settle_us"])
    except (KeyError, model.BenchError) as exc:
        raise BenchError(f"model step: {exc}") from exc
    times, offsets = step["time_s"], step["offset_s"]
    stimulus = settling_stimulus()
    print("# model_settle_us from the model after the settling run's second step, with the")
    print("# static charges that put its settled offsets where the settling run's are")
    show({"model_settle_us": model_settle, "settle_error_pct": error,
          "model_pump_gain": fitted["pump_gain"],
          "model_static_charge_fc": free * 1e15,
          "model_gear_static_charge_fc": gear * 1e15,
          "model_gear_offset_ps": settled_before(times, offsets, stimulus.gear_off,
                                                 "the model's gear drop") * 1e12,
          "model_free_offset_ps": settled_before(times, offsets, stimulus.second_at,
                                                 "the model's second step") * 1e12,
          "model_settled_offset_ps": float(np.mean(offsets[-SETTLED_COUNT:])) * 1e12})
    stamp("model step", started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("loop")
