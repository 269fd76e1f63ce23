# VCO: varactor C-V centred too low

## 1 Seen

`python3 benches/vco.py --corner tt --dir /work/runs/vco/tt` with whirl_bias (vbvar = 1.45 V) stopped on band 8 because f against vtune was not monotonic (2.356, 2.379, 2.391, 2.396, 2.393 GHz at 0.4 to 1.3 V). With vbvar at vdd - 50 mV the same curve was monotonic, but it flattened above 1.1 V, and the lock point fell at 1.14 V with Kvco = 19 MHz/V.

## 2 Cause

The pfet_01v8 varactor with its nwell at vdd reaches mid C-V at 0.95 V source-gate (L = 0.5 um). With the gates at vtune the channel must sit near 1.8 V to centre the step at 0.85 V, and vdd limits it to vdd - 50 mV. Above a gate level of about vdd - 0.5 V the device also leaves depletion and its capacitance rises again, so the top of the vtune range was dead.

## 3 Fix

The varactor length went to 0.25 um, which moves the midpoint to 0.85 V source-gate and keeps the curve monotonic to 1.3 V. Each side was split in two parts, 110 um with its channel at vbvar (1.45 V from whirl_bias, tracking |Vth|) and 290 um with its channel at 0.97 vdd from a divider inside the cell. The two C-V steps then sit near 0.6 V and 0.9 V of vtune, and the fine range of a band came to 2.18 steps at tt and 1.78 steps at ss.
