#!/usr/bin/env python3
# ======================================================================
# hold.py  Tune-voltage hold bench: taps, comparator, hold, preset
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl import measure                        # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, setup  # noqa: E402
from whirl.measure import MeasureError           # noqa: E402
from whirl.spice import SimulationError, read_table, run  # noqa: E402

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TAPS = 64
LADDER_UNITS = 126
TAP_BASE = 28                # units below tap 0

SUPPLY_CODE = 32
TAP_DWELL = 250e-9           # each code of the staircase, read 2 ns before its end
TAP_READ = 2e-9
SUPPLY_READ = 50e-9          # supply current averaged over the end of code 32's dwell

COMPARE_CODES = (0, 32, 63)
RAMP_SPAN = 0.012            # either side of the held tap, beyond offset and half hysteresis
RAMP_TIME = 12e-6            # each direction, 2 mV/us
RAMP_SETTLE = 2e-6
MIN_PULSE = 50e-9            # shorter vt_above pulses are runts, not decisions

STEP_CODES = (0, 1, 31, 32, 63, 62, 0, 2)   # settling judged at every second change
STEP_TIME = 1e-6
STEP_EDGE = 100e-12
SETTLE_INDICES = (1, 3, 5)
DECISION_INDEX = 7           # 0 to 2 passes vtune, set halfway between the two taps

HOLD_CODES = (0, 63)
SAMPLE_HOLD_CODE = 63        # the larger departure at every corner
HOLD_START = 0.04            # vtune away from the tap, towards mid-rail
START_BAND = 1e-3            # vtune at time 0 against its .ic
PRESET_AT = 0.5e-6
HOLD_TIME = 30e-6
HOLD_MIN = 20e-6
SAMPLE_HOLD_TIME = 12e-6     # about twelve time constants of the redesigned filter
SAMPLE_HOLD_MIN = 10e-6
HOLD_WINDOW = 2e-6           # end of the hold that is judged
HELD_WINDOW = 0.2e-6         # vhold read this long, ending 50 ns before the preset closes
HELD_GUARD = 50e-9
SETTLE_BAND = 1e-3

PRESET_CODES = (0, 32, 63)
PRESET_BAND = 5e-3
PRESET_TIME = 8e-6           # after the preset closes

# The vtune check's restore closes the preset on the middle tap from where
# the check left vtune. The ends of the tap range bound a check whose band
# was one step off.
RESTORE_CODE = 32
RESTORE_STARTS = (0.4, 1.3)
RESTORE_C1_BAND = 0.1        # C1 near enough the tap that the next check reads right

ICP_CODE = 1

# A loss of reference leaves DN on from the first divided edge without a
# reference edge until whirl_seq drops cp_en, 9 to 11 clk_div cycles later
# (toggle synchroniser, 8-cycle gap, NOREF), so DN is held for 12 cycles.
# Taps 36 and 53 are the lowest stepped tap and the top of the vtune
# window at ss.
DROOP_CODES = (36, 53)
DROOP_ICP_CODE = 0
DROOP_TIME = 120e-9
DROOP_RESTORE_TIME = 6e-6


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def ideal_taps(vdd):
    """Ratiometric level of every tap at this supply."""
    vdd = measure._scalar(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    return (TAP_BASE + np.arange(TAPS)) / LADDER_UNITS * vdd


def tap_figures(vhold, vdd):
    """Mean, smallest and largest step and the worst error against the ideal taps.

    The worst error keeps its sign. Every figure is in volts."""
    vhold = measure._vector(vhold, "vhold")
    if vhold.size != TAPS:
        raise MeasureError(f"vhold: {vhold.size} taps, expected {TAPS}")
    error = vhold - ideal_taps(vdd)
    steps = np.diff(vhold)
    worst = int(np.argmax(np.abs(error)))
    return {
        "step_mean": float((vhold[-1] - vhold[0]) / (TAPS - 1)),
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "error_max": float(error[worst]),
        "error_code": worst,
    }


def staircase_taps(time, vhold):
    """vhold of every code of the staircase, read TAP_READ before each dwell ends."""
    time, vhold = measure._signal(time, vhold, ("time", "vhold"))
    ends = TAP_DWELL * np.arange(1, TAPS + 1) - TAP_READ
    if ends[-1] > time[-1] or time[0] > 0:
        raise MeasureError(f"staircase of {time[-1] * 1e6:.2f} us, "
                           f"{TAPS * TAP_DWELL * 1e6:.2f} us needed")
    return np.interp(ends, time, vhold)


def staircase_supply(time, current):
    """Supply current averaged over the end of SUPPLY_CODE's dwell."""
    end = (SUPPLY_CODE + 1) * TAP_DWELL - TAP_READ
    return measure.average(time, current, end - SUPPLY_READ, end)


def section(time, values, start, stop):
    """The samples of each signal in values between start and stop."""
    time = measure._vector(time, "time", minimum=2)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"too few points between {start:g} and {stop:g}")
    return time[inside], [measure._vector(value, "signal")[inside] for value in values]


