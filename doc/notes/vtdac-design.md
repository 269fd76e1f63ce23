# Tune-voltage hold (whirl_vtdac)

## 1 Design

whirl_vtdac holds vtune at a tap chosen by the controller while the loop is open. A ladder of 126 equal res_high_po_1p41 units (l = 5 um, 1.43 k each) runs from vss to vdd and draws 10 uA. Tap k sits 28 + k units above vss, so it is (28 + k)/126 of vdd: 0.400 to 1.300 V in steps of 14.29 mV at 1.8 V, proportional to vdd like the rest of the vtune window. Every segment, the 28 units below tap 0 and the 35 above tap 63 included, is the same unit, so the contact heads scale with the count and the ratio holds at every corner.

A binary tree of 126 transmission gates selects the tap, code0 nearest the ladder and code5 at the output (sel). Both devices of every gate are low-Vt (0.84/0.15 NMOS, 0.84/0.35 PMOS), because at ss, -40 C and 1.71 V a standard-Vt gate passing a mid-rail tap has both devices close to threshold. Twelve kit inverters (sky130_fd_sc_hd__inv_1) buffer the code and make its complement.

The follower that was the preset buffer of whirl_cp now drives vhold. It is a two-stage amplifier. A low-Vt NMOS and a low-Vt PMOS input pair, each on a 12 uA tail, fold into one cascoded summing circuit, whose output drives a PMOS common-source output against a 24 uA sink, with a Miller capacitor and series resistor from that node to vhold. The PMOS pair carries the low taps, the NMOS pair the high taps, and both conduct around mid-rail. The closed-loop output resistance is a few ohms, so a preset from 0 V settles as fast as the preset switch and the filter allow (vtdac-preset-boost.md).

The comparator reads vtune against vhold, so the follower's offset lies inside the tracking loop. It has two low-Vt pairs of the same kind on 12 uA tails, but with diode loads, and the four branch currents are mirrored onto one summing node (cz). No pair device sits on cz, so cz swings from rail to rail at every input level and the inverters after it trip at the same balance from the lowest to the highest tap. The reference input is vhold through Rh (19.5 k). A loop of 0.1 uA through Rh, from a PMOS source to an NMOS sink that swap ends of Rh with vt_above, moves the reference by 2 to 3 mV either way and gives the hysteresis. Both currents keep flowing in both states, so vhold carries the same net current whatever the comparator decides.

The block has no bias pin. A res_high_po_0p35 of 373 k from vdd into a diode-connected nfet_01v8 (2/2) sets a unit of about 3 uA at tt, which NMOS and PMOS mirrors of L = 2 um copy into every tail. The hysteresis currents come from the same unit, so the hysteresis follows the ratio of two poly resistors.

## 2 Ports

The ports are listed in the following table. Digital levels are 0 and vdd.

| Port | Direction | Function |
|---|---|---|
| vtune | in | filter node, compared with vhold (gate load only) |
| code5 to code0 | in | tap code from the controller, code5 the MSB, reset tap 32 (0.857 V at 1.8 V) |
| vhold | out | held tap, to the preset switch of whirl_cp |
| vt_above | out | high while vtune is above vhold |
| vdd, vss | supply | 1.71 to 1.89 V |

## 3 Operation

While the loop is locked the preset switch in whirl_cp is open and vhold drives only the comparator. The controller changes the code by one step every 16 reference cycles and reads vt_above at the end of the next interval. vhold must therefore be within 1 mV of its new level, and vt_above must have followed, well inside 160 ns. After the change from code 31 to 32, in which all six bits change and the tree passes other taps for a moment, vhold settles within 1 mV in 84 ns at tt and 108 ns at ss. With vtune halfway between taps 0 and 2 as held, vt_above changes 50 to 75 ns after the code changes from 0 to 2. At those taps only the PMOS pairs work. The change is two steps wide, so that the 14 mV on either side of vtune exceed any offset and half hysteresis that mismatch gives.

When the loop opens (standby, loss of reference) the preset switch closes and the follower drives vtune and, through R1, C1. A start 40 mV from the tap settles within 1 mV in 0.08 to 0.13 us, and after 30 us vtune stays within about 10 uV of the tap's own vhold. From 0 V, as at a cold start, vtune is within 5 mV of the tap 0.015 to 0.34 us after the preset closes, on the filter of 160 pF. vtune lags vhold by the preset switch's drop while C1 charges, so the preset time is set by the low-Vt switch of whirl_cp (note "vtdac: preset from 0 V into the redesigned filter", section 7). With the previous switch it took 0.7 to 5.8 us. The pump's switch leakage at 125 C (under 1 nA) is far below what the follower can sink or source, so the hold lasts for any length of time.

The held error against the lock point is the sum of the largest step (the tracking holds the lower code of a dithering pair), the comparator's offset, half its hysteresis and the hold's own departure. The bench prints that sum as hold_error_mv. It is 16 to 19 mV at the corners against the plan's budget of 25 mV.

