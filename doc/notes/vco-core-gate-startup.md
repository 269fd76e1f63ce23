# VCO: core gate filter too slow at power-up

## 1 Seen

The first filter of the core gate was 1 MΩ into 20 pF, bypassed by one PMOS (pfet_01v8, 2/0.15 µm) whose gate an inverter drives low while tail_fast is high. In the power-up run at tt (`python3 /work/runs/core/powerup_tt/run.py`, the deck of benches/powerup.py with vg and the core gate saved, schematic, 570 s of user CPU) clk_div made only 9 edges between the reset release at 1 µs and the end of the run at 3.2 µs, so the bench failed. At 3.2 µs the core gate stood at 0.943 V and vg at 1.034 V, against 1.262 V settled. The gate rose at about 0.43 V/µs.

## 2 Cause

Two things slowed the gate. The PMOS conducts only once vg exceeds its threshold, near 0.9 V, and vg came up to about 0.9 V at the end of the supply ramp and then sagged. Charging 20 pF to 1.26 V takes 25 pC, and whirl_bias's vg output sources only about 20 µA (xmpg and xmpc), so the current drawn by the capacitor was taken from the replica xmng and vg fell to where the PMOS passed it (about 9 µA).

## 3 Fix

The bypass is a transmission gate, an nfet_01v8_lvt (2/0.15 µm) driven by tail_fast beside the PMOS, so it conducts from 0 V up to vg (0.4 to 4 kΩ at every corner). The capacitor went to 5 pF and the resistor to 4 MΩ, which keeps the time constant and halves the charge twice. The resistor's thermal noise above the pole grows as 1/(R C²), by 6 dB against 1 MΩ into 20 pF, and the measured line stays far below the oscillator's own noise (jitter-bias-lines.md, Section 4).

The choice was made with a deck of whirl_bias and the core cell alone (`python3 /work/runs/core/gate_start/run.py CORNER`, schematic, about 1 s of CPU a filter and corner), with the core pair loaded by 3.5 mA sinks on sp and sn, a 1 µs supply ramp and tail_fast high. The time at which the core gate reaches 99.9 % of its settled level is listed in the following table for each filter.

| Filter and bypass | tt (µs) | ss (µs) | ff (µs) |
|---|---|---|---|
| 50 kΩ into 2 pF, no bypass (before) | 2.48 | 2.80 | 2.18 |
| 1 MΩ into 20 pF, PMOS | never within 4 µs | never | never |
| 1 MΩ into 20 pF, transmission gate | never within 4 µs | never | 3.96 |
| 2 MΩ into 10 pF, transmission gate | 3.61 | 3.86 | 3.05 |
| 3 MΩ into 6.8 pF, transmission gate | 2.99 | 3.37 | 2.51 |
| 4 MΩ into 5 pF, transmission gate (adopted) | 2.59 | 2.89 | 2.23 |

With 4 MΩ into 5 pF the gate follows the earlier 50 kΩ filter within 0.1 µs at every corner, since vg's own settling in whirl_bias then sets the time (within 1 % of its level from 1.83 / 1.98 / 1.68 µs before the change). vg is still short of its level when tail_fast falls near 2 µs, which the bypass's delayed opening handles (vco-core-gate-release.md).
