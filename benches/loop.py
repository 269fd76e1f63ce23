#!/usr/bin/env python3
# ======================================================================
# loop.py  Whole WHIRL loop on transistors after a phase step
# ======================================================================
import argparse
import importlib.util
import os
import sys
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
GEAR_CYCLES = 160            # whirl.loop.gear_cycles, see doc/notes/loop-gear-count.md
AFTER_GEAR = 30              # reference cycles run once gear has dropped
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

def lock_band(header, netlist, vdd, workdir):
    """Code whose frequency at the preset vtune is nearest the target."""
    vco = load_bench("vco")
    table = vco.band_table(header, netlist, vdd, True, workdir,
                           codes=range(16), vtunes=(vco.VTUNE_MID,))
    mid = {code: table[(code, vco.VTUNE_MID)][0] for code in range(16)}
    band = min(mid, key=lambda code: abs(mid[code] - TARGET_HZ))
    return band, mid


def lock_vtune(header, netlist, vdd, band, workdir):
    """vtune at which the band runs at the target, from a 50 mV table."""
    vco = load_bench("vco")
    table = vco.band_table(header, netlist, vdd, True, workdir,
                           codes=(band,), vtunes=LOCK_VTUNES)
    curve = np.array([table[(band, vtune)][0] for vtune in LOCK_VTUNES])
    return crossing_vtune(LOCK_VTUNES, curve, TARGET_HZ)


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

def reference_pwl(vdd, stop, edge=100e-12):
    """100 MHz reference whose edges move 200 ps later at release."""
    points = [(0.0, 0.0)]
    period = 1 / FREF
    start = 5e-9
    count = int((stop - start) / period) + 1
    for index in range(count):
        rise = start + index * period
        if rise > T_RELEASE:
            rise += STEP
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def gear_end():
    return T_RELEASE + GEAR_CYCLES / FREF


def run_stop():
    return gear_end() + AFTER_GEAR / FREF


def controls(band, code, vdd):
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
    on, off = T_RELEASE, T_RELEASE + 100e-12
    gear_off = gear_end()
    lines += [
        f"Vpreset preset_src 0 pwl(0 {vdd} {on:.4e} {vdd} {off:.4e} 0)",
        "Rpreset preset_src preset 1k",
        f"Vcp_en cp_en_src 0 pwl(0 0 {on:.4e} 0 {off:.4e} {vdd})",
        "Rcp_en cp_en_src cp_en 1k",
        f"Vsync sync_src 0 pwl(0 0 {T_SYNC:.4e} 0 {T_SYNC + 100e-12:.4e} {vdd} "
        f"{T_SYNC + 5e-9:.4e} {vdd} {T_SYNC + 5.1e-9:.4e} 0)",
        "Rsync sync_src div_sync 1k",
        f"Vgear gear_src 0 pwl(0 {vdd} {gear_off:.4e} {vdd} {gear_off + 100e-12:.4e} 0)",
        "Rgear gear_src gear 1k",
        "* The gate stays closed until gear drops, as the controller keeps it",
        "* closed until lock. It then opens, so the supply figure holds the output.",
        f"Vgate_en gate_en_src 0 pwl(0 0 {gear_off:.4e} 0 {gear_off + 100e-12:.4e} {vdd})",
        "Rgate_en gate_en_src gate_en 1k",
    ]
    return lines


def loop_deck(header, netlist, vdd, band, code, stop):
    return "\n".join([
        "* WHIRL loop on transistors",
        f".include {header}",
        f".include {Path(os.environ['PDK_ROOT']) / CELL_LIBRARY}",
        f".include {netlist}",
        f".include {VCO_PARENT}",
        f".include {PARENT}",
        ".options method=trap klu gmin=1e-15 abstol=1e-11",
        f"Vdd vdd_src 0 {vdd}",
        "Vsense vdd_src vdd 0",
        f"Vref ref_src 0 pwl({reference_pwl(vdd, stop)})",
        "Rref ref_src ref_in 50",
        *controls(band, code, vdd),
        "Cload_div clk_div 0 10f",
        "Xpll ref_in band3 band2 band1 band0 itail1 itail0 icp1 icp0",
        "+ gear cp_en preset vco_en div_sync gate_en",
        "+ vt_code5 vt_code4 vt_code3 vt_code2 vt_code1 vt_code0",
        "+ clk_out clk_div wide vt_lo vt_hi vt_above vtune vdd 0 whirl_pll",
        "Cclk_out clk_out 0 250f",
        "* differential kick to leave the operating point",
        "Ikick xpll.outn xpll.outp pulse(0 0.5m 0.1n 20p 20p 60p 1)",
        f".ic v(vtune)={tap_voltage(code, vdd):.4f}",
        ".save v(xpll.ref) v(clk_div) v(vtune) i(vsense) v(clk_out) v(wide)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TMAX} {stop:.6e} 0 {TMAX}",
        "wrdata loop.txt v(xpll.ref) v(clk_div) v(vtune) i(vsense) v(clk_out) v(wide)",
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
    "definition": "time from release after which every reference-to-divided offset stays "
                  "within tolerance_s of the settled value, the mean of the last "
                  "settled_count offsets of the record, interpolated between edges",
}


def figures(path, vdd, stop):
    time, ref, div, vtune, current = measure.read_signals(
        path, "time", "v(xpll.ref)", "v(clk_div)", "v(vtune)", "i(vsense)")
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


def transistor_loop(header, netlist, vdd, workdir, corner):
    """Whole loop at a corner: figures, phase-error trace and settling definition.

    The loop starts on the corner's own band and on the tap nearest its lock
    vtune, both read from the vco bench's band table."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    band, _ = lock_band(header, netlist, vdd, workdir / "bands")
    vlock = lock_vtune(header, netlist, vdd, band, workdir / "lock_vtune")
    code = tap_code(vlock, vdd)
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


def plot(trace, band, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    times, offsets, time, vtune = trace
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(times * 1e6, offsets * 1e12, ".-", markersize=3)
    top.set_ylabel("div - ref edge (ps)")
    top.set_title(f"WHIRL loop on transistors, {corner}, band {band} "
                  f"(benches/loop.py --corner {corner}, schematic)", fontsize=9)
    top.grid(True)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e6, vtune[::step])
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--plot")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"build/runs/loop/{corner}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, _ = setup(corner, workdir)

    result = transistor_loop(header, netlist, vdd, workdir, corner)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(result["waveforms"], result["figures"]["lock_band"], corner, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
