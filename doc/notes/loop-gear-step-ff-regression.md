# Loop gear-drop step at ff after the tail and core gate filters

## 1 Seen

The CI run of commit 16d40b0 (clean clone, empty HOME, /work/ci_g) ended with SIGNOFF FAIL on one row that is not on the pending list: loop_gear_step, the settling run's offset step at the gear change, read -3.97 ps at ff against ±3 ps. The CI run of f55a8da read -2.98 ps there, so the row had been met by 0.02 ps. Every other failing row was listed. The run took 41.2 minutes of wall time and 16059 s of user time (268 core-minutes).

## 2 Cause

The pump and filter did not change between the two runs. The tail source's new gate filter raised the vco bench's Kvco at ff from 100.1 to 104.5 MHz/V (vco-tail-filter.md, section 4), and the lock point there moved from vt code 29 (0.850 V) to code 28 (0.833 V). The settling run's offset in gear rose by 1.6 ps and its offset out of gear by 0.6 ps, from a step that already sat at the edge of its row. The step had the same sign at every corner (section 3).

## 3 Fix

At every corner the settling run's offset in gear lay above its offset out of gear (+3.18 / +8.53 / +13.39 ps in gear against +2.04 / +5.76 / +9.42 ps out of it at tt / ss / ff, CI run of 16d40b0), so the step was -1.14 / -2.76 / -3.97 ps, and the new lock point at ff (band 11, vt code 28, 0.833 V, against code 29 and 0.850 V before) only tipped the largest of them over the row. The cause is the share of the static charge that grows with the square of the pump current (pump-four-times.md, section 3.3), which makes the charge per unit of current larger in gear.

whirl_cp now carries a gear offset trim: a source of two 1 um by 1.5 um PMOS devices in series on the units' own mirror gate, 0.48 / 0.45 / 0.52 uA at tt / ss / ff for each 50 uA of reference (operating-point runs of the pump alone, /work/runs/s5/bleed/C), steered into vtune in gear and into the dump node out of it. Its charge of Ib T a cycle moves the in-gear offset by Ib T / Igear, about 2.7 ps at icp code 01, the same time at every corner because the source follows the pump's own reference. It leaves the offset out of gear alone.

Two forms were run in the settling run alone (lock point and settling run of benches/loop.py, `/work/runs/s5/settle.py TREE C DIR`, schematic). Their figures are listed in the following table.

| Form | Run | In gear (ps) | Out of gear (ps) | Step (ps) |
|---|---|---|---|---|
| none, tt / ss / ff | CI run of 16d40b0 | +3.18 / +8.53 / +13.39 | +2.04 / +5.76 / +9.42 | -1.14 / -2.76 / -3.97 |
| gear offset trim, tt | /work/runs/s5/gb_tt | +0.62 | +2.14 | +1.52 |
| gear offset trim, ss | /work/runs/s5/gb_ss | +6.57 | +5.71 | -0.85 |
| gear offset trim, ff | /work/runs/s5/gb_ff | +10.84 | +9.34 | -1.50 |
| gear slice's feedthrough dummies raised from 3/8 to 1/2, ff | /work/runs/s5/gd_ff | +8.64 | +9.25 | +0.61 |

The trim was adopted. It holds the step within 1.5 ps at every corner, and its shift can be predicted from the current ratio alone. The larger gear dummies moved the in-gear offset by 4.7 ps at ff, and their shift at tt and ss, which the pump's history shows to differ in size from ff's (pump-four-times.md, section 3.4), was not run. Each settling run took about 20 minutes of one core (19.4 to 20.5 minutes of run time).

## 4 In CI

The CI run of 4289d04 (clean clone, /work/ci_h), which carries the trim, read the same steps as the hand runs, +1.52 / -0.85 / -1.50 ps at tt / ss / ff, and ended with SIGNOFF OPEN. The model's static deck, which reads its step from the charge over the pump current, moved from -0.39 / -3.28 / -9.98 ps (CI runs of e1039b5 at tt and ss, 16d40b0 at ff) to +1.18 / -1.15 / -7.44 ps, so its row model_gear_step is now missed at ff alone and stays listed.
