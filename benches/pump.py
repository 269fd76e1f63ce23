#!/usr/bin/env python3
# ======================================================================
# pump.py  PFD, charge pump, loop filter and vtune monitor bench
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl import measure  # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, setup  # noqa: E402
from whirl.spice import SimulationError, read_table, run  # noqa: E402

REF_PERIOD = 10e-9
EDGE = 30e-12
VTUNE_POINTS = (0.4, 0.85, 1.3)
WIDE_HIGH = (1.5, 2.0, 3.0, 5.0, 7.0, 9.0)
WIDE_LOW = (0.5,)
WIDE_RAMP = (0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 9.0)
CYCLES_PER_STEP = 1
ZERO_CYCLES = 6
FORCED_CURRENT = 40e-6
C1_NOMINAL = 200e-12
PRESET_STOP = 12e-6


class MeasureError(RuntimeError):
    pass


# ---- Deck pieces -----------------------------------------------------

def std_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise MeasureError(f"no standard-cell netlist at {path}")
    return path


def deck_head(title, header, netlist):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {std_cells()}",
        f".include {netlist}",
        ".options method=trap",
        "Vsup vdd 0 {vdd}",
        "",
    ])


def bias_text(use_bias, use_hold=True, hold_code=32):
    """iref from whirl_bias and vhold from whirl_vtdac, or stand-ins."""
    if use_hold:
        bits = " ".join("vdd" if hold_code >> bit & 1 else "0" for bit in range(5, -1, -1))
        hold = [
            f"* hold at tap {hold_code}, comparator on the filter node",
            f"Xvtdac vt {bits} vhold vt_above vdd 0 whirl_vtdac",
        ]
    else:
        hold = [
            "Vhold0 vhold0 0 0.85",
            "XRhold vhold0 vhold 0 sky130_fd_pr__res_high_po_0p35 l=100",
        ]
    if use_bias:
        return "\n".join([
            "Vbias vdd vdd_bias 0",
            "Xbias ibias iref vg vpre vbvar vdd_bias 0 whirl_bias",
            "* tail diode and gate loads of the oscillator",
            "XMtail ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 "
            "ad=1.45 as=1.45 pd=12.9 ps=12.9",
            "XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
            "XCvb vbvar 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
            *hold,
            "",
        ])
    return "\n".join([
        "Iset iset 0 50u",
        "XMset iset iset vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 "
        "ad=1.45 as=1.45 pd=12.9 ps=12.9",
        "XMref iref iset vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 "
        "ad=1.45 as=1.45 pd=12.9 ps=12.9",
        *hold,
        "",
    ])


def pwl(times_levels):
    points = " ".join(f"{t:.6e} {v:.6g}" for t, v in times_levels)
    return f"PWL({points})"


