# Clock buffers, dividers and reference buffer

## 1 Design

Two copies of whirl_vco_buf turn the tank sine into CMOS clocks. The tank node is AC-coupled by a 50 fF MIM capacitor into an inverter that is self-biased at its trip point through a 43 kΩ res_high_po, and two further inverters square and drive the clock. The last inverter's gates are fed through a 1.3 to 1.5 kΩ res_high_po, which keeps the second stage's overshoot off them (VCO: clock buffer gate stress at ff). The buffer inverts, so clkp (from outp) is high while outp is low. clkp clocks whirl_div2 and the vcop sampler of the realignment retimer, and clkn (from outn) clocks whirl_gate and the vcon sampler.

whirl_div2 is a nine-transistor TSPC flip-flop with its inverted output fed back, followed by an inverter that drives the clock tree of the /12. Its reset pulls the precharged node low, which holds q low for as long as rst is high.

whirl_div12 divides the /2 output by 12 with static transmission-gate flip-flops in the order /2, /2, /3. The /3 is two flip-flops with a NOR feedback. Because the stages ripple, the /3 output is sampled again on clk by a TSPC flip-flop, so that div carries only the delay of one clk edge and does not depend on the ripple.

whirl_refbuf is a Schmitt trigger followed by one inverter. It switches near 1.10 V on a rising input and 0.72 V on a falling input at every corner.

## 2 Ports

The ports of the four cells are listed in the following table.

| Cell | Port | Direction | Function |
|---|---|---|---|
| whirl_vco_buf | in | in | tank node, sine of 0.3 to 0.7 V peak around vdd |
| whirl_vco_buf | out | out | CMOS clock, inverted from in |
| whirl_div2 | clk | in | clkp |
| whirl_div2 | rst | in | high holds q low |
| whirl_div2 | q | out | clk / 2, into clk of whirl_div12 |
| whirl_div12 | clk | in | q of whirl_div2 |
| whirl_div12 | vcop, vcon | in | clkp and clkn, used only by the retimer |
| whirl_div12 | ref | in | buffered reference from whirl_refbuf |
| whirl_div12 | sync | in | rising edge requests a realignment |
| whirl_div12 | rst2 | out | reset of whirl_div2 |
| whirl_div12 | div | out | clk / 12, 100 MHz in lock |
| whirl_refbuf | in | in | reference clock, 0 to vdd |
| whirl_refbuf | out | out | buffered reference |
| all | vdd, vss | supply | 1.8 V and ground |

Each buffer loads its tank node with 13 to 14.5 fF in parallel with 10 to 21 kΩ at 2.4 GHz over the corners and over 0.3 to 0.7 V of peak swing (14 fF and 16 kΩ at tt with 0.5 V). These figures include the estimated wire load of 8 fF on the tank route.

## 3 Realignment

A rising edge on sync sets the pend flip-flop, which holds the /12 in its preload state and raises rst2. The next rising edge of ref is taken by a TSPC flip-flop (gob falls), and the /12 leaves reset at once while the /2 stays held. Two TSPC samplers clocked by vcop and vcon then take gob, and whichever fires first pulls rst2 low through one NOR3 gate and clears pend. The /2 counts from the next rising edge of clkp. When the vcon sampler fired, that edge comes half a tank period later, so the release must reach the /2 in less than half a period. It does so in about 95 ps at tt.

The preload (q1 to q5 = 0 1 1 0 1) is a state of the divide-by-12 sequence whose first rising edge of div falls on the 12th clk edge after release, one reference period after the release edge. Two inverters in the div output path set the mean of the residual so that the ss and ff corners lie about equally far either side of zero.

Note that the retimer ignores a sync that rises within one reference period after a release, and after power-up until the first reference edge, because the samplers still hold pend clear.

## 4 Reference time-out

A sync that finds no reference edge would otherwise hold both dividers in reset, and clk_div would stop. While pend is set, a 90 kΩ res_high_po charges a 0.4 pF cap_mim_m3_1, and two inverters turn the ramp into the timeout signal. timeout forces gob low in the reference flip-flop, exactly as a reference edge that samples pend would, and the release then runs through the same samplers and NOR3. When pend clears, an NMOS discharges the ramp in about 1 ns, so the next sync gets the full delay.

The reference flip-flop carries a series PMOS above its output pull-up, opened by timeout. This is needed because a reference stopped high leaves the precharged node low and the pull-up on, which the pull-down alone could not overcome. The switch sits on the supply side, so gob gains only the drain of the small pull-down. The realignment residuals with a reference present are unchanged at every phase.

The time-out is 27 ns at tt, 39 ns at ss and 19 ns at ff. Even 30 % short at ff it is longer than a reference period plus the release, so a reference edge that arrives after a sync always wins. clk_div runs again about one reference period after the time-out, because the preload puts the first divided edge on the 12th clk edge after the release.

