# VCO: gate stress over 1.95 V after the first bias changes

## 1 Seen

Two versions of the new bias (doc/notes/vco-startup-crossings.md) raised the start-up gain but broke the 1.95 V gate-stress limit, each at one corner.

The first fed the lvt replica with half of the pump reference current on six R1 units (xrs 5.6 µm). At ff the vco bench (build/runs/vco/try1_ff, schematic) gave peak_gate_v = 1.95196 on the output stage of a clock buffer, with amplitude_v = 0.788 and tail_ma = 7.47.

The second fed the replica with two multiplier branches, so the drop was PTAT (xrs 5.4 µm). At ss the vco bench (build/runs/vco/fin_ss) gave peak_gate_v = 2.0096 on the tail pair (gate to bulk), with amplitude_v = 0.782, tail_ma = 8.31 and vg = 1.476 V.

## 2 Cause

The tank amplitude grows with the tail current and with vg, because a higher source node lets the core and the tail pair take a larger swing. Two different devices then meet the limit.

At ff the clock buffer's output stage sits within about 3 mV of 1.95 V for any amplitude, and crosses it above about 0.70 V a side. A drop proportional to vdd put vg at 1.418 V at ff (cold raises the lvt Vgs, and 1.89 V raises the drop), against 1.30 V before.

At ss the tail pair's gate swings about its bias (the ibias pin, 1.22 V at ss) by 0.95 of the opposite drain's swing, so its peak is the pin voltage plus the amplitude. A PTAT drop put vg at 1.476 V at ss and the amplitude reached 0.78 V.

The lock-band transients of benches/vco.py, run alone on the schematic, gave the figures in the following table (ff at band 12 and vtune 0.72 V, ss at band 3 and vtune 0.73 V).

| Variant | Corner | vg (V) | Amplitude (V) | Peak gate (V) |
|---|---|---|---|---|
| xrs 5.6, drop from the pump reference, six units | ff | 1.418 | 0.788 | 1.9523 |
| xrs 5.6, drop from the pump reference, five units | ff | 1.30 | 0.717 | 1.9500 |
| xrs 5.4, PTAT drop, six units | ff | 1.151 | 0.634 | 1.9474 |
| xrs 5.7, 1.3 branches and iref/6, six units | ss | 1.440 | 0.744 | 1.9401 |
| xrs 5.7, 1.3 branches and iref/6, six units | ff | 1.262 | 0.690 | 1.9491 |
| xrs 5.7, 1.3 branches and iref/8, six units (kept) | ss | 1.385 | 0.702 | 1.9017 |
| xrs 5.7, 1.3 branches and iref/8, six units (kept) | ff | 1.180 | 0.635 | 1.9476 |

With stiff bias sources at ss the start-up gain and the pair's stress moved together, from 3.19 and 1.783 V (ibias 55 µA, vg 1.30 V) to 3.55 and 1.942 V (61 µA, 1.38 V).

## 3 Fix

The replica's drop is now made of about 1.3 multiplier branches (PTAT over R) and about iref/8 (vdd over R), and xrs is 5.7 µm. vg is then 1.18 V at ff, 1.26 V at tt and 1.385 V at ss. The start-up gain of the passive crossing (ff process with high passives) is the price, at about 3.06 in the short analysis. The buffer's own stress at ff stays within a few mV of the limit whatever the tail does, so the remaining margin there belongs to whirl_vco_buf.

## 4 Runs

The final figures at every corner and crossing are in doc/notes/vco-crossings.md (build/runs/vco/fin2_*).
