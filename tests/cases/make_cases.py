#!/usr/bin/env python3
# ======================================================================
# make_cases.py  Generates the known-answer waveform tables
# ======================================================================
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 2400

# ---- Known answers ---------------------------------------------------

VDD          = 1.8
F_VCO        = 2.4e9
T_VCO        = 1.0 / F_VCO
T_REF        = 10e-9
EDGE_REF     = 30e-12
EDGE_VCO     = 20e-12
SINE_DELAY   = 100e-12
LAG          = 37e-12
STEP_LAG     = 200e-12
TAU          = 50e-9
RUNT_WIDTH   = 150e-12
I_DC         = 5e-3
I_PEAK       = 20e-3
SPIKE_BASE   = 100e-12


# ---- Table writing ---------------------------------------------------

def table_text(names, columns):
    header = "".join(f" {name:<15}" for name in names)
    rows = np.column_stack(columns)
    body = "".join("".join(f" {value: .8e}" for value in row) + " \n" for row in rows)
    return header + "\n" + body


def trapezoid_clock(rises, highs, edge, low_level=0.0, high_level=VDD):
    """Breakpoints of a clock with linear edges, one rise and fall a pulse."""
    times, values = [], []
    for rise, high in zip(rises, highs):
        start = rise - edge / 2
        fall = rise + high
        times += [start, start + edge, fall - edge / 2, fall + edge / 2]
        values += [low_level, high_level, high_level, low_level]
    return np.array(times), np.array(values)


def sample(breakpoints, start, stop, fill):
    """Time axis holding every breakpoint and a coarse uneven fill."""
    rng = np.random.default_rng(SEED)
    extra = np.sort(rng.uniform(start, stop, fill))
    times = np.concatenate([[start, stop], extra] + list(breakpoints))
    return np.unique(times[(times >= start) & (times <= stop)])


# ---- Cases -----------------------------------------------------------

def sine_case():
    rng = np.random.default_rng(SEED)
    mean_step = T_VCO / 36
    steps = rng.uniform(0.5, 1.5, 300) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = VDD / 2 + 0.6 * np.sin(2 * np.pi * F_VCO * (time - SINE_DELAY))
    return ["time", "v(clkp)"], [time, value]


def lag_case(cycles, lag):
    ref_rises = T_REF * (np.arange(cycles) + 0.5)
    div_rises = ref_rises + lag(ref_rises)
    ref = trapezoid_clock(ref_rises, np.full(cycles, T_REF / 2), EDGE_REF)
    div = trapezoid_clock(div_rises, np.full(cycles, T_REF / 4), EDGE_REF)
    time = sample([ref[0], div[0]], 0.0, cycles * T_REF, 4 * cycles)
    return (["time", "v(ref)", "v(div)"],
            [time, np.interp(time, *ref), np.interp(time, *div)])


def burst_case():
    # A gated burst whose first high pulse is cut short to RUNT_WIDTH
    cycles = 6
    rises = 2e-9 + T_VCO * np.arange(cycles)
    highs = np.full(cycles, T_VCO / 2)
    highs[0] = RUNT_WIDTH
    clock = trapezoid_clock(rises, highs, EDGE_VCO)
    time = sample([clock[0]], 0.0, 2e-9 + (cycles + 3) * T_VCO, 120)
    return ["time", "v(out)"], [time, np.interp(time, *clock)]


def supply_case():
    cycles = 8
    peaks = T_VCO * (np.arange(cycles) + 0.5)
    times = np.ravel(np.column_stack((peaks - SPIKE_BASE / 2, peaks, peaks + SPIKE_BASE / 2)))
    values = np.tile([I_DC, I_DC + I_PEAK, I_DC], cycles)
    time = sample([times], 0.0, cycles * T_VCO, 150)
    return ["time", "i(vdd)"], [time, np.interp(time, times, values)]


def settle_lag(times):
    return LAG + STEP_LAG * np.exp(-times / TAU)


def tables():
    good = {
        "sine_2g4.txt":    sine_case(),
        "div_lag.txt":     lag_case(12, lambda times: np.full(times.size, LAG)),
        "loop_settle.txt": lag_case(40, settle_lag),
        "gate_burst.txt":  burst_case(),
        "supply.txt":      supply_case(),
    }
    texts = {name: table_text(*case) for name, case in good.items()}

    # Faulty files for the readers
    lines = texts["sine_2g4.txt"].splitlines(keepends=True)
    texts["short_row.txt"] = "".join(lines[:20]) + " 1.00000000e-10\n" + "".join(lines[20:40])
    texts["header_only.txt"] = lines[0]
    texts["nan_row.txt"] = "".join(lines[:20]) + " 1.00000000e-10  nan \n" + "".join(lines[20:40])
    texts["no_header.txt"] = "".join(lines[1:40])
    names, columns = sine_case()
    backward = columns[0].copy()
    backward[30], backward[31] = backward[31], backward[30]
    texts["backward_time.txt"] = table_text(names, [backward, columns[1]])
    return texts


def main(folder=HERE):
    folder = Path(folder)
    for name, text in tables().items():
        (folder / name).write_text(text)
        print(f"{folder / name}  {text.count(chr(10)) - 1} rows")


if __name__ == "__main__":
    main(*sys.argv[1:])
