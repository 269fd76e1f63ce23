# PFD, charge pump, loop filter and vtune monitor

## 1 Design

The phase detector (whirl_pfd) is a tri-state PFD made of two kit flip-flops (sky130_fd_sc_hd__dfrbp_1) with D tied high. ref sets the up flip-flop and div sets the down flip-flop, so up is asserted while ref leads div. An AND-NOR gate (sky130_fd_sc_hd__a21oi_1) of both outputs and two kit buffers reset them, which holds both outputs on for 270 to 520 ps at zero error and keeps the pump out of its dead zone. The third input of that gate is clr, which whirl_pll drives from rst2 of the divider. It holds both flip-flops reset while the dividers are held, so the reference edge that releases them is ignored and the first pair is the next reference edge with the first divided edge (see the note "model: relock from standby misses 2 µs at ss and ff", section 5). Four inverters drive up, upb, dn and dnb from the true and complement outputs.

The lock-window flag wide is made inside the PFD. A poly-and-MIM RC with a fast discharge asserts a long flag when either output stays on for longer than about 1.2 ns. A one-shot started by the leading edge of each cycle opens a window of about 2.3 ns, timed by a second RC of the same kind. The long flag is caught during the window and copied into the wide flip-flop when the window closes. wide therefore changes about 2.5 ns after the leading edge of the cycle that it describes and holds for a whole reference cycle, so a register clocked on the rising div edge reads it with at least 5 ns of margin at 9 ns of error.

The charge pump (whirl_cp) mirrors the 50 uA that whirl_bias sources into iref. Both mirrors are self-biased low-voltage cascodes in which a 4 k resistor sets the cascode gate 0.2 V from the mirror gate, so every mirror device runs at the same Vds of about 0.2 V. The sources are built of 50 uA units in two slices. The first slice steers between vtune and a dump node through a switch pair of each type (128/0.35 low-Vt PMOS, 128/0.35 NMOS). The gear slice is the first slice repeated twice, finger for finger, with its own pairs on nodes of its own. Each pair is driven by a hand-written chain from up or dn alone (a NAND with live, an even and an odd branch of equal depth, and a weak cross-coupled pair between them), the up and down chains are copies, and each vtune switch has a dummy of seven of its sixteen fingers on vtune, driven by the opposite phase, so the gate edges leave vtune nearly still within a pulse. The down chain's pulse is stretched by about 8 ps against the PFD's own up excess at zero error. The dump node is held at vtune by a unity-gain follower with a low-Vt NMOS pair and a low-Vt PMOS load (200 uA, 8 pF on its output). The sources and the follower stay on in every mode, and out of gear the gear slice's sources run into the dump node, so near lock the switches see no voltage step when they change over and a gear change moves no bias node.

The loop filter (whirl_lpf) is R1 of nine 4.75 k segments of res_high_po_1p41 (l = 19.44 um) as three groups of three in parallel (4.75 k) in series with C1 of 32 plates of 5 pF MIM (160 pF, 0.0795 mm² of plate), and C2 of one 1.33 pF plate from vtune to vss. A transmission gate shorts the two groups next to C1 in gear. The pump reference resistor in whirl_bias uses the same type, width and segment length, so Icp times R1 holds over corners.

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
| whirl_cp | up, dn | in | switch requests from whirl_pfd |
| whirl_cp | upb, dnb | in | not used inside (kept for the instances) |
| whirl_cp | en | in | low steers both sources to the dump node |
| whirl_cp | preset | in | high connects vtune to vhold and steers both sources to the dump node |
| whirl_cp | gear | in | high multiplies the pump current by 3 |
| whirl_cp | icp1, icp0 | in | current trim, see section 3 |
| whirl_cp | iref | in | 50 uA sourced by whirl_bias, pin near 0.91 V (0.86 V at ss) |
| whirl_cp | vhold | in | held tap from whirl_vtdac, reaching vtune through the preset switch only |
| whirl_cp | vtune | out | pump output (up sources current into vtune) |
| whirl_lpf | vtune | inout | filter node |
| whirl_lpf | gear | in | high shorts two thirds of R1 |
| whirl_vtmon | vtune | in | monitored node (gate load only) |
| whirl_vtmon | vt_lo | out | high while vtune is below 0.6 V |
| whirl_vtmon | vt_hi | out | high while vtune is above 1.1 V |

## 3 Operation

In normal operation en is high and preset low. The pump current is set by icp1 and icp0 as listed in the following table, and gear multiplies every code by 3 (measured 2.9999 at tt). The reset code 00 is the nominal 800 uA, and the loop runs at code 01.

| icp1 icp0 | Units of 50 uA | Current at tt |
|---|---|---|
| 00 | 16 | 800 uA (nominal) |
| 01 | 12 | 600 uA (75 %) |
| 10 | 20 | 1 mA (125 %) |
| 11 | 16 | 800 uA |

