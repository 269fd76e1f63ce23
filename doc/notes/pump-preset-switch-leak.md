# Pump: preset switch leakage at the fast and hot crossing

## 1 Observation

At the fast and hot crossing (ff, 1.71 V, 125 C) the hold bench stopped with "vtune does not start from 0 V" (note "Shortest benches at the crossings", section 5). Before the preset closes, vtune crept from its 0 V start to 0.44, 0.95 and 2.01 mV at taps 0, 32 and 63, against the bench's 1 mV, and 0.25 uA flowed through the low-Vt NMOS XMtn of whirl_cp's preset switch from vhold.

## 2 Cause

XMtn was a 64/0.15 low-Vt device. Its gate is pulled to vss when the preset is open, which leaves it 0.4 V or more below both of its ends while vtune lies in the tap range, as it does in lock. Only a discharged vtune, at the cold start before the first preset, puts its source at the gate's level, and at 0.15 um and 125 C the low-Vt device then conducts a few hundred nA in weak inversion. The current only charges vtune towards the tap that the preset is about to close on, so the loop is not harmed, but the bench's start check and any reading of the preset from 0 V are.

A DC sweep of whirl_cp with vtune held at 0 V, vhold forced over the taps and the preset open gives the current into vtune (`python3 /work/runs/pump_h/sw/sw.py VARIANT ff 1.71 125 nom off`). With no NMOS switch at all it is 8.0 to 9.1 nA, from the other devices on vtune. With the 64/0.15 switch it is 59.6 nA at tap 0 and 279 nA at tap 63. The same script, with the preset closed and vtune 2 mV above vhold, gives the closed switch's resistance over the taps (`... ss 1.71 -40 high on`), at the point the switch was sized for.

## 3 Attempts

The attempts are listed in the following table. The leak is the current into a 0 V vtune from tap 63 at ff, 125 C and 1.71 V, and Rs V is the worst product of resistance and tap voltage at ss, -40 C and 1.71 V, which must stay under about 85 ohm V for a preset within 1 us (note "vtdac: preset from 0 V into the redesigned filter", section 7.1). Folders are under /work/runs/pump_h/sw, schematic.

| Attempt | NMOS of the switch | Leak (nA) | Rs V, worst (ohm V) | Rs at 0.828 V (ohm) |
|---|---|---|---|---|
| none | low-Vt 64/0.15 | 279 | 83.7 at 0.95 V | 57.8 |
| 1 | low-Vt 64/0.15 over standard 128/0.15 | 10.9 | at least 112 (at 0.83 V) | 135.6 |
| 2 | low-Vt 96/0.15 over standard 192/0.15 | 11.8 | 108.2 at 0.87 V | 106.7 |
| 3 | standard 192/0.15 alone | 12.2 | 103.2 at 0.91 V | 84.8 |
| 4 | two low-Vt 128/0.15 in series | 62.6 | 83.7 at 0.95 V | 57.8 |
| 5 | low-Vt 128/0.3 | 38.6 | 70.2 at 0.99 V | 38.9 |
| 6 | low-Vt 80/0.25 | 25.7 | 77.5 at 0.95 V | 56.5 |
| 7 | low-Vt 96/0.3 | 31.2 | 72.3 at 0.99 V | 49.7 |
| 8 | low-Vt 88/0.25 (adopted) | 27.4 | 76.2 at 0.95 V | 52.3 |

A stack with a standard-Vt device cuts the leak to within 2 to 4 nA of the floor, but the standard NMOS gives out near 0.85 V at ss and -40 C while the PMOS is still weak, so the worst Rs V rises past 100 ohm V, and the preset of the middle taps from 0 V would no longer fit the sequencer's 48-cycle preset wait. A longer low-Vt device loses both its short-channel threshold drop and much of its leakage, and at 0.25 to 0.3 um it is lower in resistance as well.

The hold bench was run on copies of whirl_cp with attempts 6, 7 and 8 (`python3 /work/runs/pump_h/whatif.py CP hold CORNER DIR --temp T --vdd V`, which hands the bench a header and a netlist of copies through SIGNOFF_HEADER and SIGNOFF_NETLIST). The opening of the preset was run in a scratch deck that closes the preset on a tap for 2 us with the pump disabled, opens it and reads C1 0.8 us later (`python3 /work/runs/pump_h/open/opening.py CP NAME tt`). The figures are listed in the following table.

