#!/usr/bin/env python3
# ======================================================================
# offset.py  Static offset of PFD and pump with loop edges
# ======================================================================
import argparse
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import measure                                  # noqa: E402
from whirl.corners import setup                            # noqa: E402
from whirl.measure import MeasureError                     # noqa: E402
from whirl.spice import SimulationError, read_table, run   # noqa: E402

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREF = 100e6
FVCO = 2.4e9
# Every PWL corner of the reference after release stopped the loop copy's
# transient (timestep too small), so that copy takes a sine reference and a
# fast tank, and the divided edge walks 6 ps earlier every cycle.
DRIFT = -6e-12
TMAX = 8e-12
T_SYNC = 30e-9
T_RELEASE = 60e-9
TANK_SWING = 0.7
EDGE = 30e-12
SKEWS = np.arange(-120e-12, 121e-12, 40e-12)
CYCLES_PER_SKEW = 3
LOCK_VTUNE = {"tt": 0.78, "ss": 0.91, "ff": 0.85}
# The charge of a cycle is read from the filter's two nodes (C2 with the
# wires and gates on vtune, C1 with its wire), so no source sits in the
# pump output.
C_VTUNE = 1.33e-12 + 80e-15
C_ZERO = 40e-12 + 40e-15
DRIFT_WINDOW = 100e-9
ICP_CODES = {"00": (0, 0), "01": (0, 1)}


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

def shifts(count):
    """Divided-edge shift of every cycle after release, held for a group of cycles."""
    per_cycle = []
    for skew in SKEWS:
        per_cycle += [skew] * CYCLES_PER_SKEW
    return per_cycle[:count]


def clock_points(rises, vdd, edge):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + 0.5 / FREF
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def schedule(stop):
    """Rising times of the reference and of the bench copy's divider.

    The bench copy holds each swept skew for a group of cycles."""
    start = 5e-9
    count = int((stop - start) * FREF)
    nominal = [start + index / FREF for index in range(count)]
    late = [time for time in nominal if time > T_RELEASE]
    copy_div = [time for time in nominal if time <= T_RELEASE]
    copy_div += [time + skew for time, skew in zip(late, shifts(len(late)))]
    return nominal, copy_div


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def pump_chain(ref, div):
    return [
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "XMtail ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 "
        "ad=1.45 as=1.45 pd=12.9 ps=12.9",
        "XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        "XCvb vbvar 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        f"Xpfd {ref} {div} 0 up upb dn dnb wide vdd 0 whirl_pfd",
        "Xcp up upb dn dnb cp_en 0 0 icp1 icp0 iref vpre vtune vdd 0 whirl_cp",
        "Xlpf vtune 0 vdd 0 whirl_lpf",
        "Xmon vtune lo hi vdd 0 whirl_vtmon",
    ]