def trip_figures(time, vtune, vhold, above, vdd):
    """Offset and hysteresis of one slow ramp up and down, in volts.

    Each trip point is vtune minus vhold where vt_above crosses half
    the supply. The offset is the mean of the two and the hysteresis
    the rising trip minus the falling one. A pulse of vt_above shorter
    than MIN_PULSE is dropped first, since the comparator can leave a
    runt of 10 to 20 ns at a slow trip, far inside a tracking interval."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    _, above = measure._signal(time, above, ("time", "vt_above"))
    half = measure._scalar(vdd, "vdd") / 2
    events = []
    for direction in ("rise", "fall"):
        try:
            events += [(edge, direction) for edge in measure.crossings(time, above, half, direction)]
        except measure.NoCrossingError as exc:
            raise MeasureError(f"vt_above has no {direction} on the ramp") from exc
    events.sort()
    index = 0
    while index < len(events) - 1:
        if events[index + 1][0] - events[index][0] < MIN_PULSE:
            del events[index:index + 2]
            index = max(index - 1, 0)
        else:
            index += 1
    trips = {}
    for direction in ("rise", "fall"):
        edges = [edge for edge, kind in events if kind == direction]
        if len(edges) != 1:
            raise MeasureError(f"vt_above changed {len(edges)} times in one direction "
                               f"({direction})")
        trips[direction] = float(np.interp(edges[0], time, vtune - vhold))
    return {
        "offset": 0.5 * (trips["rise"] + trips["fall"]),
        "hysteresis": trips["rise"] - trips["fall"],
    }


def worst_magnitude(values):
    """(name, value) of the figure farthest from zero, sign kept."""
    if not values:
        raise MeasureError("no figures to choose from")
    figures = {name: measure._scalar(value, str(name)) for name, value in values.items()}
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, figures[name]


def settle_time(time, value, start, stop, band):
    """Time after start from which value stays within band of its level at stop."""
    time, value = measure._signal(time, value, ("time", "value"))
    start = measure._scalar(start, "start")
    stop = measure._scalar(stop, "stop")
    band = measure._scalar(band, "band")
    if not time[0] <= start < stop <= time[-1] or band <= 0:
        raise MeasureError(f"window [{start:g}, {stop:g}] or band {band:g} does not fit the data")
    inside = (time > start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("too few points after the step")
    final = np.interp(stop, time, value)
    outside = np.flatnonzero(np.abs(value[inside] - final) > band)
    if outside.size == 0:
        return 0.0
    return float(time[inside][outside[-1]] - start)


def decision_time(time, above, vdd, start, stop):
    """Delay from start to the first fall of vt_above through half the supply.

    vt_above must be high at start, fall before stop and stay low until stop."""
    time, above = measure._signal(time, above, ("time", "vt_above"))
    start = measure._scalar(start, "start")
    stop = measure._scalar(stop, "stop")
    half = measure._scalar(vdd, "vdd") / 2
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] does not fit the data")
    if np.interp(start, time, above) < half:
        raise MeasureError("vt_above is low before the code change")
    inside = (time >= start) & (time <= stop)
    try:
        falls = measure.crossings(time[inside], above[inside], half, "fall")
    except measure.NoCrossingError as exc:
        raise MeasureError("vt_above does not fall after the code change") from exc
    try:
        rises = measure.crossings(time[inside], above[inside], half, "rise")
    except measure.NoCrossingError:
        rises = np.array([])
    if rises.size:
        raise MeasureError("vt_above rises again after the code change")
    return float(falls[0] - start)


def hold_figures(time, vtune, vhold, preset_at, minimum=HOLD_MIN, start=None):
    """Departure of vtune from the held tap at the end of the hold, and its settling.

    The held tap is vhold over the HELD_WINDOW ending HELD_GUARD before
    preset_at, when the preset switch is still open and vhold carries
    nothing, so it is the level that the tracking compared vtune with. The departure is the
    largest |vtune - held| over the last HOLD_WINDOW. Settling is the time
    after preset_at from which vtune stays within SETTLE_BAND of held, or
    the whole hold if it never does. With start, vtune must begin within
    START_BAND of it, since an operating point that fell back to ngspice's
    transient op can drop the .ic and start vtune hundreds of mV away."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    preset_at = measure._scalar(preset_at, "preset_at")
    if start is not None and abs(vtune[0] - measure._scalar(start, "start")) > START_BAND:
        raise MeasureError(f"vtune starts at {vtune[0]:.4f} V, not at its .ic of {start:.4f} V")
    if preset_at - HELD_GUARD - HELD_WINDOW < time[0]:
        raise MeasureError("no open-preset window before the hold")
    if time[-1] - preset_at < minimum:
        raise MeasureError(f"hold of {(time[-1] - preset_at) * 1e6:.1f} us, "
                           f"at least {minimum * 1e6:.0f} us needed")
    held = measure.average(time, vhold, preset_at - HELD_GUARD - HELD_WINDOW,
                           preset_at - HELD_GUARD)
    gap = vtune - held
    end = time >= time[-1] - HOLD_WINDOW
    if end.sum() < 3:
        raise MeasureError("too few points at the end of the hold")
    outside = np.flatnonzero((np.abs(gap) > SETTLE_BAND) & (time >= preset_at))
    if outside.size and outside[-1] == time.size - 1:
        settle = float(time[-1] - preset_at)
    elif outside.size:
        settle = float(time[outside[-1] + 1] - preset_at)
    else:
        settle = 0.0
    return {"drift": float(np.max(np.abs(gap[end]))), "settle": settle, "held": held}


