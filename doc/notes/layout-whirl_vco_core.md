# Drawn VCO core

## 1 Floorplan

layout/whirl_vco_core.tcl places the kit's own Magic devices and draws the wiring of whirl_vco_core by hand. The core is mirrored about the vertical axis x = 0, with M1, C1p and the outp and sp wiring on the left and their images M2, C1n, outn and sn on the right. The non-differential parts (gate filter, bypass switch and release delay) sit below the core, centred on the same axis. The blocks are listed in the following table, from top to bottom.

| Block | Devices | Arrangement |
|---|---|---|
| Finger capacitor | metal 2, 3 and 4, 12 rows of 0.3 µm fingers at 0.6 µm pitch, 17 × 7.5 µm | sp fingers from the left spine, sn from the right, polarity alternating between layers |
| Colpitts divider | XC1p, XC2b, XC2a, XC1n, 11.0 µm MIM units | one row, C1p and C1n outside, the two C2/2 units inside, left pair flipped |
| Core pair | XM1, XM2, nfet_01v8_lvt, each two rows of 40 fingers of 5 µm | M1 left, M2 its mirror image, drain buses in the middle of each half |
| Gate filter | Xrg (80 strips of 49.75 µm in series), Xcg (50 µm MIM) | the MIM lies over the resistor, its bottom plate (vss) shielding the strips |
| Bypass and release | XMfn to XMgp, one row | inputs on metal 2 tracks above the row, outputs on tracks below, joined by risers at its right end |
| Release delay | XRr (40 strips of 24.875 µm), XCr (31.5 µm MIM) | the MIM over the resistor, as in the gate filter |

A p+ substrate ring with local interconnect and metal 1 runs around the core pair, and a tap line on the axis splits it between the halves, so each half is enclosed by taps on four sides, the same for M1 and M2. The ring ties to vss through a metal 1 strap to the vss rail (metal 3) on the left edge, which also takes the bottom plates of Xcg and XCr and the vss track of the small devices. Each small device has the generator's own guard ring (p+ to vss, or n+ in its well to vdd). The two resistor arrays have p+ rings of their own, 1 µm from the poly, so that substrate noise from the core reaches the 4 MΩ and 1 MΩ nodes only through a substrate held at vss on every side. Their ends leave in metal 1 across the ring's local interconnect on one side, and the other three sides carry metal 1 and tie to the vss rail.

Both C2/2 units are turned so that each source net carries one C1 and one C2 bottom plate (XC2b has sn on its top plate, XC2a has sp), so sp and sn see the same plate capacitance to the substrate. The two C2 top plates reach the other half's source plane through two metal 4 jumpers that cross the axis. They cannot both lie on the axis, so the sn jumper runs 1.2 µm below the sp jumper, the only departure from the mirror. The extracted figures of the two halves differ by 0.02 fF from drain to source and by 0.2 fF from source to ground (section 3).

Every port is labelled on metal in the top cell: outp and outn on the metal 4 drops from the C1 top plates, sp and sn on the metal 3 source planes, vss on the rail, and vdd, vg and tail_fast on their metal 2 tracks. The MIMs of 50 and 31.5 µm are larger than the generator's 30 µm default, so its limit is raised in the call, and both rule decks pass them.

## 2 Area

The cell is 78.3 × 158.5 µm, and lvs reports an area (whirl_vco_core.area_um2) of 12424 µm² (`signoff run signoff/whirl_vco_core.toml`, report kept in /work/runs/lay_core/signoff3/report). The gate filter's MIM and resistor take 3800 µm² of it with their ring, the release delay 1100 µm², and the core pair with its ring 740 µm².

## 3 Wiring capacitance

The extraction replaces the schematic's estimated wire loads, 16 fF from outp and outn to vss and 6 fF from sp and sn to vss. The capacitance that Magic extracts on the four tank nets is listed in the following table (extracted netlist of the final layout from `signoff run signoff/whirl_vco_core.toml`, kept in /work/runs/lay_core/signoff3/report/netlists, MIM devices not counted).

| Net pair | Wiring | Where it comes from |
|---|---|---|
| outp to sp (outn to sn) | 51.5 fF (51.6 fF) | the pair's source and drain contacts (36 fF), bus and plate edges |
| sp to sn | 87.1 fF | the finger capacitor (about 59 fF), the C2 jumpers and plate edges |
| sp to vss (sn to vss) | 18.7 fF (18.9 fF) | source planes, MIM bottom plates, finger capacitor |
| sp to gate (sn to gate) | 11.3 fF (11.4 fF) | source buses over the gate straps |
| outp to gate (outn to gate) | 11.8 fF | drain verticals over the gate straps |
| outp to vss (outn to vss) | 1.4 fF | |
| Total on outp, on sp | 64.8 fF, 168.8 fF | |

The tank nodes carry 13.2 fF to ground against the estimated 16 fF. The drain-to-source wiring is new. One 40-finger unit alone carries 40.3 fF from drain to source with metal 1 over the whole of each contact, 18.2 fF with metal 1 over 45 % of it at opposite ends for source and drain, and 17.8 fF with 20 % (Magic extraction of one unit with its buses, /work/runs/lay_core/xds), so the contacts' local interconnect sets the floor. The drawn pair uses 45 %.

## 4 Divider ratio

C1 is the capacitance from drain to source and C2 twice the capacitance from source to source plus the source's capacitance to every other net except the tank nets, MIM and wiring alike. benches/core_ratio.py computes both from the extracted netlist at each corner, with the MIM value taken from the corner's kit parameters, and prints the half further from 4. The drain-to-source wiring does not move with the MIM corners, so C2 must carry four times as much fixed capacitance, or else the ratio moves with the MIM by up to 0.05 between ss and ff. The finger capacitor between sp and sn supplies it, and the MIM units were shrunk from 12.1 to 11.0 µm so that C1 and C2 keep the designed 0.300 and 1.200 pF on the extracted core. The figures are listed in the following table (`signoff run signoff/whirl_vco_core.toml`, /work/runs/lay_core/signoff3, extracted layout, 8.4 s of user CPU for the whole run).

