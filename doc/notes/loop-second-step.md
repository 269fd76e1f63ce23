# Loop bench: fixed hold code, second step and integrated settling

## 1 The hold at its fixed code

The settling run and the ten-cycle run hold whirl_vtdac at one code, with the preset open from release on, so its 64-way selector and code drivers never switch. Both runs now take whirl_vtdac from the simulated netlist with those two sections left out and the follower's input on the selected tap of the ladder (hold_stand_in in benches/loop.py). The ladder, bias, follower and comparator stay as drawn. Both versions were run at tt on the pump of 200 µA (scratch runs, run folders /work/runs/main/standin and /work/runs/main/short, schematic), with the results in the following table.

| Run | Whole whirl_vtdac | Fixed code | Largest figure difference |
|---|---|---|---|
| Settling run, 2.96 us | 1292 s | 725 s | 4e-6 ps (lock error, offsets) |
| Ten-cycle run | 259 s | 184 s | 0.02 ps (offset), 0.00003 mW |

A 40 ps largest time step in the settling run (against 20 ps) cut it to 6.8 minutes, but moved the settled offsets by 3 to 4 ps, so it was not adopted.

## 2 Second step

The first step ends in gear, so the gear change decided the comparison (design review, L4). The settling run now steps the reference by 200 ps at release, runs gear for 100 cycles, drops it, and steps the reference by another 100 ps 30 cycles later, then runs 100 cycles more. The gear-drop step (loop_gear_step) is the settled offset before the second step minus the one before the gear drop. The model runs the same stimulus, with its static charges set so that its settled offsets in and out of gear are the settling run's (charges_from_offsets in benches/model.py).

## 3 Threshold

In the loop bench at tt with the four-times pump (/work/runs/main/loop2), the settling time after the second step, read as the last exit from a band around the settled value, depends on the band, as the following table shows. The slow tail grazes the band edges, so a small change of band moves the exit by a whole lobe.

| Band | Transistors (us) | Model (us) | Model against transistors |
|---|---|---|---|
| 3 ps | 0.424 | 0.628 | +48 % |
| 5 ps | 0.385 | 0.507 | +32 % |
| 8 ps | 0.342 | 0.401 | +17 % |
| 10 ps | 0.318 | 0.172 | -46 % |

The comparison was fixed, not the threshold. The settling time is now the integral of the offset's distance from its settled value after the step, over the step size (measure.integrated_settling), which gives tau for a step that decays as exp(-t / tau). The band figure is still printed (settle_band_us). On the same records the integrated figures are 0.111 us (transistors) and 0.130 us (model), +17 %.

## 4 Pump gain near zero error

The model responded about 15 % slower than the transistors. The charge that a comparison delivers rises with the edge skew faster than the pump's DC currents say: the static deck with the settling run's edges and filter reads 628 uA per unit of skew against 600 uA of DC current at tt (gain 1.047). The loop bench's fit now reads that slope out of gear and scales the model's currents by it. On the records of /work/runs/main/loop2 the model's figure moved from +17 % to +13 % (scratch run, /work/runs/main/slope_tt). The model bench itself still uses the DC currents (model_pump_gain, pending).

## 5 The slope at ff

The CI run of 236d215 read the charge slope near zero error as 1.047 / 0.849 / 0.058 of the DC currents at tt / ss / ff, and the scaled model read settle_error_pct +13.0 / +7.2 / +801.5 %. The model step was run again on that run's own records (/work/ci_c/main/build/signoff/whirl/spec/loop, scratch script /work/runs/s3/restep.py) with the model's currents scaled by hand, which gave the following figures.

| Model's pump currents | tt | ss | ff |
|---|---|---|---|
| scaled to the slope near zero error (as run) | +13.0 % | +7.2 % | +801.5 % |
| DC currents at the loop's code | +16.2 % | -2.8 % | +22.9 % |
| DC currents times 1.1 (ff only) | | | +15.7 % |
| DC currents times 1.2 (ff only) | | | +9.6 % |

The slope of 0.058 at ff was not the pump's. The free-state deck that reads it is the static deck of the model bench, whose vtune began at 0.135 V at ff instead of the tap (model-static-deck-start.md). With the preset holding vtune on the tap until the pump is enabled, the deck reads 879 uA per unit of skew at ff against about 751 uA of DC current, a gain of 1.17, which the table above puts near +11 %. The scaling therefore stays, on the fixed deck. The attempts at this row are the band-threshold settling of the first loop (+49 % at ff, CI run of e54f831), the integrated settling with the slope scaling on the broken deck (+801.5 %), and the DC currents (+22.9 %, records of the same run).
