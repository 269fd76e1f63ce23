# R1 noise over its jitter budget

## 1 Observation

The thermal noise of the filter resistor R1 adds 0.107 ps rms at tt and 0.133 ps at ss (`python3 benches/jitter.py --corner tt --dir build/runs/jitter/tt`, and the same with ss), against 0.1 ps in the design's jitter budget. At ff it adds 0.081 ps. The total jitter meets the specification at every corner (doc/notes/jitter-isf.md).

## 2 Cause

The budget line was set for the planned Kvco of 70 MHz/V. The noise voltage of R1 reaches the output through Kvco, and the measured Kvco at the lock point is 93 to 100 MHz/V, so the contribution is about 1.3 to 1.4 times the planned one. At ss the resistor is also hotter (125 °C) and the loop narrower (1.9 MHz), which leaves more of the noise unsuppressed between the loop's bandwidth and the C2 pole.

## 3 Fix

This stays open. R1 is set by the loop dynamics (Icp R1 near 3.8 V), and a smaller R1 with a larger pump current would move noise into the pump, which is already over its own budget (doc/notes/jitter-pump-reference-noise.md). The excess is 0.03 ps at ss, small against the 0.9 ps of margin to the specification's 1.5 ps.

## 4 Present filter

The figures above came from a hand loop of 19 kΩ and 40 pF. With the present filter of whirl_lpf (4.75 kΩ, 160 pF) and the four-times pump, R1 adds 0.050 / 0.065 / 0.042 ps at tt / ss / ff in the hand runs (`python3 benches/jitter.py --corner C --dir /work/runs/noise/C`) and 0.044 ps at tt in the model bench (/work/runs/noise/model_tt), under the budget.
