#!/usr/bin/env python3
# ======================================================================
# powerup.py  Supply ramp to a running clk_div and a settled tail
# ======================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import divider                                           # noqa: E402
import vco                                               # noqa: E402
from whirl import measure                                # noqa: E402
from whirl.corners import setup                          # noqa: E402
from whirl.spice import SimulationError, read_table, report_cpu, run   # noqa: E402

PARENT = ROOT / "circuits" / "whirl_vco.spice"

# ---- Stimulus ---------------------------------------------------------
RAMP_S        = 1e-6        # supply from 0 V to the corner's vdd
RELEASE_S     = 1e-6        # rst_n released as the ramp ends
SYNC_EDGES    = 2           # whirl_ctrl's reset synchroniser
AMPLITUDE_EDGES = 64        # whirl_seq's amplitude wait
RUN_AFTER_S   = 0.4e-6      # run on after tail_fast falls
STOP_S        = 2.8e-6      # tail_fast falls near 2.0 us at tt and 2.1 us at ss
BAND          = 8           # whirl_ctrl's reset band, 1000
ITAIL         = 1
PRESET_SHARE  = 60 / 126    # middle tap of the hold's ladder, (28 + 32) / 126 vdd
KICK_PERIOD_S = 2e-9
KICK_WIDTH_S  = 60e-12
KICK_C        = 9e-17       # sqrt(kT C) with 2 pF across the tank at 300 K

# ---- Time step --------------------------------------------------------
# The truncation error holds the step near 8 ps while the tank runs, so a
# coarser limit saves nothing (Power-up run: time step and cost)
STEP_S        = 20e-12

# ---- Figures ----------------------------------------------------------
AVERAGE_S     = 10e-9       # one divided period
TAIL_BAND     = 0.01
FINAL_S       = 0.1e-6      # the final tail current is the mean of the last 100 ns

MIRROR = ("xmsa", "xmsb", "xms0")
PROBES = [f"@m.xvco.xtail.{device}.msky130_fd_pr__nfet_01v8[id]" for device in MIRROR]
# The same current in an extracted tail: the base into mirror and the
# first trim source into trim0, finger by finger.
TAIL_NODES = (("xvco.xtail.mgate", "xvco.xtail.mirror"), ("xvco.xtail.mgate", "xvco.xtail.trim0"))


def tail_probes(netlist):
    """Probes of the tail source's current (base and trim 0) in this netlist."""
    devices = vco.thin_oxide_devices(netlist)
    return [probe for gate, node in TAIL_NODES
            for probe in vco.terminal_probes(devices, gate, node)]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def ramp(level, length=RAMP_S):
    return f"pwl(0 0 {length:.4e} {level:.4f})"


