# Noise-shifting Colpitts VCO

## 1 Design

The oscillator follows the noise-shifting differential Colpitts topology of the paper "A Noise-Shifting Differential Colpitts VCO" (Section IV, Fig. 6). Core devices M1 and M2 (whirl_vco_core, nfet_01v8_lvt, 400/0.15 µm) take their gate bias from vg through 4 MΩ into 5 pF, a pole near 6 kHz that also holds the gates at AC ground. The gate moves the amplitude and through it the frequency (about 180 MHz/V), so the pole keeps whirl_bias's noise on vg out of the band where the oscillator's noise counts (jitter-bias-lines.md). A transmission gate closed by tail_fast shorts the resistor from reset until the amplitude wait ends, as on the tail's filter (Section 9). C1 (0.300 pF) sits from each drain to its source, and C2/2 (0.600 pF) floats between the sources sp and sn, so C2 = 4 C1. C1 is one MIM unit of 12.1 µm and C2/2 is two such units in parallel, which holds the ratio at every MIM corner.

The tail pair M3 and M4 (whirl_vco_tail) has its drains at sp and sn and its sources on a common tail node. Each gate is driven through a 7.2 pF MIM from the opposite drain, so M3 (under M1) conducts while outn is high, which is the instant at which outp and M1's drain are at their minimum. The tail current therefore flows in the half whose core device is at its least sensitive point, and the noise of that current is injected where the impulse sensitivity is lowest. The pair's gates are biased from the ibias pin, one 7 k drop above the reference diode. The pair also adds negative conductance at start-up.

The tail source mirrors the current that whirl_bias sources into the reference diode (nfet_01v8 10/0.5), 52 µA at tt. That current comes from a weak-inversion beta multiplier, so it is PTAT over the res_high_po value, and the tail current therefore rises at hot, where the start-up gain per mA is lowest, and does not follow the PMOS or NMOS skew (doc/notes/vco-startup-crossings.md). The mirror gate is filtered by 1 MΩ and about 20 pF, a pole near 8 kHz, so that the noise of the diode, the bias and the resistor stays out of the tank above the loop's bandwidth. A switch driven by tail_fast shorts the resistor from reset to the end of the amplitude wait, and a second one shorts it while vco_en is low and for 0.4 to 0.8 µs after it rises (Tail source gate filter and its bypass, section 1). An NMOS switch gated by vco_en sits between the pair and the mirror, so a low vco_en stops the tail current while the filter stays charged, and the oscillator restarts from its bias.

The tank contains the centre-tapped coil (whirl_coil), the varactors (whirl_varactor), the switched bank (whirl_cap_bank) and the two clock buffers. The coil is a pi model of 1.1 nH a side with a series resistance of 1.508 Ω, which gives Q = 11 at 2.4 GHz, and an oxide capacitance of 40 fF and a substrate capacitance of 60 fF (with 10 k of substrate resistance) at each end. Its centre tap is tied to vdd in whirl_vco.

The varactors are inversion-mode pfet_01v8 devices (L = 0.25 µm) with their nwell at vdd. Each side is AC-coupled to the tank by 2 pF, and its gates follow vtune through 2 k. Each side is split in two parts, 110 µm with its channel at vbvar and 290 µm with its channel at 0.97 vdd from a divider inside the cell. The C-V step of each part lies about 0.85 V below its channel, so the two steps sit near 0.6 V and 0.9 V of vtune and together cover the pump's range. A higher vtune lowers the source-gate voltage and the capacitance, so the frequency rises with vtune (positive Kvco). The 2 k gate resistors and about 2.9 pF a side put a pole near 27 MHz on vtune. The channel nodes hold still up to 25 MHz, so the gate-to-channel voltages follow the gates within 1° and 3 %. chanb carries 80 pF to ground and chana 20 pF to chanb, which also lifts chana at power-up (varactor-control-lag.md).

The bank holds 15 switched units of 120 fF a side (binary weights 1, 2, 4 and 8) and a fixed 0.57 pF across the tank (0.79 pF before the bank was drawn, see Drawn capacitor bank, section 4). Each unit is a MIM on each side with a 40 µm NMOS switch between the two plates. A higher band code adds capacitance and lowers the frequency. A switch that is off has its plates held at 0.55 vdd, and a switch that is on has them at vdd/11, which keeps the gate oxide under 1.95 V against the second harmonic on the plates.

