# Drawn capacitor bank

## 1 Floorplan

whirl_cap_bank is drawn by layout/whirl_cap_bank.tcl, which paints the kit's layers in Magic and writes build/gds/whirl_cap_bank.gds (`make layout`). The block is mirrored about the vertical axis x = 0. Everything on the outp side (top plates on outp, plates top0 to top3, the Rat, Rbt and Rct strips) lies left of the axis, and its mirror on the outn side (bot0 to bot3, Rab, Rbb and Rcb) lies right of it. Only the four switches, their bit drivers and gate decaps, which join the two halves, sit on the axis. The picture doc/plots/layout_whirl_cap_bank.png is rendered from the built GDS by `make layout-plots`.

From top to bottom the block holds the following.

- The fixed capacitor, drawn as two anti-parallel halves (XCfixp, XCfixn, 11.72 µm squares), one on each side. Each tank net therefore carries one bottom plate. Their bottom plates cross the axis above the array on third metal and on second metal, one strap above the other, so the crossing is the same for both nets.
- The unit array, 8 rows of two columns on each side, with fourth-metal bars over the columns carrying the top plate and a channel between the columns holding the four bit tracks on second metal. A shield runs on the outer side of every track, in the channel and down through the slices, so that the bit plates do not couple to each other. The shields and a second-metal sheet under each column are tied to the tank net of their side at the fourth-metal strap above the array (section 5).
- Four bit slices, bit 0 nearest the array so that the smallest bit has the shortest track. Each slice has its switch centred on the axis (drains to topK on the left, sources to botK on the right), the bit driver below it (XPKa/XNKa at x = -5.5 µm, XPKb/XNKb on the axis), the gate decap XCgK on the axis, and the two bias networks left and right of the decap.

The unit map of one half is given in the following table, row 0 at the bottom, with the inner column next to the axis. Bit 3 takes the checkerboard and bits 2 and 1 take pairs placed point-symmetrically about the centre, so the centroid of bits 1 to 3 is the centre of the array. Bit 0 sits next to the centre, and the slot beside it holds a dummy unit whose two plates are both on the tank net of its side, so that every unit has the same neighbours.

| Row | Inner column | Outer column |
|---|---|---|
| 7 | 2 | 3 |
| 6 | 3 | 1 |
| 5 | 2 | 3 |
| 4 | 3 | dummy |
| 3 | 0 | 3 |
| 2 | 3 | 2 |
| 1 | 1 | 3 |
| 0 | 3 | 2 |

The unit sides differ from bit to bit (7.08, 7.00, 7.05 and 7.11 µm for bits 0 to 3, section 5).

An outer p+ ring with first metal runs round the whole block. A p+ tap strip spans the block between the array and the first slice and between every two slices, and another runs under each driver's n-channel row. The driver's p-channel row has its own n-well with an n+ tap strip on vdd. The resistors carry no ring of their own, since the slice taps lie 1 µm from their ends. Supply rails run on third metal at both edges (vss at ±31.5 µm, vdd at ±33.2 µm), so each half is fed alike.

The bias resistors are drawn as straight 0.35 µm strips in series, 200 µm as ten strips of 20 µm and 39.2 µm as two of 19.6 µm, and the schematic lists them the same way. Magic counts 0.08 µm of each contact head into the body, so the bodies are drawn 0.16 µm short and extract at exactly 20 and 19.6 µm. All of a network's terminals are at the top heads, and second-metal lines above the heads carry vss, vdd, topK (or botK) and offK.

## 2 Sign-off

The block's configuration signoff/whirl_cap_bank.toml judges Magic's and the kit's KLayout DRC, LVS against circuits/whirl_cap_bank.spice, and the row bank_step_dnl on the extracted netlist. The bench benches/cap_bank.sp drives a unit AC current into outp against outn at 2.4 GHz for each of the 16 codes, with the band pins at the rails through the bank's own bit drivers and both tank nets held at vdd by 1 H chokes. benches/cap_bank.py checks from the operating point that every band pin and every switch gate is at the level that the code asks for, takes the differential capacitance of each code and prints the largest departure of one step from the mean step.

`signoff run signoff/whirl_cap_bank.toml` with the plate wiring of section 5 (logs copied to /work/runs/fix_bank/bank_signoff2, 20 s of user CPU) ended SIGNOFF PASS with the figures in the following table.

