# model: the oscillator's load on vtune raises the peaking

## 1 Observation

The loop model and the settling run of the loop bench took the filter as R1, C1 and C2 alone, as whirl_lpf is measured by the pump bench. In whirl_vco, vtune also drives whirl_varactor, whose two gate nodes sit behind 2 kΩ each and couple to the tank through 2 pF MIM capacitors and through the varactors to their channel nodes. With that load taken into the model, the worst peaking at ff is 2.95 dB against the 1.5 dB row, where the model without it gave 1.31 dB.

## 2 Cause

At the loop's frequencies the tank nodes are AC ground through the coil's centre tap, so both coupling capacitors and the varactors hang on vtune behind the gate resistors. An .ac run of whirl_varactor (tank at vdd through whirl_coil, vbvar from whirl_bias) gives a series branch that is four times C2. The fits from 100 kHz to 20 MHz are listed in the following table.

| Corner | vtune (V) | R3 | C3 | Largest fit error | Run |
|---|---|---|---|---|---|
| tt | 0.776 | 1146 Ω | 5.16 pF | 6.7 % | build/runs/vtload/ac_tt |
| tt | 0.907 | 1080 Ω | 4.96 pF | 3.6 % | build/runs/vtload/model/tt/vco/load |
| ff | 0.831 | 981 Ω | 4.63 pF | 5.3 % | build/runs/vtload/model/ff/vco/load |

The first tt row is varactor_load of the model bench called by hand at the lock vtune of the nominal parameters, and the others come from the model bench runs of section 4. The fit error is the largest relative error of the fitted branch's admittance up to 20 MHz.

The series capacitance reads 5.16 pF at 100 kHz and 4.95 pF at 18 MHz at tt, and the series resistance falls from 1.18 kΩ to 1.05 kΩ over the same range, so one series R and C is a fair fit. The R is not negligible, since ω R3 C3 reaches 0.7 at 20 MHz and leaving it out raises the peaking by a further 0.17 dB. The branch's own pole is near 27 MHz.

The tank swings about 0.68 V a side. A transient of whirl_vco at tt (band 7, vtune 0.776 V from a source behind 1 kΩ, with 1.33 pF at vtune) was stepped by 20 mV at 40 ns while it oscillated, and the charge through the source resistor was read until 120 ns. It gives 4.80 pF, or 5.03 pF once the tail of the start-up transient (0.77 mV of vtune and 8.3 fC still to flow at the step) is taken out. This is within 3 to 7 % of the small-signal 5.16 pF, because the linear 2 pF coupling capacitors carry most of the load. The model therefore uses the small-signal fit, which the model bench measures at every corner in one short .ac run. The transient is in build/runs/vtload/tran_tt (make_deck.py and analyse.py, schematic).

## 3 Fix

whirl.model.Params holds the branch as vtune_load_ohm and vtune_load_f (tt nominal 1146 Ω and 5.16 pF). The model bench measures them by varactor_load at the lock vtune of the corner, both in fit and in fit_for_step. The edge model's filter carries a third state behind R3 and is solved by its eigenvalues, and the linear loop's impedance has the third branch (model-design.md, section 2). The settling deck of the loop bench has one whirl_varactor on vtune with its tank pins at vdd and vbvar from the deck's whirl_bias.

The peaking is then out of its row at every point of the window, and the fix is not a change of C2 alone. C2 is 1.33 pF against a load of 4.6 to 5.2 pF, so C2 cannot be cut by the varactor's share. Computed with the linear loop on the tt nominal parameters, the options are listed in the following table (bandwidth and peaking at the worst point of the window).

| Change | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|
| none | 1.53 | 2.97 |
| C2 removed | 1.60 | 2.26 |
| C2 removed, C1 120 pF | 1.61 | 1.58 |
| gate resistors 50 kΩ each (R3 25 kΩ) | 1.27 | 1.78 |
| gate resistors 100 kΩ each (R3 50 kΩ) | 1.29 | 1.50 |

With C2 removed, C1 must exceed 160 pF (1.51 dB at 160 pF, four times the area of C1) at the same R1. Raising the varactor's gate resistors moves the branch's pole into the loop band, so the bandwidth falls below its row before the peaking meets its own, and their noise reaches the varactors. Either is a redesign of the filter or of the varactor, so it is open and whirl_lpf was not changed.

The preset now charges C2 and C3 through 2 kΩ, which takes about 13 ns where C2 alone took 3 ns. The gear count stays at 160 cycles with the load (whirl.loop.gear_cycles on the loops of loop-gear-count.md, computed with the linear loop).

## 4 Runs

The model bench was run as `python3 benches/model.py --corner C --dir build/runs/vtload/model/C` (model fitted to the schematic), first on the model without the static charge of the PFD and pump, then once at ff after it was merged in (folder ff_merged). The results are listed in the following table.

