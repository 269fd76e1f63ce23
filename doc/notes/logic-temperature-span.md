# Logic: temperature span held after calibration

## 1 Row

After a calibration the band is fixed, and the loop follows the VCO's drift with vtune alone until vtune leaves the window of whirl_vtmon (0.6 to 1.1 V). The logic bench's ramp cases (temperature_ramp_up and temperature_ramp_down, note "Controller faults G1 to G4 and T5", section 2) calibrate at one end of the range, move the model's temperature to the other end in 1 K steps, and print the span held with lock and vtune inside the window. On Params.nominal() with the drift measured at tt (-128.8 ppm/°C) they hold 36 K after a calibration at -40 °C and 56 K after one at 125 °C, against the 165 K of the range. The model bench prints the same span at each corner from its own fitted band table and the drift that it measures at a held vtune (held_spans in whirl/model.py). In the CI run of fe750c3 (/work/ci_k) it measured -127.3, -126.4 and -134.8 ppm/°C and gave the spans listed in the following table.

| Span held (K) | tt | ss | ff |
|---|---|---|---|
| After a calibration at -40 °C | 108.3 | 114.8 | 61.7 |
| After a calibration at 125 °C | 109.2 | 75.6 | 99.2 |

Two limits meet here. The window spans 38.6 to 40.8 MHz of bands 6 to 8 of the nominal table, while the drift moves the VCO by 0.31 MHz/K, or 51 MHz over the range, so even a lock point placed at the right edge of the window for the temperature of the calibration would hold at most about 130 K. The search also places the lock point wherever the band table puts it, since the vtune check steps the band only when vtune lies outside the window. Above 0.85 V the nominal table has 68 MHz/V, so half a band step above the middle tap can reach the top of the window, and a cold calibration can leave the lock point a few millivolts below 1.1 V.

## 2 Attempts

The attempts are listed in the following table. Each span is that of the logic bench's two ramp cases, in K after a cold and after a hot calibration.

| Attempt | Change | Run folder under /work/runs/logic_h | Figure |
|---|---|---|---|
| 1 | Model what-if: the drift of Params.nominal() scaled from -128.8 to -25.8 ppm/°C | logic_drift_* | 165 / 165 K from -51.5 ppm/°C toward zero, 36 / 56 K at -128.8 ppm/°C |
| 2 | vbvar from two stacked replicas, -3.4 mV/K in place of -1.9 mV/K | vco_stack_m40, vco_stack_125, logic_two_table_stack | drift -115.0 ppm/°C in place of -129.6, 102 / 105 K (14 / 101 K before) |
| 3 | Both varactor groups' channels on the vbvar of attempt 2, group b's divider removed | vco_both_m40, vco_both_125, logic_two_table_both | drift -9.4 ppm/°C at 0.85 V, 69 / 165 K, but band 8 tunes only 3.9 MHz above 0.85 V at 125 °C |

## 3 Drift what-if on the model (attempt 1)

A copy of the logic bench (tb/ in /work/runs/logic_h/whatif_root, with rtl/, whirl/ and signoff/ linked from the tree) sets the drift of Params.nominal() from an environment variable, so the ramp cases run on the nominal band table with another drift, for example with

    WHIRL_DRIFT_PPM=-51.5 python3 tb/logic.py --dir /work/runs/logic_h/logic_drift_51p5 --case temperature_ramp_up --case temperature_ramp_down

in that folder. Each pair of cases took 0.15 to 0.17 core-minutes. The spans are listed in the following table, with the calculation of held_spans in whirl/model.py, which gives the same figures within 2 K.

| Drift (ppm/°C) | -128.8 | -103.0 | -77.3 | -64.4 | -58.0 | -51.5 | -45.1 | -25.8 |
|---|---|---|---|---|---|---|---|---|
| Held after a calibration at -40 °C (K) | 36 | 29 | 17 | 7 | 1 | 165 | 165 | 165 |
| Held after a calibration at 125 °C (K) | 56 | 46 | 165 | 165 | 165 | 165 | 165 | 165 |

