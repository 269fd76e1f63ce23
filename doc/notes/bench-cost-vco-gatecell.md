# Bench cost: vco and gatecell

## 1 Where the time went

The decks of the base run at tt (/work/runs/base/vco and /work/runs/base/gatecell, made by the benches before this change) were copied to /work/runs/blocks1/base_vco and /work/runs/blocks1/base_gate and rerun one ngspice session at a time under /usr/bin/time, on the schematic. The machine was shared, with a load average of 4 to 5, and user time varied by 10 to 15 % from run to run. Time points and Newton iterations, taken from ngspice's `rusage all`, do not depend on the load. The sessions are listed in the following table.

| Bench | Session | Runs | Time points | Newton iterations | User time (s) |
|---|---|---|---|---|---|
| vco | band table | 80 transients of 27 ns | about 5370 a transient | about 19700 a transient | 247.5 |
| vco | lock, vtune ±50 mV | 2 transients of 27 ns | 10743 | 39301 | 6.0 |
| vco | kick start | 1 transient of 60 ns | | | 6.3 |
| vco | start-up gain | 2 AC sweeps | | | 0.5 each |
| gatecell | standby | 1.1 µs | 189737 | 437013 | 83.4 |
| gatecell | enable phases | 139 ns | 17216 | 69664 | 13.0 |
| gatecell | frequency sweep | 9 runs of 13 to 16 ns | about 2100 a run | about 8200 a run | 1.6 to 1.8 each |

In the vco bench the band table is 89 % of the time, at 3.1 s a transient. Device loading takes 72 % of a transient, factoring 13 % and solving 5 %, at 4.3 Newton iterations a time point with 16 % of the time points rejected. Loading the kit header costs 0.19 s a session and the bench's Python under 1 s, so neither is worth cutting. The signoff header holds the same kit files as the hand-run header, so a run under signoff loads no more.

In the gatecell bench the standby case is 79 % of the time. Its 1 µs hold, with the clock stopped and vco_en low, took 120000 time points at the 8.33 ps cap although no input moves in it. After wake the clock's PWL has a corner every period/64, and ngspice cuts the step to a tenth of the gap after every corner, so the 100 ns after wake take another 70000 points at a mean step of 1.44 ps.

## 2 Changes

### 2.1 Band table points that no row reads

Every row of the vco bench reads the band table at vtune 0.4, 0.85 and 1.3 V only, except the lock vtune, which is the lock band's crossing of 2.4 GHz on all five vtunes. The bench now runs every band at the three vtunes in one session, picks the lock band from the 0.85 V column, and runs that band at 0.625 and 1.075 V in a second session (folder lock_band). This is 50 transients in place of 80, a saving of about 93 s a corner at 3.1 s each. The transient itself (SETTLE, WINDOW, TMAX, kick) is unchanged, so every frequency reads exactly as before: all 48 points of the first session and both points of the second agree with the base run to the last digit at tt and ss.

`--full-table` runs every band at all five vtunes, as before, and `make main` passes it, so the tuning plot keeps its five points a band. Without it, band_table.txt holds nan for the points not run, and benches/vco_plots.py draws the measured points only. The lock point now fails with a message when the lock band lacks any of the five vtunes.

band_table keeps its signature and result, and a band-table transient costs the same and reads the same as before. The model, loop and jitter benches are therefore unchanged.

### 2.2 Free time step in the standby hold

The standby case now runs with a maximum step of 1 ns (STANDBY_TMAX), while the enable and sweep cases keep period/50. During the hold the step grows freely. After wake the clock's PWL corners still set the step, since they are closer together (6.5 ps) than the old cap (8.33 ps), so the time points after wake are the same as before. The case now takes 70797 time points and 198274 Newton iterations, and 34.1 s in place of 83.4 s in the same conditions. Every rising edge of out in the standby case falls at the same time as before (0.0 ps apart over 48 edges at tt and at ss), and the case's narrowest pulse reads 48.6113 % at tt and 48.4547 % at ss, before and after. The hold stays 1 µs.

### 2.3 Measured and not adopted

The following candidates were measured and left out.

| Candidate | Result | Reason |
|---|---|---|
| Shorter settle or window in the band table | windows of 6 ns from 5 to 21 ns read up to 1470 ppm away from today's reading, and the last 6 ns alone 10 to 200 ppm below it | the frequency is still falling at 27 ns (section 3) |
| Larger kick (5 to 50 mA in place of 0.5 mA), band 7 at 0.85 V | the 15 to 27 ns reading falls by 36 to 185 ppm, and today's reading returns only with the window moved 1 to 4 ns earlier, by an amount that depends on the kick | the reading moves about 45 ppm a nanosecond of shift, so the shift would have to hold to 0.05 ns at every band, vtune and corner to stay within the noise |
| save of outp and outn only, and the KLU solver, on the lock deck | 7.2 s and 7.1 s against 5.9 to 6.3 s | no saving above the spread |
| Only the kit's inv_2 in place of the whole cell library (gatecell) | 0.04 s a session | too small |
| The nine sweep runs in one session with `alter` | 14.3 s against 15.8 s, waveforms identical | 1.5 s, within the run-to-run spread of the bench |

