# whirl_bias

## 1 Design

whirl_bias holds a beta multiplier, the pump reference and the three bias voltages of the oscillator and pump. The beta multiplier is a K = 8 pair of nfet_01v8 (100/1 and 800/1 um) over a res_high_po_0p35 source resistor, with a PMOS mirror of 10.4 uA a branch at tt. The pair runs in weak inversion (about 0.1 uA a square), so the voltage across the resistor is n VT ln 8 and the current is PTAT over R. A PMOS copy of five branches sources ibias into the diode of the VCO tail. The start-up gain of the oscillator needs more tail current at hot than at cold and should not follow the resistor corner, which this law gives (doc/notes/vco-startup-crossings.md).

The pump reference forces 19/36 of vdd across four series segments of the loop filter's R1 unit (res_high_po_1p41, l = 19.44 um). A five-transistor amplifier with an NMOS input pair drives the gate of the PMOS that feeds the resistor, and a second PMOS of the same size sources iref into the pump's diode. The product iref x R1 therefore follows vdd and the resistor ratio only. The amplifier is compensated by 2 pF of MIM on the PMOS gate. A step of 50 mV on vdd settles without overshoot at every corner.

A ladder of 36 equal res_high_po_0p35 units sets the amplifier input and vpre (17/36 of vdd). vg comes from an nfet_01v8_lvt replica of one core finger (5/0.15 um) whose source sits on six R1 units fed with about 1.3 multiplier branches (PTAT over R) and about an eighth of the pump reference (vdd over R). vg is therefore the core Vgs plus a drop that rises with temperature, about 1.18 V at ff, 1.26 V at tt and 1.385 V at ss, which gives the tail pair headroom at hot and keeps the oscillator amplitude down at cold. vbvar is vpre plus the source-gate voltage of a pfet_01v8 (W/L 10/0.15, nwell at vdd) biased at 1 uA from the beta multiplier, so the varactor C-V midpoint stays at vtune = vpre. vg, vbvar and vpre each carry 0.8 pF of MIM and must see gates only.

The start-up circuit holds node start high through a long weak PMOS while no current flows. An NMOS then sinks current from the PMOS mirror gate to vss until the multiplier's own diode voltage turns the detector on and start falls. The detector is 20/1 um wide, because vbn sits near the threshold in weak inversion and a minimum device could not pull start down against the pull-up.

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

The results below come from benches/bias.py on the schematic, with an nfet_01v8 diode of W/L 10/1 behind 4 k of res_high_po on ibias, a W/L 10/1 diode on iref, and the R1 of whirl_lpf measured by AC with gear low. Power is the whole vdd current of the block, including the two output currents.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| ibias_ua | 49.96 | 54.83 | 48.56 | 35.13 | 76.22 |
| iref_ua | 50.25 | 39.93 | 63.01 | 43.32 | 52.47 |
| r1_kohm | 19.00 | 22.73 | 15.91 | 20.89 | 17.31 |
| iref_r1_v | 0.955 | 0.908 | 1.003 | 0.905 | 0.908 |
| vg_v | 1.305 | 1.305 | 1.301 | 1.374 | 1.177 |
| vpre_v | 0.850 | 0.8075 | 0.8925 | 0.8075 | 0.8075 |
| vbvar_v | 1.450 | 1.289 | 1.524 | 1.591 | 1.124 |
| bias_power_mw | 0.349 | 0.303 | 0.419 | 0.264 | 0.409 |
| startup_ok | 1 | 1 | 1 | 1 | 1 |

iref x R1 stays within -5.3 % and +5.3 % of its tt value over every process, resistor corner, temperature from -40 to 125 C and supply of 1.71 or 1.89 V. Nearly all of that spread is the supply itself. ibias spans 30 to 93 uA over the same space, as expected of a constant-gm source.

## 4 Start-up

The bench ramps vdd from zero in 1 us and in 10 us, with every node starting at zero, and requires both output currents within 5 % of their operating-point values 4 us after the ramp. The block starts at all five corners in the table and over the 30-point sweep above. With the start-up transistor removed the same bench reads 0.5 nA on ibias, so the test does see a stuck multiplier.
