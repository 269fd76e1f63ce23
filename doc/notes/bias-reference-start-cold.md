# Pump reference late at a cold power-up

## 1 Seen

At ss, -40 °C and 1.71 V the power-up run (`make powerup-cold`, schematic) found the tail current within 1 % only at 2.18 µs, 40 ns after tail_fast fell, and 1.15 % from its final value afterwards, against the bench's 1 % (Tail source gate filter and its bypass, section 3). The other corners stayed within 0.27 %.

## 2 Cause

benches/bias.py at the same case (`python3 benches/bias.py --corner ss --temp -40 --dir /work/runs/tailp/bias_ss_cold`, 0.02 core-minutes) showed ibias settled 0.2 µs after the 1 µs ramp, but iref still at zero until 1.65 µs and within 1 % only at 1.87 µs. xcp, which ties pgate to vdd for supply rejection, carries pgate up with the ramp. The pump reference's amplifier then slews it down from vdd to 0.39 V with its 5 µA tail (about 3.9 µA at this case) into about 2.7 pF, at 1.45 V/µs. vg takes an eighth of iref, so it rose by 0.2 V between 1.65 and 2.3 µs, and in the VCO it charges the core gate (5 pF and the core pair's gates) through the filter bypass with a time constant near 0.35 µs. The amplitude, and with it the tail node and the mirror's drain voltage, followed vg across the fall of tail_fast at 2.14 µs. The drain's rise after the fall also lifted the filtered mirror gate through its gate capacitance. The figures of the table below are from `python3 /work/runs/tailp/tools/biaswi.py none CASE` and the same script with the fix, which runs benches/bias.py and then reads its 1 µs ramp for iref and vg.

| Case | iref within 1 % (µs), before | after | vg within 1 mV (µs), before | after |
|---|---|---|---|---|
| tt | 1.43 | 1.19 | 1.74 | 1.31 |
| ss | 1.40 | 1.28 | 1.81 | 1.52 |
| ff | 1.38 | 1.12 | 1.61 | 1.14 |
| ss, -40 °C | 1.87 | 1.24 | 2.25 | 1.43 |
| sf, -40 °C | 1.91 | 1.25 | 2.30 | 1.45 |
| fs, -40 °C | 1.84 | 1.25 | 2.23 | 1.44 |
| ff, high res/cap | 1.73 | 1.27 | 2.13 | 1.44 |

## 3 Fix

whirl_bias has a start-up path for the pump reference. xmk (1/1 µm) pulls pgate down while node kick is high. A weak PMOS (0.42/20 µm, about 0.3 µA) holds kick high until vsense rises past the threshold of xmkn (2/1 µm), so the amplifier takes over once iref flows. Running, kick sits at 2.6 mV at ss and -40 °C (2.0 mV at sf and -40 °C), and xmk carries under 1 fA. The operating points of benches/bias.py at tt, ss, ff and at the eight cases of whirl_bias's results table that were rerun (ss, sf and fs at -40 °C, ff at 125 °C and 1.71 V, ff with high and ss with low res/cap) are unchanged in every printed digit, and the block draws 0.5 to 1.5 µW more. During the ramp iref overshoots by up to 31 % (sf, -40 °C) and vg by up to 0.22 V (ff), both before rst_n is released, and both settle within 0.45 µs of the ramp's end.

## 4 Attempts

The attempt is listed in the following table.

| Attempt | Change | Run folder | Tail departure after tail_fast falls |
|---|---|---|---|
| 0 | none, before (make powerup-cold) | /work/runs/tail/powerup/ss_cold | 1.15 % |
| 1 | pump reference start-up (xmkp, xmkn, xmk) | /work/runs/tailp/pwr_up/ss_cold_kick | 0.85 % |

Attempt 1 ran benches/powerup.py at ss, -40 °C, 1.71 V with a 4 µs stop, as `make powerup-cold` does, on the schematic with whirl_bias replaced by a copy holding the same three devices (/work/runs/tailp/tools/powerupwi.py, 24.5 core-minutes on a loaded machine). Its figures are listed in the following table.

| Figure | Before | After |
|---|---|---|
| powerup_first_edge_us | 1.459 | 1.311 |
| tail_fast falls (µs) | 2.142 | 1.931 |
| powerup_tail_settle_us | 2.183 | 1.587 |
| powerup_after_fall_pct | 1.15 | 0.85 |
| Final tail current (mA) | 4.993 | 5.025 |
| Gate minus diode, last 100 ns (mV) | 1.16 | 1.37 |

The row is met on the schematic. The margin is smaller than at the other corners, because vg still settles through the core gate's 0.35 µs time constant. At the fall vg is 44 mV short of its final 1.256 V, the tail is 0.68 % low, and the gate stands 0.23 mV above the diode. Afterwards the mirror drain rises from 0.321 to 0.345 V and lifts the gate to 1.57 mV above the diode, so the tail ends 0.1 % over its final value 0.9 µs after the fall.

## 5 Corners

The power-up bench was run on the changed netlist at each corner (`python3 benches/powerup.py --corner C --dir /work/runs/tailp/pwr_up/product_powerup_C`, schematic), and once at ss without the change for comparison (/work/runs/tailp/pwr_up/base_powerup_ss, the same wrapper with the previous whirl_bias). The figures are listed in the following table.

| Figure | tt | ss before | ss | ff |
|---|---|---|---|---|
| powerup_first_edge_us | 1.152 | 1.406 | 1.262 | 1.061 |
| tail_fast falls (µs) | 1.749 | 2.009 | 1.873 | 1.629 |
| powerup_tail_settle_us | 1.576 | 1.727 | 1.564 | 1.562 |
| powerup_after_fall_pct | 0.27 | 0.63 | 0.62 | 0.09 |
| Final tail current (mA) | 6.764 | 7.580 | 7.580 | 6.384 |
| User CPU (core-minutes) | 13.5 | 9.2 | 10.6 | 15.6 |

Every corner meets the 1 % row. The VCO starts 0.11 to 0.16 µs earlier, because vg reaches the core gate sooner, and tail_fast falls earlier with it. The model bench, whose cold start begins at the power-up run's first edge, was not rerun.