## 2 Ports

The ports of whirl_vco are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vtune | in | tuning voltage, 0.4 to 1.3 V, frequency rises with vtune |
| band3 to band0 | in | band code, a higher code lowers the frequency |
| itail1, itail0 | in | tail current trim (Section 3) |
| vco_en | in | high runs the oscillator, low opens the tail switch |
| tail_fast | in | high shorts the tail's gate filter resistor, from reset to the end of the amplitude wait; low in normal operation |
| ibias | in | current sourced by whirl_bias into the tail's reference diode, 52 µA at tt |
| vg | in | core gate bias from whirl_bias, 1.18 to 1.39 V over the corners |
| vbvar | in | varactor channel bias, about 1.45 V from whirl_bias |
| outp, outn | out | tank nodes, about 0.5 to 0.7 V peak a side around vdd |
| clkp, clkn | out | CMOS clocks from whirl_vco_buf on outp and outn |
| vdd, vss | supply | 1.8 V and ground |

The bias inputs load whirl_bias with gates and leakage only. The ibias pin sits near 1.15 V.

## 3 Tail current trim

The tail source is built from three mirror segments, with the itail bits switching the two trim segments in series with their drains. The code map is given in the following table, with the currents of codes other than 01 scaled from the mirror ratios. Code 01 is the nominal setting.

| itail1 itail0 | Share of nominal | Tail current at tt |
|---|---|---|
| 00 | 0.75 | 5.2 mA |
| 01 | 1.00 | 7.0 mA (measured 6.96 mA) |
| 10 | 1.25 | 8.7 mA |
| 11 | 1.50 | 10.4 mA |

Codes 10 and 11 lie above the 6 to 8 mA range of the tail current and are not meant for normal operation.

## 4 Bias

The bias levels from whirl_bias at each corner are listed in the following table. Every one feeds gates or a resistor into a decoupled node, so the oscillator draws no DC current from vg or vbvar.

| Input | tt | ss | ff | Load in the VCO |
|---|---|---|---|---|
| ibias | 52.0 µA | 58.2 µA | 49.9 µA | reference diode, pin near 1.1 to 1.2 V |
| vg | 1.262 V | 1.385 V | 1.180 V | 4 M into 5 pF, shorted while tail_fast is high |
| vbvar | 1.451 V | 1.292 V | 1.525 V | 10 k into 20 pF to chanb |

vg is set high at hot, where the tail pair needs headroom for its start-up gain, and low at cold, where a higher source node would raise the amplitude and with it the gate stress of the clock buffers. At ss the tail pair's gate peaks at the ibias pin voltage plus the amplitude, so vg and the tail current at ss are also bounded by the tail pair's own gate stress (doc/notes/vco-bias-gate-stress.md).

## 5 Verification

The testbench is benches/vco.py, run as `python3 benches/vco.py --corner tt --dir /work/runs/vco/tt`. It includes the kit header and the cell netlist, instantiates whirl_vco with whirl_bias, and drives the digital inputs through 100 Ω and vtune through 1 k with 1.33 pF. The clock buffers are part of whirl_vco, so the tank carries their real load.

Every frequency comes from a transient (trap, 7 ps maximum step) started from the operating point by a small differential kick, with 15 ns to settle and 12 ns (at least 20 cycles) of measurement. The bench fails when the amplitude of the measurement window differs by more than 3 % from that of the 5 ns before it. Each band is run at vtune 0.4, 0.85 and 1.3 V, and the lock band also at 0.625 and 1.075 V (every band at all five with --full-table, which the tuning plot uses). A band covers f(1.3 V) down to f(0.4 V). The lock band is the code whose f(0.85 V) is nearest 2.400 GHz, and Kvco is the slope over ±50 mV around the vtune where that band gives 2.400 GHz. With the channel nodes held by 100 pF, the lock runs on the extracted blocks read at most 115 ppm above the frequency reached at 100 ns, and Kvco 0.3 to 0.7 % low (Bench cost: vco and gatecell, section 3.1). The schematic with the older varactor read up to 780 ppm high.