A reference that stays low after the time-out leaves gob low, and the samplers then hold pend clear. Further syncs are ignored and the dividers keep running until the reference returns, which is what the controller expects while the loss of reference is declared.

## 5 Testbench

benches/divider.py drives both buffers with a sine of 0.4 V peak around vdd through 100 Ω, in antiphase, and loads them with whirl_div2, whirl_div12 and 12 fF for the clock input of whirl_gate. div is loaded with 15 fF (PFD and controller) and the reference buffer output with 20 fF besides the retimer. The reference comes from a 0 to vdd source through 50 Ω, and sync through a kit inverter.

The figures are measured as follows:

1. max_input_ghz is the highest tank frequency at which every divided period after the release equals 24 input periods within a quarter of an input period, over at least 4 periods. Coarse runs step by 1.6 GHz from 2.4 GHz and bisect down to 0.2 GHz, and exact runs then settle the answer on the 0.1 GHz grid, so the figure is the one that exact runs alone would give.
2. max_div12_input_ghz is the same for the /12 alone, clocked by a pulse source with 30 ps edges through a kit inverter (sky130_fd_sc_hd__inv_4), with the first period after release left out because its clock runs through the release. This search steps by 0.8 GHz from 1.2 GHz.
3. realign_residual_ps is the first rising edge of div after each release minus the nearest rising edge of the buffered reference, at 2.4 GHz. One run holds 12 realignments, whose reference edges step by 1/12 of a tank period (35 ps) and so cover both tank phases, with 4 sync-to-reference leads (0.6, 3.1, 5.6 and 8.1 ns). The signed value of largest magnitude is printed.
4. refbuf_delay_ps is the mean delay from the reference buffer input to its output at vdd/2 on rising edges of 1 ns.
5. divider_power_mw is the supply power of both buffers, the /2 and the /12 at 2.4 GHz, averaged over 4 divided periods after release.
6. timeout_ns is the delay from a rising sync to the fall of rst2 when no reference edge comes. One run holds two such syncs at 2.4 GHz, the first with the reference stopped low for 2.5 ns before it, the second with the reference stopped high for 3 ns before it. The shorter of the two is printed.
7. timeout_release_ns is the delay from the same syncs to the first rising edge of div after the release, of which the later is printed. The divided period that follows must be 24 input periods within a quarter of an input period, or the bench fails.

The chain runs that find max_input_ghz give one reference edge at 0.2 ns, the sync at 3.2 ns and the realigning reference edge at 4 ns, so the tank buffers have settled from the operating point before the samplers must clear.

An exact run takes 50 time steps a tank cycle. A coarse run limits the step to 12.5 a cycle, and the realignment run is coarse except from 0.3 to 2 ns after the start of each reference ramp, where a tighter truncation tolerance sets the step. The time-out run is coarse throughout, which moves its figures by 10 to 20 ps. The cost of a corner and the check of these steps against exact runs are given in the note on the simulation cost of the divider and PFD clear benches.

## 6 Results

The results below come from benches/divider.py on the schematic, run once at each corner and at each crossing with 12 realignments and the time-out run (`python3 benches/divider.py --corner C [--temp T] [--vdd V] --dir RUNDIR`).

| Figure | tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C | Budget |
|---|---|---|---|---|---|---|
| max_input_ghz | 5.9 | 4.5 | 7.6 | 4.1 | 6.6 | 5 at tt, 3.1 at ss |
| max_div12_input_ghz | 2.7 | 2.1 | 3.4 | 1.9 | 2.8 | 1.55 at ss |
| realign_residual_ps | -211.6 | 304.2 | -296.3 | 291.3 | -234.1 | ±210 |
| refbuf_delay_ps | 327 | 397 | 267 | 400 | 325 | |
| divider_power_mw | 1.39 | 1.29 | 1.54 | 1.16 | 1.40 | 5.5 at tt (buffers and dividers) |
| timeout_ns | 27.4 | 39.3 | 19.4 | 33.3 | 24.0 | at least 14.3 (10 ns with 30 % margin) |
| timeout_release_ns | 37.1 | 48.9 | 29.1 | 43.0 | 33.7 | at most 60 |

At tt the twelve residuals are the same, phase by phase, as before the time-out was added, and the worst residuals at ss and ff are unchanged. The reference stopped low and stopped high gave the same time-out within 0.1 ns.

## 7 Open items

The realignment residual is larger than ±210 ps at ss and ff. The first divided edge can only fall on a rising edge of clkp, so over all tank phases the residual spans one full tank period (417 ps), and ±208 ps is reached only when the delays from ref to the samplers and from clkp to div sum to the ideal value. Those delays (about 420 ps at tt) move the centre of the residual by about +95 ps at ss and -85 ps at ff, and that shift adds directly to the half-period. Meeting ±210 ps at every corner would need a retimer whose decision tracks these delays, for example samplers clocked through a replica of the clkp-to-div path, with a release that is itself resynchronised to clkp. The relock budget should be checked against the measured residuals until then.
