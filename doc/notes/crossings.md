# Shortest benches at the crossings

## 1 Crossings

The sign-off corners pair slow transistors with high passives at 1.71 V and 125 °C, and fast transistors with low passives at 1.89 V and -40 °C. The specification's ranges also allow the pairings that the corners leave out, so each block's shortest bench is run once at four crossings outside CI. They are listed in the following table with the bench options that set them.

| Crossing | Process | Res/cap | Supply (V) | Temperature (°C) | Options |
|---|---|---|---|---|---|
| Slow and cold | ss | high | 1.71 | -40 | --corner ss --temp -40 |
| Fast and hot at low supply | ff | low | 1.71 | 125 | --corner ff --temp 125 --vdd 1.71 |
| Passives high against fast transistors | ff | high | 1.89 | -40 | --corner ff --rescap high |
| Passives low against slow transistors | ss | low | 1.71 | 125 | --corner ss --rescap low |

The shortest benches are those of the vco, divider, pump, bias, gatecell and hold. Each takes the four options --process, --rescap, --temp and --vdd of a hand run, and refuses them under signoff.

## 2 Runs

`make -k -j2 crossings RUNS=/work/runs/cross` ran every bench at every crossing, two at a time, at commit 7bf7587. Each run has its own folder /work/runs/cross/crossings/CROSSING/BENCH (slow_cold, fast_hot_low_supply, passives_high_fast and passives_low_slow), holding the bench's command, figures and log. The target fails if any run fails, and it failed on the hold run at the fast and hot crossing (section 5). Every other run passed.

The benches' own reports of their user CPU are listed in the following table, in core-minutes. The machine was running other work at the same time.

| Bench | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow |
|---|---|---|---|---|
| pump | 4.06 | 3.35 | 5.59 | 3.84 |
| gatecell | 0.74 | 0.80 | 0.83 | 0.81 |
| hold | 1.15 | 0.91 (failed) | 1.62 | 0.96 |
| bias | 0.02 | 0.02 | 0.02 | 0.02 |
| divider | 1.72 | 2.03 | 2.46 | 1.62 |
| vco | 4.00 | 4.76 | 4.30 | 4.51 |

The vco bench was given `--extracted build/extracted`, so the core, tail pair, varactors and bank came from their merged extracted netlists (`make layout extract` in the same tree) and every other block from its schematic. The other five benches simulated the schematic throughout.

## 3 Pump

The pump bench met its four rows at every crossing, as the following table shows (schematic, runs /work/runs/cross/crossings/CROSSING/pump).

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Pump mismatch, worst of 0.4, 0.85, 1.3 V (%) | 0.77 | 0.75 | 0.25 | 1.05 | ≤ 2 |
| Icp · R1 (V) | 3.591 | 3.586 | 3.990 | 3.607 | 3.572 to 4.028 |
| Static offset (ps) | -3.44 | -6.63 | -0.76 | -5.18 | ±10 |
| Wide flag misses | 0 | 0 | 0 | 0 | 0 |
| Pump current, icp code 00 (µA) | 688 | 828 | 752 | 846 | |
| R1 (kΩ) | 5.22 | 4.33 | 5.30 | 4.26 | |
| PFD on time (ps) | 373 | 263 | 190 | 446 | |

Icp · R1 is within 0.4 % of its lower limit at the slow and cold crossing and at the fast and hot one. The pump reference follows vdd/R, so the product loses the 5 % of the low supply at both.

## 4 Gate cell

The gatecell bench met both rows at every crossing, as the following table shows (schematic, runs /work/runs/cross/crossings/CROSSING/gatecell).

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Narrowest output pulse, standby case included (%) | 44.08 | 45.25 | 47.27 | 46.82 | ≥ 40 |
| False pulses in standby | 0 | 0 | 0 | 0 | 0 |
| Highest gate frequency (GHz) | 3.1 | 3.5 | 3.5 | 3.5 | |
| Output buffer power (mW) | 4.64 | 5.01 | 5.78 | 4.87 | |

## 5 Hold

