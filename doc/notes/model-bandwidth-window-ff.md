# model: bandwidth and peaking missed at ff at the top of the vtune window

## 1 Observation

At ff the model bench gave bandwidth_mhz = 1.37 MHz (limit 1.5 to 4 MHz) and peaking_db = 1.56 dB (limit 1.5 dB), both at the top of the vtune window (vt_hi, 1.1 V). A later run with the delayed pump enable gave 1.33 MHz and 1.60 dB. At the bottom of the window (vt_lo, 0.6 V) the same loop has 2.79 MHz. At tt and ss both rows were met (1.61 and 1.82 MHz, 1.12 and 0.84 dB).

## 2 Cause

The lock band's gain falls from 102 MHz/V at 0.6 V to 50 MHz/V at 1.1 V at ff (96 to 63 MHz/V at tt, 80 to 78 MHz/V at ss), as the varactor's C-V curve flattens above about 0.9 V. Icp times R1 holds over the corners, so the loop gain follows Kvco, and at 1.1 V Icp times Kvco is 9.4 mA·MHz/V (188 µA at icp code 01), two thirds of the planned 14 mA·MHz/V. The crossover then falls toward the zero, the damping drops, and the peaking rises above 1.5 dB. At the ff lock point (0.85 V) the loop has about 2.5 MHz and 1.0 dB.

The window ends are where the loop runs after calibration once the temperature moves, because the band table drifts by -130 to -145 ppm/°C (the runs of section 4) and the band is not searched again while locked.

## 3 Fix

The controller now raises the pump by one step of its current above CTRL.icp while the committed vtune tap is high (50 µA on the pump of that time, 200 µA at tt on the four-times pump) (logic-design.md, section 6). With CTRL.icp at 01 the pump runs at code 00, 4/3 of the current, from tap 36 upward, and drops back to 01 at tap 32. The step moves only while locked with gear low, so calibration, its vtune check and each acquisition keep the code they started with. PUMP.step (reset 1) turns it off. At ff the top of the window then has 251 µA times 48 MHz/V, 12.1 mA·MHz/V.

The thresholds were set from the ff curve of the lock band. The table below gives the worst of the two codes over the window at ff, computed from the run's fitted parameters (build/runs/icpgain/model/ff, params.txt).

| vtune (V) | 0.65 | 0.80 | 0.90 | 1.00 | 1.10 | 1.15 |
|---|---|---|---|---|---|---|
| Kvco (MHz/V) | 108 | 105 | 91 | 77 | 58 | 48 |
| bandwidth at code 01 (MHz) | 2.96 | 2.86 | 2.45 | 2.06 | 1.57 | 1.33 |
| bandwidth at code 00 (MHz) | 4.02 | 3.89 | 3.32 | 2.78 | 2.09 | 1.74 |

Code 01 holds both rows up to about 1.08 V and code 00 down to about 0.66 V, so the step at 0.92 to 0.96 V (taps 33 to 36 at 1.89 V) leaves margin on both sides. At ss the taps sit 5 % lower (0.83 to 0.87 V), where Kvco is about 90 MHz/V, and the raised code gives 3.1 MHz.

The model bench now judges the loop at both window ends and at both edges of the hysteresis, each with the code that the controller runs there (model-design.md, section 4). A two-unit step (code 10) would centre the top of the window better at ff (2.17 MHz, 1.11 dB), but at the lower edge of the hysteresis it would give 4.05 MHz at ff and 4.20 MHz at tt, so the one-unit step was kept.

## 4 Runs

The results of `python3 benches/model.py --corner C --dir build/runs/icpgain/model/C` (model fitted to the schematic) are listed in the following table, with the earlier figures from build/runs/model/C.

| Figure | ff | ss | tt |
|---|---|---|---|
| bandwidth_mhz, before the step | 1.33 | 1.82 | 1.61 |
| peaking_db, before the step | 1.60 | 0.84 | 1.12 |
| bandwidth_mhz | 1.74 (high end) | 2.04 (low end) | 2.09 (high end) |
| peaking_db | 1.31 (high end) | 0.78 (low end) | 0.93 (high end) |
| bandwidth at the low end, code 01 (MHz) | 2.96 | 2.04 | 2.58 |
| bandwidth at the high end, code 00 (MHz) | 1.74 | 2.47 | 2.09 |
| bandwidth at tap 36, code 01 (MHz) | 2.29 | 2.28 | 2.25 |
| bandwidth at tap 33, code 00 (MHz) | 3.19 | 3.13 | 3.35 |
| Kvco at the low and high end (MHz/V) | 108, 48 | 81, 73 | 98, 60 |
| cold_start_us | 9.47 | 8.95 | 9.77 |
| relock_us | 3.70 | 2.04 | 1.10 |
| jitter_ps (estimate from ISF and device noise) | 0.41 | 0.64 | 0.47 |

