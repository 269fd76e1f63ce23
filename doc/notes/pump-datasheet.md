# PFD, charge pump, loop filter and vtune monitor

This datasheet describes the pump of 200 uA into R1 of 19 k and C1 of 40 pF. The pump and filter on main now carry four times the current into 4.75 k and 160 pF (pump-four-times.md); the PFD and the vtune monitor are unchanged. Its figures are in the README, section 2.1.

## 1 Design

The phase detector (whirl_pfd) is a tri-state PFD made of two kit flip-flops (sky130_fd_sc_hd__dfrbp_1) with D tied high. ref sets the up flip-flop and div sets the down flip-flop, so up is asserted while ref leads div. An AND-NOR gate (sky130_fd_sc_hd__a21oi_1) of both outputs and two kit buffers reset them, which holds both outputs on for 270 to 520 ps at zero error and keeps the pump out of its dead zone. The third input of that gate is clr, which whirl_pll drives from rst2 of the divider. It holds both flip-flops reset while the dividers are held, so the reference edge that releases them is ignored and the first pair is the next reference edge with the first divided edge (see the note "model: relock from standby misses 2 µs at ss and ff", section 5). Four inverters drive up, upb, dn and dnb from the true and complement outputs.

The lock-window flag wide is made inside the PFD. A poly-and-MIM RC with a fast discharge asserts a long flag when either output stays on for longer than about 1.2 ns. A one-shot started by the leading edge of each cycle opens a window of about 2.3 ns, timed by a second RC of the same kind. The long flag is caught during the window and copied into the wide flip-flop when the window closes. wide therefore changes about 2.5 ns after the leading edge of the cycle that it describes and holds for a whole reference cycle, so a register clocked on the rising div edge reads it with at least 5 ns of margin at 9 ns of error.

The charge pump (whirl_cp) mirrors the 50 uA that whirl_bias sources into iref. Both mirrors are self-biased low-voltage cascodes in which a 4 k resistor sets the cascode gate 0.2 V from the mirror gate, so every mirror device runs at the same Vds of about 0.2 V. The up and down sources are built of 50 uA units. Each source steers between vtune and a dump node through a switch pair (32/0.35 low-Vt PMOS, 8/0.15 NMOS). The dump node is held at vtune by a unity-gain follower with a low-Vt NMOS pair and a low-Vt PMOS load, which works from 0.4 to 1.3 V at 1.71 V, with 2 pF on its output. The sources and the follower stay on in every mode, so near lock the switches see no voltage step when they change over.

The loop filter (whirl_lpf) is R1 of four 4.75 k segments of res_high_po_1p41 (l = 19.44 um) in series with C1 of eight 5 pF MIM plates, and C2 of one 1.33 pF plate from vtune to vss. A transmission gate shorts the two segments next to C1 in gear. The pump reference resistor in whirl_bias uses the same type, width and segment length, so Icp times R1 holds over corners.

The monitor (whirl_vtmon) compares vtune with two taps of its own ladder of 36.5 equal 5 k units of res_high_po_0p35 from vdd. vt_hi uses an NMOS pair and vt_lo a low-Vt PMOS pair, each followed by a second gain stage and inverters. When a comparator trips it shorts one unit between the taps, which gives about 20 mV of hysteresis centred on the threshold. vtune reaches gates only.

## 2 Ports

The ports of the four cells are listed in the following table. Digital levels are 0 and vdd.

