# varactor: the channel nodes followed the gates inside the loop band

## 1 Observation

The oscillator follows each varactor group's gate-to-channel voltage, not vtune. With 1 pF on each channel node, an .ac of whirl_varactor on vtune gave gate-to-channel voltages that lag vtune by 3.4 to 9.8° at 2 MHz and 7.2 to 22.1° at 5 MHz and fall to 0.86 to 1.00 of their low-frequency value, where the gate node alone lags by 2.6 to 4.9° and 6.4 to 12.1°. The loop bandwidth is 2 to 3.5 MHz, and the model and the behavioural oscillator of the loop bench read vtune, so their peaking was optimistic.

## 2 Cause

The channel node of group a (chana) sat behind 50 kΩ from vbvar, whose replica follower in whirl_bias adds about 33 kΩ, and that of group b (chanb) behind the 6 k / 194 k divider (5.8 kΩ). Each carried 1 pF. The varactors of both sides tie the gates to their channel node with about 0.2 pF (a) and up to 1.2 pF (b), since both gates move together at loop frequencies. Above about 2 MHz (a) and 10 MHz (b) a channel node therefore follows the gate by Cv / (Cv + Cch), which is 0.2 for group a and up to 0.55 for group b.

## 3 Design

### 3.1 Channel decoupling

A gate-to-channel transfer within 3 % of the gate's own transfer up to 25 MHz needs about 33 times the varactor capacitance on the channel node, at the MIM corner that is lowest against the varactor. The channels are now decoupled as listed in the following table.

| Part | Before | Now | Reason |
|---|---|---|---|
| chanb to vss | 1 pF | 80 pF (16 plates of 49.85 µm) | about 60 times both groups, since group a's charge also returns through chanb |
| chana | 1 pF to vss | 20 pF to chanb (4 plates of 49.85 µm) | 100 times group a, lifted by chanb at power-up (section 3.2) |
| chana bias resistor | 50 kΩ | 10 kΩ | shorter settling behind the larger capacitance, no DC current either way |
| chanb divider | 6 k over 194 k | unchanged | sets 0.97 vdd |