| Figure | Present | Attempt 6 | Attempt 7 | Attempt 8 |
|---|---|---|---|---|
| Hold bench at ff, 125 C, 1.71 V | stops | passes, held error 16.61 mV, preset 0.233 us | not run | see section 4 |
| Preset from 0 V at ss, -40 C, 1.71 V, taps 0 / 32 / 63 (us) | 0.063 / 0.343 / 0.318 | 0.059 / 0.353 / 0.317 | 0.216 at tap 32, worst 0.322 | 0.057 / 0.273 / 0.303 |
| C1 moved by the opening at tt, taps 0 / 32 / 63 (mV) | -0.213 / +0.011 / +0.162 | -0.265 / -0.240 / +0.101 | -0.300 / -0.369 / +0.050 | -0.275 / -0.315 / +0.081 |
| NMOS gate low after the opening, tt (ns) | 50 to 70 | 70 to 120 | 90 to 160 | 80 to 130 |

The hold runs are /work/runs/pump_h/hold_l25w80_ffhot, hold_l25w80_sscold, hold_l30w96_sscold and hold_l25w88_sscold, and the opening runs /work/runs/pump_h/open/present_tt, l25w80_tt, l30w96_tt and l25w88_tt. Attempt 6 slowed the middle tap's preset at ss and -40 C past the 0.343 us on which the sequencer's preset wait and the logic bench's slowest preset are based. Attempt 8 leaves the slowest preset at 0.343 us (tap 63 at ss, set by the PMOS) and is the one adopted.

## 4 Adopted switch

XMtn is now an 88/0.25 low-Vt device (nf 11, the same 8 um fingers). The costs are a gate 2.3 times as large, so its ramp-off from the 2 uA source takes 80 to 130 ns at tt in place of 50 to 70 ns, and up to 0.32 mV more of C1 moved at the opening, against a held error of 16 to 19 mV in a 25 mV budget.

The hold bench was run on the changed whirl_cp at tt, ss and ff and at the fast and hot crossing (`python3 benches/hold.py --corner C --dir /work/runs/pump_h/prod/hold_C`, and `--corner ff --temp 125 --vdd 1.71` for the crossing, schematic). Every row is met, and the figures are listed in the following table beside those of the 64/0.15 switch (note "vtdac: preset from 0 V into the redesigned filter", section 7.4, and note "Shortest benches at the crossings", section 5).

| Figure | Limit | tt | ss | ff | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| hold_error_mv | 25 | 17.53 | 15.96 | 18.89 | 16.60 |
| hold_drift_mv (uV) | 1000 | 10.2 | 12.8 | 8.5 | 11.1 |
| hold_preset_us, worst tap | 1 | 0.186 | 0.347 | 0.082 | 0.223 |
| hold_preset_us before | | 0.223 | 0.343 | 0.113 | stopped |
| hold_preset_0_us, _32_us, _63_us | | 0.053, 0.022, 0.186 | 0.061, 0.035, 0.347 | 0.030, 0.015, 0.082 | 0.048, 0.038, 0.223 |
| hold_settle_us | | 0.115 | 0.149 | 0.110 | 0.129 |
| tap_settle_ns | 120 | 83.9 | 108.1 | 65.7 | 73.9 |
| decision_ns | 140 | 62.4 | 75.4 | 49.9 | 60.5 |

At the crossing vtune now stands at 0.15, 0.18 and 0.21 mV when the preset closes at taps 0, 32 and 63, against 0.44, 0.95 and 2.01 mV before. The slowest preset from 0 V of any tap and point is 0.347 us (tap 63 at ss, which the PMOS sets), and 48 cycles of clk_div at 105 MHz still cover 1.25 times that. The middle tap's slowest is 0.273 us (ss, -40 C), so the 0.343 us with which the logic bench's case cold_start_preset presets the model is now on the slow side.

The pump bench was run on the changed whirl_cp at tt, ss and ff (`python3 benches/pump.py --corner C --dir /work/runs/pump_h/prod/pump_C`, schematic), and its rows read as in the CI run of fe750c3, as listed in the following table.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| mismatch_max_pct | 2 | 0.372 | 0.717 | 0.216 |
| icp_r1_v | 3.572 to 4.028 | 3.798 | 3.613 | 3.986 |
| static_offset_ps | ±10 | -1.49 | -3.79 | -3.80 |
| wide_misses | 0 | 0 | 0 | 0 |
| leak_na | | 0.0103 | 2.63 | 0.0114 |
| preset_settle_us | | 0.026 | 0.040 | 0.022 |

The hold bench took 81 to 165 s of user CPU a corner and the pump bench 319 to 413 s, on a shared machine. The model, loop and spur benches were not rerun on the changed switch. It moves no DC current of the pump, and adds about 4 fF of junction on vtune.