The hold bench met every row at three crossings and stopped at the fast and hot crossing, as the following table shows (schematic, runs /work/runs/cross/crossings/CROSSING/hold). The figures marked * were not printed by the bench.

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Held vtune error, worst tap (mV) | 18.31 | 16.62 * | 19.37 | 15.77 | ≤ 25 |
| Hold drift (mV) | 0.0097 | 0.0253 * | 0.0077 | 0.0126 | ≤ 1 |
| Comparator offset (mV) | 1.40 | -0.53 * | 0.73 | 0.26 | ±5 |
| Hysteresis, largest and smallest (mV) | 6.53, 6.03 | 4.97, 4.71 * | 7.23, 6.97 | 3.86, 3.75 | ≤ 8, ≥ 2 |
| Tap step, smallest and largest (mV) | 13.57, 13.63 | 13.54, 13.57 * | 15.00, 15.01 | 13.57, 13.57 | ≥ 10, ≤ 16 |
| Tap error (mV) | -0.82 | 0.47 * | -0.12 | -0.05 | ±10 |
| Tap settling (ns) | 99.8 | 73.9 * | 93.9 | 78.2 | ≤ 120 |
| Decision (ns) | 66.3 | 60.5 * | 64.1 | 59.3 | ≤ 140 |
| Preset from 0 V, worst tap (µs) | 0.343 (tap 32) | failed | 0.055 (tap 0) | 0.378 (tap 63) | ≤ 1 |

At the fast and hot crossing every simulation of the bench finished, but the bench stopped with "vtune does not start from 0 V" and printed no figure. Before the preset closes at 0.5 µs, vtune has crept from its 0 V start to 0.44, 0.95 and 2.01 mV in the preset runs of taps 0, 32 and 63 (vhold 0.38, 0.81 and 1.24 V), against the 1 mV that the bench allows, while the other three crossings read at most 0.1 mV there. The creep grows with vhold, which points at the preset switch between vhold and vtune while it is off. A copy of the tap 63 deck that reads the switch devices' drain currents at its operating point (ngspice -b on /work/runs/cross/diag_hold_leak/leak.sp, schematic) gave 0.25 µA through the low-Vt NMOS XMtn of whirl_cp, whose gate is at 16 mV, and 1 nA through the PMOS. After the preset closes, vtune reaches its tap in each of the three runs. The bench's check was left as it is, and no circuit was changed. The NMOS of the switch has since been lengthened to 0.25 um, which cuts that current to about 18 nA, and the hold bench then passes at this crossing (note "Pump: preset switch leakage at the fast and hot crossing").

The taps, comparator, code-step and hold runs of that crossing had all finished before the bench stopped. Their tables were read again by the bench's own measurement functions, with its simulations skipped (python3 /work/runs/cross/diag_hold_leak/reread.py, on a copy of the run's tables), which gave the figures marked * in the table. They meet their rows. The preset from 0 V is not measured at that crossing.

## 6 Bias

The bias bench started after both supply ramps at every crossing, as the following table shows (schematic, runs /work/runs/cross/crossings/CROSSING/bias).

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Start-up after 1 and 10 µs ramps | 1 | 1 | 1 | 1 | 1 |
| ibias (µA) | 38.6 | 72.9 | 37.0 | 77.7 | |
| iref (µA) | 43.3 | 52.5 | 47.3 | 53.3 | |
| iref · R1 (V) | 0.2263 | 0.2271 | 0.2509 | 0.2269 | |
| vg (V) | 1.256 | 1.280 | 1.180 | 1.389 | |

## 7 Divider

The divider bench met its speed and time-out rows at every crossing and missed the realignment residual at all four, as the following table shows (schematic, runs /work/runs/cross/crossings/CROSSING/divider).

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Highest input divided by 24 (GHz) | 4.3 | 6.2 | 7.8 | 4.6 | ≥ 3.1 |
| Highest input of the /12 (GHz) | 1.9 | 2.8 | 3.4 | 2.1 | ≥ 1.55 |
| Realignment residual (ps) | 299.5 | -227.9 | -312.0 | 302.1 | ±210 |
| Time-out (ns) | 33.3 | 24.0 | 31.9 | 24.3 | ≥ 14.3 |
| Time-out to the first divided edge (ns) | 43.1 | 33.8 | 41.6 | 33.9 | ≤ 60 |
| Divider power (mW) | 1.27 | 1.66 | 1.75 | 1.43 | |