| Cell | Port | Direction | Function |
|---|---|---|---|
| whirl_pfd | ref, div | in | buffered reference and divided VCO |
| whirl_pfd | clr | in | high holds both flip-flops reset (rst2 of whirl_div12, vss in the block benches) |
| whirl_pfd | up, upb | out | up request and its complement (up high while ref leads div) |
| whirl_pfd | dn, dnb | out | down request and its complement |
| whirl_pfd | wide | out | high for a whole cycle after a cycle whose up or dn pulse exceeded about 1.2 ns |
| whirl_cp | up, upb, dn, dnb | in | switch requests from whirl_pfd |
| whirl_cp | en | in | low steers both sources to the dump node |
| whirl_cp | preset | in | high connects vtune to vhold and steers both sources to the dump node |
| whirl_cp | gear | in | high multiplies the pump current by 4 |
| whirl_cp | icp1, icp0 | in | current trim, see section 3 |
| whirl_cp | iref | in | 50 uA sourced by whirl_bias, pin near 0.91 V (0.86 V at ss) |
| whirl_cp | vhold | in | held tap from whirl_vtdac, reaching vtune through the preset switch only |
| whirl_cp | vtune | out | pump output (up sources current into vtune) |
| whirl_lpf | vtune | inout | filter node |
| whirl_lpf | gear | in | high shorts half of R1 |
| whirl_vtmon | vtune | in | monitored node (gate load only) |
| whirl_vtmon | vt_lo | out | high while vtune is below 0.6 V |
| whirl_vtmon | vt_hi | out | high while vtune is above 1.1 V |

## 3 Operation

In normal operation en is high and preset low. The pump current is set by icp1 and icp0 as listed in the following table, and gear multiplies every code by 4 (measured 3.999 at tt). The reset code 00 is the nominal 200 uA.

| icp1 icp0 | Units of 50 uA | Current at tt |
|---|---|---|
| 00 | 4 | 200 uA (nominal) |
| 01 | 3 | 150 uA (75 %) |
| 10 | 5 | 250 uA (125 %) |
| 11 | 4 | 200 uA |

Icp follows iref, which whirl_bias makes proportional to vdd over the reference resistor. Icp itself spreads from 159 uA at ss to 250 uA at ff, while Icp times R1 stays within 5 % of its tt value at the three corners. With en low both sources run into the dump node and vtune sees only switch and junction leakage. With preset high the sources are dumped as well, and a transmission gate connects vtune to vhold, which the follower in whirl_vtdac drives to the held tap (vtdac-design.md). From 0 V vtune settles within 10 mV of its preset level in 2.4 to 2.9 us, limited by R1 C1 (0.76 us). In gear the filter switch halves R1 (measured ratio 0.51 to 0.52, the gate adding 0.2 to 0.3 k).

The monitor thresholds are fixed fractions of vdd (12 and 22.5 units of 36.5), so they move in proportion to vdd, by 5 % at 1.71 and 1.89 V, as the taps of whirl_vtdac do. Temperature and process do not move them beyond a few mV because the ladder is one resistor type.

The dump follower has a 50 uA tail and can source or sink only part of one pump source. During acquisition with long pulses the dump node departs from vtune for part of the cycle, which costs only a small charge error while the loop is far from lock. Near lock the up and down pulses overlap and the dump node carries no net current.

## 4 Results

Each figure comes from `python3 benches/pump.py --corner CORNER --dir /work/runs/pump/CORNER` on the schematic with whirl_bias supplying iref and vpre. The crossings were run with `--corner ss --temp -40` and `--corner ff --temp 125 --vdd 1.71`. The results are listed in the following table.