Icp follows iref, which whirl_bias makes proportional to vdd over the reference resistor. Icp itself spreads from 636 uA at ss to 1002 uA at ff, while Icp times R1 stays within 5 % of its tt value at the three corners. With en low both sources of both slices run into the dump node and vtune sees only switch and junction leakage. With preset high the sources are dumped as well, and a transmission gate connects vtune to vhold, which the follower in whirl_vtdac drives to the held tap (note "Tune-voltage hold (whirl_vtdac)"). From 0 V vtune settles within 10 mV of its preset level in 4.0 to 7.9 us, limited by the hold follower's current into C1. In gear the filter switch cuts R1 to about a third (measured ratio 0.342 to 0.348, the gate adding about 70 ohm).

The monitor thresholds are fixed fractions of vdd (12 and 22.5 units of 36.5), so they move in proportion to vdd, by 5 % at 1.71 and 1.89 V, as the taps of whirl_vtdac do. Temperature and process do not move them beyond a few mV because the ladder is one resistor type.

The dump follower can source or sink only part of one pump source. During acquisition with long pulses the dump node departs from vtune for part of the cycle, which costs only a small charge error while the loop is far from lock. Near lock the up and down pulses overlap and the dump node carries no net current.

## 4 Results

Each figure comes from `python3 benches/pump.py --corner CORNER --dir /work/runs/pump/final2/pump_CORNER` on the schematic with whirl_bias supplying iref and vpre (Pump of four times the current into a quarter of R1). The crossings were not run on this pump. The results are listed in the following table.

| Figure | Unit | tt | ss | ff |
|---|---|---|---|---|
| Icp, up current at 0.85 V, code 00 | uA | 799.4 | 635.7 | 1001.8 |
| Mismatch at vtune 0.4 V | % | 0.05 | 0.04 | 0.22 |
| Mismatch at vtune 0.85 V | % | -0.25 | -0.46 | -0.01 |
| Mismatch at vtune 1.3 V | % | -0.37 | -0.72 | -0.11 |
| Largest mismatch magnitude | % | 0.37 | 0.72 | 0.22 |
| Mismatch in gear at 0.85 V | % | -0.25 | -0.47 | -0.00 |
| Gear current ratio |  | 2.9999 | 2.9982 | 2.9999 |
| Code 01 current | % | 75.0 | 75.0 | 75.0 |
| Code 10 current | % | 125.0 | 125.0 | 125.0 |
| PFD on-time at zero error | ps | 290 | 446 | 190 |
| Charge per cycle at zero error | fC | -0.46 | -2.27 | -3.89 |
| Static phase offset | ps | -0.57 | -3.57 | -3.89 |
| Charge per cycle at zero error in gear | fC | +0.07 | -5.27 | -9.88 |
| Static phase offset in gear | ps | +0.03 | -2.76 | -3.29 |
| Offset step at the gear change | ps | +0.61 | +0.80 | +0.60 |
| wide misses (14 cases) |  | 0 | 0 | 0 |
| R1 | kohm | 4.750 | 5.683 | 3.979 |
| R1 in gear over R1 |  | 0.348 | 0.341 | 0.346 |
| Icp times R1 | V | 3.798 | 3.613 | 3.986 |
| vtune leakage with en low | nA | 0.009 | 2.49 | 0.010 |
| vt_lo trip point | V | 0.599 | 0.569 | 0.629 |
| vt_hi trip point | V | 1.102 | 1.048 | 1.156 |
| vtune minus vhold under preset | mV | -0.03 | -0.36 | -0.00 |
| Preset settling from 0 V to 10 mV | us | 5.76 | 7.91 | 4.04 |
| Pump and PFD power, out of gear | mW | 5.59 | 4.39 | 7.16 |
| Pump and PFD power, in gear | mW | 6.97 | 5.68 | 8.68 |

Mismatch is (Iup - Idn)/Icp from DC points with both switches forced onto a held vtune. The charge per cycle is measured with the PFD driving the pump at zero error into vtune held at 0.85 V, out of gear and in gear, and each static offset is that charge over the pump current in the same state. The wide misses count the cases of 0.5, 1.5, 2, 3, 5, 7 and 9 ns of error of both signs in which a kit flip-flop clocked by div read the wrong value at the first div edge after the cycle.

The model bench's static deck, with the loop's filter and edges at code 01, reads the settled offset +1.7 / +7.8 / +8.5 ps out of gear and +0.1 / +6.8 / +10.2 ps in gear at tt / ss / ff, so it moves by -1.6 / -1.1 / +1.7 ps at the gear change (Pump of four times the current into a quarter of R1, section 2).

## 5 Open points

The static deck's charge over current moves by -6.0 ps at ff when gear drops, against 3 ps, while its fitted offset moves by 1.7 ps. The dump follower's offset moves by about -20 mV/V over vtune, so the static charge moves with the lock vtune, and at ff and -40 C its tail leaves saturation below about 0.45 V. The pump puts 2.1 pF on vtune. The preset settling is set by the hold follower's current into C1 and is longer than the 1 us of the cold-start plan, although preset is held through the band search. The dump follower cannot carry a whole source, so a held phase error above about 1 ns disturbs the dump level during acquisition.
