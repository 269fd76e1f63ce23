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

The NMOS copy XMnk and the PMOS reference XMpr feed the PMOS sources only, so their noise reaches vtune multiplied by the mirror ratio (three at code 01) and is not cancelled by the NMOS sinks. The gate node vbp carries only its 20 fF wire load, so nothing filters that noise.

## 3 Fix

This stays open, because whirl_cp belongs to the pump design. Two changes would bring the pump under its budget. A MIM capacitor of a few pF from vbp to vdd (and from vbn to vss) filters the reference branches above a few MHz, and a longer XMnk and XMpr at the same current lower their gm and flicker. The pump's thermal part is weighted by the PFD on-time share (3.5 % at tt), so a shorter reset delay would also help, but it is set by the dead zone.

## 4 Present pump

With the four-times pump at code 01 and the present filter, the pump adds 0.333 / 0.460 / 0.258 ps at tt / ss / ff in the hand runs (`python3 benches/jitter.py --corner C --dir /work/runs/noise/C`) and 0.296 ps at tt in the model bench (/work/runs/noise/model_tt), still over its 0.2 ps budget.