def deck(header, netlist, vdd, step=STEP_S, stop=STOP_S, release=RELEASE_S, probes=PROBES):
    edges = SYNC_EDGES + AMPLITUDE_EDGES
    levels = {f"band{bit}": (BAND >> bit) & 1 for bit in range(4)}
    levels.update({"itail1": (ITAIL >> 1) & 1, "itail0": ITAIL & 1, "vco_en": 1})
    controls = []
    for pin, level in levels.items():
        controls += [f"V{pin} {pin}_src 0 {ramp(vdd) if level else 'dc 0'}",
                     f"R{pin} {pin}_src {pin} 100"]
    kick = KICK_C / KICK_WIDTH_S
    vectors = " ".join(["v(vdd)", "v(clk_div)", "v(tail_fast)", "v(xvco.xtail.mgate)",
                        "v(xvco.xtail.diode)", *probes])
    return "\n".join([
        "* WHIRL power-up: bias, VCO and divider chain from a supply ramp",
        f".include {header}",
        f".include {netlist}",
        f".include {PARENT}",
        ".options method=trap",
        "",
        "* ---- Supply, from 0 V over 1 us ----",
        f"Vdd vdd 0 {ramp(vdd)}",
        "",
        "* ---- Controls at whirl_ctrl's reset values, high ones ramping with vdd ----",
        *controls,
        "Vdiv_sync div_sync_src 0 dc 0",
        "Rdiv_sync div_sync_src div_sync 100",
        "* The hold's closed preset puts vtune on the middle tap, a share of vdd.",
        f"Vtune vtune_src 0 {ramp(vdd * PRESET_SHARE)}",
        "Rtune vtune_src vtune 1k",
        "Ctune vtune 0 1.33p",
        "",
        "* ---- tail_fast as whirl_ctrl drives it ----",
        f"* rst_n is released at {release * 1e6:.3g} us, as the ramp ends. tail_fast is",
        f"* high from reset and falls at the {edges}th rising clk_div edge after the",
        f"* release: {SYNC_EDGES} of the reset synchroniser and {AMPLITUDE_EDGES} of the "
        "amplitude wait.",
        "* The counter is an XSPICE stand-in for the controller, whose output",
        "* follows vdd through 100 ohm like the other controls.",
        f"Vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd:.4f})",
        "Aadc [clk_div rst_n] [clk_d rst_d] adc_in",
        f".model adc_in adc_bridge(in_low={0.4 * vdd:.3f} in_high={0.6 * vdd:.3f} "
        "rise_delay=1p fall_delay=1p)",
        "* rst_n is taken on a clk_div edge, so a release while clk_div is high is",
        "* no edge of its own",
        "Async rst_d clk_d null null rst_q rst_qn sync_ff",
        ".model sync_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
        "fall_delay=1p)",
        "Agate [clk_d rst_q] counted gate_and",
        ".model gate_and d_and(rise_delay=1p fall_delay=1p)",
        "Acount counted done count_to",
        f".model count_to d_fdiv(div_factor=1000 high_cycles=500 i_count={1000 - edges + 1} "
        "rise_delay=1p fall_delay=1p)",
        "Anot done fast_d not_done",
        ".model not_done d_inverter(rise_delay=1p fall_delay=1p)",
        "Adac [fast_d] [fast_level] dac_out",
        ".model dac_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)",
        "Bfast fast_src 0 V = v(vdd) * v(fast_level)",
        "Rfast fast_src tail_fast 100",
        "",
        "* ---- Bias, VCO and divider chain ----",
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2",
        "+ ad=1.45 as=2.9 pd=10.6 ps=21.2",
        "Xvco vtune band3 band2 band1 band0 itail1 itail0 vco_en tail_fast ibias",
        "+ vg vbvar outp outn clkp clkn vdd 0 whirl_vco",
        "Xdiv2 clkp rst2 clk_half vdd 0 whirl_div2",
        "* no reference yet, and div_sync low, so the /12 runs free",
        "Xdiv12 clk_half clkp clkn 0 div_sync rst2 clk_div vdd 0 whirl_div12",
        f"Cgate clkn 0 {divider.GATE_CLOCK_LOAD:.3e}",
        f"Cdiv clk_div 0 {divider.DIV_LOAD:.3e}",
        "",
        "* ---- Tank noise ----",
        "* The deck is symmetric, so nothing would start the differential mode.",
        "* A kick of the tank's thermal charge, sqrt(kT C), every 2 ns stands in",
        "* for its noise and leaves the start at most 2 ns late.",
        f"Ikick outn outp pulse(0 {kick:.4e} 0 20p 20p {KICK_WIDTH_S - 20e-12:.3e} "
        f"{KICK_PERIOD_S:.3e})",
        "",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata powerup.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def window_mean(time, value, span):
    """Mean of value over [t - span, t] on a grid of span / 10, by the running integral."""
    if time.size < 3 or time[-1] - time[0] <= 2 * span:
        raise BenchError("run too short for a windowed mean")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    grid = np.arange(time[0] + span, time[-1], span / 10)
    return grid, (np.interp(grid, time, integral) - np.interp(grid - span, time, integral)) / span


def settle_time(grid, mean, final, band):
    """Last time the mean was outside final +/- band, so it stays inside after it."""
    outside = np.abs(mean - final) > band * abs(final)
    if not outside.any():
        return float(grid[0])
    last = np.nonzero(outside)[0][-1]
    if last == grid.size - 1:
        raise BenchError("the tail current is still outside its band at the end of the run")
    return float(grid[last + 1])


def first_steady_edge(rises, count=10, tolerance=0.2):
    """First rising edge from which count periods in a row lie within tolerance
    of the settled period (the median of the last count). The divider's
    output can cross mid-supply during the ramp before it divides."""
    periods = np.diff(rises)
    if periods.size < 2 * count:
        raise BenchError(f"only {rises.size} clk_div edges in the run")
    settled = float(np.median(periods[-count:]))
    steady = np.abs(periods - settled) <= tolerance * settled
    for index in range(periods.size - count + 1):
        if steady[index:index + count].all():
            return float(rises[index]), settled
    raise BenchError("clk_div never ran steadily")


def figures(table, vdd, release=RELEASE_S, probes=PROBES):
    time = table["time"]
    clk = table["v(clk_div)"]
    try:
        rises = measure.crossings(time, clk, vdd / 2, "rise")
    except measure.MeasureError as exc:
        raise BenchError(f"clk_div never ran ({exc})") from exc
    edges = SYNC_EDGES + AMPLITUDE_EDGES
    counted = rises[rises > release]
    if counted.size < edges:
        raise BenchError(f"only {counted.size} clk_div edges after the release")
    try:
        falls = measure.crossings(time, table["v(tail_fast)"], vdd / 2, "fall")
    except measure.MeasureError as exc:
        raise BenchError(f"tail_fast never fell ({exc})") from exc
    if falls.size != 1 or abs(falls[0] - counted[edges - 1]) > 1e-9:
        raise BenchError(f"tail_fast fell at {falls * 1e6} us, not at the {edges}th edge "
                         f"({counted[edges - 1] * 1e6:.4f} us)")
    fall = float(falls[0])
    if time[-1] - fall < 0.99 * RUN_AFTER_S:
        raise BenchError(f"the run ends {(time[-1] - fall) * 1e9:.0f} ns after tail_fast falls")

    first, period = first_steady_edge(rises)

    tail = vco.summed(table, probes)
    # a device probe that was not saved at each step reads one constant value
    if np.ptp(tail) < 1e-6 or np.any(np.diff(time) < 0):
        raise BenchError("the tail current was not recorded through the run")
    grid, mean = window_mean(time, tail, AVERAGE_S)
    last = grid >= time[-1] - FINAL_S
    final = float(np.mean(mean[last]))
    if not final > 0:
        raise BenchError(f"final tail current {final:.3g} A is not positive")
    settle = settle_time(grid, mean, final, TAIL_BAND)
    after = grid >= fall + AVERAGE_S
    departure = float(np.max(np.abs(mean[after] - final)) / final)
    late = time >= time[-1] - FINAL_S
    gate_offset = float(np.mean(table["v(xvco.xtail.mgate)"][late]
                                - table["v(xvco.xtail.diode)"][late]))
    return {
        "powerup_first_edge_us": first * 1e6,
        "powerup_tail_settle_us": settle * 1e6,
        "powerup_fast_fall_us": fall * 1e6,
        "powerup_tail_ma": final * 1e3,
        "powerup_after_fall_pct": departure * 100,
        "powerup_after_fall_ok": float(departure <= TAIL_BAND),
        "powerup_gate_offset_mv": gate_offset * 1e3,
        "powerup_clk_period_ns": period * 1e9,
    }


def simulate(header, netlist, vdd, workdir, step=STEP_S, stop=STOP_S):
    workdir = Path(workdir)
    probes = tail_probes(netlist)
    run(deck(header, netlist, vdd, step, stop, probes=probes), workdir, "powerup")
    return figures(read_table(workdir / "powerup.txt"), vdd, probes=probes)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    parser.add_argument("--step", type=float, default=STEP_S, help="largest time step, s")
    parser.add_argument("--stop", type=float, default=STOP_S, help="end of the run, s")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    header, netlist, vdd, _ = setup(args.corner, workdir, args.temp, args.vdd)
    found = simulate(header, netlist, vdd, workdir, args.step, args.stop)
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    if not found["powerup_after_fall_ok"]:
        print(f"# the tail left its 1 % band after tail_fast fell "
              f"({found['powerup_after_fall_pct']:.2f} %)", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, measure.MeasureError) as exc:
        print(f"power-up bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("powerup")