## 3 The band table's frequency is still settling

The frequency of a band-table transient drifts through its whole window. Over the base run's 80 points the reading from 15 to 21 ns is 20 to 410 ppm above the reading from 21 to 27 ns, most at mid vtune, where Kvco is largest. A 400 ns run of band 7 at 0.85 V (/work/runs/blocks1/long/long7.sp, schematic) shows the cause. The channel node chanb of the varactor rises from 1.712 V to 1.746 V with a time constant near 20 ns, and vtune with the varactor gates falls from 0.854 V to 0.850 V as the gates' rectified charge leaks back through the 2 kΩ and 1 kΩ resistors. The frequency then rests near 2.39282 GHz from 90 to 170 ns, and later rises by about 6 ppm every 20 ns as the amplitude sags from 0.674 V to 0.661 V with the tail mirror's gate filter, whose pole is near 150 kHz.

Readings of band 7 against the mean frequency from 80 to 100 ns (/work/runs/blocks1/long/long7b.sp, schematic) are listed in the following table.

| vtune (V) | Band table, 15 to 27 ns (GHz) | 80 to 100 ns (GHz) | Difference (ppm) |
|---|---|---|---|
| 0.4 | 2.352239 | 2.351749 | +208 |
| 0.8646 | 2.396082 | 2.394234 | +772 |
| 0.9646 | 2.404962 | 2.403387 | +655 |
| 1.3 | 2.423461 | 2.423291 | +70 |

Kvco from the same pair of runs is 88.80 MHz/V from the band-table window and 91.53 MHz/V from 80 to 100 ns, 3 % higher. The frequency at the lock vtune is 1.85 MHz lower, so the lock vtune would be about 20 mV higher. The model, loop and jitter benches use the same transient, so they carry the same offset. Against this, the reading's numerical noise is small. Moving the kick by half a time step (0.1 ns to 0.1035 ns, every band and vtune, /work/runs/blocks1/noise) moved the 80 readings by 2 ppm rms and 16 ppm at most. Any shorter transient therefore changes the readings by far more than their noise, and this change does not alter the transient. A settled reading, whether from a longer run or from a start at the oscillating bias, is a change of the figures and needs its own decision.

### 3.1 On the extracted blocks