| Figure | ff | tt | ff, with static charge |
|---|---|---|---|
| lock vtune (V) | 0.831 | 0.907 | 0.831 |
| vtune_load_pf, vtune_load_ohm | 4.63, 981 | 4.96, 1080 | 4.63, 981 |
| bandwidth_mhz | 1.68 (high end) | 1.78 (high end) | 1.68 (high end) |
| peaking_db | 2.95 (step down) | 3.53 (step down) | 2.95 (step down) |
| bandwidth at low, high, step up, step down (MHz) | 2.43, 1.68, 2.06, 2.55 | 2.03, 1.78, 1.86, 2.38 | same as ff |
| peaking at low, high, step up, step down (dB) | 2.82, 2.45, 2.53, 2.95 | 2.99, 2.65, 2.75, 3.53 | same as ff |
| phase_margin_deg | 42.6 | 39.3 | 42.6 |
| cold_start_us | 9.46 | 9.75 | 10.33 |
| relock_us | 0.87 | 1.08 | 1.80 |
| jitter_ps | 0.43 | 0.49 | 0.43 |

The bandwidth meets its row (1.5 to 4 MHz) at both corners. The peaking misses its row (1.5 dB) by 1.45 dB at ff and 2.03 dB at tt, and every point of the window misses it. The ss corner was not run.

