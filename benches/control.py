#!/usr/bin/env python3
# ======================================================================
# control.py  Varactor control transfer from vtune to the tank
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import vco                                               # noqa: E402
from whirl.corners import describe, setup                # noqa: E402
from whirl.spice import SimulationError, read_table, run  # noqa: E402

START_HZ      = 100e3
STOP_HZ       = 100e6
POINTS        = 40           # per decade
FLAT_STOP_HZ  = 25e6         # ten times the loop bandwidth
LAG_HZ        = (2e6, 5e6)
VTUNES        = (0.6, 0.85, 1.1)

# power-up
RAMP_S        = 1e-6
POWERUP_S     = 30e-6
SETTLED_V     = 1e-3
POWERUP_NODES = ("vbvar", "xvar.chana", "xvar.chanb")

# group name: channel node inside whirl_varactor
GROUPS = {"a": "chana", "b": "chanb"}
GATES  = ("gatep", "gaten")


class ControlError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def network(header, netlist, supply, tune):
    """whirl_varactor with its tank at vdd through the coil and vbvar from whirl_bias."""
    return [
        f".include {header}",
        f".include {netlist}",
        f"Vdd     vdd    0      {supply}",
        "Xbias   ibias  iref   vg     vpre   vbvar  vdd    0      whirl_bias",
        "XMiref  iref   iref   0      0      sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2",
        "+       ad=1.45 as=2.9 pd=10.6 ps=21.2",
        "* the tail's reference diode as the ibias load, tail disabled",
        "Xtail   vdd    vdd    vdd    vdd    ibias  0      0      0      vdd    vdd    0 whirl_vco_tail",
        "Xcoil   outp   outn   vdd    0      whirl_coil",
        "Xvar    outp   outn   vtune  vbvar  vdd    0      whirl_varactor",
        f"Vtune   vtune  0      {tune}",
    ]