def preset_figures(time, vtune, vhold, supply, preset_at, start=0.0):
    """Settling of vtune from start (0 V by default) after the preset closes, and
    the follower's peak drive.

    The tap is vhold over the HELD_WINDOW ending HELD_GUARD before
    preset_at. The settling is the time after preset_at from which vtune
    stays within PRESET_BAND of it, and a run that ends outside the band
    fails. The drive is the peak of whirl_vtdac's supply current after
    preset_at above its level over the same window."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    _, supply = measure._signal(time, supply, ("time", "supply"))
    preset_at = measure._scalar(preset_at, "preset_at")
    if preset_at - HELD_GUARD - HELD_WINDOW < time[0] or preset_at >= time[-1]:
        raise MeasureError("no open-preset window before the preset closes")
    start = measure._scalar(start, "start")
    if abs(np.interp(preset_at, time, vtune) - start) > START_BAND:
        raise MeasureError(f"vtune does not start from {start:g} V")
    window = (preset_at - HELD_GUARD - HELD_WINDOW, preset_at - HELD_GUARD)
    tap = measure.average(time, vhold, *window)
    quiescent = measure.average(time, supply, *window)
    after = time >= preset_at
    outside = np.flatnonzero((np.abs(vtune - tap) > PRESET_BAND) & after)
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"vtune is still {abs(vtune[-1] - tap) * 1e3:.1f} mV from the tap "
                           f"{(time[-1] - preset_at) * 1e6:.1f} us after the preset closed")
    settle = float(time[outside[-1] + 1] - preset_at) if outside.size else 0.0
    return {"settle": settle, "drive": float(supply[after].max() - quiescent), "tap": tap}


def droop_figures(time, vtune, vhold, c1, droop_at, preset_at):
    """Droop of C1 and vtune while DN is held into the enabled pump, and the
    restore by the preset from preset_at, in volts and seconds.

    The tap is vhold over the HELD_WINDOW ending HELD_GUARD before droop_at.
    vtune and C1 must come back within PRESET_BAND of it before the run ends."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    _, c1 = measure._signal(time, c1, ("time", "c1"))
    droop_at = measure._scalar(droop_at, "droop_at")
    preset_at = measure._scalar(preset_at, "preset_at")
    if not (time[0] < droop_at - HELD_GUARD - HELD_WINDOW and droop_at < preset_at < time[-1]):
        raise MeasureError("the droop and the preset do not fit the run")
    tap = measure.average(time, vhold, droop_at - HELD_GUARD - HELD_WINDOW, droop_at - HELD_GUARD)
    start = np.interp(droop_at, time, c1)
    after = time >= droop_at
    return {
        "tap": tap,
        "droop": float(start - c1[after].min()),
        "vtune_min": float(vtune[after].min()),
        "restore": within_time(time, vtune, tap, preset_at, PRESET_BAND),
        "restore_c1": within_time(time, c1, tap, preset_at, PRESET_BAND),
    }


def within_time(time, value, target, start, band):
    """Time after start from which value stays within band of target; the run
    must end inside the band."""
    time, value = measure._signal(time, value, ("time", "value"))
    target = measure._scalar(target, "target")
    start = measure._scalar(start, "start")
    band = measure._scalar(band, "band")
    if not time[0] <= start < time[-1] or band <= 0:
        raise MeasureError(f"start {start:g} or band {band:g} does not fit the data")
    outside = np.flatnonzero((np.abs(value - target) > band) & (time >= start))
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"still {abs(value[-1] - target) * 1e3:.1f} mV off at the end of the run")
    return float(time[outside[-1] + 1] - start) if outside.size else 0.0