The settling deck with the varactor was run once up to the release at 60 ns at tt (the loop bench's alignment run, Params.nominal() lock curve, tap 32, build/runs/vtload/settle_align_tt). Its operating point converged and vtune held the tap within 0.1 mV. The whole settling run was not made.

With the load, the edge model's 20 ps phase step follows the linear loop within 2.9 % of the step at the nominal parameters (3.9 % with a negligible load, test bound 5 %). Before the static charge of the PFD and pump was in the model, the lock sat within 1 ps of zero offset and the same comparison gave 6.9 % with the load and 4.3 % without, so the agreement depends on where the pump pulses sit at lock.

## 5 Filter redesign (attempt 1)

### 5.1 Design

The varactors' load acts as most of C2, so the filter was rescaled around it instead of fighting it. The C2 pole sits at 1 / (R1 Cs) with Cs near C2 plus the load, and the zero at 1 / (R1 C1). Halving R1 and doubling Icp keeps Icp times R1 and so the crossover, moves the pole up by two and the zero down by two. C1 then sets the spread between the zero and the pole, and C2 adds little beside the load. The changes are listed in the following table.

| Part | Before | Now | Reason |
|---|---|---|---|
| R1 | 4 segments, 19 kΩ | 2 segments, 9.5 kΩ | pole above the crossover with the load |
| Gear switch | shorts 2 segments | shorts 1 segment, twice as wide | R1 still about halved in gear |
| C1 | 8 plates, 40 pF | 18 plates, 90 pF | zero a quarter of the crossover |
| C2 | 1.33 pF | 0.3 pF | the load gives most of the shunt capacitance |
| Pump output units | 50 µA | 100 µA (all widths doubled) | Icp times R1 stays 3.8 V |
| Steering switches, drivers | 8/32 µm, buf_2/buf_8 | 16/64 µm, buf_4/buf_16 | same drop and edge rates |
| Dump capacitor, amplifier tail | 2 pF, 50 µA | 4 pF, 100 µA | same step and settling at twice the current |
| Gear count | 160 cycles | 180 cycles | whirl.loop.gear_cycles on the new loop (loop-gear-count.md criteria) |

The pump reference in whirl_bias is unchanged, so iref is 50 µA through four R1 segments and Icp at code 00 is eight times iref into an R1 of two segments.

C1 was chosen from the linear loop on the fitted parameters of the three corners (model bench runs of the unchanged design, `python3 benches/model.py --corner C --dir /work/runs/base/C`, schematic), with R1 halved, Icp doubled and C1 and C2 set as listed below. The worst peaking of the four window points is listed in the following table.

| C1, C2 | tt | ss | ff | Gear cycles |
|---|---|---|---|---|
| 80 pF, 0.3 pF | 1.14 | 1.37 | 1.52 | 160 |
| 85 pF, 0.3 pF | 1.08 | 1.34 | 1.44 | 170 |
| 90 pF, 0.3 pF | 1.03 | 1.31 | 1.37 | 180 |
| 100 pF, 0.3 pF | 0.96 | 1.26 | 1.24 | 200 |
| 120 pF, 0.3 pF | 0.86 | 1.18 | 1.04 | 240 |

A larger C1 lowers the zero, so the slow tail lasts longer and gear must run longer, and the gear count adds to every relock. 90 pF keeps 0.13 dB of margin at the worst corner with 180 cycles.

### 5.2 Runs

The model bench was run on the new design at every corner (`python3 benches/model.py --corner C --dir /work/runs/filter/model_C`, schematic, commit of branch filter with the static deck unchanged). The results are listed in the following table beside the unchanged design.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| peaking_db | 3.53 | 1.05 | 4.11 | 1.34 | 2.95 | 1.37 |
| bandwidth_mhz (worst point) | 1.78 | 2.08 | 1.56 | 1.93 | 1.68 | 1.79 |
| phase_margin_deg | 39.3 | 55.8 | 36.6 | 52.7 | 42.6 | 58.9 |
| jitter_ps | 0.49 | 0.44 | | 0.60 | 0.43 | 0.39 |
| cold_start_us | 10.45 | 10.66 | 10.46 | 10.68 | 10.33 | 10.55 |
| relock_us | 1.81 | 2.17 | 2.35 | 2.48 | 1.80 | 2.02 |
| static_charge_fc (out of gear) | 2.47 | 18.07 | 0.65 | 11.49 | 3.52 | 18.15 |
| gear_static_charge_fc | 3.55 | 36.86 | -2.01 | 28.29 | 8.11 | 43.09 |
| static_offset_ps | -15.6 | -59.3 | -3.7 | -46.0 | -18.5 | -48.2 |

The peaking and bandwidth rows are met at every corner. The pump bench at every corner (`python3 benches/pump.py --corner C --dir /work/runs/filter/pump_C`) gave Icp at code 00 of 399.7 / 317.8 / 500.9 µA, Icp times R1 of 3.80 / 3.61 / 3.99 V, mismatch under 0.64 % and a static offset of +6.1 / -3.6 / +9.3 ps with vtune forced, all inside their rows. The fault of model-fault-pump-reference.md, estimated on the new ff fit with the pump current scaled by 3.18 / 3.99, gives a worst bandwidth of 1.44 MHz, so it still falls out of the bandwidth row there.

The relock row got worse, because the static charge at zero error rose by a factor of five to seven, while the current only doubled. The offset then moves by 18 to 30 ps when gear drops, which the loop must cross at the slow rate before the 5 ps criterion holds. loop-static-offset.md, section 7, traces that charge.

### 5.3 Adopted design

The steering switches were then matched and the gear groups given a switch pair of their own (loop-static-offset.md, section 7), and the model bench was run again at every corner (`python3 benches/model.py --corner C --dir /work/runs/filter/model3_C`, schematic). The results are listed in the following table.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| peaking_db | 1.05 | 1.34 | 1.37 | at most 1.5 |
| bandwidth_mhz (worst point) | 2.08 | 1.93 | 1.79 | 1.5 to 4 |
| phase_margin_deg | 55.8 | 52.7 | 58.9 | |
| cold_start_us | 10.37 | 10.83 | 9.51 | at most 25 |
| relock_us | 1.36 | 3.74 | 1.10 | at most 2 |
| static_offset_ps, out of gear and in gear | -6.9, -3.5 | +37.3, +64.5 | -7.4, -5.6 | |

The peaking and bandwidth rows are met at every corner with at least 0.13 dB of margin. The relock row is met at tt and ff and missed at ss, where the offset still moves by 27 ps when gear drops (loop-static-offset.md, section 7.5).

### 5.4 Not merged

The whole CI (.ci/run on a clean clone at commit fa6b12c) was started on this design and stopped after 55 minutes, because the pump, model and loop benches had run past their time-outs of 20, 25 and 40 minutes at every corner and had printed nothing. The sixteen buf_16 cells of the steering pairs hold 44 MOSFETs each, so they add about 700 MOSFETs to every deck that holds whirl_cp, and the model's static deck alone took about 21 minutes under load. The design therefore stays on branch filter, and main keeps the filter and pump of section 3, so the peaking row stays listed. Before it can be merged, the switch drivers must be drawn as hand-written tapered inverters of a few devices each, the ss changeover must be matched (loop-static-offset.md, section 7.6), and the three corners must be read again.

## 6 Filter redesign (attempt 2, not finished)

Attempt 2 keeps the filter and pump of attempt 1 and replaces its sixteen buf_16 switch and gear drivers with hand-written inverter chains (branch filter, commits 3ddb58e and the one after it). Every switch gate is now driven from up or dn alone, because the PFD's complementary outputs part by 85 ps at the start and 119 ps in width. whirl_cp holds 175 MOSFETs again, against 911 in attempt 1 and 177 on main.

A short deck with vtune forced at 0.85 V (run folders /work/runs/filter2/edges, schematic) read a charge per cycle of +0.70 / +0.65 / +1.11 fC at tt / ss / ff out of gear, against +2.9 / +2.9 / +3.9 fC before the chains were skewed. With the real filter the picture is different. The model's static deck at tt (/work/runs/filter2/static) read -4.7 fC out of gear and -42 fC in gear, because the 1.2 mA of gear swings vtune by about 80 mV within each pulse and the NMOS switch conducts after the PMOS switch has stopped. Resizing the last stage of the gear copy's NMOS chain brought the in-gear charge of a six-cycle deck at tt to -13 fC (/work/runs/filter2/diag). The pump and model benches were not run to the end, so attempt 2 has no peaking, bandwidth or relock figure yet. The next step is to line up the two switches' conduction at their thresholds, in gear first, and then to run the pump and model benches at every corner.

