# Drawn tail pair and tail source (whirl_vco_tail)

## 1 Floorplan

The block is drawn by layout/whirl_vco_tail.tcl from the kit's own Magic device generators, with its wiring drawn in the script, and `make layout` writes build/gds/whirl_vco_tail.gds. The cell is 192 by 228 µm, 43,776 µm² (lvs's whirl_vco_tail.area_um2). The coupling capacitors, the gate bias, the pair, the trim sources and the mirror base are mirrored about the vertical axis x = 0. The trim switches are not, since the two trims differ in size.

From the top, the rows are the following.

| Row | Devices | Placement |
|---|---|---|
| Coupling | XCc4, XCc3 (60 µm MIMs), XRg4, XRb, XRg3, XCb | XCc4 left, XCc3 right, the gate bias resistors and the 1 pF ibias bypass between them |
| Pair | XM4, XM3 (70 fingers each) | XM4 left under XCc4, XM3 right under XCc3, tail strap across the axis |
| Switches | XMt1, XMen, XMt0 | XMen on the axis, one mirror strap under all three |
| Trim sources | XMs0, then XMs1 | each centred on the axis, gates fed from both ends |
| Mirror base | XMsa, XMD, XMsb | the diode on the axis between the two halves of the base |
| Filter | XRf, XCf, XRh, XCh, XMf, XMh, XMhn, XMhp | XCf (74 µm) on the axis, the two ten-strip resistors either side of it |

Each half of the pair sits under its own coupling capacitor, so that neither the tank nets nor the pair gates cross inside the cell. XM4 (gate from outp) is therefore on the outp side, and sn leaves on the left and sp on the right. The crossing that this leaves is on the source nets, in the routing between the core and the tail. outp and outn are the coupling capacitors' top plates on metal4 and nothing else, so the tank nets inside the cell are as short as the capacitors allow and equal by the mirror. The pair's gates reach their capacitors' bottom plates by a straight metal3 run at each outer end.

The pair is not interleaved. Its two devices are mirrored as a whole, since each is one 70-finger device of the schematic, and an ABBA split would cross gate3 and gate4 under the capacitors. The mirror's diode sits at the centre of the 202 base fingers, so that a linear gradient across the row leaves the mirror ratio unchanged to first order.

Every transistor keeps its generator's guard ring, a p+ tap tied to vss (XMhp's is an n+ tap in its well, tied to vdd). In the transistor rows each ring's lower edge is strapped on metal1 and joined by an m2 line per row that runs to two vss rails on metal3 at x = ±91 µm. The rails join a vss bar at the top (which carries XCb's lower plate) and one at the bottom (XCf's and XCh's lower plates and the resistor rings). The sources of the mirror rows join the same m2 lines.

The filter and hold resistors of 1 MΩ (995 µm of res_high_po_0p35) are drawn as ten straight strips of 99.5 µm each, joined in series on metal1, and the schematic now lists them as ten equal segments (XRf0 to XRf9, XRh0 to XRh9), which LVS merges in series. No device size changed.

## 2 Wiring capacitance

The schematic held estimated wire loads to vss, which the extraction now supplies. Magic's extraction (capacitance only, from `signoff run signoff/whirl_vco_tail.toml --out /work/runs/lay_tail/so_full`, netlists/whirl_vco_tail.spice) gives 2,577 fF of wiring in all (whirl_vco_tail.wiring_fF). The nets that replaced the estimates are listed in the following table.

| Net | Estimate removed | Extracted, to vss | Extracted, to other nets |
|---|---|---|---|
| outp | 20 fF (Cwop) | 6.7 fF | 309.6 fF to gate4, 0.2 fF to sn |
| outn | 20 fF (Cwon) | 6.7 fF | 309.6 fF to gate3, 0.2 fF to sp |
| sp | 6 fF (Cwsp) | 8.5 fF | 66.3 fF to tail, 9.2 fF to gate3 |
| sn | 6 fF (Cwsn) | 8.5 fF | 66.3 fF to tail, 9.2 fF to gate4 |
| tail | 4 fF (Cwtail) | 9.4 fF | 132.6 fF to sp and sn, 38.2 fF to mirror, 17.2 fF to the pair gates |

The tank nets load the tank with 6.7 fF each to vss, a third of the estimate, and the two halves agree to 0.01 fF. The 309.6 fF between each tank net and its pair gate is the coupling capacitor's own top-plate metal4 over its bottom-plate metal3 (84 aF/µm² in Magic's rules), which Magic counts as wiring in addition to the MIM device, 4.3 % on top of its 7.2 pF. It lies across the coupling capacitor, so it raises the share of the swing that reaches the gate, and loads the tank only through the gate. The 66 fF from each drain to the tail is most likely the coupling between the pair's own drain and source stripes, which alternate at a 0.48 µm pitch.

