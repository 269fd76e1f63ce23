# model: phase-step test relied on a cycle slip

## 1 Observation

With the PFD clear in the model, the phase-step test of the model bench's readers failed on its last check, that a first error of -700 ps settles later than one of -350 ps (0.83 µs against 1.01 µs).

## 2 Cause

Before the clear, the releasing reference edge set UP, and a residual more negative than the on-time (-700 ps needs a residual of about -440 ps, against 351 ps of on-time) made the model slip a whole reference period. The fitted residual then went to -20 ns and the first comparison to +9.2 ns, and the slip made the larger error settle later. Without the slip the settling time of this step is not monotonic in the first error. Over first errors from -1000 to +700 ps it ranged from 0.23 to 1.23 µs and fell as the error grew more negative, so the check was not a sound known answer.

## 3 Fix

The check now asks that the -700 ps step is compared on the same reference edges as the -350 ps step, starts at -700 ps and never exceeds it, which the old model fails.

## 4 Run

`python3 -m pytest -q tests/test_model_bench.py`.