def offset_deck(header, netlist, vdd, corner, icp, stop, copy):
    nominal, copy_div = schedule(stop)
    tank = FVCO / (1 + DRIFT * FREF)
    lock = LOCK_VTUNE[corner]
    lines = [
        "* PFD and pump static offset with loop edges",
        f".include {header}",
        f".include {Path(os.environ['PDK_ROOT']) / CELL_LIBRARY}",
        f".include {netlist}",
        ".options method=trap klu gmin=1e-15 abstol=1e-11",
        f"Vdd vdd 0 {vdd}",
        f"Vicp1 icp1 0 {ICP_CODES[icp][0] * vdd:g}",
        f"Vicp0 icp0 0 {ICP_CODES[icp][1] * vdd:g}",
        f"Vcp_en cp_en_src 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 100e-12:.4e} {vdd})",
        "Rcp_en cp_en_src cp_en 1k",
        "",
    ]
    if copy == "loop":
        lines += [
            "* tank-like drive of the clock buffers",
            f"Vtp tp 0 sin({vdd} {TANK_SWING} {tank:.7g} 0 0 0)",
            f"Vtn tn 0 sin({vdd} {TANK_SWING} {tank:.7g} 0 0 180)",
            "Rtp tp outp 100",
            "Rtn tn outn 100",
            "Xbufp outp clkp vdd 0 whirl_vco_buf",
            "Xbufn outn clkn vdd 0 whirl_vco_buf",
            "",
            "* reference buffer and divider as in the loop",
            f"Vref ref_src 0 sin({vdd / 2:g} {vdd / 2:g} {FREF:g} 5e-9 0 0)",
            "Rref ref_src ref_in 50",
            "Xref ref_in ref vdd 0 whirl_refbuf",
            "Xdiv2 clkp rst2 clk_half vdd 0 whirl_div2",
            "Xdiv12 clk_half clkp clkn ref div_sync rst2 clk_div vdd 0 whirl_div12",
            "Cload_div clk_div 0 10f",
            f"Vsync sync_src 0 pwl(0 0 {T_SYNC:.4e} 0 {T_SYNC + 100e-12:.4e} {vdd} "
            f"{T_SYNC + 5e-9:.4e} {vdd} {T_SYNC + 5.1e-9:.4e} 0)",
            "Rsync sync_src div_sync 1k",
        ]
    else:
        lines += [
            "* equal edges from kit buffers, as in the pump bench",
            f"Vrefs refs 0 pwl({clock_points(nominal, vdd, EDGE)})",
            f"Vdivs divs 0 pwl({clock_points(copy_div, vdd, EDGE)})",
            "XBref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
            "XBdiv divs 0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_2",
        ]
    lines += [
        *pump_chain("ref", "clk_div"),
        "",
        f".ic v(vtune)={lock} v(xlpf.rc)={lock}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TMAX} {stop:.4e} 0 {TMAX}",
        "wrdata offset.txt v(ref) v(clk_div) v(xpfd.qu) v(xpfd.qd) v(vtune) v(xlpf.rc) v(xcp.dump)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drift_deck(header, netlist, vdd, band, vtune, stop):
    """Free-running VCO on the lock band with vtune held, from its kick start."""
    vco = load_bench("vco")
    body = [*vco.sources(vdd, True), *vco.VCO,
            "Ikick   outn   outp   pulse(0 0.5m 0.1n 20p 20p 60p 1)"]
    control = [*vco.control_levels(band, vdd), f"alter Vtune dc = {vtune}",
               f"tran {TMAX} {stop:.4e} 0 {TMAX}", "wrdata drift.txt v(outp) v(outn)"]
    return vco.deck(header, netlist, body, control).replace("{vdd}", f"{vdd}")


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drift_figures(path, window=DRIFT_WINDOW):
    """VCO frequency in successive windows, as (window centre, Hz)."""
    table = read_table(path)
    time = table["time"]
    edges = measure.crossings(time, table["v(outp)"] - table["v(outn)"], 0.0, "rise")
    rows = []
    for start in np.arange(50e-9, time[-1] - window + 1e-12, window):
        inside = edges[(edges >= start) & (edges < start + window)]
        if inside.size < 3:
            raise MeasureError(f"too few VCO edges after {start:.3e} s")
        rows.append((start + window / 2, (inside.size - 1) / (inside[-1] - inside[0])))
    return np.array(rows)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def first_rise(edges, begin, end):
    inside = edges[(edges > begin) & (edges < end)]
    if inside.size == 0:
        raise MeasureError(f"no rising edge between {begin:.4e} and {end:.4e} s")
    return inside[0]


def cycle_table(time, ref, div, qu, qd, vtune, rc, vdd, start):
    """Per reference cycle: edge skew, flip-flop skew and charge into vtune."""
    half = vdd / 2
    edges = {name: measure.crossings(time, wave, half, "rise")
             for name, wave in (("ref", ref), ("div", div), ("qu", qu), ("qd", qd))}
    ref_edges = edges["ref"][edges["ref"] > start]
    rows = []
    for begin, end in zip(ref_edges[:-1], ref_edges[1:]):
        low, high = begin - 2e-9, begin + 3e-9
        skew = first_rise(edges["div"], low, high) - begin
        decision = first_rise(edges["qd"], low, high + 1e-9) - first_rise(edges["qu"], low, high + 1e-9)
        before, after = begin - 3e-9, end - 3e-9
        charge = (C_VTUNE * (np.interp(after, time, vtune) - np.interp(before, time, vtune))
                  + C_ZERO * (np.interp(after, time, rc) - np.interp(before, time, rc)))
        rows.append((begin, skew, decision, charge))
    if not rows:
        raise MeasureError("no whole reference cycle after release")
    return np.array(rows)


def zero_charge(skews, charges):
    """Skew at which the charge per cycle crosses zero, and the slope there."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.size != charges.size or not np.all(np.isfinite(charges)):
        raise MeasureError("charge fit needs two or more finite cycles")
    if np.ptp(skews) <= 0:
        raise MeasureError("charge fit needs more than one skew")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise MeasureError("charge does not rise as the divided edge lags")
    return -intercept / slope, slope


def figures(path, vdd, drifting):
    table = read_table(path)
    rows = cycle_table(table["time"], table["v(ref)"], table["v(clk_div)"], table["v(xpfd.qu)"],
                       table["v(xpfd.qd)"], table["v(vtune)"], table["v(xlpf.rc)"], vdd,
                       T_RELEASE)
    if not drifting:
        # the first cycle of each skew carries the step of the dump node
        keep = np.ones(len(rows), dtype=bool)
        keep[::CYCLES_PER_SKEW] = False
        rows = rows[keep]
    edge, slope = zero_charge(rows[:, 1], rows[:, 3])
    decision, _ = zero_charge(rows[:, 2], rows[:, 3])
    return {"edge_offset_ps": edge * 1e12, "decision_offset_ps": decision * 1e12,
            "icp_ua": slope * 1e6}, rows


GEAR_SPLIT = [("gear", (1, 1)), ("pump_gear", (1, 0)), ("filter_gear", (0, 1)), ("free", (0, 0))]


def gear_states(header, netlist, vdd, workdir, icp_code, vtune, tmax):
    """Charge at zero error with the gear of the pump and of R1 set apart.

    Uses the model fit's deck (the real reference buffer, PFD, pump, filter,
    monitor and a stand-in for the hold), with the two gear inputs driven
    separately."""
    model = load_bench("model")
    cycles = model.static_schedule(GEAR_SPLIT)
    shunt = model.vtune_shunt(header, netlist, vdd, True, workdir, vtune)
    run(model.static_deck(header, netlist, vdd, icp_code, vtune, cycles, shunt["hold_f"], tmax),
        workdir, "static")
    found = model.static_figures(read_table(workdir / "static.txt"), cycles, vdd,
                                 model.static_start(vtune, vdd))
    for name, _ in GEAR_SPLIT:
        print(f"{name}_charge_fc = {found[name]['charge_c'] * 1e15:.6g}")
        print(f"{name}_slope_ua = {found[name]['slope_a'] * 1e6:.6g}")
        print(f"{name}_offset_ps = {found[name]['offset_s'] * 1e12:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--icp", choices=sorted(ICP_CODES), default="01")
    parser.add_argument("--copy", choices=("loop", "bench", "vco", "gear"), default="loop")
    parser.add_argument("--band", type=int, help="VCO band for --copy vco")
    parser.add_argument("--vtune", type=float, help="held vtune for --copy vco, start vtune for --copy gear")
    parser.add_argument("--stop", type=float, default=2e-6, help="run length for --copy vco")
    parser.add_argument("--tmax", type=float, default=5e-12, help="time step for --copy gear")
    args = parser.parse_args()
    workdir = Path(args.dir or f"build/runs/offset/{args.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, _ = setup(args.corner, workdir)
    if args.copy == "vco":
        run(drift_deck(header, netlist, vdd, args.band, args.vtune, args.stop), workdir, "drift")
        rows = drift_figures(workdir / "drift.txt")
        for centre, frequency in rows:
            print(f"# t {centre * 1e6:6.3f} us  f {frequency / 1e9:.6f} GHz")
        slope = np.polyfit(rows[-5:, 0], rows[-5:, 1], 1)[0]
        print(f"drift_mhz_per_us = {slope / 1e12:.6g}")
        print(f"drift_total_mhz = {(rows[-1, 1] - rows[0, 1]) / 1e6:.6g}")
        return
    if args.copy == "gear":
        gear_states(header, netlist, vdd, workdir, int(args.icp, 2),
                    args.vtune or LOCK_VTUNE[args.corner], args.tmax)
        return
    stop = T_RELEASE + (len(SKEWS) * CYCLES_PER_SKEW + 1) / FREF
    run(offset_deck(header, netlist, vdd, args.corner, args.icp, stop, args.copy),
        workdir, "offset")
    found, rows = figures(workdir / "offset.txt", vdd, args.copy == "loop")
    for row in rows:
        print(f"# t {row[0] * 1e9:8.2f} ns  edges {row[1] * 1e12:8.1f} ps  "
              f"flip-flops {row[2] * 1e12:8.1f} ps  charge {row[3] * 1e15:8.2f} fC")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as exc:
        print(f"offset bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