## 3 Block row

The configuration signoff/whirl_vco_tail.toml judges the row tail_steering on the extracted block. Its bench (benches/vco_tail.sp, with benches/vco_tail.py reading the waveforms through the vco bench's own steer_share) drives outp and outn with a 2.4 GHz sine of 0.666 V each around vdd, the tank's amplitude from the vco bench at tt (section 4). The drains see the core's source network (its C1 and two C2/2 MIM units and a copy of its 400/0.15 µm low-Vt transistor, which holds the sources at their level of about 0.6 V), ibias is fed 50 µA as in the vco bench's stand-ins, and the trim is at code 01. The drain currents are read through 0 V meters, since the extraction renames the devices. The share is M3's share of the tail at each minimum of outp, averaged over the last 5 ns of a 20 ns run.

The figures are listed in the following table (extracted layout, `signoff run signoff/whirl_vco_tail.toml --out /work/runs/lay_tail/so_full`, which ended SIGNOFF PASS with DRC clean in Magic and in the kit's KLayout deck, LVS a unique match and the planted fault caught, 97 s of user CPU for the whole run, and again with the same figures in /work/runs/lay_tail/so_final after the bench changes of section 6, 131 s).

| Corner | Steering share | Tail current |
|---|---|---|
| tt, 1.80 V, 25 °C | 98.65 % | 6.883 mA |
| ss, 1.71 V, 125 °C | 98.22 % | 6.761 mA |
| ff, 1.89 V, -40 °C | 99.07 % | 6.912 mA |

On the schematic the same bench reads 98.9 % and 6.74 mA at tt (`signoff sim signoff/whirl_vco_tail.toml tail --corner tt --schematic --out /work/runs/lay_tail/tail_tt_schematic`). The row holds by 8 points at every corner.

The fault tail_pair_missing_contact (tests/faults/tail_pair_missing_contact.patch) leaves out the via1 between M3's middle drain stripe and its sp strap. LVS catches it, with 11 nfet groups in the layout against 10 in the schematic.

## 4 VCO bench before and after

In signoff/whirl.toml the block now has its layout, so every bench that lists whirl_vco_tail simulates its extraction. The vco bench was run at tt on the schematic before the change (`signoff sim signoff/whirl.toml vco --corner tt --out /work/runs/lay_tail/vco_before`, 204 s of user CPU). On the extracted tail (`--out /work/runs/lay_tail/vco_after`) its band table, start-up and lock runs completed, and its kick run stopped on the device names (section 6), after 2,228 s of user CPU in all. A second run with the bench mended (vco_after2) passed the bench's time-out of 40 minutes on the loaded machine before its band table was done and gave no figure. The kick run was then run on its own on the first run's extracted netlist, with the mended bench's deck pieces and figure functions, at the lock point that the first run's band table gives (/work/runs/lay_tail/after_kick, `python3 kick.py`, 130 s of user CPU), and the figures of the band table and the start-up gain were read from the first run's waveform files with the bench's own functions. The other blocks are still their schematics in both.

The figures at tt are listed in the following table.

| Figure | Row | Before (schematic) | After (extracted tail) |
|---|---|---|---|
| cover_low_ghz | at most 2.34 | 2.1484 | 2.1334 |
| cover_high_ghz | at least 2.46 | 2.6744 | 2.6433 |
| overlap_min_pct | at least 30 | 127.62 | 128.46 |
| startup_gain (band 15) | at least 3 | 4.143 | 3.995 |
| startup_gain_band0 | | 5.406 | 5.169 |
| c2_over_c1 | 3.95 to 4.05 | 4.000 | 4.000 (the core is still its schematic) |
| kvco_mhz_per_v | 56 to 84 | 92.27 (missed, pending) | 97.78 (missed) |
| lock band and vtune | | 7, 0.929 V | 6, 0.858 V |
| band_step_min_mhz | at least 22 | 22.965 | 22.161 |
| band_step_max_mhz | at most 40 | 38.068 | 36.795 |
| fine_range_steps_min | at least 1.7 | 2.250 | 2.253 |
| amplitude_v | | 0.6655 | 0.6708 |
| peak_gate_v | at most 1.95 | 1.863 | 1.865 |
| tail_ma | | 6.877 | 6.917 |
| vco_power_mw | | 12.575 | 12.698 |
| kick_start_ns | | 6.775 | 6.358 |
| steer_share_pct | at least 90 | 100 | 100 |
| f_band0_ghz, f_band15_ghz | | 2.6328, 2.1830 | 2.6029, 2.1670 |

The extracted tail lowers the band centres by 1.1 % at band 0 and 0.7 % at band 15, which moves the lock from band 7 to band 6. The smallest band step falls by 0.8 MHz to 22.16 MHz, 0.16 MHz above its row, and the start-up gain falls by 4 %. Kvco was outside its row before the change and stays outside it, at a different band and vtune. Every other row holds. No device was resized, since no figure left a row that it met before.

## 5 Simulation cost of the extraction

Magic extracts every finger as its own transistor, so the tail's 14 transistors of the schematic become 651 in the extracted netlist. The tail bench's deck took 16.6 s of ngspice user CPU on it against 0.59 s on the schematic (/work/runs/lay_tail/schem_deck). The vco bench's band table (48 transients) took 1,931 s against 177 s, and the whole vco bench 2,228 s against 204 s (section 4). That run took 38 minutes on a loaded machine against the bench's time-out of 40, and the second run passed the time-out. CI runs the vco bench at three corners, so the extracted tail alone would add about 100 core-minutes to a budget of 120. The loop and model benches list the tail too and were not run.

Merging the parallel fingers of the extraction into one device each (w and nf summed, ad, as, pd and ps summed by net) was tried by hand on the tail bench at tt (/work/runs/lay_tail/merge, `python3 merge.py` on the extracted cells, then the bench's deck). It ran in 0.63 s against 16.6 s, and read 99.0 % and 6.813 mA against 98.65 % and 6.883 mA on the finger-by-finger netlist, a 1 % difference in the tail current from the model's treatment of nf. It was not adopted, since signoff characterises its own extraction, and a merged netlist would have to be built and listed as `extracted` in every configuration that simulates the block.

## 6 Failures met

| Check | Seen | Cause | Fix |
|---|---|---|---|
| DRC, capm.2b_a and capm.11 | the diode and vco_en lines on metal3 0.9 µm from XCf's MIM, in both decks | a MIM needs 1.2 µm (KLayout) and 1.34 µm (Magic) to unrelated metal3 | XCf moved 1 µm down |
| DRC, m3.6 | three via stacks with a metal3 pad of 0.2 µm² | the stacks' 0.5 by 0.4 µm boxes fall under the 0.24 µm² minimum area | via boxes made 0.5 µm square |
| DRC, via.5a | 32 markers on the straps of XMf and XMh | a 0.6 µm via1 box takes two cuts with 0.065 µm of metal1 at its ends, short of 0.085 µm | via1 boxes on 2 µm fingers made 0.67 µm |
| DRC, m3.2 | one notch at the vco_en via stack | the stub under the stack was 0.05 µm narrower than the stack | stub and trunk aligned with the stack |
| Bench | the first tt run of the tail bench stopped with no i(vmeterp) | wrdata keeps the meters' names in their own case (i(Vmeterp)) | the reader compares names in lower case |
| vco bench | the first run on the extracted tail stopped in its kick run with "no such vector @m.xvco.xtail.xm3...", after 2,228 s of user CPU (/work/runs/lay_tail/vco_after) | the bench read M3, M4 and XMD by their schematic names, which the extraction replaces by one name a finger | the vco bench, the power-up run and the jitter estimate's diode current now add the fingers found by gate net and drain net |
| vco bench | the first mended kick run read a tail current of zero (/work/runs/lay_tail/after_kick) | the fingers drawn the other way round were counted negatively, but ngspice gives every finger's id in the direction it conducts | the fingers add with one sign |
| vco bench | the second run on the extracted tail (/work/runs/lay_tail/vco_after2) passed the bench's 40-minute time-out before its band table was done | the extracted tail's 651 transistors (section 5) on a machine with a load average near 10 | none in this work, the figures of section 4 come from the first run and the kick run |

LVS matched on the first extraction. Not run in this work: the ss and ff corners of the vco bench, and the loop and model benches on the extracted tail. The model bench's jitter estimate still finds its noise sources by the schematic names xm3, xmsa, xmsb and xms0 of whirl_vco_tail, and on the extraction it stops with "whirl_vco_tail holds no single xm3" (read from its device list on the extracted netlist of the vco run, not from a model bench run). The power-up run's probes were checked on the same netlist (270 fingers of the base and the first trim source), but the run itself was not made.
