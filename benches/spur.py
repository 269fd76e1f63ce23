#!/usr/bin/env python3
# ======================================================================
# spur.py  Reference spur of the calibrated loop
# ======================================================================
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import hold                                                # noqa: E402
import loop                                                # noqa: E402
import vco                                                 # noqa: E402
from whirl import measure                                  # noqa: E402
from whirl.corners import setup                            # noqa: E402
from whirl.measure import MeasureError                     # noqa: E402
from whirl.spice import SimulationError, report_cpu, run   # noqa: E402

FREF = loop.FREF
TARGET_HZ = loop.TARGET_HZ
PRESET_VTUNE = vco.VTUNE_MID     # the search's preset tap
BAND_BITS = (8, 4, 2, 1)
LAST_BAND = 15

# Kvco from two runs of the lock band, 50 mV either side of the lock
# estimate, as the vco bench reads it
KVCO_SPAN = 0.05
PLACING_KVCO = 90e6          # places the pair only, the bench reads its own
CURVE_REACH = 0.2            # the fitted line reaches this far past the pair
PAIR_TRIES = 2

# loop run
PUMP_ON = 20e-9              # pump enabled, divided phase free
ALIGN_EDGE = 15e-9           # reference edge that the divided phase is set on
ALIGN_STOP = 17e-9
SPUR_TMAX = 10e-12
SETTLE_CYCLES = 24
WINDOW_CYCLES = 10
HARMONICS = 10
# The divided edge starts 3 ps after the reference edge, between the
# settled offsets that this bench reads at tt and ss (+1.7 and +4.3 ps), so
# that the loop's own ringing is all that settles before the window
START_OFFSET = 3e-12
# An operating point that only the transient op finds drops the .ic of
# vtune and C1, and the run then starts far from lock (0.07 V against
# 0.94 V in a mismatch sample at tt), so vtune is checked at the pump enable.
START_TOLERANCE_V = 2e-3


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Band and gain at the corner
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    band: int
    searched: dict           # band code: frequency at the preset vtune
    vtunes: tuple            # the lock band's pair
    frequencies: tuple
    kvco: float
    vtune: float
    code: int


def band_search(read):
    """Band of the calibration: binary search at the preset vtune, then the nearer neighbour.

    read(code) gives the band's frequency. A higher code adds capacitance
    and lowers the frequency, so the search keeps every bit that leaves the
    band above the target."""
    code = 0
    for bit in BAND_BITS:
        if read(code | bit) > TARGET_HZ:
            code |= bit
    candidates = {code, min(code + 1, LAST_BAND)}
    return min(sorted(candidates), key=lambda band: abs(read(band) - TARGET_HZ))


def lock_line(vtunes, frequencies):
    """Kvco (Hz/V) and lock vtune from a pair of runs on one band."""
    (low, high), (f_low, f_high) = vtunes, frequencies
    if not high > low:
        raise BenchError(f"the pair's vtunes {low} and {high} V do not rise")
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise BenchError(f"the band's frequency does not rise with vtune ({kvco / 1e6:.3g} MHz/V)")
    return kvco, low + (TARGET_HZ - f_low) / kvco


def calibrate(header, netlist, vdd, workdir):
    workdir = Path(workdir)
    searched = {}

    def read(code):
        if code not in searched:
            table = vco.band_table(header, netlist, vdd, True, workdir / f"search{code:02d}",
                                   codes=(code,), vtunes=(PRESET_VTUNE,))
            searched[code] = table[(code, PRESET_VTUNE)][0]
        return searched[code]

    band = band_search(read)

    # The pair is placed again once if the lock vtune falls outside it
    estimate = PRESET_VTUNE + (TARGET_HZ - searched[band]) / PLACING_KVCO
    for attempt in range(PAIR_TRIES):
        pair = (round(estimate - KVCO_SPAN, 4), round(estimate + KVCO_SPAN, 4))
        table = vco.band_table(header, netlist, vdd, True, workdir / f"pair{attempt}",
                               codes=(band,), vtunes=pair)
        frequencies = tuple(table[(band, vtune)][0] for vtune in pair)
        kvco, vlock = lock_line(pair, frequencies)
        if pair[0] <= vlock <= pair[1]:
            break
        estimate = vlock
    else:
        raise BenchError(f"lock vtune {vlock:.3f} V stays outside the pair {pair} of band {band}")
    return Calibration(band, dict(searched), pair, frequencies, kvco, vlock,
                       loop.tap_code(vlock, vdd))


def oscillator_curve(calibration):
    """The pair's line, extended either side, as the behavioural oscillator's curve."""
    low, high = calibration.vtunes
    vtunes = np.array([low - CURVE_REACH, high + CURVE_REACH])
    frequencies = calibration.frequencies[0] + calibration.kvco * (vtunes - low)
    return vtunes, frequencies


# ----------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------

def spur_stimulus(stop):
    """Plain reference, preset open and gear off throughout, pump on at PUMP_ON."""
    return loop.Stimulus(sync=stop, release=PUMP_ON, step=0.0, gear_off=0.0, gate_on=0.0,
                         stop=stop, preset_off=0.0)


