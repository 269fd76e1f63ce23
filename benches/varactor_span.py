#!/usr/bin/env python3
# ======================================================================
# varactor_span.py  Tuning span of the varactor pair from its AC runs
# ======================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import vco                                  # noqa: E402
from whirl.spice import SimulationError     # noqa: E402

FREQUENCY_HZ = 2.4e9
RUNS = {"low": "span_low.txt", "high": "span_high.txt"}


class SpanError(RuntimeError):
    pass


def differential_capacitance(table, frequency=FREQUENCY_HZ):
    """Im(Y) / w of the pair, Y = 1 / (v(outp) - v(outn)) for a 1 A drive."""
    if "v(outp)" not in table or "v(outn)" not in table:
        raise SpanError("the AC table holds no v(outp) and v(outn)")
    frequencies = np.asarray(table["frequency"], dtype=float)
    index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if index.size != 1:
        raise SpanError(f"the AC table has no single point at {frequency:.4g} Hz")
    voltage = table["v(outp)"][index[0]] - table["v(outn)"][index[0]]
    if voltage == 0 or not np.isfinite(voltage):
        raise SpanError("the differential voltage is zero or not finite")
    capacitance = (1.0 / voltage).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise SpanError(f"the pair is not capacitive at {frequency:.4g} Hz "
                        f"({capacitance:.4g} F)")
    return capacitance


def span(folder):
    """Capacitance at vtune 0.4 V and 1.3 V and their difference, in fF."""
    folder = Path(folder)
    values = {label: differential_capacitance(vco.read_complex(folder / name))
              for label, name in RUNS.items()}
    return values["low"] * 1e15, values["high"] * 1e15, (values["low"] - values["high"]) * 1e15


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SpanError("give the run folder (SIGNOFF_DIR or the first argument)")
    low, high, difference = span(folder)
    print(f"c_low_ff = {low:.4f}")
    print(f"c_high_ff = {high:.4f}")
    print(f"span_ff = {difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpanError, SimulationError, ValueError) as exc:
        print(f"varactor span failed: {exc}", file=sys.stderr)
        sys.exit(1)