The cold span shrinks as the drift falls from -128.8 to -58 ppm/°C, because the table at -40 °C moves with the drift and the cold calibration then settles on band 8 with its lock point nearer 1.1 V (1.098 V at -58 ppm/°C). From -51.5 ppm/°C toward zero it settles on band 7 at 0.69 V and holds the whole range. The nominal part therefore needs the drift cut to about 40 % of the measured value.

That figure holds only for the nominal table. The same calculation over the band table shifted as a whole by -20 to +20 MHz in 0.5 MHz steps (/work/runs/logic_h/span_sweep.py) finds, at every drift from -128.8 to -12.9 ppm/°C, a shift for which the cold calibration leaves the lock point within a few millivolts of 1.1 V and holds under 5 K. A drift-compensated bias alone therefore meets the row on some parts and not on others, and the calibration must also place the lock point. With the band re-centred after the check (the neighbour taken when its lock point lies nearer 0.85 V and inside the window) the worst shift holds 101.6 K and 158.9 K at -12.9 ppm/°C (/work/runs/logic_h/recentre_sweep.py), and 10.1 K and 19.0 K at the measured drift.

## 4 Steeper vbvar (attempt 2)

vbvar is the level of the ladder tap vpre (17/36 of vdd) raised by the source-gate voltage of the replica xmrv at 1 µA, so it falls with temperature at about 1.9 mV/K (1.568, 1.442 and 1.256 V at -40, 25 and 125 °C at tt, from an operating point of whirl_bias alone). The copy of whirl_bias in /work/runs/logic_h/vbvar puts a second replica of the same size, its gate and drain at vss, below xmrv, whose gate and drain then join at the node between them. vbvar is then two source-gate voltages above vss, 1.664, 1.445 and 1.107 V, so it keeps its level at 25 °C and falls at 3.4 mV/K. At -40 °C it leaves only 0.14 V across the pfet that supplies it, so this form has no margin at 1.71 V.

The vco bench ran at the tt process and supply, at -40 °C and at 125 °C, on the extracted core, tail pair, varactors and bank, once with whirl_bias as it is and once with the copy, handed to the bench through SIGNOFF_HEADER and SIGNOFF_NETLIST (header at the moved temperature, cells with the copy in place). The runs with whirl_bias as it is were

    python3 benches/vco.py --corner tt --temp -40 --extracted build/extracted --dir /work/runs/logic_h/vco_base_m40

and the same at 125 °C into vco_base_125, and the what-ifs ran `python3 benches/vco.py --dir /work/runs/logic_h/vco_stack_m40` with the header and cells that /work/runs/logic_h/vbvar/make_whatif.py wrote into its in/ folder. Each run took 5.0 to 5.5 core-minutes. The drift at a held vtune is read from the two band tables, and the figures are listed in the following table.

| Figure | whirl_bias | Copy with two replicas |
|---|---|---|
| Drift at 0.85 V, band 8 (ppm/°C) | -129.6 | -115.0 |
| Drift at 0.85 V, bands 0 to 15 (ppm/°C) | -126.0 to -135.0 | -108.4 to -122.4 |
| Drift at 0.4 V and at 1.3 V, band 8 (ppm/°C) | -76.6, -129.9 | -57.0, -127.5 |
| Frequency at 0.85 V against whirl_bias, band 8, -40 / 125 °C (MHz) | | -3.45 / +2.50 |

The gain from vbvar to frequency is only about 36 MHz/V at -40 °C and 17 MHz/V at 125 °C, because vbvar biases only group a (110 of the 400 µm of each side), whose gate-to-channel voltage at 0.85 V lies past the steep part of its C-V curve. Group b sits on a divider at 0.97 of vdd and carries most of the gain at the lock point. Cancelling the drift of about 0.31 MHz/K through group a alone would take vbvar to fall by about 1.4 V over the range, more than the supply allows.

