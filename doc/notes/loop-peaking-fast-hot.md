# Loop: peaking at fast transistors and 125 °C

## 1 Observation

The model's short run (`benches/model.py --linear`) at ff moved to 125 °C gave 1.48 MHz and 1.66 dB at 1.89 V and 1.52 MHz and 1.63 dB at 1.71 V, against 1.5 to 4 MHz and 1.5 dB. Both worst points lay at the bottom of the vtune window at icp code 01 (0.63 and 0.57 V, Kvco 50.6 and 57.6 MHz/V). The model bench judges the row at tt, ss and ff alone, so these cases had not been run. The rows loopgain_bandwidth_fast_hot and loopgain_peaking_fast_hot of signoff/whirl.toml now run the short run at ff with the temperature at 125 °C and the supply at both ends.

Each run below is the short run on the netlist that signoff builds (core, tail pair, varactors and bank from their extracted layouts, every other block from its schematic), handed to the bench by hand with a header for the case (/work/runs/i21/lin.sh). The figures are the model's, read from each run's params.txt with the bench's own loop figures.

## 2 Cause

The lock band's gain at fast transistors and 125 °C is 50 to 66 MHz/V over the window, about 40 % under that of the sign-off corners, while the pump current follows vdd/R and not the varactor. The crossover falls toward the zero of R1 and C1 and the phase margin is then set by the zero. The same runs at the crossings of make crossings show the other end of the spread: at slow transistors and -40 °C the lock band reaches 130 MHz/V near the bottom of the window, and with the resistors and capacitors high against fast transistors at -40 °C 107 MHz/V. Over the cases the gain spans 2.6 to 1, while the bandwidth row spans 2.7 to 1, so the pump code and the filter have little room.

Main's loop, judged at every tap of the window with every code that the controller can run there (PUMP.step off included), gave the figures in the following table.

| Case | Lock band | Worst bandwidth (MHz) | Worst peaking (dB) |
|---|---|---|---|
| tt | 9 | 1.93 | 1.20 |
| ss | 5 | 1.91 | 1.34 |
| ff | 13 | 1.77 | 1.55, code 01 at the top (PUMP.step off) |
| ff, 125 °C, 1.89 V | 11 | 1.48 | 1.66 |
| ff, 125 °C, 1.71 V | 11 | 1.52 | 1.63 |
| ss, low res/cap (125 °C, 1.71 V) | 11 | 1.64 | 1.57 |
| ss, -40 °C, 1.71 V | 7 | 1.55 | 1.57, code 00 at the step's lower edge |
| ff, high res/cap (-40 °C, 1.89 V) | | 3.88 | 1.93, code 00 at the step's lower edge |

## 3 Attempts

Each attempt was first judged on the fitted parameters of the eight runs of section 2 (/work/runs/i21/base_* and cross_*, scripts policy.py, grid2.py and space.py there), by changing only the named parameters of the model.

| Attempt | Change | Result |
|---|---|---|
| 1 | Code 00 wherever the loop is locked, no step | Fast and hot met (1.96 MHz, 1.40 dB), but 4.02 MHz and 1.83 dB at slow and cold, 4.07 MHz and 2.12 dB with passives high against fast. Rejected |
| 2 | Code 01 everywhere, R1 5 to 10 % longer, C1 1.25 times | Every case met at R1 times 1.05 (worst 1.52 MHz fast and hot, 1.47 dB passives high against fast), but Icp times R1 leaves the pump's 3.8 V budget, and the tt lock point loses a quarter of its bandwidth, which raises the oscillator's share of the jitter. Rejected |
| 3 | Step kept, C1 1.25 to 1.5 times | Peaking met at fast and hot, but 1.44 MHz at the bottom of the window. Rejected |
| 4 | Step kept, code 01 of 13 units (code 00 still 16), C1 1.25 times | Every judged case met, slow and cold met, passives high against fast 1.79 dB (on the fitted parameters; 1.84 dB in the short run on the changed netlist, section 4). Adopted |

A code 01 of 14 units met fast and hot with more margin (1.69 MHz), but gear, at three times code 01, then carries 17 % more current, and the offset step at the gear change grows with the current (note "Pump of four times the current into a quarter of R1", section 3.3), so 13 units were kept.

## 4 Fix

whirl_cp's base group is 13 units and its icp0 group 3, so code 01 is 13 of the 50 µA units (650 µA at tt) and code 00 stays at 16. The gear slice holds twice each group, so gear at code 01 is 39 units. C1 in whirl_lpf is 40 plates, 200 pF, which puts the zero at 167 kHz at tt. The step thresholds and every other block are unchanged.

The short run on the changed netlist gave the figures in the following table (/work/runs/i21/n_*).

| Case | Worst bandwidth (MHz) | Worst peaking (dB) |
|---|---|---|
| tt | 2.08 | 0.96 |
| ss | 2.05 | 1.22 |
| ff | 1.89 | 1.20 |
| ff, 125 °C, 1.89 V | 1.57 | 1.29 |
| ff, 125 °C, 1.71 V | 1.62 | 1.26 |
| ss, low res/cap | 1.75 | 1.21 |
| ss, -40 °C, 1.71 V | 1.67 | 1.48 |
| ff, high res/cap | 3.89 | 1.84, code 00 at the step's lower edge |

The case with the resistors and capacitors high against fast transistors still peaks over 1.5 dB at the step's lower edge, where code 00 meets 100 MHz/V. Its R1 and C1 sit 33 % and 26 % above those of the fast corner, which bring the zero toward the crossover from below and the C2 pole toward it from above. It is not a sign-off corner, and signoff's rows cannot move the resistors and capacitors apart from the transistors, so it is listed on signoff/pending (loop_crossing_peaking).

The larger C1 slows the vtune check's restore through the follower, so RESTORE_CYCLES grew with it (note "Logic: preset wait", where the restore is timed).
