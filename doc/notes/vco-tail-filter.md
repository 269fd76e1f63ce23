# Tail source gate filter and its bypass

## 1 Design

The tail source of whirl_vco_tail mirrors the reference diode XMD, fed by whirl_bias, into about 130 diode units, so the noise of the diode, of the bias and of the gate filter's resistor reaches the tank multiplied by the mirror's gain and through its dc ISF. The gate filter is now XRf of 1 MΩ (res_high_po_0p35, 995 µm) into XCf of 11 pF (74 µm square) and the mirror's own gate capacitance of about 9 pF, a pole near 8 kHz in place of about 150 kHz. Above its pole the resistor's noise at the gate falls as 1/(R C²), so at a fixed time constant a larger capacitor wins. The area went into the resistor instead (about 0.001 mm² for the strip against 0.0055 mm² of MIM), since the mirror devices, not the resistor, now set the noise from 1 MHz up (section 2). The mirror ratio was kept: a ratio four times lower would need four times the diode current from whirl_bias's output mirror.

A filter that slow would hold the tail off for tens of µs after power-up, so two low-Vt switches (2/0.15 µm) short XRf. XMf is driven by the new port tail_fast, which whirl_ctrl holds high from reset until the sequencer's amplitude wait ends. XMh is driven by the node hold, which follows the inverse of vco_en through 1 MΩ into 2 pF, so it shorts XRf through a standby and for 0.4 to 0.8 µs after vco_en rises (VCO: tail current lifted at the restart after a long standby). The series switch XMen still opens on vco_en, so the filter stays charged through standby. The port sits after vco_en in whirl_vco_tail, whirl_vco and whirl_pll, and every bench deck ties it low except the power-up run.

The devices on the slow node are listed in the following table.

| Device | Size | Reason |
|---|---|---|
| XRf | 1 MΩ, res_high_po_0p35, l = 995 µm | filter resistor, pole near 8 kHz with XCf and the mirror gates |
| XCf | 11 pF, cap_mim_m3_1, 74 × 74 µm | with 9 pF of mirror gate, halves the resistor's noise power against the gates alone |
| XMf | nfet_01v8_lvt 2/0.15 µm, gate tail_fast | low Vt so it conducts with its source near 0.8 V at 1.71 V and -40 °C, small so its channel and overlap charge (about 2 fC) move the gate by about 0.1 mV |
| XMh | nfet_01v8_lvt 2/0.15 µm, gate hold | as XMf |
| XMhn, XMhp, XRh, XCh | 0.42/0.84 µm inverter, 1 MΩ, 2 pF | hold follows the inverse of vco_en slowly, so XMh drains its channel charge into the diode as it opens |

Both ends of XMf and XMh sit at the diode's voltage once settled, so neither leaks by subthreshold current. The gate's DC offset from the diode, which is the leakage of the slow node times 1 MΩ, was read from the operating point of whirl_vco with whirl_bias (/work/runs/tail/leak, `python3 leak.py`). It is listed in the following table and stays under 0.06 mV, about 0.08 % of the tail current.

| Corner | tt, 25 °C | ss, 125 °C | ff, -40 °C | ff process, 125 °C | tt process, 125 °C | ss process, -40 °C |
|---|---|---|---|---|---|---|
| Gate minus diode | -0.002 mV | -0.057 mV | -0.001 mV | -0.046 mV | -0.052 mV | -0.002 mV |

## 2 Noise at the mirror node

benches/tail_noise.py runs .noise on whirl_bias and the tail source, with the mirror node brought out, held at its operating point by a source (0.256 V at tt, from the operating point of whirl_vco in band 7) and its current sensed by a 1 Ω transresistance, so that the diode, the filter, the bias and the mirror devices all count. The pair and the enable switch are off in this deck, so the mirror devices carry their own 6.40 mA. The densities at tt are listed in the following table (schematic, `python3 benches/tail_noise.py --corner tt --dir /work/runs/tail/noise/before_tt` on the netlist before the change and after_tt on the new one, 2 s of user CPU each).

| Frequency | Before, total | Before, network | After, total | After, network | Mirror devices alone |
|---|---|---|---|---|---|
| 10 kHz | 1.83e-16 A²/Hz | 1.82e-16 | 1.25e-16 | 1.24e-16 | 9.0e-19 |
| 100 kHz | 2.86e-17 | 2.84e-17 | 1.18e-18 | 1.05e-18 | 1.3e-19 |
| 1 MHz | 4.86e-19 | 4.65e-19 | 3.00e-20 | 8.8e-21 | 2.1e-20 |
| 3 MHz | 5.46e-20 | 4.46e-20 | 1.09e-20 | 9.6e-22 | 1.0e-20 |

The network is everything but the mirror devices. Before the change the filter resistor set the noise at 1 and 3 MHz (3.2e-19 and 3.7e-20 A²/Hz) and the diode's flicker set it at 100 kHz (1.5e-17). Now the network stays 27 to 53 times lower from 100 kHz to 3 MHz, the resistor is the largest part of it (8.3e-19 at 100 kHz, 9.3e-22 at 3 MHz), and the mirror devices' own noise sets the total from 1 MHz up. The jitter this removes is taken up in the jitter estimate, not here.

## 3 Power-up

benches/powerup.py ramps the supply from 0 V over 1 µs with whirl_bias, whirl_vco (tank, core, tail, varactors, bank and buffers) and whirl_div2 and whirl_div12 on the one supply. The controls stand at whirl_ctrl's reset values and rise with the supply, vtune follows the hold's middle tap through 1 kΩ, and the reference is absent, which the free-running /12 allows with div_sync low. rst_n is released as the ramp ends. tail_fast is high from reset and falls at the 66th rising clk_div edge after the release (two of the reset synchroniser and 64 of the amplitude wait), from an XSPICE counter that stands in for the controller. A kick of the tank's thermal charge every 2 ns stands in for its noise, since the symmetric deck has nothing else to start the differential mode. The run ends at 2.8 µs, and the bench fails when less than 0.4 µs follows the fall. The step limit is 20 ps (Power-up run: time step and cost).