| Figure | Value |
|---|---|
| DRC, Magic and the kit's KLayout deck | 0 errors |
| LVS | match |
| Area (whirl_cap_bank.area_um2) | 21,427 µm² (70.75 × 302.85 µm) |
| Extracted wiring capacitance, whole block (whirl_cap_bank.wiring_fF) | 1,380 fF |

The bank figure from the extracted layout is listed in the following table, with the bank's differential capacitance at codes 0 and 15 and the mean step. The first layout (commit a2835bc) gave 875.0 to 1579.4 fF at tt, 968.3 to 1785.5 fF at ss and 786.7 to 1387.4 fF at ff.

| Corner | Step nonlinearity | Code 0 | Code 15 | Mean step |
|---|---|---|---|---|
| tt, 1.80 V, 25 °C | 0.032 LSB | 852.8 fF | 1542.9 fF | 46.01 fF |
| ss, 1.71 V, 125 °C, high cap | 0.056 LSB | 942.7 fF | 1730.0 fF | 52.49 fF |
| ff, 1.89 V, -40 °C, low cap | 0.020 LSB | 767.8 fF | 1368.8 fF | 40.07 fF |

## 3 Wiring capacitance on the tank nets

The schematic carried an estimated 20 fF from each tank net to vss for 50 µm of route (Cwop, Cwon). Those lines are gone, and the extraction now supplies the wiring. The capacitance that the extraction adds to the tank nets at commit a2835bc is listed in the following table (build/extracted/whirl_cap_bank.spice from `signoff extract signoff/whirl_cap_bank.toml`). Section 5 gives the same figures after the shields and sheets were tied to the tank nets.

| Between | outp | outn |
|---|---|---|
| the net and vss | 23.6 fF | 23.7 fF |
| outp and outn | 26.6 fF | 26.6 fF |
| the net and its bit plates (bits 0, 1, 2, 3) | 6.6, 12.4, 23.9, 47.2 fF | 6.6, 12.4, 23.9, 47.2 fF |
| total | 140.6 fF | 140.7 fF |

The two nets agree within 0.1 %. The coupling to the bit plates is about 6 fF per unit, the fringe at the edge of each unit's top plate, so it scales with the bit weight. The coupling between the tank nets comes from the same fringe at the two fixed halves and from the straps that cross the axis. Against the estimate, which put 10 fF across the tank, the bank at code 0 measured 156 fF more across the tank on the first layout than on its schematic without the estimated loads (1087 against 931 fF at tt, commit 5ba42f1, `signoff sim signoff/whirl_cap_bank.toml bank --corner tt` with and without --schematic, /work/runs/lay_bank/bank_tt and bank_tt_schematic), from the couplings above and from the wiring on the bit plates, which raises each off unit's capacitance.

The wiring on a bit's plates is much the same for every bit (its track, its switch's bars and the first head of three bias strips), so it lowered the step of bit 0 by 6 % and of bit 1 by 2.4 % against bit 3, and the tracks' coupling to each other made every bit's step shrink when its neighbours were on. Both are corrected in section 4.

## 4 VCO bench before and after

The vco bench was run at tt on the schematic before the change (`signoff sim signoff/whirl.toml vco --corner tt`, commit 636e030, run folder /work/runs/lay_bank/vco_before), with the bank's first layout given in signoff/whirl.toml (commit 5ba42f1, /work/runs/lay_bank/vco_after) and with the final layout (commit a2835bc, /work/runs/lay_bank/vco_after2). The rest of the VCO is simulated from its schematics in all three. The figures are listed in the following table, with the rows of the VCO's budget.

| Figure | Row | Schematic, 636e030 | First layout, 5ba42f1 | Final layout, a2835bc |
|---|---|---|---|---|
| cover_low_ghz | at most 2.34 | 2.148 | 2.113 | 2.205 |
| cover_high_ghz | at least 2.46 | 2.674 | 2.567 | 2.732 |
| overlap_min_pct | at least 30 | 127.6 | 129.6 | 137.3 |
| startup_gain | at least 3 | 4.14 | 4.04 | 4.26 |
| c2_over_c1 | 3.95 to 4.05 | 4.00 | 4.00 | 4.00 |
| kvco_mhz_per_v | 56 to 84 | 92.27, missed | 100.77, missed | 90.58, missed |
| fine_range_steps_min | at least 1.7 | 2.25 | 2.27 | 2.33 |
| band_step_min_mhz | at least 22 | 22.97 | 18.84, missed | 22.86 |
| band_step_max_mhz | at most 40 | 38.07 | 32.96 | 39.41 |
| peak_gate_v | at most 1.95 | 1.863 | 1.864 | 1.864 |
| steer_share_pct | at least 90 | 100 | 100 | 100 |
| lock band, lock vtune | | 7, 0.929 V | 4, 0.810 V | 9, 0.957 V |
| f_band0_ghz, f_band15_ghz | | 2.633, 2.183 | 2.530, 2.146 | 2.689, 2.241 |
| user CPU of the run | | 211 s | 652 s | 659 s |

