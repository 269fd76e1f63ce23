#!/usr/bin/env python3
# ======================================================================
# cap_bank.py  Step nonlinearity of the capacitor bank
# ======================================================================
import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import SimulationError, read_table  # noqa: E402

FREQUENCY = 2.4e9
CODES = range(16)
BANDS = ("v(band3)", "v(band2)", "v(band1)", "v(band0)")
GATES = ("v(xbank.on3)", "v(xbank.on2)", "v(xbank.on1)", "v(xbank.on0)")


def load_vco():
    spec = importlib.util.spec_from_file_location("bench_vco", ROOT / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def differential_capacitance(table, frequency=FREQUENCY):
    """Capacitance of a unit current driven from outn into outp."""
    index = int(np.argmin(np.abs(table["frequency"].real - frequency)))
    if abs(table["frequency"][index].real - frequency) > 1e-6 * frequency:
        raise BenchError(f"no point at {frequency / 1e9:g} GHz in the AC table")
    voltage = table["v(outp)"][index] - table["v(outn)"][index]
    if voltage == 0 or not np.isfinite(voltage):
        raise BenchError("no differential voltage across the bank")
    admittance = 1.0 / voltage
    if admittance.imag <= 0:
        raise BenchError(f"the bank is not capacitive ({admittance:.4g} S)")
    return admittance.imag / (2 * math.pi * frequency)


def check_code(levels, code, vdd):
    """Every band pin and every switch gate at the rail that the code asks for."""
    for position in range(4):
        wanted = vdd * ((code >> (3 - position)) & 1)
        for name in (BANDS[position], GATES[position]):
            level = float(levels[name][0])
            if abs(level - wanted) > 0.05 * vdd:
                raise BenchError(f"code {code}: {name} at {level:.3f} V, not {wanted:.3f} V")


def step_dnl(capacitances):
    """Largest departure of one code step from the mean step, in mean steps."""
    caps = np.asarray(capacitances, dtype=float)
    if caps.size < 3 or not np.all(np.isfinite(caps)):
        raise BenchError("fewer than three finite capacitances")
    steps = np.diff(caps)
    mean = (caps[-1] - caps[0]) / (caps.size - 1)
    if abs(mean) < 1e-6 * abs(caps).max():
        raise BenchError("the bank does not change with the code")
    return float(np.max(np.abs(steps - mean)) / abs(mean)), mean


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vco = load_vco()
    caps = []
    for code in CODES:
        check_code(read_table(Path(folder) / f"bank_level{code:02d}"), code, vdd)
        table = vco.read_complex(Path(folder) / f"bank_code{code:02d}")
        caps.append(differential_capacitance(table))
    dnl, mean = step_dnl(caps)
    print(f"# bank from {caps[0] * 1e15:.2f} to {caps[-1] * 1e15:.2f} fF, "
          f"mean step {mean * 1e15:.3f} fF", file=sys.stderr)
    print(f"step_dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, KeyError, ValueError) as exc:
        print(f"bank bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