def hold_error(step_max, offset, hysteresis, drift):
    """Largest held error against the lock point, in the plan's terms.

    The tracking holds the lower code of a dithering pair, so vtune at lock
    lies up to one step above the held tap, plus the comparator's offset
    and half its hysteresis, plus whatever the hold itself leaves."""
    parts = [measure._scalar(value, name) for name, value in
             (("step_max", step_max), ("offset", offset),
              ("hysteresis", hysteresis), ("drift", drift))]
    step_max, offset, hysteresis, drift = parts
    return step_max + abs(offset) + abs(hysteresis) / 2 + abs(drift)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def std_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / CELL_LIBRARY
    if not path.exists():
        raise SimulationError(f"no standard-cell netlist at {path}")
    return path


def deck_head(title, header, netlist, vdd):
    return [
        f"* {title}",
        f".include {header}",
        f".include {std_cells()}",
        f".include {netlist}",
        ".options method=trap",
        f"Vsup vdd 0 {vdd}",
    ]


def code_sources(prefix, code, vdd):
    """Code pins driven as the controller's outputs, through 1 k."""
    lines = []
    for bit in range(6):
        level = vdd * ((code >> bit) & 1)
        lines += [f"V{prefix}c{bit} {prefix}s{bit} 0 {level:.4f}",
                  f"R{prefix}c{bit} {prefix}s{bit} {prefix}c{bit} 1k"]
    return lines


def hold_instance(prefix, vtune):
    pins = " ".join(f"{prefix}c{bit}" for bit in range(5, -1, -1))
    return [f"X{prefix}hold {vtune} {pins} {prefix}vhold {prefix}above vdd 0 whirl_vtdac",
            "* controller input",
            f"X{prefix}load {prefix}above 0 0 vdd vdd {prefix}above_q sky130_fd_sc_hd__buf_1"]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def code_steps(changes, vdd):
    """Code pins starting at code 0 and changing to each (time, code) in turn."""
    lines = []
    for bit in range(6):
        points = [(0.0, 0.0)]
        previous = 0
        for when, code in changes:
            points += [(when, vdd * ((previous >> bit) & 1)),
                       (when + STEP_EDGE, vdd * ((code >> bit) & 1))]
            previous = code
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        lines += [f"Vc{bit} s{bit} 0 PWL({text})", f"Rc{bit} s{bit} c{bit} 1k"]
    return lines


def staircase_changes():
    return [(code * TAP_DWELL, code) for code in range(1, TAPS)]


def compare_section(index):
    """(start, ramp start, ramp end) of the section of COMPARE_CODES[index]."""
    length = RAMP_SETTLE + 2 * RAMP_TIME
    start = index * length
    return start, start + RAMP_SETTLE, start + length


def compare_changes():
    return [(compare_section(index)[0], code) for index, code in enumerate(COMPARE_CODES)
            if index > 0 or code != 0]


def tap_deck(header, netlist, vdd):
    lines = deck_head("whirl_vtdac taps on a code staircase", header, netlist, vdd)
    # Gear, because trap rings after each code change and leaves tens of uV
    # at the end of a 250 ns dwell, where gear leaves under 10 uV.
    lines = [line.replace("method=trap", "method=gear") for line in lines]
    lines += code_steps(staircase_changes(), vdd)
    lines += [f"Vvt vts 0 {vdd / 2:.4f}", "Rvt vts vt 1k"]
    lines += hold_instance("", "vt")
    lines.append(f".tran 1n {TAPS * TAP_DWELL:.6e} 0 20n")
    return "\n".join(lines + control(["run", "wrdata taps.txt v(vhold) i(Vsup)"]))


def compare_deck(header, netlist, vdd, centres):
    """One slow ramp up and down about each comparator code's own held level."""
    lines = deck_head("whirl_vtdac comparator on slow ramps", header, netlist, vdd)
    lines += code_steps(compare_changes(), vdd)
    points = []
    for index, code in enumerate(COMPARE_CODES):
        start, ramp, stop = compare_section(index)
        low, high = centres[code] - RAMP_SPAN, centres[code] + RAMP_SPAN
        if points:
            points.append((start, points[-1][1]))
        points += [(start + STEP_EDGE if points else 0.0, low), (ramp, low),
                   (ramp + RAMP_TIME, high), (stop, low)]
    text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    lines += [f"Vvt vts 0 PWL({text})", "Rvt vts vt 1k"]
    lines += hold_instance("", "vt")
    lines.append(f".tran 5n {compare_section(len(COMPARE_CODES) - 1)[2]:.6e} 0 20n")
    return "\n".join(lines + control(["run", "wrdata compare.txt v(vt) v(vhold) v(above)"]))