def control_deck(header, netlist, vdd, vtunes):
    """.ac of whirl_varactor on vtune at each vtune, tank at vdd through the coil."""
    probes = " ".join(["v(vtune)", "i(Vtune)"]
                      + [f"v(xvar.{node})" for node in (*GATES, *GROUPS.values())])
    control = []
    for index, vtune in enumerate(vtunes):
        control += [f"alter Vtune dc = {vtune:.4f}",
                    f"ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}",
                    f"wrdata control{index}.txt {probes}",
                    "destroy all"]
    return "\n".join([
        "* WHIRL varactor control transfer",
        *network(header, netlist, vdd, f"dc {vtunes[0]:.4f} ac 1"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def control_transfers(header, netlist, vdd, workdir, vtunes):
    """control_transfer at several vtunes from one ngspice run."""
    workdir = Path(workdir)
    run(control_deck(header, netlist, vdd, vtunes), workdir, "control")
    return [transfer_table(workdir / f"control{index}.txt") for index in range(len(vtunes))]


def control_transfer(header, netlist, vdd, workdir, vtune):
    """Frequency, admittance into vtune, gate and gate-to-channel transfers at one vtune."""
    return control_transfers(header, netlist, vdd, workdir, (vtune,))[0]


def powerup_deck(header, netlist, vdd, vtune):
    """Supply and vtune ramped from 0 V together, every node starting at 0 V."""
    nodes = " ".join(f"v({name})" for name in POWERUP_NODES)
    return "\n".join([
        "* WHIRL varactor channel bias at power-up",
        *network(header, netlist, f"pwl(0 0 {RAMP_S:g} {vdd})",
                 f"pwl(0 0 {RAMP_S:g} {vtune:.4f})"),
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10n {POWERUP_S:g} uic",
        f"wrdata powerup.txt {nodes}",
        ".endc",
        ".end",
        "",
    ])


def powerup(header, netlist, vdd, workdir, vtune=0.85):
    """Time (s) from the start of the supply ramp until each bias node stays within 1 mV."""
    workdir = Path(workdir)
    run(powerup_deck(header, netlist, vdd, vtune), workdir, "powerup")
    table = read_table(workdir / "powerup.txt")
    return {name: settling_time(table["time"], table[f"v({name})"]) for name in POWERUP_NODES}


def settling_time(time, values, tolerance=SETTLED_V):
    """Last time at which values stand further than tolerance from their end value.

    The last fifth of the run must already lie within the tolerance, so a
    node still moving at the end is an error, not a long settling time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 10 or time.shape != values.shape:
        raise ControlError("power-up table is short or garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ControlError("power-up table holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ControlError("power-up time column is not increasing")
    away = np.abs(values - values[-1]) > tolerance
    tail = time >= time[0] + 0.8 * (time[-1] - time[0])
    if np.any(away[tail]):
        raise ControlError(f"node still moves by more than {tolerance:g} V in the last "
                           f"fifth of the run")
    return float(time[np.flatnonzero(away)[-1]]) if away.any() else float(time[0])


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def transfer_table(path):
    """Read one .ac table into transfers referred to v(vtune).

    Each group's transfer is (v(gate) - v(chan)) / v(vtune) on the p side.
    The n side is its mirror image at these frequencies and is only checked."""
    try:
        table = vco.read_complex(path)
    except ValueError as exc:
        raise ControlError(f"{path}: unreadable AC table ({exc})") from exc
    except SimulationError as exc:
        raise ControlError(str(exc)) from exc
    needed = ["v(vtune)", "i(Vtune)"] + [f"v(xvar.{node})" for node in (*GATES, *GROUPS.values())]
    missing = [name for name in needed if name not in table]
    if missing:
        raise ControlError(f"{path}: no column {', '.join(missing)}")
    frequency = table["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ControlError(f"{path}: frequency column is short or not increasing")
    drive = table["v(vtune)"]
    if np.any(np.abs(drive) == 0):
        raise ControlError(f"{path}: v(vtune) is zero, no AC drive")
    gate = table["v(xvar.gatep)"] / drive
    mirror = table["v(xvar.gaten)"] / drive
    if np.max(np.abs(mirror / gate - 1)) > 1e-3:
        raise ControlError(f"{path}: the two gates part by more than 0.1 %")
    groups = {name: (table["v(xvar.gatep)"] - table[f"v(xvar.{node})"]) / drive
              for name, node in GROUPS.items()}
    # The source current flows into its plus node, so the load draws its negative
    return {"frequency": frequency, "admittance": -table["i(Vtune)"] / drive,
            "gate": gate, "groups": groups}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def checked_transfers(frequencies, measured):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ControlError("frequency column is empty or garbled")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ControlError("frequencies are not positive and increasing")
    if not measured:
        raise ControlError("no group transfer to compare")
    transfers = {}
    for name, values in measured.items():
        try:
            values = np.asarray(values, dtype=complex)
        except (TypeError, ValueError) as exc:
            raise ControlError(f"group {name}: transfer is garbled ({exc})") from exc
        if values.shape != frequencies.shape or not np.all(np.isfinite(values)):
            raise ControlError(f"group {name}: transfer does not match the frequency column")
        if np.any(values == 0):
            raise ControlError(f"group {name}: transfer holds a zero")
        transfers[name] = values
    return frequencies, transfers


def at_frequency(frequencies, values, target):
    """Complex value at target, log magnitude and unwrapped phase linear in log f."""
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ControlError(f"{target:g} Hz lies outside the table "
                           f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    x = np.log(frequencies)
    magnitude = np.interp(np.log(target), x, np.log(np.abs(values)))
    phase = np.interp(np.log(target), x, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def lag_figures(frequencies, measured, r3, c3):
    """Worst |phase difference| (deg) and |gain error| (%) of 1 / (1 + s r3 c3)
    against each group's gate-to-channel transfer at 2 and 5 MHz.

    measured maps each group to its transfer, referred to v(vtune)."""
    frequencies, transfers = checked_transfers(frequencies, measured)
    if not (np.isfinite(r3) and np.isfinite(c3) and r3 >= 0 and c3 > 0):
        raise ControlError(f"branch of {r3!r} ohm and {c3!r} F is not a series R and C")
    phase, gain = 0.0, 0.0
    for target in LAG_HZ:
        model = 1 / (1 + 2j * np.pi * target * r3 * c3)
        for values in transfers.values():
            ratio = at_frequency(frequencies, values, target) / model
            phase = max(phase, abs(float(np.degrees(np.angle(ratio)))))
            gain = max(gain, abs(float(abs(ratio) - 1)) * 100)
    return phase, gain


def flatness(frequencies, measured, reference, stop=FLAT_STOP_HZ, start=START_HZ):
    """Worst |phase| (deg) and |gain| (%) of each group against the reference
    transfer (the gate's own) from start to stop, by group."""
    frequencies, transfers = checked_transfers(frequencies, measured)
    _, checked = checked_transfers(frequencies, {"gate": reference})
    reference = checked["gate"]
    band = (frequencies >= start * (1 - 1e-9)) & (frequencies <= stop * (1 + 1e-9))
    if band.sum() < 5:
        raise ControlError(f"only {band.sum()} points between {start:g} and {stop:g} Hz")
    figures = {}
    for name, values in transfers.items():
        ratio = values[band] / reference[band]
        figures[name] = (float(np.max(np.abs(np.degrees(np.angle(ratio))))),
                         float(np.max(np.abs(np.abs(ratio) - 1)) * 100))
    return figures


def lag_to_vtune(frequencies, values, target):
    """Phase lag (deg) and gain of a transfer at target."""
    value = at_frequency(frequencies, values, target)
    return float(-np.degrees(np.angle(value))), float(abs(value))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--vtunes", type=float, nargs="+", default=VTUNES)
    parser.add_argument("--powerup", action="store_true", help="also ramp the supply from 0 V")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        raise ControlError("give a run folder with --dir (or SIGNOFF_DIR)")
    workdir = Path(folder).resolve()
    header, netlist, vdd, _ = setup(corner, workdir)
    import model
    print(f"# corner {describe(corner)}", file=sys.stderr)

    tables = control_transfers(header, netlist, vdd, workdir, args.vtunes)
    worst_phase, worst_gain = 0.0, 0.0
    for vtune, table in zip(args.vtunes, tables):
        frequency = table["frequency"]
        flat = flatness(frequency, table["groups"], table["gate"])
        load = model.series_branch(frequency, table["admittance"])
        phase, gain = lag_figures(frequency, table["groups"],
                                  load["vtune_load_ohm"], load["vtune_load_f"])
        worst_phase, worst_gain = max(worst_phase, phase), max(worst_gain, gain)
        print(f"# vtune {vtune:.3f} V, branch {load['vtune_load_ohm']:.0f} ohm "
              f"{load['vtune_load_f'] * 1e12:.3f} pF, against the branch "
              f"{phase:.2f} deg {gain:.2f} %", file=sys.stderr)
        for target in LAG_HZ:
            lag, level = lag_to_vtune(frequency, table["gate"], target)
            print(f"#   {target / 1e6:.0f} MHz gate {lag:6.2f} deg {level:.4f}", file=sys.stderr)
            for name, values in table["groups"].items():
                lag, level = lag_to_vtune(frequency, values, target)
                print(f"#   {target / 1e6:.0f} MHz {name}    {lag:6.2f} deg {level:.4f}",
                      file=sys.stderr)
        for name, (phase, gain) in flat.items():
            print(f"#   group {name} against the gate to {FLAT_STOP_HZ / 1e6:.0f} MHz "
                  f"{phase:.2f} deg {gain:.2f} %", file=sys.stderr)
            print(f"flat_{name}_{vtune:.3f}_deg = {phase:.6g}")
            print(f"flat_{name}_{vtune:.3f}_pct = {gain:.6g}")
    print(f"control_lag_deg = {worst_phase:.6g}")
    print(f"control_gain_error_pct = {worst_gain:.6g}")

    if args.powerup:
        settled = powerup(header, netlist, vdd, workdir)
        for name, seconds in settled.items():
            print(f"{name.split('.')[-1]}_settle_us = {seconds * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ControlError, SimulationError, KeyError, ValueError) as exc:
        print(f"control bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