The start-up gain is taken from AC analysis at the operating point. The active part (core and tail pair, with C1, C2, the coupling capacitors and all source-node parasitics) is fed from vdd through 1 H chokes, and the passive tank (coil, varactors, bank and buffers) is built separately. Each gets a differential AC current, and the gain is -Re(Y_active) / Re(Y_tank) at the frequency where Im(Y_active + Y_tank) = 0, at vtune = 0.85 V. C2/C1 is read from the MIM instances of whirl_vco_core with the kit's area capacitance and edge bias at the corner.

The kick start is a separate transient in the lock band, started from a differential charge of sqrt(kT/C) on the tank, with C taken from the lock frequency and the coil inductance. The amplitude, the tail current, the power and the gate stress are read from its last cycles. The gate stress is the largest gate-to-drain, gate-to-source or gate-to-bulk voltage of every thin-oxide transistor under whirl_vco, including the clock buffers. The steering figure is the share of the tail current carried by M3 at each minimum of outp.

## 6 Results

The figures of the schematic with whirl_bias are listed in the following table, from benches/vco.py at each corner (run folders build/runs/vco/fin2_tt, fin2_ss and fin2_ff). The crossings are recorded in doc/notes/vco-crossings.md.

| Figure | tt | ss | ff |
|---|---|---|---|
| cover_low_ghz | 2.145 | 2.023 | 2.263 |
| cover_high_ghz | 2.674 | 2.549 | 2.795 |
| overlap_min_pct | 119 | 80 | 152 |
| startup_gain_band0 | 5.41 | 4.62 | 5.93 |
| startup_gain_band15 | 4.14 | 3.42 | 4.67 |
| c2_over_c1 | 4.000 | 4.000 | 4.000 |
| lock_band | 7 | 3 | 11 |
| lock_vtune_v | 0.91 | 0.83 | 0.83 |
| kvco_mhz_per_v | 89 | 92 | 101 |
| band_step_min_mhz | 23.7 | 24.7 | 23.2 |
| band_step_max_mhz | 38.3 | 38.9 | 37.8 |
| fine_range_steps_min | 2.16 | 1.75 | 2.48 |
| f_band0_ghz | 2.637 | 2.515 | 2.753 |
| f_band15_ghz | 2.180 | 2.048 | 2.303 |
| amplitude_v | 0.68 | 0.71 | 0.66 |
| peak_gate_v | 1.865 | 1.907 | 1.949 |
| tail_ma | 7.10 | 7.84 | 6.78 |
| vco_power_mw | 12.97 | 13.62 | 13.07 |
| kick_start_ns | 6.8 | 6.8 | 6.4 |
| steer_share_pct | 100 | 100 | 100 |

The 2.34 to 2.46 GHz range is covered by bands 1 to 14 alone at every corner (2.168 to 2.634 GHz at tt, 2.047 to 2.509 GHz at ss and 2.285 to 2.755 GHz at ff), so one band is left to spare at each end. The largest gate stress in this table was on the clock buffer's output stage at tt and ff (1.949 V at ff) and on the tail pair's gate at ss (1.907 V). The buffer's output stage is now fed through a gate filter and reaches 1.894 V at ff, so the largest stress at ff is 1.930 V, on the tail enable switch (VCO: clock buffer gate stress at ff).

The tuning curves at tt are shown in doc/plots/vco_tuning_tt.png, and the tail steering over two cycles in doc/plots/vco_tail_steering.png, both drawn by benches/vco_plots.py from the tt run. At the minimum of outp, M3 carries the whole tail current and M4 none, and the reverse holds half a cycle later.

## 7 Limitations

Kvco at the lock point is 89.7 / 88.7 / 97.8 MHz/V at tt / ss / ff on the extracted blocks, 1.3 to 1.4 times the 70 MHz/V of the loop plan. The tank's swing spreads each varactor group's C-V step over most of the vtune window, so the lock point sits near the steepest part of the curve, and a smaller varactor lowers Kvco and the fine range in proportion. Group b at 250 µm gave 81.7 MHz/V with 1.81 steps at ss and still 91.2 MHz/V at ff. A reshaped varactor meets the budget at the corners in a what-if that was not adopted (VCO: Kvco at the lock point, section 5). The loop must be set for the measured Kvco.

The tank amplitude is 0.66 to 0.71 V a side with the nominal tail code, above the 0.5 V of the plan, and itail code 00 lowers it. The VCO power is 12.97 mW at tt, above the plan's 12.6 mW line. The band step falls to about 23 MHz at the lowest bands, because a binary bank of equal units gives a step that grows with the cube of the frequency. The 1.1 nH coil keeps Q = 11 at 2.4 GHz with a series resistance, so its Q falls to about 9.4 at the lowest band at ss, which sets the start-up gain there.

