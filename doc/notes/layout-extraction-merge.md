# Merged fingers in the extracted netlists

Magic writes every finger of a transistor as an instance of its own, so an extracted block holds several times the schematic's device count and simulates several times slower. The drawn blocks are therefore simulated from a copy of Magic's netlist in which the fingers of each device are merged back into one instance of nf fingers, as the schematics write them. Every extracted capacitor and every other element is kept.

## 1 Flow

For every drawn block with a Magic script (layout/CELL.tcl) and a configuration of its own (signoff/CELL.toml), `make extract` runs `signoff extract` and then layout/merge_fingers.py, which writes build/extracted/CELL_merged.spice. CI runs `make extract` after `make layout`. The block's `extracted` key, in its own configuration and in its [[cell]] entry of signoff/whirl.toml, names the merged file, so the pex check and every bench take it. signoff accepts such a netlist where it matches the schematic and holds at least half of Magic's capacitance.

signoff extract refuses a configuration whose `extracted` file does not exist yet. Magic's netlist is therefore extracted with a copy of the configuration without that key (build/extracted/CELL.toml).

## 2 Merge rule

Kit transistors (sky130_fd_pr__ models with nfet or pfet in the name) are merged where they agree in model, length, finger width, gate, bulk and the pair of drain and source in either order. The merged instance takes the first finger's name and node order and the values listed in the following table.

| Parameter | Merged value |
|---|---|
| nf | number of fingers (each instance's nf, 1 where it has none) |
| w | sum of the widths |
| ad, as, pd, ps | sums, with drain and source exchanged for a finger connected the other way round |
| l | unchanged |

The kit's subcircuit takes w as the total width of all nf fingers (its sheet resistance term is 361·nf/w), as the schematics do (w=290 nf=58). An instance with any other parameter (mult, nrd, sa) is left alone. A line that cannot be read, an empty or missing netlist, or a subcircuit without .ends stops the script with a message and a non-zero exit, and no file is written.

Magic puts the whole diffusion area and perimeter of a net on one finger (as = 174 µm² on one finger of the gaten side of group b, 0 on the others), so the sums carry Magic's total junction of each net.

## 3 whirl_varactor

The 160 fingers of the four varactors become four instances (nf = 58 and 22, w = 290 and 110 µm), which carry the same values as the hand comparison of the note "Drawn varactor pair (whirl_varactor)", section 6.3. The 22 MIM units, 12 resistors and 60 extracted capacitors are unchanged. `signoff run signoff/whirl_varactor.toml` was run with Magic's netlist (run folder /work/runs/lay_xt/signoff_before) and with the merged one (/work/runs/lay_xt/signoff_after). Both end SIGNOFF PASS, with the results listed in the following table.

| Figure | Magic's netlist | Merged fingers |
|---|---|---|
| lvs | 38 devices and 6 ports match | 38 devices and 6 ports match |
| wiring (whirl_varactor.wiring_fF) | 5 176.63 fF | 5 176.63 fF |
| span_ff at tt | 137.55 fF | 137.78 fF |
| span_ff at ss | 128.09 fF | 128.32 fF |
| span_ff at ff | 135.68 fF | 135.80 fF |
| user CPU time of the run | 33.2 s | 37.1 s |

The span rises by 0.23 fF (0.17 %) at tt and by less at the other corners. The kit's pfet gives every instance its own body network of fixed 50 Ω resistors (rbodymod = 1), which nf does not scale, so Magic's 58 fingers put 58 networks in parallel where the merged instance, like the schematic's, carries one. This was read from the kit's model file and was not separated by simulation.

## 4 VCO bench

`signoff sim signoff/whirl.toml vco --corner tt` was run once with the merged netlist of the final layout (run folder /work/runs/lay_xt, log vco_merged.log, decks in vco_merged_signoff_dir). The other blocks are schematics. The figures are listed in the following table against the two runs of the note "Drawn varactor pair (whirl_varactor)", section 5 (/work/runs/lay_var/vco_before and vco_after).

| Figure | Schematic | Magic's netlist | Merged fingers | Row |
|---|---|---|---|---|
| cover_low_ghz | 2.1484 | 2.1404 | 2.1403 | at most 2.34 |
| cover_high_ghz | 2.6744 | 2.6549 | 2.6565 | at least 2.46 |
| overlap_min_pct | 127.62 | 117.46 | 121.24 | at least 30 |
| startup_gain | 4.143 | 4.136 | 4.127 | at least 3 |
| kvco_mhz_per_v | 92.27 | 98.94 | 100.70 | 56 to 84 (missed, pending) |
| lock band, lock_vtune_v | 7, 0.929 V | 6, 0.755 V | 6, 0.754 V | none |
| fine_range_steps_min | 2.250 | 2.145 | 2.183 | at least 1.7 |
| band_step_min_mhz | 22.97 | 22.56 | 22.63 | at least 22 |
| band_step_max_mhz | 38.07 | 37.45 | 37.47 | at most 40 |
| f_band0_ghz, f_band15_ghz | 2.6328, 2.1830 | 2.6162, 2.1731 | 2.6166, 2.1730 | none |
| amplitude_v | 0.6655 | 0.6683 | 0.6658 | none |
| user CPU time | 218 s (3.64 core-minutes) | 719 s (11.98 core-minutes) | 248 s (4.14 core-minutes) | none |

The bench costs 2.9 times less than with Magic's netlist and 14 % more than on the schematic. The remainder was not traced. The merged cell still carries 60 extracted capacitors, and the difference lies within the 10 to 15 % by which user time varied from run to run on the shared machine (note "Bench cost: vco and gatecell", section 1). Every row keeps its status. The band edges agree with Magic's netlist within 0.06 %, while Kvco and the fine range read 1.8 % higher. The run with Magic's netlist simulated the layout before the substrate ring, which moved span_ff by -0.13 fF, so the differences in this table hold both the ring and the merge. Kvco was outside its row before and its pending row stands.

## 5 Not run

The vco bench was run at tt only. The loop, model and loopgain benches and CI were not run with the merged netlist.
