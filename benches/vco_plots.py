#!/usr/bin/env python3
# ======================================================================
# vco_plots.py  Tuning and tail steering plots from a vco run
# ======================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import read_table   # noqa: E402

M3 = "@m.xvco.xtail.xm3.msky130_fd_pr__nfet_01v8[id]"
M4 = "@m.xvco.xtail.xm4.msky130_fd_pr__nfet_01v8[id]"


def tuning(run, label, out):
    lines = (run / "band_table.txt").read_text().split("\n")
    vtunes = [float(name.split("_")[1]) for name in lines[0].split()[1:]]
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for line in lines[1:]:
        if not line.strip():
            continue
        values = line.split()
        # a bench run without --full-table leaves nan where it ran no point
        found = np.array(values[1:], dtype=float)
        measured = np.isfinite(found)
        axes.plot(np.array(vtunes)[measured], found[measured] / 1e9, marker=".",
                  linewidth=1, label=f"{int(values[0])}")
    axes.axhspan(2.34, 2.46, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning by band code\n{label}", fontsize=9)
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def steering(run, label, out):
    table = read_table(run / "lock_kick.dat")
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    rising = np.flatnonzero((diff[:-1] < 0) & (diff[1:] >= 0))
    start, stop = time[rising[-3]], time[rising[-1]]
    mask = (time >= start) & (time <= stop)
    t_ps = (time[mask] - start) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(t_ps, table["v(outp)"][mask], label="outp (M1 drain)")
    top.plot(t_ps, table["v(outn)"][mask], label="outn (M2 drain)")
    top.set_ylabel("tank (V)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(t_ps, table[M3][mask] * 1e3, label="M3 drain (under M1)")
    bottom.plot(t_ps, table[M4][mask] * 1e3, label="M4 drain (under M2)")
    bottom.set_ylabel("tail pair (mA)")
    bottom.set_xlabel("time (ps)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(f"Tail steering over two cycles, lock band\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", required=True, help="run folder of benches/vco.py")
    args = parser.parse_args()
    run = Path(args.dir)
    label = (run / "run.txt").read_text().strip()
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    tuning(run, label, plots / "vco_tuning_tt.png")
    steering(run, label, plots / "vco_tail_steering.png")


if __name__ == "__main__":
    main()