Kvco was already outside its row on the schematic and is set by the varactor at the lock point, so the bank was not sized for it. The run with the drawn bank costs three times the user CPU of the schematic run, mostly in the band table (ngspice 184 s against 560 s), since the extraction lists the switches finger by finger (152 transistors against 20) with 431 wiring capacitors. The loop and model benches, which also simulate whirl_cap_bank, will be slower by a similar amount, and the simulation budget has to be revisited.

### Sizing against the band steps

With the first layout the smallest band step fell to 18.84 MHz. The following attempts were made. A lumped tank fitted to the band table of the first layout's run (2.177 nH with 731 fF besides the bank, at vtune 0.85 V) reproduced its band steps within 0.44 MHz from the bank bench's capacitances, so attempts 2 to 5 were judged with that fit and the bank bench at tt, and only the last was run in the vco bench.

| Attempt | Change | Bank step nonlinearity at tt | Smallest and largest band step | Run |
|---|---|---|---|---|
| 1 | first layout, units 7.61 µm, halves 13.94 µm, no shields | 0.144 LSB | 18.84 and 32.96 MHz (vco bench) | /work/runs/lay_bank/bank_tt, vco_after |
| 2 | units of bits 0 to 2 of 7.80, 7.69 and 7.63 µm, halves 11.93 µm | 0.057 LSB, steps shrinking along the codes | 22.48 and 41.06 MHz (fit) | /work/runs/lay_bank/bank_tt_a1 |
| 3 | as 2, with vss shields between the tracks | 0.273 LSB, bit 3 now the largest per unit | 22.01 and 37.47 MHz (fit) | /work/runs/lay_bank/bank_tt_a2 |
| 4 | as 3, units of bits 0 to 2 of 7.90, 7.83 and 7.73 µm | 0.016 LSB | 22.67 and 38.75 MHz (fit) | /work/runs/lay_bank/bank_tt_a3 |
| 5 | as 4, halves 11.83 µm | 0.016 LSB | 22.82 and 39.11 MHz (fit), 22.86 and 39.41 MHz (vco bench) | /work/runs/lay_bank/bank_tt_a4, vco_after2 |

The margins at tt are 0.86 MHz below and 0.59 MHz above. The band steps grow as the cube of the frequency, so the two rows leave a ratio of 1.82 between the largest and the smallest step, and the final bank uses 1.72 of it. The ss and ff corners of the vco bench were not run with this layout, and section 5 revises it after they were.

## 5 Band steps across corners

With the layout of section 4 the vco bench at ss and ff (commit c4d2bd0) put the largest band step at ss at 40.49 MHz, outside its row of at most 40, and the smallest at ff at 22.13 MHz, 0.13 MHz inside its row of at least 22. The ratio of the two was 1.83 against 1.69 on the schematic. Within one corner the steps follow the cube of the frequency, so a change of the unit size or of the fixed capacitance moves both extremes together. Only the ratio between the ss step and the ff step at the same code can be brought down.

### Cause

A switched unit changes the tank by about C²/(C + Cp) on each side, where C is the unit and Cp is the capacitance of its switch-side plate to any net other than its own tank net. The unit follows the MIM corner, and a one-unit capacitor is 1.316 times larger at ss than at ff. The wiring does not follow it, so a Cp of wiring makes the step vary more across corners than the unit itself. The capacitance of the plate nets in the extracted netlist is listed in the following table for the outp side (the outn side agrees within 0.6 fF), before and after the change.

| Plate net | To vss, before | To the opposite plate | To its tank net, before | To vss, after | To its tank net, after |
|---|---|---|---|---|---|
| top0, 1 unit | 19.0 fF | 6.9 fF | 6.6 fF | 7.0 fF | 22.2 fF |
| top1, 2 units | 33.5 fF | 13.8 fF | 12.4 fF | 8.9 fF | 44.0 fF |
| top2, 4 units | 48.5 fF | 27.5 fF | 23.9 fF | 11.8 fF | 75.4 fF |
| top3, 8 units | 52.8 fF | 55.1 fF | 47.2 fF | 15.4 fF | 130.6 fF |