def clock_pwl(rises, vdd, stop):
    """Square wave with 5 ns high time and 30 ps edges from rising times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd),
                   (rise + REF_PERIOD / 2, vdd), (rise + REF_PERIOD / 2 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      *lines, ".endc", ".end", ""])


# ---- Measurement helpers ---------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    direction = "rise" if rising else "fall"
    try:
        return measure.crossings(time, value, level, direction)
    except measure.NoCrossingError:
        return np.array([])
    except measure.MeasureError as error:
        raise MeasureError(str(error)) from error


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.3e} s outside the simulated span")
    return float(np.interp(when, time, value))


def column(table, name):
    for key, data in table.items():
        if key.lower() == name.lower():
            return data
    raise MeasureError(f"vector {name} missing, have {', '.join(table)}")


def table_values(table):
    values = list(table.values())
    if len(values) < 2:
        raise MeasureError("DC table without data columns")
    return values


# ---- DC currents -----------------------------------------------------

def dc_currents(header, netlist, vdd, use_bias, use_hold, workdir):
    # up upb dn dnb en gear icp1 icp0
    states = {
        "up": (vdd, 0.0, 0.0, vdd, vdd, 0.0, 0.0, 0.0),
        "dn": (0.0, vdd, vdd, 0.0, vdd, 0.0, 0.0, 0.0),
        "both": (vdd, 0.0, vdd, 0.0, vdd, 0.0, 0.0, 0.0),
        "off": (vdd, 0.0, vdd, 0.0, 0.0, 0.0, 0.0, 0.0),
        "code01": (vdd, 0.0, 0.0, vdd, vdd, 0.0, 0.0, vdd),
        "code10": (vdd, 0.0, 0.0, vdd, vdd, 0.0, vdd, 0.0),
        "gear_up": (vdd, 0.0, 0.0, vdd, vdd, vdd, 0.0, 0.0),
        "gear_dn": (0.0, vdd, vdd, 0.0, vdd, vdd, 0.0, 0.0),
        "gear_both": (vdd, 0.0, vdd, 0.0, vdd, vdd, 0.0, 0.0),
    }
    start, stop = VTUNE_POINTS[0], VTUNE_POINTS[-1]
    step = VTUNE_POINTS[1] - VTUNE_POINTS[0]
    # The preset is open, so the hold is only a load here. At the reset tap
    # (0.857 V) beside the forced 0.85 V every operating point took 2.5 times
    # as long, and KLU found a second solution 7 uA off there; at tap 0 both
    # solvers agree to 1 pA (doc/notes/ci-simulation-budget.md, section 5).
    deck = deck_head("pump currents with forced switches", header, netlist)
    deck += bias_text(use_bias, use_hold, hold_code=0)
    deck += "\n".join([
        "Vcp vdd vdd_cp 0",
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vhold vt vdd_cp 0 whirl_cp",
        "Xlpf vt gear vdd 0 whirl_lpf",
        "Xmon vt vt_lo vt_hi vdd 0 whirl_vtmon",
        "Vvt vt 0 0.85",
        "Vup up 0 0", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0", "Ven en 0 0",
        "Vpreset preset 0 0", "Vgear gear 0 0", "Vicp1 icp1 0 0", "Vicp0 icp0 0 0",
        "",
    ])
    lines = []
    for name, (up, upb, dn, dnb, en, gear, icp1, icp0) in states.items():
        lines += [f"alter Vup dc = {up}", f"alter Vupb dc = {upb}",
                  f"alter Vdn dc = {dn}", f"alter Vdnb dc = {dnb}",
                  f"alter Ven dc = {en}", f"alter Vgear dc = {gear}",
                  f"alter Vicp1 dc = {icp1}", f"alter Vicp0 dc = {icp0}",
                  f"dc Vvt {start} {stop + step / 2:.3f} {step:.3f}",
                  f"wrdata dc_{name}.txt i(Vvt)"]
    deck += control(lines)
    run(deck, workdir, "dc")
    result = {}
    for name in states:
        sweep, current = table_values(read_table(Path(workdir) / f"dc_{name}.txt"))[:2]
        if len(sweep) != len(VTUNE_POINTS) or not np.allclose(sweep, VTUNE_POINTS, atol=1e-6):
            raise MeasureError(f"DC sweep {name} did not reach every vtune point")
        result[name] = current
    return result


# ---- PFD transient ---------------------------------------------------

def error_schedule():
    ramp = list(WIDE_RAMP) + list(reversed(WIDE_RAMP[:-1]))
    errors = [0.0] * ZERO_CYCLES
    for sign in (1.0, -1.0):
        for value in ramp:
            errors += [sign * value] * CYCLES_PER_STEP
        errors += [0.0] * CYCLES_PER_STEP
    return errors


def pfd_deck(title, header, netlist, vdd, use_bias, ref_rises, div_rises, stop, gear=False):
    """PFD from kit buffers into the pump at vt forced to 0.85 V, with the wide register."""
    deck = deck_head(title, header, netlist)
    # Preset stays low and vt is forced here, so whirl_vtdac reaches the pump
    # only through the open preset switch: the stand-in source carries that
    # switch's leakage, and the block's 317 MOSFETs would triple the run
    # (the hold bench measures whirl_vtdac itself, the preset run uses it).
    deck += bias_text(use_bias, use_hold=False)
    deck += "\n".join([
        f"Vrefs refs 0 {clock_pwl(ref_rises, vdd, stop)}",
        f"Vdivs divs 0 {clock_pwl(div_rises, vdd, stop)}",
        "* kit buffers as source impedance",
        "XBref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "XBdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "Vpfd vdd vdd_pfd 0",
        "Xpfd ref div 0 up upb dn dnb wide vdd_pfd 0 whirl_pfd",
        "* controller input register clocked by div",
        "XFs div wide vdd 0 0 vdd vdd wide_q sky130_fd_sc_hd__dfrtp_1",
        "Vcp vdd vdd_cp 0",
        f"Xcp up upb dn dnb vdd 0 {'vdd' if gear else '0'} 0 0 iref vhold vt vdd_cp 0 whirl_cp",
        "Vvt vt 0 0.85",
        f".tran 5p {stop:.6e} 0 10p",
        "",
    ])
    return deck


def pfd_run(header, netlist, vdd, use_bias, workdir):
    errors = error_schedule()
    start = 20e-9
    ref_rises = [start + k * REF_PERIOD for k in range(len(errors) + 1)]
    div_rises = [r + e * 1e-9 for r, e in zip(ref_rises, errors + [0.0])]
    stop = ref_rises[-1] + REF_PERIOD
    deck = pfd_deck("PFD and pump in lock-window sweep", header, netlist, vdd, use_bias,
                    ref_rises, div_rises, stop)
    deck += control(["run",
                     "wrdata pfd.txt v(ref) v(div) v(up) v(dn) v(wide) v(wide_q) "
                     "i(Vvt) i(Vpfd) i(Vcp)"])
    run(deck, workdir, "pfd")
    table = read_table(Path(workdir) / "pfd.txt")
    return table, errors, ref_rises, div_rises


def gear_run(header, netlist, vdd, use_bias, workdir):
    """Zero-error cycles with the pump in gear, on the edges of pfd_run."""
    rises = [20e-9 + k * REF_PERIOD for k in range(ZERO_CYCLES + 1)]
    stop = rises[-1] + REF_PERIOD
    deck = pfd_deck("PFD and pump in gear at zero error", header, netlist, vdd, use_bias,
                    rises, rises, stop, gear=True)
    deck += control(["run", "wrdata gear.txt v(ref) i(Vvt) i(Vpfd) i(Vcp)"])
    run(deck, workdir, "gear")
    table = read_table(Path(workdir) / "gear.txt")
    return gear_figures(table, len(rises), vdd)


def gear_figures(table, count, vdd):
    """Charge per cycle at zero error in gear, and PFD and pump power."""
    time = column(table, "time")
    ref_edges = crossings(time, column(table, "v(ref)"), vdd / 2)
    if len(ref_edges) != count:
        raise MeasureError(f"found {len(ref_edges)} reference edges in gear, expected {count}")
    charge, power = zero_error_charge(time, column(table, "i(vvt)"), column(table, "i(vpfd)"),
                                      column(table, "i(vcp)"), ref_edges, vdd)
    return {"charge": charge, "power": power["i(vpfd)"] + power["i(vcp)"]}


def pfd_figures(table, errors, ref_rises, div_rises, vdd):
    time = column(table, "time")
    half = vdd / 2
    ref_edges = crossings(time, column(table, "v(ref)"), half)
    div_edges = crossings(time, column(table, "v(div)"), half)
    if len(ref_edges) != len(ref_rises) or len(div_edges) != len(div_rises):
        raise MeasureError(f"found {len(ref_edges)} ref and {len(div_edges)} div edges, "
                           f"expected {len(ref_rises)} and {len(div_rises)}")

    on = on_time(time, column(table, "v(up)"), column(table, "v(dn)"), ref_edges, half)
    charge, power = zero_error_charge(time, column(table, "i(vvt)"), column(table, "i(vpfd)"),
                                      column(table, "i(vcp)"), ref_edges, vdd)
    reads = wide_reads(time, column(table, "v(wide_q)"), errors, div_edges, half)
    misses, between, zero_high = wide_figures(reads)
    return {
        "on_time": on,
        "charge": charge,
        "pfd_power": power["i(vpfd)"],
        "cp_power": power["i(vcp)"],
        "misses": misses,
        "between": between,
        "zero_high": zero_high,
    }


def on_time(time, up, dn, ref_edges, half):
    """Mean width of the up and dn pulses in the settled zero-error cycles."""
    widths = []
    for name, wave in (("v(up)", up), ("v(dn)", dn)):
        rises = crossings(time, wave, half)
        falls = crossings(time, wave, half, rising=False)
        for cycle in range(2, ZERO_CYCLES):
            lo, hi = ref_edges[cycle] - 2e-9, ref_edges[cycle] + 3e-9
            rise = rises[(rises > lo) & (rises < hi)]
            fall = falls[(falls > lo) & (falls < hi + 1e-9)]
            if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
                raise MeasureError(f"no single {name} pulse in zero-error cycle {cycle}")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def zero_error_charge(time, ivt, ipfd, icp, ref_edges, vdd):
    """Charge per cycle into vtune and PFD and pump power at zero error."""
    t0, t1 = ref_edges[2] - 2e-9, ref_edges[ZERO_CYCLES - 1] - 2e-9
    span = (time >= t0) & (time <= t1)
    if span.sum() < 2:
        raise MeasureError("too few points in the zero-error cycles")
    cycles = ZERO_CYCLES - 3
    charge = np.trapezoid(ivt[span], time[span]) / cycles
    power = {}
    for name, current in (("i(vpfd)", ipfd), ("i(vcp)", icp)):
        power[name] = vdd * np.trapezoid(current[span], time[span]) / (t1 - t0)
    return charge, power


def wide_reads(time, sampled, errors, div_edges, half):
    """(error, wide as read) for each cycle, read 1.5 ns after the next div edge."""
    reads = []
    for cycle, error in enumerate(errors):
        if cycle < 2:
            continue
        when = div_edges[cycle + 1] + 1.5e-9
        reads.append((error, value_at(time, sampled, when) > half))
    return reads


def wide_figures(reads):
    """Misread error steps, percent high at +-1 ns and highs at zero error."""
    misses = 0
    for magnitude in WIDE_HIGH + WIDE_LOW:
        for sign in (1.0, -1.0):
            case = [high for error, high in reads if abs(error - sign * magnitude) < 1e-9]
            if not case:
                raise MeasureError(f"no cycle with {sign * magnitude:+.1f} ns of error")
            want = magnitude in WIDE_HIGH
            if any(high != want for high in case):
                misses += 1
    between = {}
    for sign, label in ((1.0, "pos"), (-1.0, "neg")):
        case = [high for error, high in reads if abs(error - sign * 1.0) < 1e-9]
        if not case:
            raise MeasureError(f"no cycle with {sign:+.1f} ns of error")
        between[label] = 100.0 * sum(case) / len(case)
    zero = [high for error, high in reads if error == 0.0]
    if not zero:
        raise MeasureError("no cycle with zero error")
    return misses, between, sum(zero)


# ---- Filter resistor -------------------------------------------------

def lpf_run(header, netlist, vdd, workdir):
    step_at = 5e-9
    stop = 3e-6
    deck = deck_head("loop filter with forced current", header, netlist)
    source = pwl([(0, 0), (step_at, 0), (step_at + EDGE, FORCED_CURRENT), (stop, FORCED_CURRENT)])
    deck += "\n".join([
        f"Iforce0 0 vt0 {source}",
        f"Iforce1 0 vt1 {source}",
        "Xl0 vt0 0 vdd 0 whirl_lpf",
        "Xl1 vt1 vdd vdd 0 whirl_lpf",
        f".tran 1p {stop:.3e} 0 5n",
        "",
    ])
    deck += control(["run", "wrdata lpf.txt v(vt0) v(xl0.rc) v(vt1) v(xl1.rc)"])
    run(deck, workdir, "lpf")
    table = read_table(Path(workdir) / "lpf.txt")
    time = column(table, "time")
    result = {}
    for index in (0, 1):
        result[index] = forced_resistance(time, column(table, f"v(vt{index})"),
                                          column(table, f"v(xl{index}.rc)"), step_at)
    return {"r1": result[0], "r1_gear": result[1]}


def forced_resistance(time, vt, rc, step_at):
    """R1 from the drop across it while a forced current charges the filter.

    C2 comes from the first 200 ps after the step, when C1 is still held by R1."""
    early = (time > step_at + EDGE + 20e-12) & (time < step_at + 220e-12)
    if early.sum() < 3:
        raise MeasureError("too few points to read C2 from the current step")
    c2 = FORCED_CURRENT / np.polyfit(time[early], vt[early], 1)[0]
    late = (time > 1.5e-6) & (time < 2.5e-6)
    if late.sum() < 3:
        raise MeasureError("too few points to read the charging slope")
    slope = np.polyfit(time[late], vt[late], 1)[0]
    drop = np.mean(vt[late] - rc[late])
    expected = FORCED_CURRENT / C1_NOMINAL
    if not (0.5 * expected < slope < 2 * expected) or drop <= 0 or c2 <= 0:
        raise MeasureError("forced current did not charge the filter as a 200 pF load")
    return drop / (FORCED_CURRENT - c2 * slope)


# ---- Preset ----------------------------------------------------------

def preset_run(header, netlist, vdd, use_bias, use_hold, workdir):
    # The hold's follower charges 200 pF at about 40 uA, so the preset from
    # 0 V takes several microseconds
    stop = PRESET_STOP
    deck = deck_head("preset of vtune from zero", header, netlist)
    deck += bias_text(use_bias, use_hold)
    deck += "\n".join([
        "Xcp 0 vdd 0 vdd 0 vdd 0 0 0 iref vhold vt vdd 0 whirl_cp",
        "Xlpf vt 0 vdd 0 whirl_lpf",
        "Xmon vt vt_lo vt_hi vdd 0 whirl_vtmon",
        ".ic v(vt)=0 v(xlpf.rc)=0",
        f".tran 2n {stop:.3e} 0 10n",
        "",
    ])
    deck += control(["run", "wrdata preset.txt v(vt) v(vhold)"])
    run(deck, workdir, "preset")
    table = read_table(Path(workdir) / "preset.txt")
    return preset_figures(column(table, "time"), column(table, "v(vt)"), column(table, "v(vhold)"))


def preset_figures(time, vt, vhold):
    """Final vtune, its error to vhold and the time it enters 10 mV of its end."""
    if len(vt) < 10 or not np.all(np.isfinite(vt)):
        raise MeasureError("preset table is empty or garbled")
    final = vt[-1]
    outside = np.nonzero(np.abs(vt - final) > 0.01)[0]
    if len(outside) == 0 or outside[-1] >= len(time) - 10:
        raise MeasureError("vtune did not settle under preset")
    return {"preset_v": final, "preset_error": final - vhold[-1],
            "preset_settle": time[outside[-1] + 1]}


# ---- Window comparators ----------------------------------------------

def vtmon_run(header, netlist, vdd, workdir):
    ramp = 20e-6
    low, high = 0.4, 1.3
    deck = deck_head("vtune monitor on a slow triangle", header, netlist)
    deck += "\n".join([
        f"Vin vin 0 {pwl([(0, low), (5e-6, low), (5e-6 + ramp, high), (5e-6 + 2 * ramp, low)])}",
        "Rsrc vin vt 1k",
        "Vmon vdd vdd_mon 0",
        "Xmon vt vt_lo vt_hi vdd_mon 0 whirl_vtmon",
        "* controller input load",
        "XBlo vt_lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_1",
        "XBhi vt_hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_1",
        f".tran 1n {5e-6 + 2 * ramp:.3e} 0 10n",
        "",
    ])
    deck += control(["run", "wrdata vtmon.txt v(vt) v(vt_lo) v(vt_hi) i(Vmon)"])
    run(deck, workdir, "vtmon")
    table = read_table(Path(workdir) / "vtmon.txt")
    time, vt = column(table, "time"), column(table, "v(vt)")
    result = {}
    for name in ("vt_lo", "vt_hi"):
        trip, hysteresis = trip_point(time, vt, column(table, f"v({name})"), vdd, 5e-6, name)
        result[name] = trip
        result[name + "_hyst"] = hysteresis
    result["current"] = float(np.mean(column(table, "i(vmon)")))
    return result


def trip_point(time, vt, wave, vdd, start, name):
    """Mean and difference of vtune where wave rises and where it falls."""
    levels = []
    after = time > start
    for rising in (True, False):
        edges = crossings(time[after], wave[after], vdd / 2, rising)
        if len(edges) != 1:
            raise MeasureError(f"{name} changed {len(edges)} times on one ramp direction")
        levels.append(value_at(time, vt, edges[0]))
    return float(np.mean(levels)), abs(levels[0] - levels[1])


# ---- Main ------------------------------------------------------------

def pump_currents(currents):
    """Up and down currents and mismatch from the forced-switch DC sweeps.

    Each entry of currents is i(Vvt) at VTUNE_POINTS, positive into vtune."""
    for name in ("up", "dn", "both", "off", "gear_up", "gear_dn", "gear_both"):
        values = np.asarray(currents.get(name, []), dtype=float)
        if values.shape != (len(VTUNE_POINTS),) or not np.all(np.isfinite(values)):
            raise MeasureError(f"DC currents {name} missing or garbled")
    up, dn = np.asarray(currents["up"], dtype=float), -np.asarray(currents["dn"], dtype=float)
    both = np.asarray(currents["both"], dtype=float)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pump source gave no current with its switch forced on")
    # A single forced source leaves the other on the dump node, which then
    # rails because its amplifier carries only tens of uA, and hot switch
    # leakage skews each single reading. The sum of the two single readings
    # and the both-on difference are free of that, so Iup is taken from them.
    mean = (up + dn) / 2
    mismatch = 100.0 * both / mean
    gear_mean = (currents["gear_up"][1] - currents["gear_dn"][1]) / 2
    return {
        "mismatch": mismatch,
        "mismatch_max": float(np.max(np.abs(mismatch))),
        "icp": mean[1] + both[1] / 2,
        "idn": mean[1] - both[1] / 2,
        "leak": float(np.max(np.abs(currents["off"]))),
        "gear_mismatch": 100.0 * currents["gear_both"][1] / gear_mean,
        "gear_up": gear_mean + currents["gear_both"][1] / 2,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=("tt", "ss", "ff"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--process", choices=PROCESSES, help="process section of a hand run")
    parser.add_argument("--rescap", choices=RESCAPS, help="res/cap section of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    args = parser.parse_args()
    if not args.dir:
        parser.error("--dir is required outside signoff")
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    header, netlist, vdd, _ = setup(args.corner, workdir, temp=args.temp, vdd=args.vdd,
                                    process=args.process, rescap=args.rescap)
    cells = Path(netlist).read_text()
    use_bias = "whirl_bias" in cells
    use_hold = "whirl_vtdac" in cells
    if not use_hold:
        print("# whirl_vtdac not in the netlist, vhold from a 0.85 V stand-in", file=sys.stderr)

    currents = dc_currents(header, netlist, vdd, use_bias, use_hold, workdir)
    pfd = pfd_figures(*pfd_run(header, netlist, vdd, use_bias, workdir), vdd)
    geared = gear_run(header, netlist, vdd, use_bias, workdir)
    lpf = lpf_run(header, netlist, vdd, workdir)
    preset = preset_run(header, netlist, vdd, use_bias, use_hold, workdir)
    monitor = vtmon_run(header, netlist, vdd, workdir)

    pump = pump_currents(currents)
    mismatch, icp = pump["mismatch"], pump["icp"]

    figures = [
        ("icp_ua", icp * 1e6),
        ("mismatch_0v4_pct", mismatch[0]),
        ("mismatch_0v85_pct", mismatch[1]),
        ("mismatch_1v3_pct", mismatch[2]),
        ("mismatch_max_pct", pump["mismatch_max"]),
        ("pfd_on_ps", pfd["on_time"] * 1e12),
        ("icp_r1_v", icp * lpf["r1"]),
        ("wide_misses", pfd["misses"]),
        ("vt_lo_trip_v", monitor["vt_lo"]),
        ("vt_hi_trip_v", monitor["vt_hi"]),
        ("leak_na", pump["leak"] * 1e9),
        ("pump_power_mw", (pfd["pfd_power"] + pfd["cp_power"]) * 1e3),
        ("idn_ua", pump["idn"] * 1e6),
        ("icp_code01_pct", 100.0 * currents["code01"][1] / icp),
        ("icp_code10_pct", 100.0 * currents["code10"][1] / icp),
        ("gear_ratio", pump["gear_up"] / icp),
        ("gear_mismatch_0v85_pct", pump["gear_mismatch"]),
        ("r1_kohm", lpf["r1"] * 1e-3),
        ("r1_gear_ratio", lpf["r1_gear"] / lpf["r1"]),
        ("charge_per_cycle_fc", pfd["charge"] * 1e15),
        ("static_offset_ps", pfd["charge"] / icp * 1e12),
        ("gear_charge_per_cycle_fc", geared["charge"] * 1e15),
        ("gear_static_offset_ps", geared["charge"] / pump["gear_up"] * 1e12),
        ("gear_offset_step_ps", (geared["charge"] / pump["gear_up"] - pfd["charge"] / icp) * 1e12),
        ("gear_pump_power_mw", geared["power"] * 1e3),
        ("wide_1ns_pos_high_pct", pfd["between"]["pos"]),
        ("wide_1ns_neg_high_pct", pfd["between"]["neg"]),
        ("wide_zero_error_high", pfd["zero_high"]),
        ("vt_lo_hyst_mv", monitor["vt_lo_hyst"] * 1e3),
        ("vt_hi_hyst_mv", monitor["vt_hi_hyst"] * 1e3),
        ("vtmon_ua", monitor["current"] * 1e6),
        ("preset_v", preset["preset_v"]),
        ("preset_error_mv", preset["preset_error"] * 1e3),
        ("preset_settle_us", preset["preset_settle"] * 1e6),
        ("pfd_power_mw", pfd["pfd_power"] * 1e3),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, measure.MeasureError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("pump")