The residual misses at the sign-off corners too. Its spread over the twelve tank phases is one tank period, and the retimer's delays move its centre with the corner (Clock buffers, dividers and reference buffer, section 7).

## 8 VCO

The vco bench met the coverage, overlap, start-up gain, C2/C1, fine range and steering rows at every crossing. It missed Kvco at two crossings, the band step at all four and the gate stress at one, as the following table shows (core, tail pair, varactors and bank from their extracted layouts, the rest schematic, runs /work/runs/cross/crossings/CROSSING/vco).

| Figure | Slow and cold | Fast and hot, 1.71 V | Passives high, fast | Passives low, slow | Limit |
|---|---|---|---|---|---|
| Coverage low (GHz) | 2.137 | 2.284 | 2.136 | 2.285 | ≤ 2.34 |
| Coverage high (GHz) | 2.671 | 2.768 | 2.687 | 2.760 | ≥ 2.46 |
| Smallest band overlap (%) | 140 | 101 | 153 | 114 | ≥ 30 |
| Start-up gain, worse of band 0 and 15 | 3.47 | 4.25 | 3.13 | 5.02 | ≥ 3 |
| C2/C1 | 3.994 | 3.993 | 3.994 | 3.993 | 3.95 to 4.05 |
| Kvco at the lock point (MHz/V) | 94.0 | 70.3 | 107.2 | 74.6 | 56 to 84 |
| Band step, smallest (MHz) | 22.61 | 21.92 | 23.63 | 21.47 | ≥ 22 |
| Band step, largest (MHz) | 40.17 | 36.05 | 41.14 | 34.50 | ≤ 40 |
| Fine range (band steps) | 2.36 | 1.97 | 2.48 | 2.11 | ≥ 1.7 |
| Peak thin-oxide gate voltage (V) | 1.737 | 1.941 | 1.921 | 2.070 | ≤ 1.95 |
| Most stressed device | xtail.x49 | xtail.x1 | xtail.x49 | xtail.x1 | |
| Steering share (%) | 100 | 100 | 100 | 100 | ≥ 90 |
| Tail current (mA) | 5.17 | 9.41 | 4.89 | 10.10 | |
| Amplitude a side (V) | 0.527 | 0.769 | 0.500 | 0.849 | |
| VCO power (mW) | 9.00 | 16.31 | 9.38 | 17.51 | |
| Lock band, vtune (V) | 7, 0.935 | 11, 0.818 | 7, 0.987 | 11, 0.790 | |

The same crossings were run earlier on the schematic of an older netlist, before the bank was drawn and resized and the clock buffer's drive stage got its gate resistor (VCO at the corners and crossings, sections 3 and 4). The following table sets the figures that moved across a limit beside those runs, so each change mixes the layout with the later circuit changes.

| Figure | Crossing | Earlier schematic | Extracted, this run | Limit |
|---|---|---|---|---|
| Fine range (band steps) | Slow and cold | 1.35 | 2.36 | ≥ 1.7 |
| Fine range (band steps) | Passives high, fast | 1.44 | 2.48 | ≥ 1.7 |
| Peak gate voltage (V) | Fast and hot, 1.71 V | 1.976 | 1.941 | ≤ 1.95 |
| Band step, smallest (MHz) | Fast and hot, 1.71 V | 22.5 | 21.92 | ≥ 22 |
| Band step, largest (MHz) | Slow and cold | 39.5 | 40.17 | ≤ 40 |