Both rows are now met at every corner, the tightest being the ff peaking at the top of the window (1.31 dB). The lock points (taps 27, 32 and 35 at ff, ss and tt) lie below tap 36, so a cold start and the jitter estimate run at code 01. The relock cases move the lock point 25 mV (about two taps) either side of the held tap, so at tt the tracking after an exit can reach tap 36 and raise the pump, which the bench does not record. The relock misses at ff and ss are those of model-relock-realign-pulse.md and are still open.

## 5 Peaking margin on the four-times pump

With the four-times pump and the drawn core, tail pair, varactors and bank, the worst peaking over the window is 1.11 / 1.34 / 1.30 dB at tt / ss / ff (loopgain bench in the CI run of fe750c3), inside the 1.5 dB row but not inside the plan's 1.3 dB design margin at ss, and at it at ff. The two corners peak for opposite reasons. At ss the worst point is the lower edge of the step's hysteresis at code 00 (2.92 MHz, 89 MHz/V), where the crossover nears the pole of C2 and the varactor branch (3.1 MHz) and the phase margin falls to 52°. At ff it is the top of the window at code 00 (2.36 MHz, 61 MHz/V), with 61° of phase margin, where the low gain leaves the crossover close to the zero (282 kHz, R1 C1 being 26 % under tt). More current at the top of the window would help ff and hurt ss, and the step's thresholds move the ss point only along a flat part of the curve (a what-if on the CI fits with whirl/loop.py gave 1.33 dB at ss with the thresholds at 38 / 34 and 1.34 dB at ff with 40 / 36). The attempts therefore change the filter.

Each attempt is the model's short run on a copy of the CI run's netlist of that corner, with only whirl_lpf changed, handed to the bench as its signoff netlist (`SIGNOFF_NETLIST=COPY ... python3 benches/model.py --linear`, run folders under /work/runs/model_h/peak). The results are listed in the following table (model, fitted to the extracted core, tail pair, varactors and bank, figures read from each run's params.txt with the window edges of section 4 of model-design.md).

| # | Change to whirl_lpf | Corner | Run folder | Peaking (dB) | Bandwidth (MHz) | User CPU (core-minutes) |
|---|---|---|---|---|---|---|
| 1 | C2 (1.33 pF) taken out | ss | ss_noc2 | 1.00 | 1.90 to 2.99 | 3.41 |
| 2 | C1 of 40 plates (200 pF) | ff | ff_c1x125 | 1.05 | 2.34 to 3.52 | 5.93 |
| 3 | C1 of 40 plates (200 pF) | ss | ss_c1x125 | 1.22 | 1.90 to 2.92 | 3.64 |
| 4 | C1 of 36 plates (180 pF) | ss | ss_c1x1125 | 1.27 | 1.90 to 2.92 | 3.15 |
| 5 | C1 of 36 plates (180 pF) | ff | ff_c1x1125 | 1.16 | 2.35 to 3.52 | 4.78 |

The larger C1 keeps the margin at both corners, and the same what-if gives 0.96 dB at tt, so it is the best: 1.22 dB at ss, 1.05 dB at ff (model). C1 of 36 plates is the smallest of these that keeps it at every corner (1.27 dB at ss, 1.16 dB at ff, and 1.03 dB at tt in the what-if), for 0.01 mm² more. Taking C2 out meets it at ss alone in simulation, and the what-if gives 1.24 dB at ff. Neither was adopted at the time. C1 of 40 plates was adopted later with code 01 of 13 units, for the lock band's lowest gain at fast transistors and 125 °C (note "Loop: peaking at fast transistors and 125 °C"). It adds 0.02 mm² and a fifth to a half to the hold's restore and preset times (4.23 µs restore and 0.510 µs preset at ss on the schematic, /work/runs/i21h), so the vtune check's restore is 556 cycles, the sequencer's preset wait 68 and the gear count 130. Without C2 the charge that a pulse moves on vtune grows, which is the term behind the missed gear step at ff (loop-gear-step-ff-regression.md). The model's static deck at ff on the same copy (/work/runs/model_h/c2/ff_noc2, 4.3 core-minutes) read -11.85 fC out of gear and -51.68 fC in gear, so the static offset rose from +12.17 to +15.79 ps and the gear step from -6.59 to -7.15 ps. The model's window edges reach the comparator's offset (model-design.md, section 4).

