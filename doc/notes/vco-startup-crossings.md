# VCO: start-up gain under 3 at the skewed and passive crossings

## 1 Seen

With the previous whirl_bias (strong-inversion beta multiplier, vg from a 0.42/0.15 nfet_01v8 replica), the start-up analysis of benches/vco.py (bands 0 and 15, schematic, the same AC deck as the bench) gave the gains in the following table at the three corners and at four crossings.

| Case | Process, res/cap, supply, temperature | ibias (µA) | vg (V) | Gain, band 15 |
|---|---|---|---|---|
| ss | ss, high, 1.71 V, 125 °C | 54.8 | 1.305 | 3.18 |
| sf hot | sf, high, 1.71 V, 125 °C | 50.5 | 1.108 | 2.86 |
| fs hot | fs, high, 1.71 V, 125 °C | 51.8 | 1.331 | 2.99 |
| ff, passives high | ff, high, 1.89 V, -40 °C | 31.4 | 1.276 | 2.72 |
| ss, passives low | ss, low, 1.71 V, 125 °C | 89.7 | 1.340 | 4.76 |

The ff corner itself gave 4.79 (run build/runs/vco/base_ff, the full bench).

## 2 Cause

Two separate causes were found by simulation.

The beta multiplier ran in strong inversion, so its current went as 1/(µ R²). With the res_high_po corner moving R by about ±14 %, ibias fell to 31 µA with fast devices and high passives and rose to 90 µA with slow devices and low passives. The start-up gain at a fixed temperature follows the tail current almost in proportion, so the passive crossing lost a third of it.

The vg replica was a narrow plain nfet (0.42 µm), while the core devices are 5 µm lvt fingers. At sf and 125 °C the narrow device's Vgs fell by 0.19 V against ss and the core's by only 0.09 V, so vg came to 1.108 V and the tail pair left saturation. With stiff bias sources at sf hot, vg from 1.1 to 1.3 V raised the gain from 2.83 to 2.98 at 50 µA, and from 2.55 to 3.55 at 60 µA.

The gain per mA of tail current at 125 °C is about 0.46, against 0.73 to 0.84 at -40 °C, so the tail current should rise with temperature and should not follow R.

## 3 Fix

The multiplier now runs in weak inversion (xmn1 100/1, xmn2 eight times wider, xrs 5.7 µm), so its current is n VT ln 8 over R, PTAT and only 1/R. The replica is one core finger (nfet_01v8_lvt, 5/0.15), and it sits on six R1 units fed by about 1.3 multiplier branches and about an eighth of the pump reference. vg is then the core Vgs plus a drop that rises with temperature, 1.18 V at ff, 1.26 V at tt and 1.385 V at ss. The higher vg at hot keeps the tail pair in saturation, and the lower vg at cold keeps the ff amplitude under the gate-stress limit (doc/notes/vco-bias-gate-stress.md). The pump reference is unchanged, and its amplifier tail xmat was resized to stay half of xmn1.

## 4 Runs

The start-up gains of the final netlist at every corner and crossing are in doc/notes/vco-crossings.md, from full vco bench runs.