The two skewed cases at hot, which the older schematic had left under 1.7 steps of fine range, were rerun on the extracted core, tail pair, varactors and bank at commit 1c2908b (`python3 benches/vco.py --corner ss --process sf --extracted build/extracted --dir /work/runs/kvco/sf_hot`, and the same with `--process fs` into /work/runs/kvco/fs_hot, 4.32 and 4.79 core-minutes). Both now meet the fine range row, and sf hot misses the largest band step, as the following table shows.

| Figure | sf hot | fs hot | Earlier schematic (sf / fs hot) | Limit |
|---|---|---|---|---|
| Fine range (band steps) | 1.876 | 1.885 | 1.44 / 1.69 | ≥ 1.7 |
| Band step, smallest (MHz) | 23.28 | 22.16 | 26.3 / 24.1 | ≥ 22 |
| Band step, largest (MHz) | 41.36 | 38.45 | 41.0 / 38.2 | ≤ 40 |
| Kvco at the lock point (MHz/V) | 87.7 | 80.1 | 58 / 83 | 56 to 84 |
| Lock band, vtune (V) | 5, 0.686 | 5, 1.026 | band 4 / band 3 | |
| Start-up gain, worse of band 0 and 15 | 3.42 | 3.30 | 3.36 / 3.25 | ≥ 3 |
| Peak thin-oxide gate voltage (V) | 1.785 | 1.827 | 1.790 / 1.857 | ≤ 1.95 |

The tail current follows 1/R, so with low passives at 125 °C the tail carries 10.1 mA and the tail pair's gate peaks at 2.070 V. At the fast and hot crossing it carries 9.4 mA and peaks 9 mV under the limit. The attempts on the first are recorded in VCO: tail pair gate stress with low passives at 125 °C. Kvco misses at the two crossings with high passives, whose lock point falls in band 7 rather than 11. The causes of the band step and Kvco misses are traced, with what-if attempts, in notes VCO: band step at the crossings and VCO: Kvco at the lock point.

## 9 Misses

The misses at the crossings are listed in the following table, each with its row in the pending list.

| Crossing | Bench | Row | Figure | Limit | Pending row |
|---|---|---|---|---|---|
| Fast and hot, 1.71 V | hold | bench stopped before its figures | vtune 2.01 mV before the preset | 1 mV start | hold_cross_preset_leak |
| Slow and cold | divider | realignment residual | 299.5 ps | ±210 ps | divider_cross_realign_residual |
| Fast and hot, 1.71 V | divider | realignment residual | -227.9 ps | ±210 ps | divider_cross_realign_residual |
| Passives high, fast | divider | realignment residual | -312.0 ps | ±210 ps | divider_cross_realign_residual |
| Passives low, slow | divider | realignment residual | 302.1 ps | ±210 ps | divider_cross_realign_residual |
| Slow and cold | vco | Kvco | 94.0 MHz/V | 56 to 84 MHz/V | vco_cross_kvco |
| Passives high, fast | vco | Kvco | 107.2 MHz/V | 56 to 84 MHz/V | vco_cross_kvco |
| Slow and cold | vco | band step, largest | 40.17 MHz | ≤ 40 MHz | vco_cross_band_step |
| Fast and hot, 1.71 V | vco | band step, smallest | 21.92 MHz | ≥ 22 MHz | vco_cross_band_step |
| Passives high, fast | vco | band step, largest | 41.14 MHz | ≤ 40 MHz | vco_cross_band_step |
| Passives low, slow | vco | band step, smallest | 21.47 MHz | ≥ 22 MHz | vco_cross_band_step |
| Passives low, slow | vco | gate stress | 2.070 V (tail pair) | ≤ 1.95 V | vco_cross_tail_stress_hot |
| sf hot (ss, sf process) | vco | band step, largest | 41.36 MHz | ≤ 40 MHz | vco_cross_band_step |
| sf hot (ss, sf process) | vco | Kvco | 87.7 MHz/V | 56 to 84 MHz/V | vco_cross_kvco |

The realignment residual and Kvco miss at the sign-off corners as well. No circuit was changed for these runs. Of the skewed-process cases of the earlier VCO runs, sf and fs at hot were rerun on the extracted blocks (section 8), and sf and fs at cold were not.