def step_deck(header, netlist, vdd, middle):
    """One-step code changes with vtune halfway between the taps of the decision."""
    lines = deck_head("whirl_vtdac one-step code changes", header, netlist, vdd)
    lines += code_steps([(index * STEP_TIME, code) for index, code in enumerate(STEP_CODES)
                         if index], vdd)
    lines += [f"Vvt vts 0 {middle:.6f}", "Rvt vts vt 1k"]
    lines += hold_instance("", "vt")
    lines.append(f".tran 1n {len(STEP_CODES) * STEP_TIME:.4e} 0 2n")
    return "\n".join(lines + control(["run", "wrdata steps.txt v(vhold) v(above)"]))


def bias_lines():
    return [
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "* tail diode and gate loads of the oscillator",
        "XMtail ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 "
        "ad=1.45 as=1.45 pd=12.9 ps=12.9",
        "XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        "XCvb vbvar 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
    ]


def hold_deck(header, netlist, vdd, code, start, name, length=HOLD_TIME):
    lines = deck_head(f"hold of tap {code} with the pump disabled", header, netlist, vdd)
    lines += bias_lines()
    lines += code_sources("", code, vdd)
    lines += hold_instance("", "vtune")
    # The PFD holds DN while the reference is missing, so the pump sees it
    # with en low.
    pins = {"up": 0, "upb": 1, "dn": 1, "dnb": 0, "en": 0, "gear": 0,
            "icp1": (ICP_CODE >> 1) & 1, "icp0": ICP_CODE & 1}
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}s 0 {vdd * level:.4f}", f"R{pin} {pin}s {pin} 1k"]
    on = PRESET_AT
    lines += [
        f"Vpreset presets 0 PWL(0 0 {on:.4e} 0 {on + 100e-12:.4e} {vdd})",
        "Rpreset presets preset 1k",
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vhold vtune vdd 0 whirl_cp",
        "Xlpf vtune gear vdd 0 whirl_lpf",
        "Xmon vtune vt_lo vt_hi vdd 0 whirl_vtmon",
        f".ic v(vtune)={start:.6f} v(xlpf.rc)={start:.6f}",
        # Without the nodeset, gmin and source stepping both fail at ff with
        # the class-A follower at tap 63, and the transient op drops the .ic.
        f".nodeset v(vhold)={ideal_taps(vdd)[code]:.6f}",
        f".tran 5n {PRESET_AT + length:.4e} 0 20n",
    ]
    return "\n".join(lines + control(["run", f"wrdata {name}.txt v(vtune) v(vhold)"]))


def preset_deck(header, netlist, vdd, code, name, start=0.0):
    """Preset from start (0 V by default) on vtune and C1, with whirl_vtdac on a
    supply of its own."""
    lines = deck_head(f"preset of tap {code} from {start:g} V", header, netlist, vdd)
    lines += bias_lines()
    lines += code_sources("", code, vdd)
    pins = " ".join(f"c{bit}" for bit in range(5, -1, -1))
    # The block's own supply shows the current that the follower draws to
    # source the preset. Its output capacitance discharges through vss when
    # the preset closes, so that spike stays out of the figure.
    lines += [f"Vholdsup vddh 0 {vdd}",
              f"Xhold vtune {pins} vhold above vddh 0 whirl_vtdac",
              "* controller input",
              "Xload above 0 0 vdd vdd above_q sky130_fd_sc_hd__buf_1"]
    pins = {"up": 0, "upb": 1, "dn": 1, "dnb": 0, "en": 0, "gear": 0,
            "icp1": (ICP_CODE >> 1) & 1, "icp0": ICP_CODE & 1}
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}s 0 {vdd * level:.4f}", f"R{pin} {pin}s {pin} 1k"]
    on = PRESET_AT
    # whirl_lpf holds the whole 200 pF of C1, so nothing is added beside
    # its C1 node (xlpf.rc).
    lines += [
        f"Vpreset presets 0 PWL(0 0 {on:.4e} 0 {on + 100e-12:.4e} {vdd})",
        "Rpreset presets preset 1k",
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vhold vtune vdd 0 whirl_cp",
        "Xlpf vtune gear vdd 0 whirl_lpf",
        "Xmon vtune vt_lo vt_hi vdd 0 whirl_vtmon",
        f".ic v(vtune)={start:.6f} v(xlpf.rc)={start:.6f}",
        f".tran 5n {PRESET_AT + PRESET_TIME:.4e} 0 20n",
    ]
    saved = "v(vtune) v(vhold) v(xlpf.rc) i(Vholdsup)"
    return "\n".join(lines + control(["run", f"wrdata {name}.txt {saved}"]))


