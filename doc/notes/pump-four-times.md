# Pump of four times the current into a quarter of R1

Main's whirl_cp grew from the first version of this pump (commit acc5340), which already holds the two slices with their sources always on, the gear slice held still out of gear, the latched switch branches, the down-pulse trim (the down NAND's 3.52 um pull-up) and feedthrough dummies of three eighths of each vtune switch, with R1 of nine segments and C1 of 160 pF. The form described in sections 1 to 3, kept in main's history at commit 286bd35, differs from it in two places only: its cross-coupled pairs are a quarter of the second stage (half in acc5340) and its dummies are seven sixteenths. Main has since added the low-Vt preset switch and the gear offset trim (notes "vtdac: preset from 0 V into the redesigned filter", section 7, and "Loop gear-drop step at ff after the tail and core gate filters", section 3), and holds 183 MOSFETs in place of 171. The runs of sections 2 and 3 were made on the forms of the pump branch that led to 286bd35, not on main's pump. The CI run of 301b9a1 measured acc5340 (README, section 2.1): mismatch 0.37 / 0.72 / 0.56 %, static offset -1.7 / -4.1 / -4.0 ps at tt / ss / ff in the pump bench, and a static deck at ff that read -95 ps out of gear and -78 ps in gear. Section 5 sets the two differences of 286bd35 against main's pump.

## 1 Design

The loop filter could not meet peaking and bandwidth together at 200 µA with the varactors' branch on vtune (design review, finding L1), so whirl_cp now runs four times the current into an R1 of a quarter, and gear gives three times the current with two thirds of R1 shorted (finding L3). The pump is built of two slices of 50 µA units. The first slice holds base 12, icp0-low 4 and icp1-high 4 units (800 µA at code 00, 600 µA at code 01, 1 mA at code 10). The gear slice is the first slice repeated twice, finger for finger: its sources, its steering pairs on nodes of its own (pug, ndg), its feedthrough dummies and both of its switch chains. Every source stays on in every mode. Out of gear the gear slice's chains are held by liveg with their vtune switches off, and its sources run into the dump node, where up and down cancel. A gear change therefore switches only which chains follow up and dn, and no bias node moves.

Each chain is a NAND of up (or dn) and live, split into an even branch (an always-on transmission gate, then two inverters) and an odd branch (three inverters) into the vtune and dump gates of one steering pair. A weak cross-coupled pair after the second stage pulls the two branches together. The up and down chains are copies, the NMOS pair is drawn as large as the PMOS pair (128/0.35), and each vtune switch has a dummy of seven of its sixteen fingers on vtune, driven by the opposite phase, with the same dummy on the dump side so that each driver output sees one switch and one dummy. The pull-up of the down chain's NAND is 3.52 µm against 4 µm in the up chain, which stretches the down pulse by about 8 ps against the up excess of about 9 ps that the PFD itself shows at zero error (section 3.5). The dump amplifier and its capacitor are four times the former ones (200 µA, 8 pF). whirl_cp holds 149 hand-written MOSFETs and seven small kit cells (171 MOSFETs in all, 177 before).

whirl_lpf has R1 of nine res_high_po_1p41 segments of l = 19.44 µm, the reference unit of whirl_bias, as three groups of three in parallel (4.75 kΩ), a transmission gate (40/0.15 NMOS, 80/0.35 low-Vt PMOS) across the two groups next to C1, C1 of 32 cap_mim_m3_1 plates of 49.85 µm (160 pF, 0.0795 mm² of plate), and C2 of 1.33 pF. whirl_bias is unchanged.

## 2 Results