Neither channel carries DC current, so their bias points are unchanged (chana equals vbvar and chanb equals the divider's tap). The same capacitors take the channels' second-harmonic charge, which now leaves 4.0 mV peak-to-peak on chana and 2.6 mV on chanb (30 and 95 mV before) in the kick run of the VCO bench at tt. The 20 plates take about 0.050 mm² of MIM.

### 3.2 Power-up

vbvar comes from a pfet source follower that pulls up with 1 µA and pulls down strongly. A large capacitor from chana to vss (attempt 1 in section 4) must be charged from 0 V by that 1 µA, and chana then settled only 16 to 20 µs after the supply ramp, against 2.3 to 2.8 µs before. It was still 0.95 V short of vbvar at 5 µs, so the band search, which starts a few µs after reset release, would count on a wrong tuning curve. chana is therefore decoupled to chanb. The divider charges chanb quickly, the 20 pF lifts chana above vbvar, and the follower pulls it down.

## 4 Attempts

Each attempt was measured by the .ac and the power-up transient of section 5, in scratch copies of the netlist (`python3 /work/runs/varactor/scratch/variant.py FILE TAG` and `python3 /work/runs/varactor/scratch/powerup.py FILE TAG CORNER`, schematic). The results are listed in the following table, with the worst group against the gate up to 25 MHz and the time until chana stays within 1 mV.

| Attempt | Parts | Worst against the gate | chana settled at tt / ss / ff | Run folders under /work/runs/varactor/scratch |
|---|---|---|---|---|
| 1 | 15 pF chana to vss, 50 pF chanb to vss, 50 kΩ | 0.72°, 2.48 % (b, ff, 0.6 V) | 18.6 / 19.8 / 15.9 µs | A_*, pu_A_* |
| 2 | 15 pF chana to chanb, 60 pF chanb to vss, 50 kΩ | 0.99°, 3.57 % (a, ff, 0.6 V), misses | 8.6 µs (tt) | B_*, pu_B_tt |
| 3 | attempt 1 with 10 pF on chana, 10 kΩ, and the vbvar follower at 10 µA | not run | 2.9 µs (tt) | pu_A2_BIAS10_tt |
| adopted | 20 pF chana to chanb, 80 pF chanb to vss, 10 kΩ | 0.82°, 2.67 % (a, ff, 0.6 V) | 7.0 / 9.1 / 5.2 µs | S1_*, pu_S1_* |

Attempt 3 moved vbvar from 1.451 V to 1.425 V at tt, because the tenfold follower current does not keep the replica's current density exactly, so it would move the tuning curve of group a. whirl_bias was left unchanged.

## 5 Control transfer

The transfers come from `python3 benches/control.py --corner C --dir /work/runs/varactor/ac_before_C --vtunes 0.6 LOCK 1.1` on the previous design and the same with `--dir /work/runs/varactor/ac_after_C` on the adopted one. LOCK is the lock vtune of the corner in the model bench (0.907, 0.825 and 0.831 V at tt, ss and ff). The deck is that of the model bench's varactor load (tank at vdd through whirl_coil, vbvar from whirl_bias), the figures are from the schematic, and each run took 0.9 to 1.4 s of CPU time.

The lag of each group's gate-to-channel voltage behind vtune is listed in the following table as degrees at 2 / 5 MHz, with the gain at 2 and 5 MHz in parentheses. The gate column is that of the adopted design, which lies within 0.3° of the previous one.

| Corner | vtune (V) | Gate | a before | b before | a now | b now |
|---|---|---|---|---|---|---|
| tt | 0.600 | 3.8 / 9.5 | 7.8 / 11.9 (0.91, 0.86) | 8.3 / 19.2 (0.98, 0.92) | 4.2 / 9.7 (0.97, 0.96) | 4.0 / 9.6 (0.98, 0.97) |
| tt | 0.907 | 3.6 / 8.8 | 4.8 / 9.6 (0.97, 0.95) | 6.2 / 14.7 (0.99, 0.95) | 3.7 / 8.9 (0.99, 0.98) | 3.6 / 8.9 (0.99, 0.98) |
| tt | 1.100 | 3.4 / 8.4 | 4.2 / 9.0 (0.98, 0.96) | 4.6 / 11.2 (1.00, 0.97) | 3.5 / 8.4 (0.99, 0.98) | 3.4 / 8.4 (0.99, 0.99) |
| ss | 0.600 | 4.9 / 12.1 | 8.0 / 13.7 (0.91, 0.86) | 9.8 / 22.1 (0.98, 0.89) | 5.1 / 12.2 (0.98, 0.96) | 5.0 / 12.1 (0.98, 0.96) |
| ss | 0.825 | 4.7 / 11.6 | 6.3 / 12.5 (0.95, 0.92) | 8.7 / 19.9 (0.98, 0.91) | 4.9 / 11.7 (0.98, 0.97) | 4.8 / 11.7 (0.99, 0.97) |
| ss | 1.100 | 4.5 / 11.0 | 5.3 / 11.5 (0.97, 0.95) | 6.6 / 15.7 (0.99, 0.95) | 4.5 / 11.1 (0.99, 0.97) | 4.5 / 11.1 (0.99, 0.98) |
| ff | 0.600 | 3.0 / 7.5 | 7.2 / 10.5 (0.93, 0.87) | 7.1 / 16.7 (0.99, 0.94) | 3.5 / 7.7 (0.97, 0.97) | 3.3 / 7.6 (0.98, 0.97) |
| ff | 0.831 | 2.8 / 7.0 | 4.2 / 8.1 (0.98, 0.95) | 5.7 / 13.8 (0.99, 0.96) | 3.1 / 7.1 (0.99, 0.98) | 3.0 / 7.1 (0.99, 0.98) |
| ff | 1.100 | 2.6 / 6.4 | 3.5 / 7.2 (0.99, 0.97) | 3.4 / 8.4 (1.00, 0.99) | 2.7 / 6.5 (0.99, 0.99) | 2.6 / 6.4 (1.00, 0.99) |

The largest departure of each group's gate-to-channel transfer from the gate's own transfer between 100 kHz and 25 MHz (phase, then gain) is listed in the following table. The design must stay within 1° and 3 %.

| Corner | vtune (V) | a before | b before | a now | b now |
|---|---|---|---|---|---|
| tt | 0.600 | 4.12°, 14.21 % | 14.39°, 32.28 % | 0.73°, 2.46 % | 0.44°, 1.56 % |
| tt | 0.907 | 1.26°, 4.60 % | 9.89°, 21.89 % | 0.35°, 1.10 % | 0.24°, 0.85 % |
| tt | 1.100 | 0.87°, 3.20 % | 5.31°, 11.39 % | 0.18°, 0.59 % | 0.11°, 0.41 % |
| ss | 0.600 | 3.54°, 12.46 % | 12.93°, 31.83 % | 0.63°, 2.13 % | 0.38°, 1.36 % |
| ss | 0.825 | 1.75°, 6.41 % | 11.08°, 27.45 % | 0.43°, 1.39 % | 0.29°, 1.02 % |
| ss | 1.100 | 0.90°, 3.34 % | 6.79°, 16.89 % | 0.22°, 0.72 % | 0.15°, 0.54 % |
| ff | 0.600 | 4.18°, 14.04 % | 16.17°, 32.19 % | 0.82°, 2.67 % | 0.50°, 1.79 % |
| ff | 0.831 | 1.39°, 4.91 % | 13.04°, 25.23 % | 0.48°, 1.46 % | 0.33°, 1.20 % |
| ff | 1.100 | 0.93°, 3.30 % | 4.80°, 8.22 % | 0.17°, 0.55 % | 0.10°, 0.37 % |

The worst case is group a at 0.6 V at ff, with 0.33 % of margin on the gain. Below 0.6 V the varactors are larger and the margin is smaller, which was not checked.

The series branch that the model bench fits to the same admittance is listed in the following table at the lock vtune, with the two figures that the model bench prints (section 7). These compare the model's 1 / (1 + s R3 C3) with each group's transfer at 2 and 5 MHz.

| Corner | R3, C3 before | R3, C3 now | Fit error before, now | control_lag_deg before, now | control_gain_error_pct before, now |
|---|---|---|---|---|---|
| tt | 1080 Ω, 4.958 pF | 1021 Ω, 4.956 pF | 3.6 %, 1.3 % | 5.19, 0.17 | 3.84, 1.02 |
| ss | 1305 Ω, 5.607 pF | 1205 Ω, 5.607 pF | 6.3 %, 1.8 % | 7.01, 0.30 | 6.54, 1.30 |
| ff | 981 Ω, 4.629 pF | 892 Ω, 4.624 pF | 5.3 %, 2.2 % | 5.68, 0.28 | 3.85, 1.35 |

Over all three vtunes the two figures reach 0.62 / 0.54 / 0.65° and 2.28 / 2.00 / 2.44 % at tt / ss / ff.

## 6 Power-up

The power-up deck ramps vdd and vtune (0.85 V) from 0 V in 1 µs with every node at 0 V, and reads the time after which each node stays within 1 mV of its end value (`python3 benches/control.py --corner C --dir /work/runs/varactor/powerup_C --powerup`, schematic, and the same script on an export of the previous design in /work/runs/varactor/powerup_before_C). The results are listed in the following table.

| Node | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| vbvar | 2.54 µs | 6.64 µs | 2.64 µs | 8.71 µs | 2.26 µs | 4.96 µs |
| chana | 2.63 µs | 6.96 µs | 2.76 µs | 9.13 µs | 2.33 µs | 5.23 µs |
| chanb | 1.03 µs | 5.71 µs | 1.04 µs | 7.39 µs | 1.02 µs | 4.45 µs |

At 5 µs chana stands 6.6 / 21.5 / 1.8 mV above its end value and chanb 2 / 7 / 0 mV below it at tt / ss / ff, which moves the VCO by about 1 MHz, against band steps of 23 to 38 MHz. The supply ramp of a real part and the time from power-up to reset release were not simulated, so the datasheet must state the settling from power-up.

## 7 VCO bench

`python3 benches/vco.py --corner tt` was run on the previous design (/work/runs/varactor/vco_base_tt, commit e54f831, 265.3 s of CPU time) and on the adopted one (/work/runs/varactor/vco_new_tt, 255.5 s), schematic. The figures are listed in the following table.

| Figure | Before | Now | Row |
|---|---|---|---|
| cover_low_ghz | 2.1449 | 2.1462 | at most 2.34 |
| cover_high_ghz | 2.6739 | 2.6719 | at least 2.46 |
| overlap_min_pct | 118.6 | 122.7 | at least 30 |
| startup_gain | 4.143 | 4.143 | at least 3 |
| kvco_mhz_per_v | 88.80 | 87.53 | |
| lock_band, lock_vtune_v | 7, 0.915 | 7, 0.946 | |
| band_step_min_mhz, band_step_max_mhz | 23.66, 38.33 | 23.02, 38.09 | |
| fine_range_steps_min | 2.162 | 2.201 | |
| amplitude_v | 0.6759 | 0.6830 | |
| peak_gate_v | 1.8647 | 1.8639 | |
| tail_ma, vco_power_mw | 7.105, 12.97 | 7.089, 12.96 | |
| steer_share_pct | 100 | 100 | |
| f_band0_ghz, f_band15_ghz | 2.6366, 2.1800 | 2.6323, 2.1808 | |

The start-up gain, peak gate voltage, power and steering are unchanged. The tuning curves moved by more than the bench's numerical noise, from -4.4 MHz (band 0 at 0.85 V) to +1.3 MHz (band 15 at 0.4 V), which puts the lock vtune 31 mV higher, lowers Kvco by 1.4 % and raises the amplitude by 1 %. The channel bias points are unchanged, so the shift comes from the second harmonic that no longer rides on the channel nodes (section 3.1). Any channel node that is stiff at 25 MHz is also stiff at 4.8 GHz, so the shift belongs to the fix. Every row of the bench is still met, and the model bench takes the new band table at each corner. The vco bench was not run at ss or ff.

## 8 Model

The model now takes the oscillator's frequency from the varactor branch. In whirl.model the edge model integrates f(band, v3) over each segment, where v3 is the voltage on C3 behind R3, and the vtune monitor, vt_above and the vtune property still read v2 (vtune). In whirl.loop the open loop carries the factor 1 / (1 + s R3 C3), and the time-domain phase step and gear response drive the oscillator from the same state. On the nominal parameters (Params.nominal(), model, linear loop) the worst peaking of the window points rises from 2.97 dB to 3.39 dB (both at the low end of the window) and the lowest bandwidth from 1.53 to 1.55 MHz. That rise is the gate's own lag behind R3, which no change of the channels removes. The channel part of the lag came on top of it before section 3.

The model bench can print the two figures of section 5 from one .ac run at the lock vtune, as follows.

```python
import control

table = control.control_transfer(header, netlist, vdd, workdir / "control", lock_vtune)
load = series_branch(table["frequency"], table["admittance"])
lag_deg, gain_pct = control.lag_figures(table["frequency"], table["groups"],
                                        load["vtune_load_ohm"], load["vtune_load_f"])
print(f"control_lag_deg = {lag_deg:.6g}")
print(f"control_gain_error_pct = {gain_pct:.6g}")
```

The same table replaced the separate run of varactor_load, since its admittance covers 100 kHz to 100 MHz at 40 points a decade (model bench, its short run and the loop bench's fit).

## 9 Not run

The model, loop and jitter benches were not run on this design, so no peaking, bandwidth or settling figure of the loop is given here. The behavioural oscillator of the loop bench's settling deck still reads vtune, which leaves out the gate's own lag of 2.6 to 4.9° at 2 MHz. The jitter estimate's R1 noise transfer (whirl.phase_noise) also reaches the oscillator from vtune without the branch.
