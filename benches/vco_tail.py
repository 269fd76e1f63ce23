#!/usr/bin/env python3
# ======================================================================
# vco_tail.py  Steering share from the tail bench's waveforms
# ======================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from whirl.spice import SimulationError, read_table   # noqa: E402
from vco import BenchError, steer_share               # noqa: E402

TANK_HZ = 2.4e9
WINDOW = 5e-9


def figures(table):
    """Steering share (%) and mean tail current (mA) of the last 5 ns."""
    table = {name.lower(): values for name, values in table.items()}
    for name in ("time", "v(outp)", "i(vmeterp)", "i(vmetern)"):
        if name not in table:
            raise BenchError(f"the waveform file has no {name}")
    time = table["time"]
    if time[-1] - time[0] < WINDOW + 2 / TANK_HZ:
        raise BenchError(f"the run is too short ({time[-1] * 1e9:.2f} ns)")
    # the meters read the current into each drain
    m3 = table["i(vmeterp)"]
    tail = m3 + table["i(vmetern)"]
    last = time >= time[-1] - WINDOW
    tail_ma = float(np.mean(tail[last])) * 1e3
    if not tail_ma > 0.5:
        raise BenchError(f"no tail current ({tail_ma:.3f} mA)")
    share = steer_share(time, table["v(outp)"], m3, tail, time[-1], 1 / TANK_HZ)
    return share, tail_ma


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    share, tail_ma = figures(read_table(folder / "tail_steer.dat"))
    print(f"steer_share_pct = {share:.4g}")
    print(f"tail_ma = {tail_ma:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, ValueError, OSError) as exc:
        print(f"tail bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