def droop_deck(header, netlist, vdd, code, name, start):
    """Loss of reference at the stepped pump code: DN held into the enabled
    pump from vtune and C1 at start, then the pump disabled and the preset
    closed on the tap."""
    lines = deck_head(f"droop from tap {code} at icp code {DROOP_ICP_CODE}", header, netlist, vdd)
    lines += bias_lines()
    lines += code_sources("", code, vdd)
    lines += hold_instance("", "vtune")
    dn, off = PRESET_AT, PRESET_AT + DROOP_TIME
    edge = 100e-12
    pins = {"up": 0, "upb": 1, "gear": 0,
            "icp1": (DROOP_ICP_CODE >> 1) & 1, "icp0": DROOP_ICP_CODE & 1}
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}s 0 {vdd * level:.4f}", f"R{pin} {pin}s {pin} 1k"]
    for pin, first, at in (("dn", 0, dn), ("dnb", 1, dn), ("en", 1, off), ("preset", 0, off)):
        low, high = vdd * first, vdd * (1 - first)
        lines += [f"V{pin} {pin}s 0 PWL(0 {low:.4f} {at:.4e} {low:.4f} {at + edge:.4e} {high:.4f})",
                  f"R{pin} {pin}s {pin} 1k"]
    lines += [
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vhold vtune vdd 0 whirl_cp",
        "Xlpf vtune gear vdd 0 whirl_lpf",
        "Xmon vtune vt_lo vt_hi vdd 0 whirl_vtmon",
        f".ic v(vtune)={start:.6f} v(xlpf.rc)={start:.6f}",
        f".nodeset v(vhold)={start:.6f}",
        f".tran 1n {off + DROOP_RESTORE_TIME:.4e} 0 5n",
    ]
    saved = "v(vtune) v(vhold) v(xlpf.rc)"
    return "\n".join(lines + control(["run", f"wrdata {name}.txt {saved}"]))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def mismatch_header(header, workdir, seed):
    """Hand-run header with the kit's mismatch on, and the seed for every deck."""
    if os.environ.get("SIGNOFF_HEADER"):
        raise ValueError("signoff sets the mismatch and its seed in a signoff run")
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise ValueError(f"{header} has no mismatch switch to turn on")
    path = workdir / "header_mismatch.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                       f"set ng_nomodcheck\nset rndseed={seed}\n")
    return path


def sample_seed(hand_seed):
    """Mismatch seed of this run: signoff's SIGNOFF_SEED, a hand run's --seed, or None."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if hand_seed is not None:
        if text:
            raise ValueError("signoff sets the seed in a signoff run")
        return hand_seed
    if not text:
        return None
    try:
        return int(text)
    except ValueError as exc:
        raise ValueError(f"SIGNOFF_SEED {text!r} is not a seed") from exc


def check_mismatch(header, sample):
    """A sample run must have the kit's mismatch on, a nominal run off."""
    text = Path(header).read_text()
    on = ".param MC_MM_SWITCH=1" in text
    off = ".param MC_MM_SWITCH=0" in text
    if on == off:
        raise ValueError(f"{header} sets no single mismatch switch")
    if sample != on:
        raise ValueError(f"{'sample' if sample else 'nominal'} run with the mismatch "
                         f"{'on' if on else 'off'} in {header}")


def run_taps(paths, vdd, workdir):
    run(tap_deck(*paths, vdd), workdir, "taps")
    table = read_table(workdir / "taps.txt")
    vhold = staircase_taps(table["time"], table["v(vhold)"])
    supply = staircase_supply(table["time"], -table["i(Vsup)"])
    return vhold, supply


def run_compare(paths, vdd, workdir, vhold):
    centres = {code: vhold[code] for code in COMPARE_CODES}
    run(compare_deck(*paths, vdd, centres), workdir, "compare")
    table = read_table(workdir / "compare.txt")
    offsets, hysteresis = {}, {}
    for index, code in enumerate(COMPARE_CODES):
        _, ramp, stop = compare_section(index)
        part, (vtune, held, above) = section(table["time"], [table["v(vt)"], table["v(vhold)"],
                                                             table["v(above)"]], ramp, stop)
        found = trip_figures(part, vtune, held, above, vdd)
        offsets[code] = found["offset"]
        hysteresis[code] = found["hysteresis"]
    return offsets, hysteresis