The pump bench was run once at each corner on the adopted circuit (`python3 benches/pump.py --corner C --dir /work/runs/pump/final2/pump_C`, schematic). The model bench's static deck was run from a scratch script that calls benches/model.py's static_deck and static_figures at icp code 01 and the corner's lock vtune (`/work/runs/pump/scratch/static.py C DIR VTUNE 1`, folders /work/runs/pump/final2/static_tt and static_ss, and /work/runs/pump/st5_ff, which ran the same circuit). The results are listed in the following table.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| mismatch_max_pct | at most 2 | 0.37 | 0.72 | 0.22 |
| icp_r1_v | 3.572 to 4.028 | 3.798 | 3.613 | 3.986 |
| static_offset_ps | -10 to +10 | -0.57 | -3.57 | -3.89 |
| wide_misses | 0 | 0 | 0 | 0 |
| gear_static_offset_ps | | +0.03 | -2.76 | -3.29 |
| gear_offset_step_ps | | +0.61 | +0.80 | +0.60 |
| Static deck, charge out of gear / in gear (fC) | | -1.18 / -0.34 | -3.43 / -11.55 | -8.10 / -37.84 |
| Static deck, charge over current out of gear / in gear (ps) | | -1.97 / -0.19 | -7.18 / -8.06 | -10.78 / -16.79 |
| Static deck, offset out of gear / in gear (ps) | | +1.74 / +0.13 | +7.84 / +6.75 | +8.53 / +10.24 |
| Static deck, offset step at the gear drop (ps) | at most 3 | -1.61 | -1.09 | +1.71 |
| Bench user CPU time (s) | about 240 | 205 | 200 | 226 |

The pump bench reads the charge of the zero-error cycles into vtune held at 0.85 V, at code 00 with the bench's kit-buffer edges, in and out of gear, and divides each by the measured current. The static deck reads the charge with the loop's filter, the reference through whirl_refbuf and code 01, at a 5 ps step, and fits it across four skews (note "Model against the transistor loop after a phase step"). Its offset is the skew of zero charge from that fit.

## 3 Attempts

### 3.1 Gear sources switched off

The first form switched the gear slice's sources off at their cascode gates, with gear references of their own so that the kick would not reach the first slice (`/work/runs/pump/scratch/zero.py tt /work/runs/pump/z1_tt`, vtune forced at 0.85 V). At gear-on the gear cascode gate node vcpg jumped from 0.44 to 0.87 V and slewed back at the 50 µA of its reference, so the gear PMOS sources took over 80 ns to come on while the NMOS sinks came on in 25 ns. The 1.6 mA difference pulled the dump node to 0.2 V, and each pulse then shared the switch nodes' charge between 0.2 V and vtune, -2.0 to -2.6 pC a cycle. The gear sources were therefore left on and run into the dump node out of gear (about 2.2 mW more at code 01).

### 3.2 Identical chains and the branch skew

With identical up and down chains of NAND, transmission gate or inverter, and two inverters, the charge at zero error follows the skew between the even and odd branches, because the up pair's vtune switch hangs on the even branch and the down pair's on the odd one. The runs (`zero.py` at 0.85 V, code 00) are listed in the following table.

| Form | Run | Out of gear (fC) | In gear (fC) |
|---|---|---|---|
| Gate 1/2.5 µm, tt | z2_tt | -9.8 | -20.4 |
| Gate 0.5/1.25 µm, tt | z3a_tt | +31.5 | +89.4 |
| Odd inverter 2/5 µm, tt | z3b_tt | +28.0 | +78.8 |
| Gate 0.75/1.9 µm, tt / ss / ff | z4_tt, z4_ss, z4_ff | +7.4 / +3.5 / +4.4 | +23.4 / +15.0 / +16.2 |

The PMOS switch gates load their driver differently from the NMOS gates over the swing, so the two chains' edges parted by 7 to 9 ps. Each driver output was then given a dummy gate of the other type (z5), which brought the chains within 1 ps at every corner, and the gear chains, which had run 5 to 11 ps ahead of the first ones because their wider single fingers carried another narrow-width corner, were drawn as repeated fingers of the first (z6: -3.6 / -4.6 / -5.6 fC out of gear, -9.1 / -9.2 / -20.7 fC in gear). Both were replaced later by the feedthrough dummies of section 3.4.

### 3.3 The loop's filter

With the real filter the charge in gear was not three times the charge out of gear. The static deck on the z6 form gave -4.72 fC out of gear and -30.1 fC in gear at tt, so the charge over current moved by -8.9 ps at the gear change (`/work/runs/pump/st1_tt`). With 0 V sources in series with each vtune switch (`/work/runs/pump/dg7_tt`, zero-skew cycles of the same deck) the NMOS switch gave 65 fC into vtune at turn-on while the PMOS switch took 28 fC, so vtune rose by 20 mV out of gear and 40 mV in gear within each pulse. The switches then share current with the dump node in proportion to that step, a term that grows with the square of the current. The same pump with vtune forced, and with the filter but the bench's edges, separated it: -8.6 fC out of gear and -46 fC in gear came from the filter alone (z10_tt, z11_tt). Faster drivers (dg8_tt: step -7.5 ps), a larger dump node (dg6_tt: -8.1 ps) and final stages skewed so that both pairs make before they break (dg2_tt: -67 fC in gear) did not remove it.

