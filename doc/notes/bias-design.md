# whirl_bias

## 1 Design

whirl_bias holds a beta multiplier, the pump reference and the three bias voltages of the oscillator and pump. The beta multiplier is a K = 8 pair of nfet_01v8 (100/1 and 800/1 um) over a res_high_po_0p35 source resistor, with a PMOS mirror of 10.4 uA a branch at tt. The pair runs in weak inversion (about 0.1 uA a square), so the voltage across the resistor is n VT ln 8 and the current is PTAT over R. A PMOS copy of five branches sources ibias into the diode of the VCO tail. The start-up gain of the oscillator needs more tail current at hot than at cold and should not follow the resistor corner, which this law gives (doc/notes/vco-startup-crossings.md).

The pump reference forces 19/36 of vdd across four series segments of the loop filter's R1 unit (res_high_po_1p41, l = 19.44 um). A five-transistor amplifier with an NMOS input pair drives the gate of the PMOS that feeds the resistor, and a second PMOS of the same size sources iref into the pump's diode. The product iref x R1 therefore follows vdd and the resistor ratio only. The amplifier is compensated by 2 pF of MIM on the PMOS gate. A step of 50 mV on vdd settles without overshoot at every corner.

A ladder of 36 equal res_high_po_0p35 units sets the amplifier input and vpre (17/36 of vdd). vg comes from an nfet_01v8_lvt replica of one core finger (5/0.15 um) whose source sits on six R1 units fed with about 1.3 multiplier branches (PTAT over R) and about an eighth of the pump reference (vdd over R). vg is therefore the core Vgs plus a drop that rises with temperature, about 1.18 V at ff, 1.26 V at tt and 1.385 V at ss, which gives the tail pair headroom at hot and keeps the oscillator amplitude down at cold. vbvar is vpre plus the source-gate voltage of a pfet_01v8 (W/L 10/0.15, nwell at vdd) biased at 1 uA from the beta multiplier, so the varactor C-V midpoint stays at vtune = vpre. vg, vbvar and vpre each carry 0.8 pF of MIM and must see gates only.

The start-up circuit holds node start high through a long weak PMOS while no current flows. An NMOS then sinks current from the PMOS mirror gate to vss until the multiplier's own diode voltage turns the detector on and start falls. The detector is 20/1 um wide, because vbn sits near the threshold in weak inversion and a minimum device could not pull start down against the pull-up. The pump reference has a start-up path of its own. xcp carries pgate up with the supply, so xmk pulls pgate down while vsense is below the threshold of xmkn, whose drain is held high by a weak PMOS (Pump reference late at a cold power-up).

## 2 Ports

The ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| ibias | out | 52 uA at tt sourced into the VCO tail diode, PTAT over R |
| iref | out | (19/36 vdd)/R sourced into the pump diode, 50 uA at tt |
| vg | out | VCO core gate bias, core Vgs plus a drop rising with temperature (1.18 to 1.39 V at the corners) |
| vpre | out | pump preset reference, 17/36 of vdd |
| vbvar | out | varactor channel bias, vpre + pfet source-gate voltage |
| vdd, vss | supply | 1.8 V and ground |

## 3 Results

The results below come from benches/bias.py on the schematic, with an nfet_01v8 diode of W/L 10/1 behind 4 k of res_high_po on ibias, a W/L 10/1 diode on iref, and the R1 of whirl_lpf measured by AC with gear low. Power is the whole vdd current of the block, including the two output currents. The crossings use the cases of doc/notes/vco-crossings.md (for example `python3 benches/bias.py --corner ss --process sf`), and each run has its folder build/runs/bias/fin2_CASE. They are listed in the following table.

| Figure | tt | ss | ff | ss cold | ff hot | sf hot | fs hot | sf cold | fs cold | ff, R/C high | ss, R/C low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ibias_ua | 52.01 | 58.22 | 49.94 | 38.57 | 72.88 | 56.73 | 56.08 | 52.09 | 51.25 | 37.03 | 77.66 |
| iref_ua | 50.27 | 39.95 | 63.02 | 43.33 | 52.48 | 39.71 | 39.62 | 63.52 | 63.44 | 47.30 | 53.25 |
| r1_kohm | 19.00 | 22.73 | 15.91 | 20.89 | 17.31 | 22.91 | 22.91 | 15.79 | 15.79 | 21.21 | 17.04 |
| iref_r1_v | 0.955 | 0.908 | 1.003 | 0.905 | 0.908 | 0.909 | 0.907 | 1.003 | 1.002 | 1.003 | 0.908 |
| vg_v | 1.262 | 1.385 | 1.180 | 1.256 | 1.280 | 1.279 | 1.381 | 1.181 | 1.291 | 1.180 | 1.389 |
| vpre_v | 0.8500 | 0.8075 | 0.8925 | 0.8075 | 0.8075 | 0.8075 | 0.8075 | 0.8925 | 0.8925 | 0.8925 | 0.8075 |
| vbvar_v | 1.451 | 1.292 | 1.525 | 1.593 | 1.122 | 1.264 | 1.157 | 1.685 | 1.572 | 1.517 | 1.307 |
| bias_power_mw | 0.370 | 0.331 | 0.436 | 0.284 | 0.425 | 0.326 | 0.325 | 0.443 | 0.443 | 0.327 | 0.441 |
| startup_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

iref x R1 stays within -5.2 % and +5.1 % of its tt value over these cases, and nearly all of that spread is the supply itself. ibias spans 37 to 78 uA. It is lowest at -40 C with high resistors and highest at 125 C with low resistors, as expected of a current that is PTAT over R.

The pump reference is unchanged by the weak-inversion multiplier. benches/pump.py at tt (build/runs/pump/fin2_tt) gave icp_ua = 199.85, icp_r1_v = 3.798 and mismatch_max_pct = 0.35, the same as before the change.

## 4 Start-up

The bench ramps vdd from zero in 1 us and in 10 us, with every node starting at zero, and requires both output currents within 5 % of their operating-point values 4 us after the ramp. The block starts in all eleven cases of the table. With the start-up transistor xms3 removed, the same bench at tt reads 93 nA on ibias after the 1 us ramp and prints startup_ok = 0, so the test does see a stuck multiplier.