To judge the change on the logic bench, the copy of the bench in /work/runs/logic_h/whatif_root also takes the frequency of each band from the two measured tables named by WHIRL_TABLE_COLD and WHIRL_TABLE_HOT (three vtune points, interpolated linearly in temperature), so the drift varies with band and vtune as measured. With whirl_bias as it is the ramp cases hold 14 K and 101 K (logic_two_table_base), and with the copy 102 K and 105 K (logic_two_table_stack). Most of the rise in the cold span comes from where the cold calibration puts the lock point, band 10 at 1.031 V before and band 9 at 0.743 V after, since the table at -40 °C moved by 3.45 MHz. These two pairs of cases took 0.25 and 0.21 core-minutes. Over shifts of the whole table by -20 to +20 MHz (/work/runs/logic_h/two_table_span.py) the median span rose only from 56 and 54 K to 58 and 56 K, and no shift held 165 K either way.

## 5 Both groups on the steeper bias (attempt 3)

Since group b carries most of the gain, the third attempt moves its channel onto the same bias. A copy of the extracted whirl_varactor drops the divider that holds chanb at 0.97 of vdd (the 6 k to vdd and the 194 k string) and ties chanb to vbvar through 10 k, as chana is, and the copy of whirl_bias of attempt 2 supplies vbvar (/work/runs/logic_h/vbvar/make_whatif2.py). Group b's channel then sits 0.30 V lower at 25 °C and falls at 3.4 mV/K. The vco bench ran at -40 °C and 125 °C as in section 4 (5.2 and 3.8 core-minutes). At 125 °C it stopped before its lock figures because band 10, the band nearest 2.4 GHz, never reaches it between 0.4 and 1.3 V, so the table at 125 °C was read from the run's own band files with the bench's frequency reader. The figures are listed in the following table.

| Figure | whirl_bias and whirl_varactor | Both groups on the steeper vbvar |
|---|---|---|
| Drift at 0.85 V, band 8 (ppm/°C) | -129.6 | -9.4 |
| Drift at 0.85 V, bands 0 to 15 (ppm/°C) | -126.0 to -135.0 | +12.3 to -28.6 |
| Drift at 0.4 V and at 1.3 V, band 8 (ppm/°C) | -76.6, -129.9 | +45.8, -69.8 |
| Band 8 from 0.85 to 1.3 V at 125 °C (MHz) | 31.2 | 3.9 |
| Smallest fine range at 125 °C, as the bench reads it from the table (band steps) | 1.93 | 1.12 |

The drift at the middle of the window nearly vanishes, but the drift now changes sign across vtune, so the tuning curve turns with temperature. At 125 °C both groups are past their C-V steps above about 0.85 V, and the upper half of the window tunes by only 3.9 MHz, about 9 MHz/V. With both tables the logic bench's ramp cases hold 69 K after a cold calibration and the whole range after a hot one (logic_two_table_both, 0.22 core-minutes). Over shifts of the whole table by -20 to +20 MHz the median part holds 157 K and 165 K and 46 % of the shifts hold the whole range both ways, but the worst shifts hold 7 K and 0 K. The change also breaks the fine range row at 125 °C (1.12 steps against 1.7), leaves about 9 MHz/V of oscillator gain in the upper half of the window at hot, and needs a new layout of whirl_varactor, so it stays a what-if.

## 6 Result

The best figure on the logic bench is 102 K after a cold calibration and 105 K after a hot one (attempt 2, model with band tables from the vco bench on the extracted core, tail pair, varactors and bank), against 14 K and 101 K for the present bias on the same tables. The row stays unmet. A steeper vbvar on group a alone gains about 2 K for the median part, and a bias that also moves group b cancels the drift only by flattening the tuning curve at hot. Holding the whole range needs the C-V curves of both groups to move by about 0.6 V in vtune over the range with their shape kept, which the supply does not leave room for at the present channel levels, and a calibration that keeps the lock point away from the window's edges (section 3). The product's bias and varactor are unchanged.