### 3.4 Feedthrough dummies

A dummy of a fraction of each vtune switch, with both ends on vtune and driven by the opposite phase, cancels the gate feedthrough within the pulse. The fraction was set in the filter deck with the bench's edges and in the static deck, as listed in the following table (code 01, tt unless stated, vtune 0.907 V).

| Dummy | Run | Filter less forced, out / in gear (fC) | Static deck Q/I step, offset step (ps) |
|---|---|---|---|
| none | z10_tt, z11_tt, st1_tt | -8.6 / -46 | -8.9, +5.2 |
| one half | z13_tt, z14_tt | +2.2 / +15.9 | |
| three eighths | z15_tt, z16_tt, final/static_tt | +0.2 / +1.6 | -0.69, -0.25 |
| three eighths, ss / ff | final/static_ss, final/static_ff | | -4.40, +1.16 / -9.64, +3.31 |
| seven sixteenths, ff | st5_ff | | -6.01, +1.71 |
| one half, tt / ff | st6_tt, st6_ff | | +4.23, -3.01 / -2.34, +0.03 |

No one fraction holds the charge over current within 3 ps at all three corners, because the part of the squared term that the PFD's own up excess drives (section 3.5) is not a feedthrough. Seven sixteenths was adopted, which holds the settled offset step (the fitted skew of zero charge) within 1.7 ps at every corner.

### 3.5 The PFD's up excess and the trim

The pump bench read +11.9 ps at tt on the first form with feedthrough dummies (`benches/pump.py --corner tt --dir /work/runs/pump/bench1/tt`), although the same pump gave -0.5 ps on kit-buffer edges without the controller's flip-flop on div. In the bench deck up rises 8 ps before dn and falls 1.7 ps after it, so the PFD's up pulse is 9.8 ps wider at zero error, and the static deck shows 9.4 ps with the loop's edges. The former pump had the same excess (base run of the pump bench, /work/runs/base/pump, 7.8 ps). It is taken out in the pump, with the gear copy trimmed alike so that the ratio holds. A larger transmission gate moved the charge but not in proportion to the current (z18: steps of +2.0 to +2.4 ps), and the NAND size moved it by tens of fC (z19, z20). The weak cross-coupled pair cut that sensitivity (z21 to z23), and the down NAND's pull-up then sets the width (z24 to z27: 4, 3.4, 3.52 and 3 µm give +16.6, -6.1, -1.4 and -24.6 fC at tt).

### 3.6 DC operating points at ff

With the cross-coupled pair at half the second stage the pump bench at ff read 11.5 % of mismatch at 0.4 V and 5.8 µA of leakage (/work/runs/pump/bench2/ff). The sweep's operating points there had come out of source stepping with microamperes into gate-only inputs (/work/runs/pump/dcff, oc_*). A pair of a quarter converges (dct3_ff), and the bench's DC sweep now uses the hold's stand-in, which cut its time at ff from 104 to 28 s with the same figures (dcnh_ff).

## 4 Open points

- The static deck's charge over current moves by -6.0 ps at ff when gear drops (+1.8 at tt, -0.9 at ss), against 3 ps, while its fitted offset moves by 1.7 ps or less at every corner. The model takes the offset from the charge and the pump current, so it will see the larger step at ff.
- The static deck's offset reaches +8.5 ps out of gear and +10.2 ps in gear at ff (+7.8 / +6.8 at ss), most of it the PFD's share with the loop's edges, against the loop's 10 ps budget.
- The dump amplifier's offset runs from +22 to -9 mV over vtune 0.4 to 1.3 V at tt (-20 mV/V, /work/runs/pump/amp1_tt), and every mV is about 0.9 fC a cycle out of gear, so the static charge moves with the lock vtune. At ff and -40 C its tail leaves saturation below about 0.45 V. A complementary input pair smoothed the low end (amp_y1_ff, +25 against +53 mV at 0.4 V) but kept the slope, and was not adopted. Three more attempts are in note "Pump: dump amplifier offset against vtune".
- vtune carries 2.1 pF of the pump (switch drains and dummies) against 0.4 pF before, measured by the model bench's shunt run. In the linear loop at tt this adds about 0.07 dB of peaking and takes 3° of phase margin.
- The leakage into vtune with en low is 2.5 nA at ss (125 C), against 0.15 nA before.
- The PFD's on-time fell to 290 / 446 / 190 ps at tt / ss / ff, since up and dn now drive the chains' NAND gates.

