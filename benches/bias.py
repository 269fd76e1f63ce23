#!/usr/bin/env python3
# ======================================================================
# bias.py  Bias block bench with its real loads
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, setup  # noqa: E402
from whirl.spice import SimulationError, read_table, run   # noqa: E402

LPF = ROOT / "circuits" / "whirl_lpf.spice"
RAMPS_US = (1.0, 10.0)
SETTLE_US = 4.0
TOLERANCE = 0.05
R1_FREQUENCIES = (2e5, 5e5, 1e6, 2e6)


def fail(message):
    print(f"bias: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Decks -----------------------------------------------------------

def loads():
    # The tail diode sits behind its own 4 k series resistor, and vg and
    # vbvar each feed 50 k of res_high_po into a decoupled gate node.
    return """
vib   ibias  ibias_m 0
xrt   ibias_m tail   0 sky130_fd_pr__res_high_po_1p41 l=16.2
xnt   tail   tail    0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
vir   iref   iref_m  0
xnp   iref_m iref_m  0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrg   vg     vg_gate 0 sky130_fd_pr__res_high_po_0p35 l=45
xcg   vg_gate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrv   vbvar  vb_gate 0 sky130_fd_pr__res_high_po_0p35 l=45
xcv   vb_gate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcp   vpre   0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
"""


def static_deck(header, netlist, vdd):
    return f"""* bias operating point
.include {header}
.include {netlist}
.options method=trap
vdd vdd 0 {vdd}
xbias ibias iref vg vpre vbvar vdd 0 whirl_bias
{loads()}
.control
op
print i(vib) i(vir) v(vg) v(vpre) v(vbvar) i(vdd)
.endc
.end
"""


def r1_deck(header, netlist, vdd):
    # With gear low the filter admittance at vtune has a real part that
    # depends on R1 and C1 only, and 1/Re(Y) is linear in 1/f^2 with R1
    # as its intercept, so C2 and the wiring drop out.
    if LPF.exists():
        path = f"""xlpf vtune gear vdd 0 whirl_lpf
vgear gear 0 0
vt vtune 0 dc 0.85 ac 1"""
    else:
        path = """xr1 vtune r1a 0 sky130_fd_pr__res_high_po_1p41 l=19.44
xr2 r1a r1b 0 sky130_fd_pr__res_high_po_1p41 l=19.44
xr3 r1b r1c 0 sky130_fd_pr__res_high_po_1p41 l=19.44
xr4 r1c r1d 0 sky130_fd_pr__res_high_po_1p41 l=19.44
xc1 r1d 0 sky130_fd_pr__cap_mim_m3_1 w=141 l=141
vt vtune 0 dc 0.85 ac 1"""
    points = "\n".join(
        f"ac lin 1 {f} {f}\nlet y{k} = -i(vt)\nprint real(y{k}) imag(y{k})"
        for k, f in enumerate(R1_FREQUENCIES))
    return f"""* R1 of the loop filter
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{path}
.control
{points}
.endc
.end
"""


def ramp_deck(header, netlist, vdd, ramp_us, table):
    stop = ramp_us + SETTLE_US
    return f"""* bias start-up from a vdd ramp
.include {header}
.include {netlist}
.options method=trap
vdd vdd 0 pwl(0 0 {ramp_us}u {vdd})
xbias ibias iref vg vpre vbvar vdd 0 whirl_bias
{loads()}
.control
tran 5n {stop}u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata {table} i(vib) i(vir)
.endc
.end
"""


# ---- Measures --------------------------------------------------------

def printed(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            words = parts[1].split()
            try:
                value = float(words[0])
            except (IndexError, ValueError):
                raise SimulationError(f"{name} has no number in the log: {line.strip()!r}")
            # float() reads "nan" and "inf" without complaint
            if not np.isfinite(value):
                raise SimulationError(f"{name} is {words[0]} in the log")
            return value
    raise SimulationError(f"{name} missing from the log")


def r1_ohm(log):
    inverse_g, inverse_f2 = [], []
    for k, frequency in enumerate(R1_FREQUENCIES):
        conductance = printed(log, f"real(y{k})")
        if conductance <= 0:
            raise SimulationError("R1 path has no real admittance")
        inverse_g.append(1.0 / conductance)
        inverse_f2.append(1.0 / frequency ** 2)
    slope, intercept = np.polyfit(inverse_f2, inverse_g, 1)
    fit = np.polyval([slope, intercept], inverse_f2)
    if intercept <= 0 or np.max(np.abs(fit - inverse_g) / inverse_g) > 0.01:
        raise SimulationError("R1 fit does not follow a series R-C")
    return intercept


def settled(table, ramp_us, ibias, iref):
    data = read_table(table)
    return currents_settled(data["time"], data["i(vib)"], data["i(vir)"],
                            ramp_us, ibias, iref)


def currents_settled(time, ibias_wave, iref_wave, ramp_us, ibias, iref):
    """Both currents within TOLERANCE of their operating point at the end."""
    if len(time) < 2 or len(ibias_wave) != len(time) or len(iref_wave) != len(time):
        raise SimulationError("start-up table is empty or its columns differ in length")
    if time[-1] < ramp_us * 1e-6 + SETTLE_US * 1e-6 * 0.99:
        raise SimulationError(f"start-up run stopped at {time[-1]:.3g} s")
    end = time >= time[-1] - 0.2e-6
    ibias_end = np.mean(ibias_wave[end])
    iref_end = np.mean(iref_wave[end])
    return bool(abs(ibias_end / ibias - 1) <= TOLERANCE
                and abs(iref_end / iref - 1) <= TOLERANCE)


# ---- Main ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--process", choices=PROCESSES, help="process section of a hand run")
    parser.add_argument("--rescap", choices=RESCAPS, help="res/cap section of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    try:
        header, netlist, vdd, _ = setup(args.corner, workdir, temp=args.temp, vdd=args.vdd,
                                        process=args.process, rescap=args.rescap)
    except (ValueError, RuntimeError, KeyError) as error:
        fail(str(error))

    try:
        log = run(static_deck(header, netlist, vdd), workdir, "bias_op")
        ibias = printed(log, "i(vib)")
        iref = printed(log, "i(vir)")
        vg = printed(log, "v(vg)")
        vpre = printed(log, "v(vpre)")
        vbvar = printed(log, "v(vbvar)")
        supply = -printed(log, "i(vdd)")
        if ibias < 5e-6 or iref < 5e-6:
            raise SimulationError(f"operating point at zero current "
                                  f"(ibias {ibias:.3g} A, iref {iref:.3g} A)")

        log = run(r1_deck(header, netlist, vdd), workdir, "bias_r1")
        r1 = r1_ohm(log)

        startup = 1
        for ramp_us in RAMPS_US:
            name = f"bias_ramp_{ramp_us:g}us"
            table = workdir / f"{name}.txt"
            run(ramp_deck(header, netlist, vdd, ramp_us, table.name), workdir, name)
            if not settled(table, ramp_us, ibias, iref):
                startup = 0
                print(f"bias: no start-up within 5 % after the {ramp_us:g} us ramp",
                      file=sys.stderr)
    except SimulationError as error:
        fail(str(error))

    if not LPF.exists():
        print("bias: whirl_lpf not found, R1 measured on four bare segments",
              file=sys.stderr)
    print(f"ibias_ua = {ibias * 1e6:.3f}")
    print(f"iref_ua = {iref * 1e6:.3f}")
    print(f"vg_v = {vg:.4f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vbvar_v = {vbvar:.4f}")
    print(f"r1_kohm = {r1 * 1e-3:.4f}")
    print(f"iref_r1_v = {iref * r1:.4f}")
    print(f"bias_power_mw = {supply * vdd * 1e3:.4f}")
    print(f"startup_ok = {startup}")
    if not startup:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    finally:
        report_cpu("bias")