def run_steps(paths, vdd, workdir, vhold):
    first = STEP_CODES[DECISION_INDEX - 1]
    second = STEP_CODES[DECISION_INDEX]
    middle = (vhold[first] + vhold[second]) / 2
    run(step_deck(*paths, vdd, middle), workdir, "steps")
    time, held, above = measure.read_signals(workdir / "steps.txt",
                                             "time", "v(vhold)", "v(above)")
    settles = {}
    for index in SETTLE_INDICES:
        start = index * STEP_TIME
        key = f"{STEP_CODES[index - 1]}_{STEP_CODES[index]}"
        settles[key] = settle_time(time, held, start, start + STEP_TIME, SETTLE_BAND)
    start = DECISION_INDEX * STEP_TIME
    decision = decision_time(time, above, vdd, start, start + STEP_TIME)
    return settles, decision


def run_hold(paths, vdd, workdir, codes=HOLD_CODES, length=HOLD_TIME, minimum=HOLD_MIN):
    ideal = ideal_taps(vdd)
    middle = vdd / 2
    drifts, settles = {}, {}
    for code in codes:
        start = ideal[code] + HOLD_START * np.sign(middle - ideal[code])
        name = f"hold_{code}"
        run(hold_deck(*paths, vdd, code, start, name, length), workdir, name)
        time, vtune, vhold = measure.read_signals(workdir / f"{name}.txt",
                                                  "time", "v(vtune)", "v(vhold)")
        found = hold_figures(time, vtune, vhold, PRESET_AT, minimum, start)
        drifts[code] = found["drift"]
        settles[code] = found["settle"]
    return drifts, settles


def run_preset(paths, vdd, workdir):
    settles, drives = {}, {}
    for code in PRESET_CODES:
        name = f"preset_{code}"
        run(preset_deck(*paths, vdd, code, name), workdir, name)
        table = read_table(workdir / f"{name}.txt")
        if abs(np.interp(PRESET_AT, table["time"], table["v(xlpf.rc)"])) > 1e-3:
            raise MeasureError(f"{name}: C1 does not start from 0 V")
        found = preset_figures(table["time"], table["v(vtune)"], table["v(vhold)"],
                               -table["i(Vholdsup)"], PRESET_AT)
        settles[code] = found["settle"]
        drives[code] = found["drive"]
    return settles, drives


def run_restore(paths, vdd, workdir):
    """Restore of the middle tap from each of RESTORE_STARTS, as the vtune check
    runs it."""
    settles = {}
    for start in RESTORE_STARTS:
        name = f"restore_{start * 1e3:.0f}mv"
        run(preset_deck(*paths, vdd, RESTORE_CODE, name, start), workdir, name)
        table = read_table(workdir / f"{name}.txt")
        if abs(np.interp(PRESET_AT, table["time"], table["v(xlpf.rc)"]) - start) > START_BAND:
            raise MeasureError(f"{name}: C1 does not start from {start:g} V")
        found = preset_figures(table["time"], table["v(vtune)"], table["v(vhold)"],
                               -table["i(Vholdsup)"], PRESET_AT, start)
        c1 = within_time(table["time"], table["v(xlpf.rc)"], found["tap"], PRESET_AT,
                         RESTORE_C1_BAND)
        settles[start] = (found["settle"], c1)
    return settles