The review of the old preset buffer found that its NMOS pair lost tail headroom below about 0.85 V at ss, -40 C and 1.71 V. In this follower the PMOS pair takes over below mid-rail, and the loop gain of 59 to 75 dB keeps every tap within 0.9 mV of its ideal level through the region where the two ranges meet.

## 4 Sizes

The main sizes and the reasons for them are listed in the following table.

| Device | Size | Reason |
|---|---|---|
| Ladder unit | res_high_po_1p41, l = 5 um, 1.43 k | 10 uA, so a mid tap drives the tree from 45 k and a one-step change settles within 115 ns |
| Selector gates | 0.84/0.15 nfet_01v8_lvt, 0.84/0.35 pfet_01v8_lvt | low Vt for the mid-rail taps at ss and -40 C, twice minimum width to halve the six gates in series |
| Follower pairs | 6/1 nfet_01v8_lvt, 12/1 pfet_01v8_lvt | low Vt so the ranges of the two pairs overlap at ss and -40 C, small gates because the tree drives them |
| Follower tails and summing sources | 12 uA tails, 15 uA sources, 8/2 mirror | sources above the NMOS pair's whole tail, long mirror for matching |
| Follower output | 10/0.35 pfet_01v8 against a 24 uA sink (16/2 nfet_01v8) | over 0.5 mA into a discharged filter, and a quiescent current set by a mirror at every corner |
| Compensation | 0.68 pF with 6 k in series, 0.45 pF on vhold | phase margin at least 57 deg and gain margin at least 21 dB at every corner and crossing, preset open or closed |
| Comparator pairs | 16/2 nfet_01v8_lvt, 32/2 pfet_01v8_lvt, 12 uA tails | area for matching (low-Vt devices match poorly in this kit), low Vt for the same overlap as the follower |
| Comparator mirrors | 8/4 pfet_01v8_lvt, 4/4 nfet_01v8_lvt | low-Vt diodes keep both pairs saturated at the ends of the tap range, and 4 um of length quarters their threshold spread |
| Rh and hysteresis currents | 19.5 k, 0.42/8 PMOS and 0.42/16 NMOS from the unit | 0.1 uA, so the mismatch of source and sink moves vhold by well under 1 mV |
| Bias resistor | res_high_po_0p35, l = 400 um, 373 k | about 3 uA unit at tt from vdd alone |

Estimated wire loads are 32 fF on each code line and on sel (160 um across the tree), 8 and 16 fF on the upper tree nodes, 40 fF on vhold (200 um to the pump), 20 fF on vtune and 60 fF on vt_above (300 um to the controller). Junction areas assume 0.29 um of diffusion beside each gate.

## 5 Results

Each figure comes from `python3 benches/hold.py --corner CORNER --dir DIR` on the schematic, with the run folders /work/runs/hold/after_tt, after_ss, after_ff, after_ss_m40 (`--corner ss --temp -40`) and after_ff_125_1v71 (`--corner ff --temp 125 --vdd 1.71`). The taps come from one transient that steps the code from 0 to 63 with 250 ns at each code and vtune at vdd/2. The settling and decision figures come from one transient that steps the code through 0, 1, 31, 32, 63, 62, 0 and 2 at 1 us intervals, with vtune halfway between taps 0 and 2 as the staircase read them. The comparator ramps vtune through a 1 k source by 12 mV either side of the held level of taps 0, 32 and 63 at 2 mV/us in each direction. The hold runs whirl_cp (cp_en low, DN held as a PFD holds it without a reference, preset closing at 0.5 us), whirl_lpf, whirl_vtmon and whirl_bias with whirl_vtdac at taps 0 and 63 for 30 us, started 40 mV from the tap towards mid-rail. The preset runs the same deck from 0 V on vtune and C1 at taps 0, 32 and 63. These runs had the previous whirl_lpf (19 k, 40 pF). The departure, the hold settling and the preset are given on the present filter (160 pF) and preset switch, from the runs of note "vtdac: preset from 0 V into the redesigned filter", section 7.4 (/work/runs/switch/hold_tt, hold_ss, hold_ff and hold_ss_m40_1v71), which read every other figure of the first four columns the same. The results are listed in the following table.