The capacitance to vss came mostly from the vss shields beside the tracks and from the bottom plates over the substrate. The capacitance to the opposite plate is that of the switch's source and drain fingers and scales with the switch. The ratio of the mean step at ss to that at ff from the bank bench confirmed the cause. The values are listed in the following table (netlists edited by hand where noted, ngspice with the bench's deck, /work/runs/fix_bank/exp).

| Netlist | Mean step at ss over ff |
|---|---|
| one 7.61 µm MIM capacitor alone | 1.316 |
| schematic | 1.334 |
| first layout | 1.360 |
| first layout, plate to vss capacitance removed | 1.343 |
| first layout, plate to plate capacitance removed | 1.336 |
| first layout, all plate wiring removed | 1.334 |
| first layout, switches of half the width | 1.338 |
| final layout | 1.310 |

### Fix

The shields between the tracks are tied to the tank net of their side at the fourth-metal strap above the array instead of the slices' vss lines, a fourth shield runs outside the track of bit 3, and a second-metal sheet on the tank net lies under each column. The plate wiring then sits mostly in parallel with the units, where it lowers the step's corner ratio below that of the MIM alone. The sheets add about 37 fF from each tank net to vss. Narrower switches were not used, since they would lower the unit's Q.

The attempts were judged with a lumped tank fitted to the runs at commit c4d2bd0 (2.182 nH with 722 fF besides the bank at ff and 763 fF at ss), which reproduced the other two extremes within 0.16 MHz (22.95 against 23.06 MHz at ss, 36.60 against 36.76 MHz at ff), and with the bank's 16 capacitances at ss and ff from the bank bench. A centred figure is what the fit gives after the unit size and the fixed capacitance are set for a smallest ff step of 22.4 MHz with the lowest ff band kept in place.

| Attempt | Change | Step at ss over ff | Largest ss and smallest ff step | Run |
|---|---|---|---|---|
| 1 | first layout | 1.360 | 41.27 and 22.40 MHz (fit, centred) | exp/base |
| 2 | shields on the tank nets, units as before | 1.332 | not judged, bit steps per unit 14 % apart (0.71 LSB at tt) | exp/sh1 |
| 3 | as 2, units 7.30, 7.13, 7.18 and 7.33 µm | 1.338 | 40.37 and 22.40 MHz (fit, centred) | exp/sh2 |
| 4 | as 3, fourth shield and column sheets | 1.308 | 38.96 and 22.40 MHz (fit, centred) | exp/sh3 |
| 5 | as 4, units 7.06, 6.98, 7.03 and 7.09 µm | 1.310 | 39.24 and 22.40 MHz (fit, centred) | exp/sh4 |
| 6 | as 5, units 7.08, 7.00, 7.05 and 7.11 µm, halves 11.72 µm | 1.310 | 39.30 and 22.44 MHz (fit), 39.28 and 22.48 MHz (vco bench) | exp/sh5, vco1 |

Run folders are under /work/runs/fix_bank.

### VCO bench

The vco bench was run at each corner with the final layout (`signoff sim signoff/whirl.toml vco --corner ss`, `--corner ff` and `--corner tt`, run folders /work/runs/fix_bank/vco1/ss_run, vco1/ff_run and vco2/tt_run). The bank, the varactor and the core are simulated from their extracted layouts and the rest of the VCO from its schematics. The figures are listed in the following table. The ss and tt figures before come from runs at commit c4d2bd0 whose folders were not kept, so only the listed figures are known, and the ff run before was repeated at that commit (/work/runs/fix_bank/vco2/ff_base_run).