def run_droop(paths, vdd, workdir):
    """Droop and restore from each of DROOP_CODES, vtune starting on its tap."""
    found = {}
    for code in DROOP_CODES:
        name = f"droop_{code}"
        start = ideal_taps(vdd)[code]
        run(droop_deck(*paths, vdd, code, name, start), workdir, name)
        table = read_table(workdir / f"{name}.txt")
        if abs(np.interp(PRESET_AT, table["time"], table["v(xlpf.rc)"]) - start) > START_BAND:
            raise MeasureError(f"{name}: C1 does not start from {start:.4f} V")
        found[code] = droop_figures(table["time"], table["v(vtune)"], table["v(vhold)"],
                                    table["v(xlpf.rc)"], PRESET_AT, PRESET_AT + DROOP_TIME)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--process", choices=PROCESSES, help="process section of a hand run")
    parser.add_argument("--rescap", choices=RESCAPS, help="res/cap section of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    parser.add_argument("--seed", type=int, help="device mismatch with this seed, for a hand run")
    parser.add_argument("--restore", action="store_true",
                        help="only the vtune check's restore of the middle tap, for a hand run")
    parser.add_argument("--droop", action="store_true",
                        help="only the loss of reference at the stepped pump code, for a hand run")
    args = parser.parse_args()
    if not args.dir:
        raise SimulationError("no run folder, give --dir or set SIGNOFF_DIR")
    workdir = Path(args.dir).resolve()
    seed = sample_seed(args.seed)
    header, netlist, vdd, _ = setup(args.corner, workdir, temp=args.temp, vdd=args.vdd,
                                    process=args.process, rescap=args.rescap)
    if args.seed is not None:
        header = mismatch_header(header, workdir, args.seed)
    check_mismatch(header, seed is not None)
    paths = (header, netlist)

    if args.droop:
        if seed is not None or args.restore:
            raise ValueError("the droop runs alone and without mismatch")
        for code, found in run_droop(paths, vdd, workdir).items():
            print(f"hold_droop_{code}_c1_mv = {found['droop'] * 1e3:.6g}")
            print(f"hold_droop_{code}_vtune_min_v = {found['vtune_min']:.6g}")
            print(f"hold_droop_{code}_restore_us = {found['restore'] * 1e6:.6g}")
            print(f"hold_droop_{code}_restore_c1_us = {found['restore_c1'] * 1e6:.6g}")
        return

    if args.restore:
        if seed is not None:
            raise ValueError("the restore runs without mismatch")
        restores = run_restore(paths, vdd, workdir)
        print(f"hold_restore_us = {max(v for v, _ in restores.values()) * 1e6:.6g}")
        print(f"hold_restore_c1_us = {max(c for _, c in restores.values()) * 1e6:.6g}")
        for start, (vtune, c1) in restores.items():
            print(f"hold_restore_{start * 1e3:.0f}mv_us = {vtune * 1e6:.6g}")
            print(f"hold_restore_c1_{start * 1e3:.0f}mv_us = {c1 * 1e6:.6g}")
        return

    # A mismatch sample is judged only on the held error, so it reads the
    # taps and comparator and one short hold. A nominal run adds the code
    # steps, both full holds and the presets from 0 V.
    vhold, supply = run_taps(paths, vdd, workdir)
    offsets, hysteresis = run_compare(paths, vdd, workdir, vhold)
    if seed is None:
        steps, decision = run_steps(paths, vdd, workdir, vhold)
        drifts, settles = run_hold(paths, vdd, workdir)
        presets, drives = run_preset(paths, vdd, workdir)
    else:
        drifts, _ = run_hold(paths, vdd, workdir, (SAMPLE_HOLD_CODE,), SAMPLE_HOLD_TIME,
                             SAMPLE_HOLD_MIN)

    taps = tap_figures(vhold, vdd)
    offset_code, offset = worst_magnitude(offsets)
    hyst_code = max(hysteresis, key=hysteresis.get)
    drift_code, drift = worst_magnitude(drifts)
    figures = [
        ("tap_step_mv", taps["step_mean"] * 1e3),
        ("tap_step_min_mv", taps["step_min"] * 1e3),
        ("tap_step_max_mv", taps["step_max"] * 1e3),
        ("tap_error_max_mv", taps["error_max"] * 1e3),
        ("tap_error_code", taps["error_code"]),
        ("offset_mv", offset * 1e3),
        ("offset_code", offset_code),
        ("hysteresis_mv", hysteresis[hyst_code] * 1e3),
        ("hysteresis_min_mv", min(hysteresis.values()) * 1e3),
        ("hold_drift_mv", drift * 1e3),
        ("hold_drift_code", drift_code),
        ("hold_error_mv", hold_error(taps["step_max"], offset, hysteresis[hyst_code],
                                     drift) * 1e3),
        ("supply_ua", supply * 1e6),
    ]
    if seed is None:
        preset_code = max(presets, key=presets.get)
        figures += [
            ("tap_settle_ns", max(steps.values()) * 1e9),
            ("decision_ns", decision * 1e9),
            ("hold_settle_us", max(settles.values()) * 1e6),
            ("hold_preset_us", presets[preset_code] * 1e6),
            ("hold_preset_code", preset_code),
            ("hold_preset_ma", max(drives.values()) * 1e3),
        ]
    for code in COMPARE_CODES:
        figures += [(f"offset_{code}_mv", offsets[code] * 1e3),
                    (f"hysteresis_{code}_mv", hysteresis[code] * 1e3)]
    for code, value in drifts.items():
        figures.append((f"hold_drift_{code}_mv", value * 1e3))
    if seed is None:
        for key, value in steps.items():
            figures.append((f"tap_settle_{key}_ns", value * 1e9))
        for code in PRESET_CODES:
            figures += [(f"hold_preset_{code}_us", presets[code] * 1e6),
                        (f"hold_preset_{code}_ma", drives[code] * 1e3)]
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as exc:
        print(f"hold bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("hold")
