#!/usr/bin/env python3
# ======================================================================
# gate_post.py  Output pulses of the gate bench's waveform
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import measure                            # noqa: E402

WAVE = "gate_wave.txt"
VECTORS = ("time", "v(out)", "v(clkn)", "v(gate_en)", "v(vco_en)")
PHASES = 16
STANDBYS = 2
RETIMING_CYCLES = 4
HOLD_CYCLES = 20
RESTART_NS = 30e-9


class BenchError(RuntimeError):
    pass


# ---- Edges -----------------------------------------------------------

def clock_period(time, clock, vdd):
    """Median period of the gate's clock over the whole run."""
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    if rises.size < 100:
        raise BenchError(f"the clock has only {rises.size} rising edges")
    return float(np.median(np.diff(rises))), rises


# ---- Pulses ----------------------------------------------------------

def runts(time, wave, vdd):
    """Excursions past 20 % (80 %) of vdd that turn back before vdd/2.

    Returns (start, width) pairs, the width taken at the 20 % or 80 % level."""
    found = []
    for level, upward in ((0.2 * vdd, True), (0.8 * vdd, False)):
        times, rising = measure.flagged_crossings(time, wave, level)
        for k in range(times.size - 1):
            if rising[k] != upward:
                continue
            inside = (time > times[k]) & (time < times[k + 1])
            if not np.any(inside):
                continue
            segment = wave[inside]
            if (segment.max() < vdd / 2) if upward else (segment.min() > vdd / 2):
                found.append((times[k], times[k + 1] - times[k]))
    return found


def pulses(time, wave, vdd):
    """(start, width, high) of every whole pulse at vdd/2 and every runt."""
    high, low = measure.pulse_widths(time, wave, vdd / 2)
    times, rising = measure.flagged_crossings(time, wave, vdd / 2)
    found, counts = [], {True: 0, False: 0}
    for k in range(times.size - 1):
        widths = high if rising[k] else low
        found.append((times[k], widths[counts[bool(rising[k])]], bool(rising[k])))
        counts[bool(rising[k])] += 1
    found += [(start, width, None) for start, width in runts(time, wave, vdd)]
    return sorted(found)


def false_pulses(found, opens, closes, period):
    """Pulses that start while the gate has been closed for the retiming delay."""
    count = 0
    for start, _, high in found:
        if high is False:
            continue
        closed_since = closes[closes < start]
        opened_since = opens[opens < start]
        if closed_since.size and (not opened_since.size or closed_since[-1] > opened_since[-1]):
            if start > closed_since[-1] + RETIMING_CYCLES * period:
                count += 1
        elif not opened_since.size:
            count += 1
    return count


# ---- Checks of the stimulus ------------------------------------------

def phases(events, clock_rises, period):
    """Share of the period from the last clock rise to each event."""
    shares = []
    for event in events:
        before = clock_rises[clock_rises <= event]
        if before.size == 0:
            raise BenchError(f"no clock edge before the event at {event:.4g} s")
        shares.append((event - before[-1]) / period)
    return np.array(shares) % 1.0


def widest_gap(shares):
    """Largest gap between neighbouring phases around the circle."""
    ordered = np.sort(np.asarray(shares) % 1.0)
    if ordered.size == 0:
        raise BenchError("no phases")
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def passed_bursts(found, opens, closes, period):
    """Number of whole high pulses in each open interval of the gate."""
    counts = []
    for start, stop in zip(opens, closes):
        counts.append(sum(1 for begin, width, high in found
                          if high and start < begin < stop + RETIMING_CYCLES * period
                          and width > 0.2 * period))
    return counts


def restarts(time, clock, vdd, rises, period):
    """Check that the clock runs again after every rise of vco_en."""
    for rise in rises:
        after = (time > rise + RESTART_NS) & (time < rise + RESTART_NS + 10 * period)
        if not np.any(after) or np.ptp(clock[after]) < 0.8 * vdd:
            raise BenchError(f"the clock is not running {RESTART_NS * 1e9:.0f} ns "
                             f"after vco_en rose at {rise * 1e9:.2f} ns")


# ---- Reading ---------------------------------------------------------

def judge(path, vdd):
    time, out, clock, gate_en, vco_en = measure.read_signals(path, *VECTORS)
    period, clock_rises = clock_period(time, clock, vdd)

    opens = measure.crossings(time, gate_en, vdd / 2, "rise")
    closes = measure.crossings(time, gate_en, vdd / 2, "fall")
    if opens.size != closes.size or np.any(closes <= opens):
        raise BenchError("gate_en does not open and close in turn")
    # gate_en is a clk_div register, so it holds each level for a cycle at least
    holds = np.diff(np.ravel(np.column_stack((opens, closes))))
    if np.any(holds < HOLD_CYCLES * period):
        short = float(holds.min())
        raise BenchError(f"gate_en holds a level for only {short * 1e12:.0f} ps")
    stops = np.atleast_1d(measure.crossings(time, vco_en, vdd / 2, "fall"))
    starts = np.atleast_1d(measure.crossings(time, vco_en, vdd / 2, "rise"))
    if stops.size != STANDBYS or starts.size != STANDBYS:
        raise BenchError(f"vco_en falls {stops.size} and rises {starts.size} times, "
                         f"not {STANDBYS}")

    sweep = opens < stops[0]
    if sweep.sum() < PHASES:
        raise BenchError(f"only {sweep.sum()} enable events before the first standby")
    rise_gap = widest_gap(phases(opens[:PHASES], clock_rises, period))
    fall_gap = widest_gap(phases(closes[:PHASES], clock_rises, period))
    if max(rise_gap, fall_gap) > 2.0 / PHASES:
        raise BenchError(f"the enable edges leave a gap of {max(rise_gap, fall_gap):.3f} "
                         f"of a period, more than 2/{PHASES}")
    restarts(time, clock, vdd, starts, period)

    found = pulses(time, out, vdd)
    counts = passed_bursts(found, opens, closes, period)
    for (start, stop), count in zip(zip(opens, closes), counts):
        expected = round((stop - start) / period) - RETIMING_CYCLES
        if count < expected:
            raise BenchError(f"{count} whole pulses while gate_en was high from "
                             f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns, {expected} expected")
    narrowest = min(found, key=lambda pulse: pulse[1])
    return {
        "min_pulse_pct": 100 * narrowest[1] / period,
        "false_pulses": false_pulses(found, opens, closes, period),
        "phase_gap_pct": 100 * max(rise_gap, fall_gap),
        "period_ps": period * 1e12,
        "narrowest_ns": narrowest[0] * 1e9,
        "bursts": len(counts),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if args.vdd is None:
        print("gate_post: no supply given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 1
    try:
        figures = judge(Path(args.dir) / WAVE, float(args.vdd))
    except (BenchError, measure.MeasureError) as error:
        print(f"gate_post: {error}", file=sys.stderr)
        return 1
    print(f"# {figures['bursts']} bursts, clock period {figures['period_ps']:.2f} ps, "
          f"narrowest pulse at {figures['narrowest_ns']:.3f} ns")
    print(f"min_pulse_pct = {figures['min_pulse_pct']:.2f}")
    print(f"false_pulses = {figures['false_pulses']}")
    print(f"phase_gap_pct = {figures['phase_gap_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