| Figure | Row | ss before | ss after | ff before | ff after | tt before | tt after |
|---|---|---|---|---|---|---|---|
| cover_low_ghz | at most 2.34 | 2.079 | 2.103 | 2.309 | 2.319 | 2.195 | 2.212 |
| cover_high_ghz | at least 2.46 | 2.598 | 2.618 | 2.820 | 2.838 | 2.712 | 2.732 |
| overlap_min_pct | at least 30 | 89.7 | 99.2 | 170.2 | 170.6 | | 139.0 |
| startup_gain | at least 3 | | 3.58 | 4.77 | 4.81 | | 4.30 |
| band_step_min_mhz | at least 22 | 23.06 | 22.62 | 22.13 | 22.48 | 22.60 | 22.54 |
| band_step_max_mhz | at most 40 | 40.49, missed | 39.28 | 36.76 | 37.35 | 38.69 | 38.31 |
| fine_range_steps_min | at least 1.7 | 1.86 | 1.95 | 2.66 | 2.66 | 2.29 | 2.35 |
| kvco_mhz_per_v | 56 to 84 | | 89.05, missed | 89.54, missed | 101.84, missed | | 93.07, missed |
| peak_gate_v | at most 1.95 | | 1.874 | 1.9504, missed | 1.9507, missed | | 1.865 |
| lock band, lock vtune | | | 5, 0.856 V | 13, 0.947 V | 13, 0.822 V | | 9, 0.909 V |
| user CPU of the run | | | 366 s | 453 s | 469 s | | 419 s |

The largest step at ss is 0.72 MHz inside its row and the smallest at ff 0.48 MHz. The ratio of the two fell from 1.83 to 1.75. The lowest ff band moved up by 10 MHz and keeps 21 MHz to its row. The gate stress at ff was already 0.35 mV over its row before the change and lies in the buffer's input devices (xbufn.xn3 after, xbufp.xn3 before), so it is left to whirl_vco_buf. Kvco was outside its row before and is set by the varactor, but at ff it rose by 12 MHz/V because 2.4 GHz now falls at 0.822 V in band 13, where the varactor is steeper.

The capacitance that the extraction adds to each tank net is now 65.4 fF to vss, 26.3 fF to the other tank net and 22.2, 44.0, 75.4 and 130.6 fF to the plates of bits 0 to 3, 366.2 fF in all, and the two nets agree within 0.3 fF.

## 6 Failures met

| Seen | Cause | Fix |
|---|---|---|
| Geometry of the first build at twice its size, drawn over an earlier copy | `box values` takes Magic's current units, and `load` read the .mag left in the working folder by an earlier build | set `units internal`, delete any stale .mag before `load`, and write only the GDS |
| DRC licon.1, li.5 at the single-finger driver devices | the gate contact strip was 0.16 µm wide with one finger, and the local interconnect stopped at the contact | contact strip 0.2 µm at least, local interconnect 0.08 µm past it |
| DRC capm.11, 24 places | bit tracks and tabs within 1.34 µm of the capm of the other column | channel widened from 6.0 to 8.4 µm, tracks placed 1.4 µm or more from any unrelated capm, rails moved to ±31.5 and ±33.2 µm |
| DRC licon.1c, 224 places | resistor contact heads 2.08 µm long | heads of 2.16 µm |
| DRC li.5 and licon.2 at the ring corners | tap strip contacts ran into the ring's contacts | strips end 0.25 µm inside the ring, joined on first metal |
| LVS, bits 1 to 3 shorted on both sides | inner and outer tabs of one row met on third metal in the channel | inner tabs 2 µm above the row centre, outer tabs 2 µm below |
| LVS, one bottom plate on each side unconnected | the tracks stopped below the tab of the top row | tracks run 2.6 µm past the top row |
| Extracted resistors 0.16 µm long (20.16 and 19.76 µm) | Magic counts 0.08 µm of each head into the body | bodies drawn 0.16 µm short |
| Fixed capacitance 5 fF high with two 13.98 µm halves (798.6 against 793.6 fF at tt, ngspice with the kit's tt models, /work/runs/lay_bank/cfix) | the two halves have more perimeter than one square | halves of 13.94 µm (794.1 fF), later resized (section 4) |
| DRC met3.2 and met3.4 at the shield vias | a 0.5 µm via pad between tracks 0.9 µm apart | tracks 0.5 µm wide and a narrow via of 0.38 µm on the shields |
| Smallest band step 18.84 MHz with the first layout | wiring on the bit plates and between the tracks (section 3) | section 4 |
| Bench: ngspice stopped at `wrdata bank_code$code.dat` | ngspice read `code.dat` as the variable's name | the tables are written without an extension |
| Bench: every code read the band pins at 0 V | the AC vectors hold the small-signal values, not the levels | the levels are written from an operating point before each AC run |
| Largest band step 40.49 MHz at ss, smallest 22.13 MHz at ff | plate wiring to vss that does not follow the MIM corner (section 5) | shields and column sheets on the tank nets, units and fixed halves resized |