The tail current is PTAT over the res_high_po value, so it is largest at 1.71 V and 125 °C with low resistors (9.5 to 10.2 mA), where the tail pair's gate stress exceeds 1.95 V. At ff the largest gate stress is 1.930 V, on the tail enable switch. Standby was checked once by a transient at tt (Section 8) with the previous bias, not by the bench.

## 8 Standby

A transient at tt in the lock band (band 7, vtune 0.69 V, whirl_bias) took vco_en low at 15 ns and high again at 35 ns, with 30 ps edges through 100 Ω. The tank decayed within about 3 ns, and the clock buffers stopped. During standby the mirror gate moved from 0.757 V to 0.717 V, because the mirror drains fall to vss and pull the gate through their overlap capacitance, and it returned to 0.751 V within 3 ns of the restart. The clock buffers gave full swing within 1 ns of the rising vco_en, and the tank reached 0.65 V a side 7 ns after it (0.70 V final). The deck applied no kick at the restart. That run had the 100 k filter and a standby far shorter than the filter's time constant. After a standby longer than the filter the gate rests on the diode, and the restart lifts it, which the standby bypass now removes (VCO: tail current lifted at the restart after a long standby).

## 9 Core gate filter

The core gate takes vg through 4 MΩ into 5 pF. A transmission gate across the resistor is closed from reset until about 1.4 µs after tail_fast falls (1.17 to 1.66 µs over the corners), set by a node that tail_fast charges at once and that discharges through 1 MΩ into 2 pF. The delay lets the gate follow vg through the last part of its rise in whirl_bias, which continues for up to a microsecond after the amplitude wait ends (vco-core-gate-release.md). The ports of whirl_vco_core are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| outp, outn | inout | tank nodes, drains of the core pair |
| sp, sn | inout | sources of the core pair, drains of the tail pair |
| vg | in | core gate bias from whirl_bias |
| tail_fast | in | high closes the gate filter's bypass, which opens about 1.4 µs after it falls |
| vdd, vss | supply | 1.8 V for the bypass drive, and ground |

The power-up run at tt with this filter (`python3 /work/runs/core/powerup_tt3/run.py`, the deck of benches/powerup.py run to 5 µs with vg, the core gate and the bypass drive saved, schematic, 1925 s of user CPU) gave the figures of the following table. The counter that stands in for whirl_ctrl dropped tail_fast one clk_div edge before the edge that the bench's own check expects, so the bench's figures were read with that edge.

| Figure | tt |
|---|---|
| First steady clk_div edge (µs) | 1.351 |
| Tail current within 1 % from (µs) | 1.627 |
| tail_fast falls (µs) | 2.004 |
| Largest departure of the tail current after the fall (%) | 0.30 |
| Core gate at 90 / 99 / 99.9 % of vg's settled level (µs) | 1.55 / 1.99 / 2.19 |
| Core gate against vg's settled level when tail_fast falls (mV) | -17.7 |
| Bypass opens after tail_fast falls (µs) | 1.43 |
| Core gate against vg just before the opening (mV) | +0.54 |
| Step of the core gate at the opening (mV) | +0.22 |
| Core gate against vg at 5 µs (mV) | +1.40 |

After the opening the gate rose by a further 0.9 mV in 1.5 µs, and that charge leaves through the 25 µs pole. The cause was not traced. The rest of the oscillator's bias (the varactor channels, which settle within 1 mV only after about 7 µs) was still moving, and the models carry no gate current. A steady lock-band transient at tt rose by only 0.08 mV/µs at a 7 ps step and 0.23 mV/µs at 2.5 ps over 30 to 120 ns, and the gate's lift at the oscillator's start differed by 0.2 mV between the two steps (`ngspice -b kick_7.sp`, `kick_2.5.sp` in /work/runs/core/drift, 16 and 33 s of CPU), so part of it may be integration error on the 4 MΩ node. At 180 MHz/V the 1.4 mV is 0.25 MHz, 1 % of the smallest band step. The run was not carried past 5 µs, and ss and ff were not run with the whole VCO. The corners were run with whirl_bias and the core cell alone (vco-core-gate-release.md).
