#!/usr/bin/env python3
# ======================================================================
# hold.py  Tune-voltage hold bench: taps, comparator and hold
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import measure                        # noqa: E402
from whirl.corners import setup                  # noqa: E402
from whirl.measure import MeasureError           # noqa: E402
from whirl.spice import SimulationError, read_table, run  # noqa: E402

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TAPS = 64
LADDER_UNITS = 126
TAP_BASE = 28                # units below tap 0

SUPPLY_CODE = 32
COMPARE_CODES = (0, 32, 63)
RAMP_SPAN = 0.04             # either side of the ideal tap
RAMP_TIME = 40e-6            # each direction, 2 mV/us
RAMP_START = 5e-6

STEP_CODES = (0, 1, 31, 32, 63, 62, 0, 2)   # settling judged at every second change
STEP_TIME = 1e-6
STEP_EDGE = 100e-12
SETTLE_INDICES = (1, 3, 5)
DECISION_INDEX = 7           # 0 to 2 passes vtune, set halfway between the two taps

HOLD_CODES = (0, 63)
HOLD_START = 0.04            # vtune away from the tap, towards mid-rail
PRESET_AT = 0.5e-6
HOLD_TIME = 30e-6
HOLD_MIN = 20e-6
HOLD_WINDOW = 2e-6           # end of the hold that is judged
HELD_WINDOW = 0.2e-6         # vhold read this long, ending 50 ns before the preset closes
HELD_GUARD = 50e-9
SETTLE_BAND = 1e-3

ICP_CODE = 1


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