def loop_run(header, netlist, vdd, calibration, workdir, settle_cycles, window_cycles,
             tmax, start_offset):
    """Locked loop from the calibration's lock point; returns the waveform file."""
    workdir = Path(workdir)
    curve = oscillator_curve(calibration)
    stop = PUMP_ON + (settle_cycles + window_cycles) / FREF
    common = dict(stimulus=spur_stimulus(stop), start_vtune=calibration.vtune,
                  saves=("v(xvar.gatep)",), tmax=tmax, output="spur.txt",
                  phase_start=PUMP_ON)
    run(loop.settling_deck(header, netlist, vdd, calibration.code, curve, ALIGN_STOP,
                           **common), workdir / "align", "spur")
    align = loop.alignment(workdir / "align" / "spur.txt", vdd, ALIGN_EDGE)
    run(loop.settling_deck(header, netlist, vdd, calibration.code, curve, stop,
                           align - start_offset * FREF, **common), workdir, "spur")
    return workdir / "spur.txt", stop


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def sidebands(time, control, kvco, stop, cycles, harmonics=HARMONICS):
    """Ripple amplitudes (V) and sidebands (dBc) at 1 to harmonics times FREF.

    The window is the last cycles reference periods before stop."""
    start = stop - cycles / FREF
    amplitudes = measure.harmonic_amplitudes(time, control, FREF, harmonics, start, cycles)
    levels = np.array([measure.fm_sideband_dbc(kvco, amplitude, harmonic, FREF)
                       for harmonic, amplitude in enumerate(amplitudes, start=1)])
    return amplitudes, levels


def check_start(time, vtune, start_vtune):
    """Fail a run whose vtune at the pump enable is not the start it was given."""
    began = float(np.interp(PUMP_ON, time, vtune))
    if not abs(began - start_vtune) <= START_TOLERANCE_V:
        raise BenchError(f"vtune was {began:.4f} V at the pump enable, not its initial "
                         f"{start_vtune:.4f} V: the operating point dropped the .ic")
    return began


def spur_figures(path, vdd, kvco, stop, cycles, start_vtune):
    time, ref, div, vtune, control = measure.read_signals(
        path, "time", "v(ref)", "v(clk_div)", "v(vtune)", "v(xvar.gatep)")
    check_start(time, vtune, start_vtune)
    amplitudes, levels = sidebands(time, control, kvco, stop, cycles)
    vtune_amplitudes, _ = sidebands(time, vtune, kvco, stop, cycles)
    _, earlier = sidebands(time, control, kvco, stop - cycles / FREF, cycles)
    worst = int(np.argmax(levels))
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    times, offsets = measure.edge_offsets(ref_edges[ref_edges > PUMP_ON], div_edges)
    window = offsets[times > stop - cycles / FREF]
    found = {
        "ref_spur_dbc": float(levels[worst]),
        "spur_harmonic": worst + 1,
        **{f"spur_dbc_{harmonic}": float(level)
           for harmonic, level in enumerate(levels[:3], start=1)},
        **{f"ripple_uv_{harmonic}": float(amplitude) * 1e6
           for harmonic, amplitude in enumerate(amplitudes[:3], start=1)},
        "vtune_ripple_uv_1": float(vtune_amplitudes[0]) * 1e6,
        "spur_change_db": float(levels[worst] - earlier[worst]),
        "kvco_mhz_per_v": kvco / 1e6,
        "settled_offset_ps": float(np.mean(window)) * 1e12,
        "offset_spread_ps": float(np.ptp(window)) * 1e12,
    }
    return found


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--seed", type=int, help="device mismatch with this seed, for a hand run")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--window-cycles", type=int, default=WINDOW_CYCLES)
    parser.add_argument("--tmax", type=float, default=SPUR_TMAX)
    parser.add_argument("--start-offset", type=float, default=START_OFFSET,
                        help="divided edge's start after the reference edge (s)")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"build/runs/spur/{corner}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    seed = hold.sample_seed(args.seed)
    header, netlist, vdd, _ = setup(corner, workdir)
    if args.seed is not None:
        header = hold.mismatch_header(header, workdir, args.seed)
    hold.check_mismatch(header, seed is not None)

    started = monotonic()
    calibration = calibrate(header, netlist, vdd, workdir / "vco")
    print(f"# band {calibration.band} after {len(calibration.searched)} search runs, "
          f"{(monotonic() - started) / 60:.1f} min", file=sys.stderr, flush=True)
    path, stop = loop_run(header, netlist, vdd, calibration, workdir, args.settle_cycles,
                          args.window_cycles, args.tmax, args.start_offset)
    found = spur_figures(path, vdd, calibration.kvco, stop, args.window_cycles,
                         calibration.vtune)
    found.update({"lock_band": calibration.band, "lock_vtune_v": calibration.vtune,
                  "vt_code": calibration.code})
    show(found)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, SimulationError, MeasureError, ValueError) as exc:
        print(f"spur bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("spur")
