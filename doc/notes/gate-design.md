# whirl_gate and whirl_outbuf

## 1 Design

whirl_gate passes the clkn clock of whirl_vco_buf to the output only in whole pulses. gate_en is retimed by two static master-slave flip-flops on the rising edge of clk, then passes a static latch that is transparent while clk is low, and a NOR of the inverted clock and the inverted latch output gives out = clk AND enable. Because the enable can change only while clk is low, every pulse at out starts and ends on a clock edge. The output carries pulses from the third rising edge of clk after gate_en is asserted, and stops within the same delay after it falls.

Every storage node is static. The master of each flip-flop stores through a NAND and the slave through a NOR, and the latch through a NAND, each with vco_en as its second input. While vco_en is low every node is driven to the closed state, whatever the clock does, so a clock stopped for 100 us or more in standby cannot leave a node that drifts open.

The clock is buffered into clkb and clkd for the pass gates. The output NOR takes its own phase clkn from one more inverter after clkd. This gives the latch two inverter delays more to settle at 3.1 GHz at ss. In return the latch path (pass pair and NAND) must stay slower than that inverter, because the latch opens one inverter before the NOR ends the high phase. The margin is about 60 ps at ss and 30 ps at ff.

whirl_outbuf is a chain of four inverters with a taper of about 3.2 and PMOS 2.3 times wider than NMOS, non-inverting from in to out. It drives 250 fF.

vco_en must not fall while the gate is open, because the clear acts asynchronously and would cut the pulse in progress. The controller closes the gate before it stops the VCO.

## 2 Ports

The ports of the two cells are listed in the following table.

| Cell | Port | Direction | Function |
|---|---|---|---|
| whirl_gate | clk | in | clkn from whirl_vco_buf, 2.16 to 2.64 GHz (3.1 GHz at ss) |
| whirl_gate | gate_en | in | asynchronous enable, high passes the clock |
| whirl_gate | vco_en | in | low clears every storage node to the closed state |
| whirl_gate | out | out | gated clock into whirl_outbuf |
| whirl_outbuf | in | in | gated clock from whirl_gate |
| whirl_outbuf | out | out | output clock into 250 fF |
| both | vdd, vss | supply | 1.8 V and ground |

The gate loads clk with one inverter of W/L 3/6 um over 0.15 um, about 12 fF.

## 3 Testbench

benches/gatecell.py drives a sine of 0.5 V amplitude through 100 ohm into whirl_vco_buf, whose output is loaded by the gate and by a kit inverter standing in for the clock input of the divide-by-12. gate_en and vco_en come through 50 ohm with 30 ps edges. The bench runs three cases at 2.4 GHz.

1. gate_en rises at 16 phases across one clock period and falls at 16 phases, ten periods later each time.
2. vco_en is low and the clock stopped for 1 us, with every storage node of the gate started by .ic in the state that would pass a pulse. The time step is free during the hold, since no input moves in it. vco_en then rises while the clock amplitude grows from 0.1 % of full scale with a time constant of three periods. gate_en rises 40 ns later and falls 20 ns after that.
3. The clock decays with a time constant of four periods while the gate is closed, and vco_en falls 5 ns later.

A pulse is a whole high or low phase of out at vdd/2 while out toggles. A low phase longer than two periods is a gap between bursts. An excursion that crosses 20 % (or 80 %) of vdd and turns back before vdd/2 counts as a runt, with its width taken at that level. A pulse is false when it starts more than four clock periods after gate_en fell and before gate_en rises again. The frequency sweep runs from 2.4 to 3.5 GHz and requires whole pulses (40 % of the period or more, 10 to 90 % swing) at the gate output and no pulse more than six periods after gate_en falls. Power is averaged over twelve periods with the gate open at 2.4 GHz. Edges are the mean 10 to 90 % times at out at 2.64 GHz.

## 4 Results

The results below come from benches/gatecell.py on the schematic with whirl_vco_buf.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| min_pulse_pct | 48.17 | 48.20 | 46.99 | 44.61 | 48.00 |
| standby_false_pulses | 0 | 0 | 0 | 0 | 0 |
| gate_max_ghz | 3.5 | 3.5 | 3.5 | 3.4 | 3.5 |
| gate_power_mw | 0.668 | 0.618 | 0.723 | 0.582 | 0.631 |
| outbuf_power_mw | 5.31 | 4.88 | 5.78 | 4.65 | 5.02 |
| out_rise_ps | 47.0 | 57.6 | 38.4 | 55.8 | 52.3 |
| out_fall_ps | 40.0 | 52.2 | 31.9 | 43.3 | 49.3 |
| out_swing_pct | 106.5 | 106.2 | 105.8 | 109.1 | 104.8 |

The swing exceeds 100 % because out overshoots both rails by a few tens of millivolts. The gate and buffer together take 5.98 mW at tt, above the 4 mW line of the power budget (gate-outbuf-power.md).