def parse_taps(log_text):
    """vhold of every code from the 'tap CODE VALUE' lines of the tap run."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "tap":
            continue
        try:
            code, value = int(words[1]), float(words[2])
        except ValueError as exc:
            raise MeasureError(f"unreadable tap line {line!r}") from exc
        if code in found:
            raise MeasureError(f"tap {code} printed twice")
        found[code] = value
    missing = [code for code in range(TAPS) if code not in found]
    if missing:
        raise MeasureError(f"no vhold for codes {missing[:8]}")
    extra = sorted(set(found) - set(range(TAPS)))
    if extra:
        raise MeasureError(f"codes outside 0 to {TAPS - 1}: {extra}")
    return np.array([found[code] for code in range(TAPS)])


def parse_supply(log_text):
    """Supply current of the tap run, from its one 'supply VALUE' line."""
    found = []
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] != ["supply"]:
            continue
        if len(words) != 2:
            raise MeasureError(f"unreadable supply line {line!r}")
        try:
            found.append(float(words[1]))
        except ValueError as exc:
            raise MeasureError(f"unreadable supply line {line!r}") from exc
    if len(found) != 1:
        raise MeasureError(f"{len(found)} supply lines, expected one")
    return measure._scalar(found[0], "supply")


def trip_figures(time, vtune, vhold, above, vdd):
    """Offset and hysteresis of one slow ramp up and down, in volts.

    Each trip point is vtune minus vhold where vt_above crosses half
    the supply. The offset is the mean of the two and the hysteresis
    the rising trip minus the falling one."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    _, above = measure._signal(time, above, ("time", "vt_above"))
    half = measure._scalar(vdd, "vdd") / 2
    trips = {}
    for direction in ("rise", "fall"):
        try:
            edges = measure.crossings(time, above, half, direction)
        except measure.NoCrossingError as exc:
            raise MeasureError(f"vt_above has no {direction} on the ramp") from exc
        if edges.size != 1:
            raise MeasureError(f"vt_above changed {edges.size} times in one direction "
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


def hold_figures(time, vtune, vhold, preset_at):
    """Departure of vtune from the held tap at the end of the hold, and its settling.

    The held tap is vhold over the HELD_WINDOW ending HELD_GUARD before
    preset_at, when the preset switch is still open and vhold carries
    nothing, so it is the level that the tracking compared vtune with. The departure is the
    largest |vtune - held| over the last HOLD_WINDOW. Settling is the time
    after preset_at from which vtune stays within SETTLE_BAND of held, or
    the whole hold if it never does."""
    time, vtune = measure._signal(time, vtune, ("time", "vtune"))
    _, vhold = measure._signal(time, vhold, ("time", "vhold"))
    preset_at = measure._scalar(preset_at, "preset_at")
    if preset_at - HELD_GUARD - HELD_WINDOW < time[0]:
        raise MeasureError("no open-preset window before the hold")
    if time[-1] - preset_at < HOLD_MIN:
        raise MeasureError(f"hold of {(time[-1] - preset_at) * 1e6:.1f} us, "
                           f"at least {HOLD_MIN * 1e6:.0f} us needed")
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


def taps_deck(header, netlist, vdd):
    lines = deck_head("whirl_vtdac taps", header, netlist, vdd)
    lines += code_sources("", 0, vdd)
    lines += [f"Vvt vts 0 {vdd / 2:.4f}", "Rvt vts vt 1k"]
    lines += hold_instance("", "vt")
    steps = []
    for code in range(TAPS):
        for bit in range(6):
            steps.append(f"alter Vc{bit} dc = {vdd * ((code >> bit) & 1):.4f}")
        steps += ["op", "let held = v(vhold)", f"echo tap {code} $&held"]
        if code == SUPPLY_CODE:
            steps += ["let drawn = -i(Vsup)", "echo supply $&drawn"]
    return "\n".join(lines + control(steps))


def ramp_points(centre):
    low, high = centre - RAMP_SPAN, centre + RAMP_SPAN
    peak = RAMP_START + RAMP_TIME
    return [(0.0, low), (RAMP_START, low), (peak, high), (peak + RAMP_TIME, low)]


def compare_deck(header, netlist, vdd):
    ideal = ideal_taps(vdd)
    lines = deck_head("whirl_vtdac comparator on slow ramps", header, netlist, vdd)
    saved = ["time"]
    for index, code in enumerate(COMPARE_CODES):
        prefix = f"k{index}"
        points = " ".join(f"{t:.6e} {v:.6f}" for t, v in ramp_points(ideal[code]))
        lines += code_sources(prefix, code, vdd)
        lines += [f"V{prefix}vt {prefix}vts 0 PWL({points})",
                  f"R{prefix}vt {prefix}vts {prefix}vt 1k"]
        lines += hold_instance(prefix, f"{prefix}vt")
        saved += [f"v({prefix}vt)", f"v({prefix}vhold)", f"v({prefix}above)"]
    stop = RAMP_START + 2 * RAMP_TIME
    lines.append(f".tran 5n {stop:.4e} 0 20n")
    return "\n".join(lines + control(["run", f"wrdata compare.txt {' '.join(saved[1:])}"]))


def step_deck(header, netlist, vdd):
    lines = deck_head("whirl_vtdac one-step code changes", header, netlist, vdd)
    for bit in range(6):
        levels = [vdd * ((code >> bit) & 1) for code in STEP_CODES]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            when = index * STEP_TIME
            points += [(when, levels[index - 1]), (when + STEP_EDGE, levels[index])]
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        lines += [f"Vc{bit} s{bit} 0 PWL({text})", f"Rc{bit} s{bit} c{bit} 1k"]
    lines += [f"Vvt vts 0 {vdd / 2:.4f}", "Rvt vts vt 1k"]
    lines += hold_instance("", "vt")
    # A first run reads the two taps around the decision, and vtune is then
    # set halfway between them as this deck's own follower holds them, since
    # its error can exceed half a step and a mismatch sample differs per deck.
    first, second = DECISION_INDEX * STEP_TIME, (DECISION_INDEX + 1) * STEP_TIME
    stop = len(STEP_CODES) * STEP_TIME
    steps = [
        f"tran 1n {stop:.4e} 0 2n",
        f"meas tran before find v(vhold) at={first - 10e-9:.4e}",
        f"meas tran after find v(vhold) at={second - 10e-9:.4e}",
        "let middle = (before + after) / 2",
        "alter Vvt dc = $&middle",
        f"tran 1n {stop:.4e} 0 2n",
        "wrdata steps.txt v(vhold) v(above)",
    ]
    return "\n".join(lines + control(steps))


def bias_lines():
    return [
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "* tail diode and gate loads of the oscillator",
        "XMtail ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 "
        "ad=1.45 as=1.45 pd=12.9 ps=12.9",
        "XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        "XCvb vbvar 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
    ]


def hold_deck(header, netlist, vdd, code, start, name):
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
        f".tran 5n {PRESET_AT + HOLD_TIME:.4e} 0 20n",
    ]
    return "\n".join(lines + control(["run", f"wrdata {name}.txt v(vtune) v(vhold)"]))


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


def run_taps(paths, vdd, workdir):
    log = run(taps_deck(*paths, vdd), workdir, "taps")
    return tap_figures(parse_taps(log), vdd), parse_supply(log)


