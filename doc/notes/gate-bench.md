# Gate bench: output pulses through the controller's events

## 1 Design

benches/gate.sp runs whirl_vco with its coil, core, tail, varactors, bank and both clock buffers, biased by whirl_bias, and drives whirl_gate and whirl_outbuf into 250 fF from clkn, as whirl_pll wires them. clkp carries whirl_div2 (its output loaded by 20 fF for the divide-by-12's clock) and a copy of the divide-by-12's idle realignment sampler, and clkn carries a second copy, so each clock buffer sees its real load. The band is held at 1000 and vtune at 0.85 V (the middle tap) by ideal sources, as reset presets them, so the droop of vtune before a loss of reference is declared is not modelled. The gate starts closed (.ic on its storage nodes), as gate_en holds it from reset. A differential charge of kT/C size is injected at every start of the oscillator, because the transient has no device noise to start it.

One transient of 1.47 µs holds every event, at a step of at most 7.5 ps (1/50 of the period at 2.67 GHz, above band 1000 at every corner). benches/gate_post.py then reads the waveform and prints min_pulse_pct, the narrowest output pulse as a share of the clock's median period.

## 2 Timing

whirl_ctrl registers gate_en on clk_div, whose edges are tank edges, so the bench retimes its gate_en on the tank. The difference of the tank nodes and a copy delayed by a nominal quarter period form a quadrature pair, and their mix by a stepped share of the period crosses zero that share of a period after the tank does, at any frequency. An XSPICE flip-flop samples the controller's window on those crossings and drives gate_en through a 30 ps edge and 50 Ω. The share steps by 1/16 in the low half of each enable event. The events follow the order and the cycle counts that whirl_seq, whirl_refmon and whirl_ctrl give, as listed in the following table (one cycle is one clk_div period, 24 tank periods).

| Event | Controller | Bench |
|---|---|---|
| Enable | gate_en rises one cycle after LOCKED is entered and can fall on the next cycle | 16 events, gate_en high for one cycle and low for one |
| Loss of reference | gate_en falls on the cycle that enters NOREF, vco_en and tail_fast stay as they are | gate_en high for 3 cycles, then falls |
| Return of the reference | at least 32 clean cycles, REALIGN and 64 quiet cycles before gate_en rises; div_sync holds the divide-by-2 in reset | divide-by-2 reset for half a cycle, gate_en rises 2 cycles after the loss |
| Standby entry by stby | gate_en falls on entering ENTRY, vco_en falls when the standby flip-flop sets 6 cycles later (ENTRY 3, CLOSE 2, STOP 1) | the same, standby of 4 cycles |
| Standby exit by stby | vco_en rises at once, tail_fast stays low; 8 cycles of EXIT_WAIT, REALIGN and 64 quiet cycles before gate_en rises | gate_en rises 75 cycles after vco_en |
| Standby entry by en | tail_fast rises at once, gate_en falls on the third clk_div edge after en, vco_en 6 cycles later | tail_fast rises 2.5 cycles before gate_en falls, vco_en 6 cycles after |
| Standby exit by en | vco_en rises at once with tail_fast high; the gate opens only after the band search | the run ends 4.5 cycles after the restart, with the gate closed |

Only the gaps in which the gate holds a settled state with the oscillator running steadily are shortened: one cycle in place of at least 64 between enable events, and two in place of at least 98 between the loss and the return. The gate is static there after three tank periods, so the length of such a gap changes nothing that it passes. The wait after a standby exit is kept at its least real length, since the oscillator and its bias are still settling then. Each standby lasts 4 cycles, so the tail's standby bypass, which acts after a standby longer than its filter, is not exercised here.

## 3 Reading

A pulse is a high or low phase of out between two crossings of vdd/2 (whirl.measure.pulse_widths). An excursion past 20 % (or 80 %) of vdd that turns back before vdd/2 is a runt, with its width taken at that level. Every pulse of the run counts, the long low gaps between bursts included, so a runt anywhere sets the figure. A pulse is false when it starts more than four periods after gate_en fell and before it rises again. The script exits with an error, and prints no figure, when the waveform is missing or garbled, when vco_en does not fall and rise twice, when fewer than 16 enable events precede the first standby, when the rising or the falling edges of gate_en leave a gap wider than 2/16 of a period on the clock's phase circle, when gate_en holds a level for less than 20 periods, when the clock is not running 30 ns after a restart, or when an open interval passes fewer whole pulses than its length in periods less four.

## 4 Results

The bench was run once at each corner by `signoff sim signoff/whirl.toml gate --corner C` on the schematic, at commit 63e05a4. Its figures are listed in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| min_pulse_pct | 46.72 | 46.50 | 46.54 | ≥ 40 |
| false_pulses | 0 | 0 | 0 | |
| phase_gap_pct (widest gap of the enable phases) | 7.57 | 7.73 | 7.50 | |
| Clock period (ps) | 423.4 | 447.1 | 402.8 | |
| User CPU of the run (s) | 309 | 268 | 398 | |

At every corner each burst passed whole pulses from its third clock edge, at every enable phase, through the loss and return and after the standby exit, and no runt or false pulse appeared in either standby. High pulses were 46.7 to 47.1 % of the period at tt, 46.5 to 47.2 % at ss and 46.5 to 46.9 % at ff, and low pulses 52.7 % or more. The narrowest pulse is therefore the steady duty cycle of clkn through the gate and buffer, not an edge of the enable. It is below the 48.5 % of the gatecell bench, whose clock buffer is driven by an ideal sine. At ff the period is 402.8 ps, so the 7.5 ps step is 1/54 of it.

The user CPU is that of `signoff sim` under /usr/bin/time, ngspice and the post script together, while the machine carried three to seven other runs, so an idle core will take somewhat less. The bench therefore adds about 16 core-minutes to CI over the three corners, and its fault as much again. About half of each run is the 75-cycle wait after the standby exit.

## 5 Problems met

The first deck let the gate find its own operating point with clkn at mid-rail, and the output passed two pulses at 2.6 and 3.0 ns, before any enable, while the oscillator grew (/work/runs/gate/v_a). This is the bench's own power-up and not a case of the row, so the gate now starts closed by .ic. The first deck also ran with reltol=1e-4, as the vco bench does, which held the step near 3 ps and more than doubled the run time. With the default the step sits at its 7.5 ps limit between edges, and the pulse widths moved by 0.3 ps of 198 ps (/work/runs/gate/base3 against v_a).

The first run at ss stopped in the post script, whose enable phases left a gap of 0.127 of a period (/work/runs/gate/sim_ss_old). gate_en had fallen at the end of the sweep, risen for 40 ps and fallen again. The bridges that turn the tank's mix and the window into logic had a band of 2 mV and 0.2 V in which their input reads unknown, and the flip-flop, clocked by an unknown, drove gate_en to mid-supply for a moment. Both bridges now switch at a single threshold, and the script fails a run in which gate_en holds a level for less than 20 periods, since whirl_ctrl holds it for a clk_div cycle at least. The runs of section 4 were made after this change.

## 6 Planted fault

tests/faults/gate_latch_phase.patch swaps the clock phases of the latch's pass pair and keeper, so that the latch is transparent while clk is high. It was applied by hand to a copy of circuits/ and the deck was run once at tt (/work/runs/gate/fault_tt). min_pulse_pct fell to 29.94 %, so the bench catches it. The first pulse of every burst was cut to 29.9 to 30.4 % of the period and the last to 43.7 %, at every enable phase, and the narrowest was the first pulse after the standby exit. The fault was not run at ss or ff.

## 7 Runs

| Run | Command | Folder |
|---|---|---|
| tt, ss, ff | `/work/runs/gate/sim.sh C`, which times `signoff sim signoff/whirl.toml gate --corner C` | build/signoff/whirl.sim.gate, copied to /work/runs/gate/sim_C |
| fault at tt | `KIT=fault_tt /work/runs/gate/hand2.sh tt fault_tt`, the deck with the kit header and the patched cells, then `python3 benches/gate_post.py --dir /work/runs/gate/fault_tt --vdd 1.8` | /work/runs/gate/fault_tt |

## 8 Operating point at ss on the drawn blocks

In the CI run of fe750c3 (clean clone, /work/ci_k), the first with the gate bench on the drawn core, tail pair, varactors and bank, the deck stopped at ss before its first step with "Too many analog/event-driven solution alternations" at the retiming bridge Atick, and output_pulse had no value there. The quadrature mix that the bridge reads is exactly zero at the operating point, where the tank is still, so a threshold at zero flipped on every alternation. The threshold is now 1 mV, which moves the sampled crossing by about 0.1 ps at the tank's slope. `signoff sim signoff/whirl.toml gate --corner ss` then gave min_pulse_pct 48.34 % with no false pulse (383 s of user CPU, build/signoff/whirl.sim.gate in the main checkout, extracted blocks). The CI run gave 48.67 % at tt and 47.46 % at ff before the change, and the same run at tt after it gave 48.67 % again. ff was not rerun.
