#!/usr/bin/env python3
# ======================================================================
# behavioural.py  Behavioural loop against the linear loop equations
# ======================================================================
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np                                    # noqa: E402

from whirl import measure, spice                      # noqa: E402
from whirl.loop import Loop, phase_step, summary      # noqa: E402

DECK = ROOT / "benches" / "behavioural_loop.sp"
TOLERANCE = 5e-12


def deck_params(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    return found


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default="build/runs/behavioural")
    args = parser.parse_args()
    workdir = Path(args.dir)

    text = DECK.read_text()
    params = {name: value(raw) for name, raw in deck_params(text).items()}
    loop = Loop(params["icp"], params["r1"], params["c1"], params["c2"],
                params["kvco"], int(params["ndiv"]), params["fref"])

    # behavioural run
    spice.run(text, workdir, "behavioural_loop")
    time, refa, diva = measure.read_signals(workdir / "behavioural_loop.txt",
                                            "time", "v(refa)", "v(diva)")
    ref = measure.crossings(time, refa, 0.0, "rise")
    div = measure.crossings(time, diva, 0.0, "rise")
    times, offsets = measure.edge_offsets(ref, div)
    settled, departure = measure.lock_error(offsets)
    after = times > params["tstep"]
    settle = measure.settling_time(times[after], offsets[after], TOLERANCE, settled)
    settle -= params["tstep"]

    # linear equations, same step
    span = times[-1] - params["tstep"]
    model_times, model_offsets = phase_step(loop, params["step"], span)
    sampled = np.interp(times[after] - params["tstep"], model_times, model_offsets)
    model_settled, _ = measure.lock_error(sampled)
    model_settle = measure.settling_time(times[after] - params["tstep"], sampled,
                                         TOLERANCE, model_settled)

    figures = summary(loop)
    figures.update({
        "static_offset_ps": settled * 1e12,
        "lock_error_ps": departure * 1e12,
        "overshoot_ps": (max(offsets[after]) - settled) * 1e12,
        "settle_us": settle * 1e6,
        "linear_settle_us": model_settle * 1e6,
        "settle_error_pct": 100 * (settle - model_settle) / model_settle,
    })
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    main()
