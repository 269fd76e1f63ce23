# VCO: core gate left short of vg when tail_fast falls

## 1 Seen

With the core gate filter at 4 MΩ into 5 pF and the transmission gate driven straight from tail_fast, the power-up run at tt (`python3 /work/runs/core/powerup_tt2/run.py`, schematic, 960 s of user CPU) opened the bypass at 2.004 µs. vg then jumped from 1.2456 V to 1.2614 V within 0.2 µs, while the core gate stayed at 1.2449 V. At 3.19 µs the gate was still 15.4 mV under vg, and it closes that gap only with the filter's 25 µs time constant. With a sensitivity near 180 MHz/V that is a frequency 2.8 MHz low, 12 % of the smallest band step, drifting through the band search.

## 2 Cause

vg is still rising when the amplitude wait ends. whirl_bias drives vg through about 30 kΩ (the replica xmng over six R1 units), so the current that charges the core gate while the bypass is closed holds vg a further 10 to 15 mV down, and vg recovers as soon as the bypass opens. A deck of whirl_bias and the core cell with tail_fast falling at 2.0 µs (`python3 /work/runs/core/release/run.py CORNER`, schematic, a few seconds of CPU) puts the gate 18.6 / 42.9 / 4.7 mV under vg's settled level at the fall at tt / ss / ff. Any filter slow enough for the noise holds such an error for tens of µs, so the fix cannot come from the filter's size.

## 3 Fix

The bypass now opens after a delay of its own. A PMOS driven by the inverted tail_fast pulls a node (release) to vdd at once whenever tail_fast is high, and after tail_fast falls it discharges through 1 MΩ into 2 pF back into tail_fast. Two inverters turn it into the transmission gate's drives. The same deck gives the following figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bypass opens after tail_fast falls (µs) | 1.43 | 1.66 | 1.17 |
| Gate under vg's settled level at the fall (mV) | 18.6 | 42.9 | 4.7 |
| Gate against vg's settled level just before the opening (mV) | +0.08 | +0.05 | +0.07 |
| Gate against vg's settled level 100 ns after the opening (mV) | -0.07 | -0.04 | -0.12 |
| Gate against vg's settled level at 8 µs (mV) | -0.05 | -0.03 | -0.09 |

The opening moves the gate by 0.09 to 0.19 mV (at most 34 kHz, 14 ppm of the carrier), and the leakage of the open switch at 125 °C adds 24 µV. The band search's first 1.2 to 1.7 µs therefore see the last part of vg's rise, as they did with the earlier 50 kΩ filter. A standby by en raises tail_fast and closes the bypass within a few ns, since the PMOS sets release directly. The power-up run with the delayed opening is in Section 9 of vco-design.md.