def run_compare(paths, vdd, workdir):
    run(compare_deck(*paths, vdd), workdir, "compare")
    table = read_table(workdir / "compare.txt")
    offsets, hysteresis = {}, {}
    for index, code in enumerate(COMPARE_CODES):
        prefix = f"k{index}"
        found = trip_figures(table["time"], table[f"v({prefix}vt)"],
                             table[f"v({prefix}vhold)"], table[f"v({prefix}above)"], vdd)
        offsets[code] = found["offset"]
        hysteresis[code] = found["hysteresis"]
    return offsets, hysteresis


def run_steps(paths, vdd, workdir):
    run(step_deck(*paths, vdd), workdir, "steps")
    time, vhold, above = measure.read_signals(workdir / "steps.txt",
                                              "time", "v(vhold)", "v(above)")
    settles = {}
    for index in SETTLE_INDICES:
        start = index * STEP_TIME
        key = f"{STEP_CODES[index - 1]}_{STEP_CODES[index]}"
        settles[key] = settle_time(time, vhold, start, start + STEP_TIME, SETTLE_BAND)
    start = DECISION_INDEX * STEP_TIME
    decision = decision_time(time, above, vdd, start, start + STEP_TIME)
    return settles, decision


def run_hold(paths, vdd, workdir):
    ideal = ideal_taps(vdd)
    middle = vdd / 2
    drifts, settles = {}, {}
    for code in HOLD_CODES:
        start = ideal[code] + HOLD_START * np.sign(middle - ideal[code])
        name = f"hold_{code}"
        run(hold_deck(*paths, vdd, code, start, name), workdir, name)
        time, vtune, vhold = measure.read_signals(workdir / f"{name}.txt",
                                                  "time", "v(vtune)", "v(vhold)")
        found = hold_figures(time, vtune, vhold, PRESET_AT)
        drifts[code] = found["drift"]
        settles[code] = found["settle"]
    return drifts, settles


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    parser.add_argument("--seed", type=int, help="device mismatch with this seed, for a hand run")
    args = parser.parse_args()
    if not args.dir:
        raise SimulationError("no run folder, give --dir or set SIGNOFF_DIR")
    workdir = Path(args.dir).resolve()
    header, netlist, vdd, _ = setup(args.corner, workdir, args.temp, args.vdd)
    if args.seed is not None:
        header = mismatch_header(header, workdir, args.seed)
    paths = (header, netlist)

    taps, supply = run_taps(paths, vdd, workdir)
    steps, decision = run_steps(paths, vdd, workdir)
    offsets, hysteresis = run_compare(paths, vdd, workdir)
    drifts, settles = run_hold(paths, vdd, workdir)

    offset_code, offset = worst_magnitude(offsets)
    hyst_code = max(hysteresis, key=hysteresis.get)
    drift_code, drift = worst_magnitude(drifts)
    figures = [
        ("tap_step_mv", taps["step_mean"] * 1e3),
        ("tap_step_min_mv", taps["step_min"] * 1e3),
        ("tap_step_max_mv", taps["step_max"] * 1e3),
        ("tap_error_max_mv", taps["error_max"] * 1e3),
        ("tap_error_code", taps["error_code"]),
        ("tap_settle_ns", max(steps.values()) * 1e9),
        ("decision_ns", decision * 1e9),
        ("offset_mv", offset * 1e3),
        ("offset_code", offset_code),
        ("hysteresis_mv", hysteresis[hyst_code] * 1e3),
        ("hysteresis_min_mv", min(hysteresis.values()) * 1e3),
        ("hold_drift_mv", drift * 1e3),
        ("hold_drift_code", drift_code),
        ("hold_settle_us", max(settles.values()) * 1e6),
        ("hold_error_mv", hold_error(taps["step_max"], offset, hysteresis[hyst_code],
                                     drift) * 1e3),
        ("supply_ua", supply * 1e6),
    ]
    for code in COMPARE_CODES:
        figures += [(f"offset_{code}_mv", offsets[code] * 1e3),
                    (f"hysteresis_{code}_mv", hysteresis[code] * 1e3)]
    for code in HOLD_CODES:
        figures.append((f"hold_drift_{code}_mv", drifts[code] * 1e3))
    for key, value in steps.items():
        figures.append((f"tap_settle_{key}_ns", value * 1e9))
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