The readings above were made on the schematic before the channel nodes were held by 100 pF (note "varactor: the channel nodes followed the gates inside the loop band"). The lock runs of the vco bench were rerun on the extracted core, tail pair, varactors and bank at commit 1c2908b, once as the bench runs them (27 ns) and once with the settling time raised from 15 to 88 ns, so that the 12 ns window ends at 100 ns (`python3 run.py CORNER BAND VTUNE` in /work/runs/kvco/settle, which calls the bench's own lock_runs). Each corner was run at the CI run's lock band and vtune. The attempts on this item are listed in the following table.

| # | Change | Run folder | Kvco, 27 ns against settled (MHz/V) | Frequency offset of the 27 ns reading |
|---|---|---|---|---|
| 1 | band 7 read from 80 to 100 ns, schematic, older varactor | /work/runs/blocks1/long | 88.80 against 91.53 (3.1 %) | +70 to +772 ppm |
| 2 | lock runs settled to 100 ns, tt, band 9 at 0.943 V, extracted | /work/runs/kvco/settle/tt_short, tt_settled | 89.74 against 90.41 (0.7 %) | +115 and +87 ppm |
| 3 | lock runs settled to 100 ns, ff, band 13 at 0.865 V, extracted | /work/runs/kvco/settle/ff_short, ff_settled | 97.78 against 98.09 (0.3 %) | +113 and +100 ppm |

On the extracted blocks the 27 ns reading is at most 115 ppm high, which moves the lock vtune by under 3 mV, and Kvco reads 0.3 to 0.7 % low. The 27 ns reading of the first run is exactly that of the CI run of 43238d8 at both corners. The settled pair costs 26.5 and 28.5 s more of ngspice user time a corner (40.0 and 43.1 s against 13.5 and 14.6 s on a loaded machine), so the bench keeps its 27 ns transient and the model, loop and spur benches keep the same band table. ss was not rerun.

## 4 Before and after

The printed figures before and after the change are listed in the following table. The tt "before" column is the base run (/work/runs/base). The scripts of the previous commit, rerun at tt (/work/runs/blocks1/vco_before_tt) and at ss (vco_before_ss, gate_before_ss), gave the same figures.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| cover_low_ghz | 2.1449 | 2.1449 | 2.02339 | 2.02339 |
| cover_high_ghz | 2.67394 | 2.67394 | 2.54947 | 2.54947 |
| overlap_min_pct | 118.62 | 118.62 | 79.8759 | 79.8759 |
| startup_gain | 4.14333 | 4.14333 | 3.42091 | 3.42091 |
| startup_gain_band0 | 5.40626 | 5.40626 | 4.61829 | 4.61829 |
| startup_gain_band15 | 4.14333 | 4.14333 | 3.42091 | 3.42091 |
| c2_over_c1 | 4 | 4 | 4 | 4 |
| kvco_mhz_per_v | 88.803 | 88.803 | 91.9868 | 91.9868 |
| lock_band | 7 | 7 | 3 | 3 |
| lock_vtune_v | 0.914644 | 0.914644 | 0.825414 | 0.825414 |
| band_step_min_mhz | 23.6569 | 23.6569 | 24.6674 | 24.6674 |
| band_step_max_mhz | 38.3337 | 38.3337 | 38.8813 | 38.8813 |
| fine_range_steps_min | 2.16156 | 2.16156 | 1.75175 | 1.75175 |
| amplitude_v | 0.675922 | 0.675922 | 0.705209 | 0.705209 |
| peak_gate_v | 1.86466 | 1.86466 | 1.90666 | 1.90666 |
| tail_ma | 7.10464 | 7.10464 | 7.8427 | 7.8427 |
| vco_power_mw | 12.9737 | 12.9737 | 13.6215 | 13.6215 |
| kick_start_ns | 6.775 | 6.775 | 6.775 | 6.775 |
| steer_share_pct | 100 | 100 | 100 | 100 |
| f_band0_ghz | 2.63661 | 2.63661 | 2.51543 | 2.51543 |
| f_band15_ghz | 2.18 | 2.18 | 2.04836 | 2.04836 |
| min_pulse_pct | 48.48 | 48.48 | 48.42 | 48.42 |
| standby_false_pulses | 0 | 0 | 0 | 0 |
| gate_max_ghz | 3.5 | 3.5 | 3.5 | 3.5 |
| gate_power_mw | 0.6690 | 0.6690 | 0.6184 | 0.6184 |
| outbuf_power_mw | 5.3153 | 5.3153 | 4.8749 | 4.8749 |
| out_rise_ps | 47.06 | 47.06 | 57.63 | 57.63 |
| out_fall_ps | 40.06 | 40.06 | 52.27 | 52.27 |
| out_swing_pct | 106.49 | 106.49 | 106.15 | 106.15 |

The user time of each bench is listed in the following table. A paired run started the scripts before and after the change together, so both saw the same load. The base run's times were taken on an idle core.

| Bench | Corner | Before (s) | After (s) | Runs and load average |
|---|---|---|---|---|
| vco | tt | 277.4 | | base run, idle core |
| vco | tt | 311.7 | 198.7 | paired, 3.5 to 5 (vco_before_tt, vco_tt2) |
| vco | tt | | 173.1 | alone, about 4.5 (vco_tt) |
| vco | tt | | 165.8 | alone, about 2.5 (vco_quiet_tt) |
| vco | ss | 228.3 | 150.3 | paired, 3 to 4 (vco_before_ss, vco_ss) |
| gatecell | tt | 105.7 | | base run, idle core |
| gatecell | tt | 104.6 | 64.6 | one after the other, 4.6 to 6 (gate_before_tt, gate_tt2) |
| gatecell | tt | | 58.8 | alone, 2.3 to 2.7 (gate_quiet_tt) |
| gatecell | ss | 100.6 | 58.0 | paired, 3 to 4 (gate_before_ss, gate_ss) |

By work done, the vco bench now runs 52 transients of 27 ns and one of 60 ns, against 82 and one, or 64 % of its former cost, which puts it near 178 s on an idle core (165.8 s measured at a load average near 2.5). That is above the 140 s aimed at, and the rest cannot be cut without changing the readings (section 3). The gatecell bench does 342000 Newton iterations against 581000, or 59 %, near 62 s on an idle core.

## 5 Runs

Every run was made on the schematic, by `python3 benches/vco.py --corner C --dir /work/runs/blocks1/FOLDER` and `python3 benches/gatecell.py --corner C --dir /work/runs/blocks1/FOLDER`, under /usr/bin/time -f %U. The final code was run in vco_final_tt, vco_final_ss, gate_final_tt, vco_quiet_tt and gate_quiet_tt, each with the same figures as above. The runs in vco_tt, vco_tt2 and vco_ss were made before the new band-table steps were moved out of main() into bench_table, with the same steps, and gate_tt2 still copied only the kit's inv_2 (section 2.3). The ff corner was not run, and neither was signoff or CI.