| Figure | Unit | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|---|
| Mean tap step (tap_step_mv) | mV | 14.29 | 13.57 | 15.00 | 13.58 | 13.56 |
| Smallest and largest step | mV | 14.28, 14.30 | 13.55, 13.57 | 15.00, 15.03 | 13.57, 13.63 | 13.54, 13.57 |
| Worst tap error (tap_error_max_mv), at code 0 | mV | -0.10 | 0.19 | -0.29 | -0.82 | 0.47 |
| Settling to 1 mV after a code change (tap_settle_ns) | ns | 84 | 108 | 66 | 100 | 74 |
| Code change to vt_above (decision_ns) | ns | 62 | 75 | 50 | 66 | 61 |
| Comparator offset, worst of three taps (offset_mv) | mV | 0.52 | 0.32 | 0.62 | 1.40 | -0.53 |
| Hysteresis, largest and smallest | mV | 5.40, 5.29 | 4.12, 3.96 | 6.48, 6.32 | 6.53, 6.03 | 4.97, 4.71 |
| Departure after 30 us of hold (hold_drift_mv) | uV | 11.3 | 9.9 | 5.4 | 9.7 | not run |
| Hold settling to 1 mV from 40 mV (hold_settle_us) | us | 0.110 | 0.126 | 0.076 | 0.102 | not run |
| Preset from 0 V to within 5 mV, worst tap (hold_preset_us) | us | 0.223 | 0.343 | 0.113 | 0.343 | not run |
| Follower's peak drive in the preset (hold_preset_ma) | mA | 0.66 | 0.52 | 0.84 | 0.64 | not run |
| Held error against the lock point (hold_error_mv) | mV | 17.53 | 15.96 | 18.88 | 18.31 | 16.59 |
| Supply current (supply_ua) | uA | 121 | 100 | 148 | 99 | 124 |

The pump bench (`python3 benches/pump.py --corner tt`, run folder build/runs/pump/tt_final) with the previous follower at tap 32 gave a preset level of 0.855 V, vtune within 0.44 mV of vhold and a settling from 0 V to 10 mV in 2.39 us. It was not rerun with the present follower.

The tap error is the follower's offset, under 1 mV at every point. The tracking compares vtune with vhold, so it does not enter the held error. The offset and hysteresis at each tap, the settling after each code change, the departure at each held tap and the preset at each tap are printed beside the worst ones.

## 6 Mismatch

The comparator's offset enters the held error directly, so its spread was checked with the kit's device mismatch. `python3 benches/hold.py --corner tt --seed N` turns the mismatch on for a hand run (run folders build/runs/hold/tt_seedN). A deck draws its devices in the order of its instances, so decks of the same instances share them and other decks do not, and each figure is read against the same deck's own follower. The results of seeds 1 to 10, with the previous follower and bench, are listed in the following table.

| Seed | Worst offset (mV) | Largest hysteresis (mV) | Largest step (mV) | Worst tap error (mV) | Departure (uV) | Held error (mV) |
|---|---|---|---|---|---|---|
| 1 | 3.48 | 5.69 | 14.97 | -8.01 | 1.5 | 21.29 |
| 2 | 3.29 | 5.56 | 14.62 | 6.63 | 1.8 | 20.69 |
| 3 | 3.89 | 5.33 | 14.45 | -7.83 | 0.9 | 21.00 |
| 4 | 3.06 | 5.59 | 14.57 | 7.33 | 1.0 | 20.43 |
| 5 | 3.34 | 5.51 | 14.32 | 9.95 | 1.8 | 20.42 |
| 6 | 1.78 | 5.70 | 14.33 | 11.78 | 1.1 | 18.96 |
| 7 | 2.80 | 5.50 | 14.44 | -8.92 | 0.9 | 20.00 |
| 8 | 1.85 | 5.61 | 14.43 | 7.79 | 1.8 | 19.08 |
| 9 | -5.86 | 5.46 | 14.74 | 5.71 | 1.1 | 23.34 |
| 10 | 2.61 | 5.76 | 14.31 | 10.65 | 1.6 | 19.80 |

The 30 comparators of these runs (three in each) have a mean offset of 0.86 mV and a standard deviation of 2.3 mV, and the largest held error is 23.3 mV. An offset three standard deviations from the mean (7.7 mV) would bring the held error to about 25 mV at tt and 26 mV at ff, so the budget holds for these samples with little margin beyond them. The follower's own mismatch moves vhold by up to 11.8 mV (tap_error_max_mv), which the tracking takes out. These runs used the bench before its decision check moved to the two-step change, which changes no figure of the table.

## 7 Open points

The hold adds 327 MOSFETs and 128 resistors to the transistor loop deck (317 and 126 with the previous follower, which made the loop bench about 45 % slower, vtdac-loop-runtime.md). The decision time is measured 14 mV from the trip region. Nearer its trip point the comparator decides later (89 and 104 ns at tt and ss in an earlier version of the bench, which changed the code by one step and left 3.5 to 5 mV of overdrive), and a decision that misses the 160 ns interval counts as a wrong one, which the next interval corrects. On a slow ramp vt_above can show a runt of 10 to 20 ns at the trip (seed 3 at tt, tap 63), which the bench ignores, since the controller reads vt_above once an interval. The hold bench loads vtune with the pump, filter and monitor but not with the varactors, whose gate leakage is far below the follower's drive. The comparator's offset spread leaves the held error near 25 mV at three standard deviations (section 6). Larger input pairs and larger mirrors were tried over mismatch seeds (note "vtdac: comparator offset from device mismatch", section 5), and a trim of the comparator was not.
