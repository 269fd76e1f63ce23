# Drawn varactor pair (whirl_varactor)

The varactor pair is drawn by layout/whirl_varactor.tcl, which places the kit's own devices through Magic's generators (pfet_01v8 with its nwell tap ring, res_high_po_0p35 and _0p69 with their substrate tap rings) and paints the MIM plates and every wire itself. `make layout` writes build/gds/whirl_varactor.gds, `make extract` writes the extracted netlist with merged fingers that the benches simulate, and signoff/whirl_varactor.toml signs the block off on its own.

## 1 Floorplan

The block is mirrored about the vertical line x = 0. The p half (gatep, outp) lies to the left and the n half (gaten, outn) is its mirror image in the varactors, coupling capacitors, gate resistors, gate and channel wiring, Rdown strips and decoupling array. The tank nets are only the metal4 top plates of the two coupling capacitors, labelled in their centres, so outp and outn are as short as the devices allow and carry the same extracted capacitance (section 3). The parts are placed as listed in the following table.

| Region | Contents |
|---|---|
| top, each side of the axis | varactor column of three pfet_01v8 rows (5 µm fingers, L = 0.25 µm): half of group b (29 fingers), group a (22 fingers), the other half of group b, so the two groups share a centroid; each row in its own nwell with an n+ tap ring on vdd |
| outside each column | gate spine on metal2, joined to the bottom plate of the 31.5 µm coupling capacitor and, below, to the 2 kΩ gate resistor |
| between the columns | chana spine on the axis and a chanb spine each side of it (metal3), reached from every source and drain strip by metal2 straps |
| below the columns | vdd and vtune buses (metal2), the eight strips of Rdown around the axis, Rcha (left) and Rup (right) |
| around the upper part | p+ substrate ring on vss, 0.6 µm wide, whose bottom side runs on to the array's vss plates at x = ±29 µm |
| bottom | decoupling array of 20 MIM units (49.85 µm) in five columns of four: Cab in the middle column, Cb in the four outer ones |

Rcha and Rup are single devices of different length, so they are placed left and right of the axis without a mirror partner. Both carry no signal current and sit behind 20 and 80 pF. The array's bottom plates are one metal3 sheet for each side (vss) and one for the middle column (chanb). The top plates are metal4 sheets, chanb over the outer columns and chana over the middle one, and chanb reaches the outer sheets through a via3 column on each side of the middle sheet.

The schematic changed in two ways. The estimated tank wire loads (Cwop and Cwon, 12 fF each to vss) were removed, because the extraction now supplies them. Rdown (L = 193.6 µm) is drawn as eight straight strips of 24.2 µm in series and is written so in the schematic, and LVS merges the series strips. The kit model adds a head resistance of about 0.7 kΩ and 0.25 µm of body to each strip, so the divider's lower leg grows by about 7 kΩ (3.5 %) and chanb rises by about 2 mV. This is an estimate from the model's equations, not a simulation.

## 2 Area and checks

`signoff run signoff/whirl_varactor.toml` (run folder /work/runs/lay_var/signoff2, 30.4 s of user CPU time) ends SIGNOFF PASS. The results are listed in the following table.

| Check | Result |
|---|---|
| drc | zero errors, Magic's full rules and the kit's KLayout deck |
| lvs | match |
| area (whirl_varactor.area_um2) | 74 892 µm², 262.3 by 285.6 µm |
| wiring (whirl_varactor.wiring_fF) | 5 177 fF, most of it between the array's metal4 and metal3 sheets |

The decoupling array takes 72 % of the area. Its size (100 pF) is set by the control lag of the channel nodes (note "varactor: the channel nodes followed the gates inside the loop band", section 3.1), not by the layout.

## 3 Extracted wiring capacitance

The extracted capacitance of the tank and gate nets of the final layout (`signoff extract signoff/whirl_varactor.toml`, Magic, capacitance only, copied to /work/runs/lay_var/extracted_ring.spice) is listed in the following table against the estimate that it replaced.

| Net | Estimate (schematic) | Extracted, to vss and vdd | Extracted, to other nets |
|---|---|---|---|
| outp | 12 fF to vss | 4.17 + 0.07 fF | 84.79 fF to gatep, 0.06 fF to chana and chanb |
| outn | 12 fF to vss | 4.17 + 0.07 fF | 84.79 fF to gaten, 0.06 fF to chana and chanb |
| gatep | none | 25.51 + 15.73 fF | 84.79 fF to outp, 21.27 fF to chanb, 8.03 fF to chana |
| gaten | none | 25.51 + 15.74 fF | 84.79 fF to outn, 21.27 fF to chanb, 8.03 fF to chana |

The two halves agree within 0.02 fF. The tank nets carry a third of the estimated load to ground. The 84.8 fF from each tank net to its gate is the metal4 top plate over the metal3 bottom plate, which Magic counts as wiring beside the MIM device, so the coupling capacitor reads about 4 % larger. The gate nets carry about 70 fF of shunt capacitance, which the schematic did not hold and which lowers the span (section 4).

## 4 Block figure

The bench (benches/varactor_span.sp, with benches/varactor_span.py reading its two AC tables) holds the tank pins at vdd through 100 kΩ, biases vbvar from whirl_bias and drives the pair with a 1 A differential AC current at 2.4 GHz. The differential capacitance is Im(Y)/ω with Y = 1/(v(outp) - v(outn)), at vtune 0.4 and 1.3 V. The results are listed in the following table, the extracted ones from /work/runs/lay_var/signoff2 and the schematic one from `signoff sim signoff/whirl_varactor.toml varactor --corner tt --schematic`.