## 5 The form of 286bd35 on main's pump

The two differences of commit 286bd35 (cross-coupled pairs of a quarter of the second stage, dummies of seven sixteenths) were put into a copy of main's whirl_cp, which keeps main's preset switch and gear offset trim. The pump bench ran on it through a copied netlist (`python3 /work/runs/pump_h/whatif.py /work/runs/pump_h/nets/cp_t1_trimmed.spice pump ff DIR`), and the model's static deck through a scratch script that calls benches/model.py's pump_and_filter, vtune_shunt and static_charges at icp code 01 and a fixed vtune (0.833 V at ff, the settling run's lock tap, and 0.85 V at tt), and forms the offsets with whirl.model's static_offset_s (`/work/runs/pump_h/static/static.py CP CORNER VTUNE NAME`). The figures are listed in the following table (schematic).

| Figure | Main's pump | Form of 286bd35 | Runs |
|---|---|---|---|
| Pump bench: mismatch_max_pct at tt / ss / ff | 0.372 / 0.717 / 0.216 | 0.372 / 0.717 / 0.216 | /work/runs/pump_h/prod/pump_C, /work/runs/pump_h/trim_pump_C |
| Pump bench: static_offset_ps at tt / ss / ff | -1.49 / -3.79 / -3.80 | -0.33 / -3.21 / -3.71 | same |
| Pump bench: gear_static_offset_ps at tt / ss / ff | +0.77 / -1.52 / -0.45 | +2.04 / -0.81 / -1.23 | same |
| Pump bench: gear_offset_step_ps at tt / ss / ff | 2.26 / 2.27 / 3.36 | 2.37 / 2.41 / 2.48 | same |
| Static deck at ff: charge out of gear / in gear (fC) | -10.78 / -51.32 | -7.28 / -34.41 | /work/runs/pump_h/static/base_ff, t1_ff |
| Static deck at ff: charge over current out / in gear (ps) | -14.35 / -22.76 | -9.69 / -15.26 | same |
| Static deck at ff: offset out of gear / in gear (ps) | +14.37 / +22.78 | +9.71 / +15.28 | same |
| Static deck at ff: offset step at the gear change (ps) | -8.42 | -5.58 | same |
| Static deck at tt: charge over current out / in gear (ps) | -8.85 / -13.93 | -3.92 / -5.35 | /work/runs/pump_h/static/base_tt, t1_tt |
| Static deck at tt: offset out of gear / in gear (ps) | +9.58 / +14.67 | +4.65 / +6.08 | same |
| Static deck at tt: offset step at the gear change (ps) | -5.08 | -1.43 | same |
| Static deck at ss: charge over current out / in gear (ps) | -9.43 / -12.40 | -5.87 / -6.38 | /work/runs/pump_h/static/base_ss, t1_ss |
| Static deck at ss: offset out of gear / in gear (ps) | +11.50 / +14.47 | +7.94 / +8.44 | same |
| Static deck at ss: offset step at the gear change (ps) | -2.97 | -0.50 | same |

The scratch deck reads at a fixed vtune and takes every figure but the pump's from the model's nominal parameters, so its absolute figures differ from the model bench's (+1.18 / -7.44 ps of step at tt / ff on the schematic in the CI run of 4289d04). The two forms are compared on equal terms. The form of 286bd35 takes a third to three fifths off the charge at zero error in and out of gear at every corner, and brings the step at the gear change from -5.08 / -2.97 / -8.42 ps to -1.43 / -0.50 / -5.58 ps at tt / ss / ff, and the offset out of gear from +9.58 / +11.50 / +14.37 ps to +4.65 / +7.94 / +9.71 ps (static deck at ss at 0.85 V). It is the better pump on these benches, and it was not adopted here, because whirl_cp is in the model, loop and spur benches, which were not rerun on it. Each static run took about 3.5 (ss) to 7 (ff) core-minutes, and the pump bench 3.5 to 6.5. Icp R1 and wide_misses read as main's at every corner.