| Corner | C1 | C2 | C2/C1 (row 3.95 to 4.05) |
|---|---|---|---|
| tt | 300.2 fF | 1199.0 fF | 3.9939 |
| ss | 333.5 fF | 1332.3 fF | 3.9945 |
| ff | 269.1 fF | 1074.5 fF | 3.9932 |

## 5 VCO bench before and after

`signoff sim signoff/whirl.toml vco --corner tt` was run on the schematic before the layout was entered in signoff/whirl.toml, and then with the extracted core. The figures are listed in the following table. The first run after is the layout with 12.1 µm MIM units and the finger capacitor, and the second the final layout with 11.0 µm units. Only whirl_vco_core is extracted, and the other blocks are still schematics.

| Figure | Before (schematic) | After, 12.1 µm units | After, 11.0 µm units |
|---|---|---|---|
| Band coverage low | 2.1484 GHz | 2.1399 GHz | 2.1478 GHz |
| Band coverage high | 2.6744 GHz | 2.6567 GHz | 2.6724 GHz |
| Overlap | 127.62 % | 127.28 % | 127.03 % |
| Start-up gain | 4.143 | 3.992 | 4.143 |
| C2/C1 | 4 | 3.9994 | 3.9939 |
| Kvco (row 56 to 84) | 92.27 MHz/V | 100.71 MHz/V | 90.25 MHz/V |
| Lock band, vtune | 7, 0.929 V | 6, 0.762 V | 7, 0.946 V |
| Fine range | 2.250 steps | 2.246 steps | 2.243 steps |
| Band step min, max | 22.97, 38.07 MHz | 22.44, 37.33 MHz | 22.83, 38.02 MHz |
| User CPU | 202 s | 727 s | 735 s |
| Run folder | /work/runs/lay_core/vco_before_tt | /work/runs/lay_core/vco_after_tt | /work/runs/lay_core/vco_after2_tt |

With 12.1 µm units the extra 54 fF of C1 and 216 fF of C2 lowered every band by about 0.7 %, the lock point moved to band 6 at 0.76 V where the varactor is steeper, and Kvco, already outside its row, rose by 9 %. With 11.0 µm units the band edges return to within 0.1 % of the schematic's and the start-up gain to 4.143, and the overlap, band steps, fine range and amplitude lie within 0.6 % of them. Kvco reads 90.3 MHz/V against 92.3 MHz/V and stays outside its row, as it was before the layout (pending item vco_kvco).

The extracted core holds each pair device as 80 finger transistors and each filter resistor as its strips, 295 devices against 19 in the schematic, which adds to every bench that simulates whirl_vco_core. The load average stood at 6 during the first run and at 12 to 16 during the others, so part of the CPU increase is load. A scratch transient of the core alone (20 ns at a 7 ps step, ideal tail sources and the coil, /work/runs/lay_core/cost) took 0.46 s of user CPU with the schematic core and 4.17 s with the extracted one, at a load of 11. Merging the parallel fingers back into one device each before simulation would remove most of that cost, and was not done. The resistor rings were drawn after the last run. They leave the wiring on the four tank nets unchanged to 0.02 fF, so that run was not repeated.

## 6 Failures met

### 6.1 Divider ratio

The first drawn core gave C2/C1 = 3.18 at tt (C1 407 fF and C2 1295 fF, from `signoff sim signoff/whirl_vco_core.toml core --corner tt` in build/signoff/whirl_vco_core.sim.core of the worktree, since overwritten). Its drain-to-source wiring was 107 fF, from metal 1 over the whole of each contact, source verticals that crossed both drain buses, and a 4.5 µm wide outp drop over a source vertical. The attempts are listed in the following table, each measured on the extracted netlist at tt.

| Attempt | Drain to source wiring | C2/C1 |
|---|---|---|
| First layout | 106.9 fF | 3.18 |
| Contact metal over 45 % at opposite ends | 62.6 fF | not run |
| Rows' sources joined at the ends of each half, outp drop narrowed to 1.6 µm | 53.5 fF | not run, and with the C2 units resized alone 3.95 at ff and 4.04 at ss by calculation |
| Finger capacitor of 26 rows | 54.0 fF | 4.41 |
| Finger capacitor of 12 rows | 54.0 fF | 4.00 at tt, ss and ff |
| MIM units 10.94 µm | 51.4 fF | 3.994 (C1 297.4 fF) |
| MIM units 11.0 µm | 51.5 fF | 3.994 (C1 300.2 fF), the final layout |

### 6.2 Rule checks

Magic's full rules, run from the drawing script in /work/runs/lay_core/build, found two faults. The tap line on the axis stopped 0.14 µm short of the ring (li.3, li.c2, diff/tap.3), so it now runs into the ring. The gate line's metal 3 came 1.15 µm from the release MIM (capm.11 needs 1.34 µm), so the release delay moved down by 1 µm. The first LVS found XMr drawn at W = 0.84 µm against 0.42 µm in the schematic, because it shared the other PMOS devices' generator call, and it now has its own. The final layout has no violation in Magic's rules or the kit's KLayout deck, and LVS matches 19 devices and 8 ports.

## 7 Not run

The vco bench was run at tt only, and the loop, model and loopgain benches, which also include whirl_vco_core, were not run with the extracted core. Mismatch of the drawn core was not simulated. Antenna rules are not checked by the sign-off.