| Netlist | Corner | C at 0.4 V | C at 1.3 V | span_ff | Row (at least 85 fF) |
|---|---|---|---|---|---|
| schematic | tt | 280.47 fF | 137.65 fF | 142.81 fF | met |
| extracted | tt | 304.10 fF | 166.54 fF | 137.55 fF | met |
| extracted | ss | 305.69 fF | 177.60 fF | 128.09 fF | met |
| extracted | ff | 297.79 fF | 162.11 fF | 135.68 fF | met |

The schematic was run at tt only. The span at tt is 5.3 fF (3.7 %) lower than on the schematic, mostly from the gate nets' shunt capacitance, and the capacitance seen from the tank grows by 24 to 29 fF. These extracted figures come from Magic's netlist. The merged netlist that the configurations now give reads 137.78, 128.32 and 135.80 fF at tt, ss and ff (note "Merged fingers in the extracted netlists", section 3).

## 5 VCO bench before and after

`signoff sim signoff/whirl.toml vco --corner tt` was run once on the schematics before the change (run folder /work/runs/lay_var/vco_before) and once with whirl_varactor given its layout in signoff/whirl.toml, so that the bench simulated its extraction and the schematics of the other blocks (/work/runs/lay_var/vco_after). The second run simulated the layout before the substrate ring of section 1 was added. The ring adds 0.02 fF to each tank net and 1.2 fF to each gate net, and moves span_ff at tt from 137.68 to 137.55 fF, so the figures below stand for the final layout to that accuracy. The figures are listed in the following table.

| Figure | Schematic | Extracted varactor | Row |
|---|---|---|---|
| cover_low_ghz | 2.1484 | 2.1404 | at most 2.34 |
| cover_high_ghz | 2.6744 | 2.6549 | at least 2.46 |
| overlap_min_pct | 127.62 | 117.46 | at least 30 |
| startup_gain | 4.143 | 4.136 | at least 3 |
| c2_over_c1 | 4 | 4 | 3.95 to 4.05 |
| kvco_mhz_per_v | 92.27 | 98.94 | 56 to 84 (missed before, pending) |
| lock band, lock_vtune_v | 7, 0.929 V | 6, 0.755 V | none |
| fine_range_steps_min | 2.250 | 2.145 | at least 1.7 |
| band_step_min_mhz | 22.97 | 22.56 | at least 22 |
| band_step_max_mhz | 38.07 | 37.45 | at most 40 |
| f_band0_ghz, f_band15_ghz | 2.6328, 2.1830 | 2.6162, 2.1731 | none |
| user CPU time | 218 s (3.64 core-minutes) | 719 s (11.98 core-minutes) | none |

The bands move down by 0.45 to 0.63 %, so 2.4 GHz now falls in band 6 at 0.755 V, where the C-V curve is steeper, and Kvco rises from 92.3 to 98.9 MHz/V. Kvco was already outside its row on the schematic, and its pending row stands. No device was resized, because every other figure stays in its row and the lock point will move again when the core, tail and bank are drawn.

## 6 Failures met

### 6.1 Magic DRC at the first build

Seen: 52 errors at the via1s on the resistor heads, the ones listed at the two ends of the Rdown chain (metal2 spacing, and metal1 and metal2 overlap of via1 under 0.03 µm in one direction). Cause: the vss jumper was drawn from the far edge of the last strip's head, which left a notch of metal2 beside its via, and the 0.25 µm resistor heads are narrower than a via1 with its end overlap. Fix: every via1 on a resistor head or tap is drawn with metal1 and metal2 0.03 µm past it above and below, and the jumpers start at the head's centre.

### 6.2 Magic DRC after the substrate ring

Seen: 16 errors, metal1 overlap of via1 at the two vss stacks on the ring's bottom side. Cause: the ring's metal1 is 0.4 µm wide, narrower than the stack's via1. Fix: the stacks use the same via1 drawing as in 6.1.

### 6.3 Simulation cost of the extracted varactor

Seen: the vco bench at tt took 11.98 core-minutes with the extracted varactor against 3.64 on the schematic (section 5). Cause: Magic extracts every finger as its own device, so the four varactors (nf = 22 and 58) become 160 pfet_01v8 instances, against 75 MOSFET instances in all the bench's cells before. Every bench that simulates whirl_varactor (vco, loop, model, loopgain) grows the same way, against the CI budget of 120 core-minutes (note "CI: the simulation budget"). Fix: a netlist with the fingers of each varactor merged into one device of nf fingers (W, AD, AS, PD and PS summed, every extracted capacitor kept) restores the schematic's device count. It was first tried by hand on copies of the decks. The comparison is listed in the following table (run folder /work/runs/lay_var/merge, `python3 merge.py` there, then `ngspice -b` on each deck, tt).

| Deck | Magic's netlist (160 fingers) | Fingers merged (4 devices) |
|---|---|---|
| kick run of the vco bench at the lock point, user CPU time | 32.5 s | 11.3 s |
| its frequency and amplitude | 2.399741 GHz, 0.6683 V | 2.400088 GHz, 0.6660 V |
| span bench, span_ff | 137.55 fF | 137.78 fF |

The merged netlist runs 2.9 times faster and moves the frequency by 145 ppm and the span by 0.2 %. `make extract` now writes it for every drawn block, and it is the cell's extracted netlist in both configurations. With it the vco bench at tt takes 248 s (note "Merged fingers in the extracted netlists", section 4).

## 7 Not run

The vco bench was not run at ss or ff with the drawn varactor, and the loop, model and loopgain benches were not run with it, neither with Magic's netlist nor with the merged one.