| Figure | Unit | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|---|
| Icp, up current at 0.85 V, code 00 | uA | 199.8 | 158.8 | 250.5 | 171.8 | 205.9 |
| Mismatch at vtune 0.4 V | % | 0.07 | 0.16 | 0.14 | -0.37 | 0.36 |
| Mismatch at vtune 0.85 V | % | -0.23 | -0.34 | -0.09 | -0.55 | -0.31 |
| Mismatch at vtune 1.3 V | % | -0.35 | -0.59 | -0.19 | -0.65 | -0.71 |
| Largest mismatch magnitude | % | 0.35 | 0.59 | 0.19 | 0.65 | 0.71 |
| Mismatch in gear at 0.85 V | % | -0.18 | -0.28 | -0.01 | -0.58 | -0.30 |
| Gear current ratio |  | 3.999 | 3.999 | 3.999 | 3.999 | 4.017 |
| Code 01 current | % | 75.0 | 75.0 | 75.0 | 75.0 | 76.0 |
| Code 10 current | % | 125.0 | 125.0 | 125.0 | 125.0 | 126.4 |
| PFD on-time at zero error | ps | 351 | 494 | 264 | 480 | 328 |
| Charge per cycle at zero error | fC | 0.24 | -1.08 | 1.73 | -0.73 | 2.29 |
| Static phase offset | ps | 1.2 | -6.8 | 6.9 | -4.3 | 11.1 |
| wide misses (14 cases) |  | 0 | 0 | 0 | 0 | 0 |
| R1 | kohm | 19.00 | 22.73 | 15.91 | 20.89 | 17.32 |
| R1 in gear over R1 |  | 0.515 | 0.508 | 0.513 | 0.516 | 0.511 |
| Icp times R1 | V | 3.797 | 3.610 | 3.986 | 3.589 | 3.566 |
| vtune leakage with en low | nA | 0.004 | 0.154 | 0.004 | 0.004 | 0.218 |
| vt_lo trip point | V | 0.599 | 0.569 | 0.629 | 0.569 | 0.570 |
| vt_hi trip point | V | 1.102 | 1.048 | 1.156 | 1.047 | 1.047 |
| vt_lo hysteresis | mV | 22.0 | 23.0 | 20.8 | 21.7 | 22.9 |
| vt_hi hysteresis | mV | 22.0 | 22.0 | 23.1 | 20.6 | 20.1 |
| Monitor supply current | uA | 24.0 | 19.7 | 29.4 | 19.5 | 25.3 |
| vtune minus vpre under preset | mV | 1.4 | -3.4 | 3.2 | -7.3 | 6.0 |
| Preset settling from 0 V to 10 mV | us | 2.35 | 2.93 | 1.72 | 2.98 | 2.11 |
| Pump and PFD power | mW | 0.764 | 0.609 | 0.968 | 0.624 | 0.762 |

The table predates the clear input of whirl_pfd, which replaced the NAND of the reset path by an AND-NOR. `python3 benches/pump.py --corner tt --dir build/runs/pfdclr/pump/tt` with the AND-NOR gave an on-time of 365 ps, a charge per cycle of 0.17 fC, a static offset of 0.84 ps and no wide misses at tt. Its current, mismatch, filter and monitor figures agree with the tt column within 0.01 in the table's units. The pump bench was not rerun at the other corners. The model bench's reading of the same on-time gave 274 ps at ff and 515 ps at ss (build/runs/pfdclr/model/ff and ss).

The two preset rows were measured while the preset follower was still part of whirl_cp and followed vpre from whirl_bias. With whirl_vtdac holding tap 32 the tt run gave the figures of vtdac-design.md, section 5.

Mismatch is (Iup - Idn)/Icp from DC points with both switches forced onto a held vtune. The charge per cycle is measured with the PFD driving the pump at zero error into vtune held at 0.85 V, and the static offset is that charge over Icp. The wide misses count the cases of 0.5, 1.5, 2, 3, 5, 7 and 9 ns of error of both signs in which a kit flip-flop clocked by div read the wrong value at the first div edge after the cycle. At 1 ns of error wide is low at ss and at the cold crossing, high at ff and at the hot crossing, and at tt it is high for ref leading and low for div leading, so the threshold lies between 0.5 and 1.5 ns everywhere.

The code and gear rows come from a single source forced onto vtune. At the hot crossing that reading carries the switch leakage of the railed dump node, which explains the 76 % and 126 % there. The leakage with en low is 0.15 nA at ss and 0.22 nA at the hot crossing (both at 125 C), which droops the filter by about 0.5 mV in 100 us of standby.

## 5 Open points

The static offset reaches 11 ps at the ff, 125 C, 1.71 V crossing and 7 ps at ss and ff, against 10 ps budgeted at ss, because the PMOS and NMOS switch edges track differently over process. Icp times R1 at that crossing is 6.1 % below tt, just outside the 6 % budget, and the shortfall is the 5 % supply drop that the vdd-proportional reference passes on. The preset settling is set by R1 C1 and is longer than the 1 us of the cold-start plan, although preset is held through the band search. The dump follower cannot carry a whole source, so a held phase error above about 1 ns disturbs the dump level during acquisition.
