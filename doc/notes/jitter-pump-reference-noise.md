# Pump noise over its jitter budget

## 1 Observation

The jitter estimate at tt (`python3 benches/jitter.py --corner tt --dir build/runs/jitter/tt`, schematic) gives 0.434 ps rms from the pump's output-current noise, against 0.2 ps in the design's jitter budget. The total of 0.49 ps still meets the specification's 1.5 ps and the 1.2 ps stretch row, but the pump takes most of it. The figures at ss and ff are in doc/notes/jitter-isf.md.

## 2 Cause

The pump's output noise was taken from .noise of whirl_cp with both switches steered to vtune at the lock vtune, icp code 01 and whirl_bias supplying iref. Its thermal floor is 3.4e-22 A²/Hz at tt, about eight times the 4e-23 A²/Hz expected from the channel noise of the two 150 µA output sources alone (gm near 2 mS each). The device contributions at 1 MHz, listed in the following table, come from the same deck (pump/pump_noise.dat in the run folder). The shares at ss and ff lie within 5 points of these.

| Device | Role | Share of the output noise at 1 MHz |
|---|---|---|
| XMnk | NMOS copy that sets the PMOS reference current | 63 % |
| XMn0m | NMOS base sink | 22 % |
| XMpr | PMOS reference diode | 10 % |
| XMp0m | PMOS base source | 3 % |

That table is of the first pump. On the four-times pump at ss the shares at 1 MHz are 61 % for XMnk, 14 % for XMpr, 10 % for XMnr and 6 % for XMn0m (/work/runs/pump_h/jit/base_ss, section 5).

The NMOS copy XMnk and the PMOS reference XMpr feed the PMOS sources only, so their noise reaches vtune multiplied by the mirror ratio and is not cancelled by the NMOS sinks, whose reference noise (XMnr) drives both sides alike. With the four-times pump the ratio is twelve at code 01 (one 50 µA unit against twelve), so the reference branch adds twelve times the output noise of one unit, where the base sink XMn0m adds one. The gate node vbp is not bare: it carries the gate capacitance of every PMOS mirror device (3.6 mm of width at 1 µm, some 20 pF), and the thermal part of XMnk's contribution falls away above 2 to 3 MHz (2.3e-21 A²/Hz at 1 MHz, 1.3e-22 A²/Hz at 10 MHz, ss). The loop passes the pump's noise up to its bandwidth, which lies below that pole, so the gate capacitance does not help.

## 3 Fix

Of the three changes first proposed, only a larger reference current works. A MIM capacitor on vbp and vbn adds little to the 20 pF of gate that is already there. An RC filter between each reference diode and its mirror gates adds the resistor's own noise, 4kTR times the square of the output transconductance (about 8 mS at code 01), which for any R that sets a useful pole exceeds the reference noise it removes. A longer XMnk or XMpr at the same current cannot lower its gm, because the copy must keep the unit's W/L to keep the current ratio. Running the PMOS reference branch at k units lowers the ratio to 12/k and raises the branch's gm k times, so its share of the output noise falls as 1/k.

## 4 Present pump

With the four-times pump at code 01 and the present filter, the pump adds 0.333 / 0.460 / 0.258 ps at tt / ss / ff in the hand runs (`python3 benches/jitter.py --corner C --dir /work/runs/noise/C`) and 0.296 ps at tt in the model bench (/work/runs/noise/model_tt), still over its 0.2 ps budget.

## 5 Attempts

The pump's term was computed by a scratch script that runs the jitter bench's own pump_density and on_time on a copied netlist and feeds them, with the lock point of one full run of the bench's lock_setting at ss (band 11, vtune 1.011 V, 81.9 MHz/V), through the same loop and integral (`python3 /work/runs/pump_h/jit/pumpjit.py ss DIR --replace CP --lock /work/runs/pump_h/jit/base_ss/lock.json`, schematic, estimate from .noise). Each variant costs about 0.6 core-minutes. On the present pump it gives 0.443 ps at ss, against 0.460 ps from the whole bench. The attempts are listed in the following table.

| Attempt | Change to whirl_cp (copy) | Run folder | Pump term at ss (ps) |
|---|---|---|---|
| none | present pump | /work/runs/pump_h/jit/base_ss | 0.443 |
| 1 | 3 pF of MIM from vbp to vdd and from vbn to vss | /work/runs/pump_h/jit/j1_mim3p_ss | 0.438 |
| 2 | 50 k of res_high_po between each reference diode and its mirror gates | /work/runs/pump_h/jit/j2_rc50k_ss | 0.565 |
| 3 | the same with 100 k | /work/runs/pump_h/jit/j3_rc100k_ss | 0.557 |
| 4 | PMOS reference branch at four units (XMnk, XMnkc, XMpr, XMprc four times as wide, XRp four in parallel) | /work/runs/pump_h/jit/j4_ref4_ss | 0.256 |
| 5 | the same at eight units | /work/runs/pump_h/jit/j5_ref8_ss | 0.199 |

In attempts 2 and 3 the resistors' thermal noise takes over from 100 kHz to 1 MHz (20 and 34 % of the output at 100 kHz for the two resistors of attempt 2). In attempts 4 and 5 Icp stays within 0.1 % (478.0, 478.4 and 478.4 µA), since every device of the branch keeps its unit's W/L. At eight units XMnk still gives half of the output noise at 1 MHz, and the branch draws 350 µA (0.6 mW) more.

The same script at tt, with its own run of lock_setting (band 15, vtune 0.757 V, 106.4 MHz/V), gives 0.362 ps on the present pump and 0.165 ps with the branch at eight units (/work/runs/pump_h/jit/base_tt and j5_ref8_tt). At ff the bench's lock_setting stops on the schematic, since the band it picks (15) tunes from 2.4925 to 2.5771 GHz and misses 2.4 GHz (/work/runs/pump_h/jit/base_ff), so ff was not run.

The best figure is 0.199 ps at ss, an estimate from the schematic with the reference branch at eight units, which meets the 0.2 ps line with no margin. It was not adopted. The pump's DC currents stay put, but whirl_cp is in the model, loop and spur benches, which were not rerun, and the branch's power is not in the plan. The present pump gives 0.333 / 0.460 / 0.258 ps at tt / ss / ff.