The bench prints the time from the start of the ramp to the first edge of a steadily running clk_div (powerup_first_edge_us), the time after which the 10 ns mean of the tail current stays within 1 % of its final value (powerup_tail_settle_us, the final value being the mean of the last 100 ns), and the largest departure from the final value once tail_fast has fallen (powerup_after_fall_pct). The model bench runs it once at its corner, prints these figures, and starts its cold start from them. The figures are listed in the following table (schematic, `python3 benches/powerup.py --corner C --dir /work/runs/tail/powerup/C`, and `make powerup-cold` for ss at -40 °C).

| Figure | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|
| powerup_first_edge_us | 1.313 | 1.414 | 1.174 | 1.459 |
| tail_fast falls (µs) | 1.977 | 2.114 | 1.806 | 2.142 |
| powerup_tail_settle_us | 1.654 | 1.575 | 1.622 | 2.183 |
| powerup_after_fall_pct | 0.26 | 0.27 | 0.25 | 1.15 (fails) |
| Final tail current (mA) | 6.705 | 7.548 | 6.332 | 4.993 |
| Gate minus diode, last 100 ns (mV) | 0.67 | 0.23 | 0.77 | 1.16 |
| Divided period (ns) | 10.16 | 10.76 | 9.65 | 10.48 |
| User CPU of the run | 952 s | 571 s | 1142 s | 1266 s |
| Run folder under /work/runs/tail | model_tt2/powerup | powerup/ss3 | powerup/ff2 | powerup/ss_cold |

The tt run is the model bench's own (`python3 benches/model.py --corner tt --dir /work/runs/tail/model_tt2`), which printed cold_start_us 9.81 from the release and cold_start_ramp_us 10.81 from the start of the ramp, with the first band count 1.03 µs after the release (0.72 µs with the VCO running at the release), and took 28.6 core-minutes in all, 16 of them in the power-up run. At every corner run the tank starts after the release, so the controller's clock, and with it the cold start, begins at the first clk_div edge, 0.17 to 0.41 µs after the release. The tail is within 1 % about 0.65 µs after the ramp, 0.18 to 0.32 µs before tail_fast falls, and moves by 0.26 % at most afterwards. The mean of the gate's offset from the diode over the last 100 ns (0.7 to 0.8 mV) holds the second-harmonic charge coupled through the mirror's gate capacitance, not only the switch's charge, and what it does over the filter's 20 µs after the run ends was not simulated. The ss figures of the tail come from a second run (powerup/ss3), since the first ss run did not record the tail (Power-up run: a stop on tail_fast that neither stopped nor recorded); its first edge and the fall of tail_fast are from the first run.

At ss, -40 °C and 1.71 V (`make powerup-cold`, run once outside CI) the check fails. The tail settles only at 2.18 µs, 40 ns after tail_fast falls, and departs from its final value by 1.15 % after the fall, with the gate 1.16 mV above the diode over the last 100 ns. The tail still moves 0.85 µs after the ramp there. The cause is the late start of whirl_bias's pump reference at that case, which kept vg, and with it the amplitude and the mirror's drain voltage, moving across the fall of tail_fast. whirl_bias now has a start-up path for the reference, and the same run then gives 0.85 % (Pump reference late at a cold power-up). That run held the counter of section 3 and a 4 µs stop, and its bench failed first on a check of the time vector that was itself wrong (it took ngspice's repeated breakpoint points for a fault) and was then read with the corrected check.

## 4 Oscillator rows

The vco bench was run at each corner on the new netlist (`python3 benches/vco.py --corner C --dir /work/runs/tail/vco_C`, schematic). Its rows of the tail are listed in the following table, with the same bench on the netlist before the change at tt (/work/runs/tail/vco_base_tt).

| Figure | tt before | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| startup_gain, worse of band 0 and 15 | 4.143 | 4.143 | 3.419 | 4.671 | ≥ 3 |
| steer_share_pct | 100 | 100 | 100 | 100 | ≥ 90 |
| peak_gate_v | 1.864 | 1.863 | 1.910 | 1.949 | ≤ 1.95 |
| vco_power_mw | 12.96 | 12.58 | 13.34 | 12.61 | recorded |
| tail_ma | 7.09 | 6.88 | 7.68 | 6.54 | |
| amplitude_v | 0.683 | 0.661 | 0.693 | 0.642 | |
| User CPU | 193 s | 179 s | 148 s | 197 s | |

The start-up gain comes from .ac at the operating point, where the filter plays no part. The tail current, power, amplitude and gate stress come from a 60 ns run after a kick from the operating point. As the oscillation starts, the mirror drains rise from 0.256 V to about 0.40 V and lift the mirror gate through the gate capacitance by 2.8 mV, which the 20 µs filter keeps for the whole run (the 1.1 µs filter before kept about twice that). Those four figures therefore read a few % above the settled state in both netlists: the settled tail current at tt is 6.61 mA with 0.635 V a side in the restart run, and 6.70 mA in the power-up run, where tail_fast held the gate on the diode until the oscillation had settled. Kvco and the lock vtune moved with the same reading (92.0 against 87.5 MHz/V at tt). The kick run now holds tail_fast high, so its figures read the settled state (VCO: power read with the mirror gate lifted).

## 5 Open

The standby bypass was checked by one restart at tt. The controller output tail_fast is added to whirl_ctrl separately, and the power-up run stands in for it with the counter of section 3.
