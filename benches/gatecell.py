#!/usr/bin/env python3
# ======================================================================
# gatecell.py  Output gate and buffer bench from the clock buffer
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl import measure                            # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, setup  # noqa: E402
from whirl.spice import SimulationError, read_table, run   # noqa: E402

VCO_BUF = ROOT / "circuits" / "whirl_vco_buf.spice"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREQUENCY = 2.4e9
AMPLITUDE = 0.5
SWEEP_GHZ = (2.4, 2.64, 2.8, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5)
EDGE_GHZ = 2.64
PHASES = 16
EDGE = 30e-12
RETIMING_CYCLES = 4
CLOSE_CYCLES = 6
HOLD = 1e-6
STEPS_PER_CYCLE = 50
STANDBY_TMAX = 1e-9


def fail(message):
    print(f"gatecell: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Stimuli ---------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(edges, vdd, start=0.0):
    """PWL of a logic signal from (time, level) pairs with 30 ps edges."""
    points = [(0.0, vdd * start)]
    level = start
    for time, new in edges:
        points += [(time - EDGE / 2, vdd * level), (time + EDGE / 2, vdd * new)]
        level = new
    return pwl(points)


def growing_clock(vdd, start, stop, decay, period):
    # The restart amplitude follows a logistic from 0.1 % of full scale,
    # like an oscillator growing out of noise, and dies exponentially.
    time = np.arange(0.0, stop, period / 64)
    amplitude = np.zeros_like(time)
    rising = time >= start
    amplitude[rising] = AMPLITUDE / (1 + 999 * np.exp(-(time[rising] - start) / (3 * period)))
    falling = time >= decay
    amplitude[falling] *= np.exp(-(time[falling] - decay) / (4 * period))
    wave = vdd + amplitude * np.sin(2 * np.pi * (time - start) / period)
    keep = (time >= start - period) & (time <= stop)
    points = [(0.0, vdd)] + list(zip(time[keep], wave[keep]))
    return pwl(points)


# ---- Deck ------------------------------------------------------------

def deck(header, netlist, vdd, clock, gate_en, vco_en, stop, period, table,
         initial="", vectors="v(out) v(gout)", tmax=None):
    step = period / STEPS_PER_CYCLE
    return f"""* output gate and buffer
.include {header}
.include {netlist}
.include {CELLS}
.options method=trap
vddk vddk 0 {vdd}
vddg vddg 0 {vdd}
vddo vddo 0 {vdd}
vclk src 0 {clock}
rclk src tank 100
xbuf tank clk vddk 0 whirl_vco_buf
* the divide-by-12 clock input, as a kit inverter
xdiv clk 0 0 vddk vddk divload sky130_fd_sc_hd__inv_2
ven en_src 0 {gate_en}
ren en_src gate_en 50
vvco vco_src 0 {vco_en}
rvco vco_src vco_en 50
xgate clk gate_en vco_en gout vddg 0 whirl_gate
xout gout out vddo 0 whirl_outbuf
cload out 0 250f
{initial}
.control
tran {step:.4e} {stop:.4e} 0 {tmax or step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc
.end
"""


def sine(vdd, frequency):
    return f"sin({vdd} {AMPLITUDE} {frequency:.6e} 0 0 0)"


# ---- Pulse reader ----------------------------------------------------

def pulses(time, wave, vdd, period):
    """Whole high and low phases of a toggling output, and runts.

    Returns (start, width) pairs. A low phase longer than two periods is a
    gap between bursts, not a pulse. An excursion past 20 % or 80 % of vdd
    that turns back before mid-rail is a runt, with its width taken at the
    20 % or 80 % level."""
    found = []
    times, rising = measure.flagged_crossings(time, wave, vdd / 2)
    for k in range(len(times) - 1):
        width = times[k + 1] - times[k]
        if rising[k] or width < 2 * period:
            found.append((times[k], width))
    for level, upward in ((0.2 * vdd, True), (0.8 * vdd, False)):
        edge_times, edge_rising = measure.flagged_crossings(time, wave, level)
        for k in range(len(edge_times) - 1):
            if edge_rising[k] != upward:
                continue
            inside = (time > edge_times[k]) & (time < edge_times[k + 1])
            segment = wave[inside]
            if segment.size == 0:
                continue
            peak = segment.max() if upward else segment.min()
            if (peak < vdd / 2) if upward else (peak > vdd / 2):
                found.append((edge_times[k], edge_times[k + 1] - edge_times[k]))
    return found


def false_pulses(found, lows, period):
    """Count pulses that start while gate_en has been low for the whole
    retiming delay. lows holds (fall, rise) times of gate_en."""
    count = 0
    for start, _ in found:
        for fall, rise in lows:
            if fall + RETIMING_CYCLES * period < start < rise:
                count += 1
                break
    return count


# ---- Cases -----------------------------------------------------------

def enable_phases(header, netlist, vdd, workdir):
    period = 1 / FREQUENCY
    start = 5e-9
    edges, lows = [], []
    previous_fall = 0.0
    for k in range(PHASES):
        rise = start + k * 20 * period + k * period / PHASES
        fall = rise + 10 * period
        edges += [(rise, 1), (fall, 0)]
        lows.append((previous_fall, rise))
        previous_fall = fall
    stop = previous_fall + 10 * period
    lows.append((previous_fall, np.inf))
    table = workdir / "gate_phases.txt"
    text = deck(header, netlist, vdd, sine(vdd, FREQUENCY),
                steps(edges, vdd), steps([(1e-9, 1)], vdd), stop, period, table.name)
    run(text, workdir, "gate_phases")
    data = read_table(table)
    found = pulses(data["time"], data["v(out)"], vdd, period)
    passed = sum(1 for _, width in found if width > 0.2 * period)
    if passed < PHASES * 10:
        raise SimulationError(f"enable case passed only {passed} phases of out")
    return found, lows, period


def standby(header, netlist, vdd, workdir):
    period = 1 / FREQUENCY
    wake = HOLD
    open_time = wake + 40e-9
    close_time = wake + 60e-9
    decay = wake + 70e-9
    sleep = wake + 75e-9
    stop = wake + 100e-9
    clock = growing_clock(vdd, wake, stop, decay, period)
    gate_en = steps([(open_time, 1), (close_time, 0)], vdd)
    vco_en = steps([(wake, 1), (sleep, 0)], vdd)
    # Every storage node starts in the state that would pass a pulse.
    wrong = {"mst": 1, "mstb": 0, "mfb": 1, "slv": 0, "q": 1, "sfb": 0}
    nodes = [f"v(xgate.{name}{k})={level * vdd}" for k in (1, 2)
             for name, level in wrong.items()]
    nodes += [f"v(xgate.lat)={vdd}", "v(xgate.latb)=0", f"v(xgate.lfb)={vdd}"]
    initial = ".ic " + " ".join(nodes)
    table = workdir / "gate_standby.txt"
    # Nothing moves during the hold, so its step is left free. After wake the
    # corners of the clock's PWL, every period/64, set the step as before.
    text = deck(header, netlist, vdd, clock, gate_en, vco_en, stop,
                period, table.name, initial, tmax=STANDBY_TMAX)
    run(text, workdir, "gate_standby")
    data = read_table(table)
    found = pulses(data["time"], data["v(out)"], vdd, period)
    opened = [p for p in found if open_time < p[0] < close_time + RETIMING_CYCLES * period]
    if len(opened) < 2 * 20:
        raise SimulationError(f"standby case: only {len(opened)} pulses while open")
    lows = [(-np.inf, open_time), (close_time, np.inf)]
    return found, lows, period


def edges(time, wave, vdd):
    """Mean 10 to 90 % rise and fall times of a toggling waveform."""
    low, low_rising = measure.flagged_crossings(time, wave, 0.1 * vdd)
    high, high_rising = measure.flagged_crossings(time, wave, 0.9 * vdd)
    rises, falls = [], []
    for start, up in zip(low, low_rising):
        later = high[(high > start) & high_rising]
        if up and later.size:
            rises.append(later[0] - start)
    for start, up in zip(high, high_rising):
        later = low[(low > start) & ~low_rising]
        if not up and later.size:
            falls.append(later[0] - start)
    if len(rises) < 4 or len(falls) < 4:
        raise SimulationError("out does not swing from 10 to 90 % of vdd")
    return float(np.mean(rises)), float(np.mean(falls))


def passes_whole(time, gate_out, vdd, period, rise, fall):
    """True when every pulse between enable and disable is whole and none follow."""
    found = pulses(time, gate_out, vdd, period)
    window = [w for t, w in found if rise + RETIMING_CYCLES * period < t < fall]
    late = [t for t, _ in found if t > fall + CLOSE_CYCLES * period]
    inside = (time > rise + 6 * period) & (time < fall)
    if not np.any(inside):
        raise SimulationError("no samples while the gate is open")
    cycles = round((fall - rise) / period)
    return bool(len(window) >= 2 * (cycles - RETIMING_CYCLES) - 2
                and min(window, default=0) >= 0.4 * period
                and gate_out[inside].max() > 0.9 * vdd
                and gate_out[inside].min() < 0.1 * vdd
                and not late)


def top_frequency(header, netlist, vdd, workdir):
    best = None
    power = None
    edge = None
    for ghz in SWEEP_GHZ:
        period = 1 / (ghz * 1e9)
        rise = 3e-9
        fall = rise + 24 * period
        stop = fall + 8 * period
        name = f"gate_{ghz:g}ghz"
        table = workdir / f"{name}.txt"
        text = deck(header, netlist, vdd, sine(vdd, ghz * 1e9),
                    steps([(rise, 1), (fall, 0)], vdd), steps([(1e-9, 1)], vdd),
                    stop, period, table.name,
                    vectors="v(out) v(gout) v(clk) i(vddg) i(vddo)")
        run(text, workdir, name)
        data = read_table(table)
        time, gate_out = data["time"], data["v(gout)"]
        whole = passes_whole(time, gate_out, vdd, period, rise, fall)
        if ghz == SWEEP_GHZ[0]:
            if not whole:
                raise SimulationError(f"gate does not pass whole pulses at {ghz} GHz")
            power = average_power(data, vdd, rise + 8 * period, 12 * period)
        if ghz == EDGE_GHZ:
            steady = (time > rise + 8 * period) & (time < fall)
            out = data["v(out)"][steady]
            edge = edges(time[steady], out, vdd) + (100 * (out.max() - out.min()) / vdd,)
        if not whole:
            break
        best = ghz
    if edge is None:
        raise SimulationError(f"gate fails below {EDGE_GHZ} GHz, no edge figure")
    return best, power, edge


def average_power(data, vdd, start, length):
    time = data["time"]
    window = (time >= start) & (time <= start + length)
    if window.sum() < 100:
        raise SimulationError("too few points for the power average")
    gate = -np.trapezoid(data["i(vddg)"][window], time[window]) / length * vdd
    buffer = -np.trapezoid(data["i(vddo)"][window], time[window]) / length * vdd
    return gate, buffer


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
    if not CELLS.exists():
        fail(f"kit standard cells not found at {CELLS}")
    if not VCO_BUF.exists():
        fail(f"{VCO_BUF} not found")

    try:
        widths, false_count = [], 0
        for case in (enable_phases, standby):
            found, lows, period = case(header, netlist, vdd, workdir)
            widths += [width / period for _, width in found]
            false_count += false_pulses(found, lows, period)
        top, (gate_power, buffer_power), (rise, fall, swing) = \
            top_frequency(header, netlist, vdd, workdir)
    except (SimulationError, measure.MeasureError) as error:
        fail(str(error))

    if not widths:
        fail("no pulses found at out")
    print(f"min_pulse_pct = {100 * min(widths):.2f}")
    print(f"standby_false_pulses = {false_count}")
    print(f"gate_max_ghz = {top:g}")
    print(f"gate_power_mw = {gate_power * 1e3:.4f}")
    print(f"outbuf_power_mw = {buffer_power * 1e3:.4f}")
    print(f"out_rise_ps = {rise * 1e12:.2f}")
    print(f"out_fall_ps = {fall * 1e12:.2f}")
    print(f"out_swing_pct = {swing:.2f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        report_cpu("gatecell")
