# VCO: bank switch gate over the oxide limit at ff

## 1 Seen

`python3 benches/vco.py --corner ff` (bias stand-ins, lock band 12) gave peak_gate_v = 1.97 V, on the MSB switch of the bank. At tt the same switch reached 1.90 V.

## 2 Cause

The second harmonic of the tank reaches the plates of a switch that is on, because both plates move together through the MIM. It rode the on switch's plates below vss and, through the switch's gate capacitance, lifted its gate about 80 mV above vdd against the small second driver.

## 3 Fix

The plates of a switch that is on are now held at vdd/11 instead of vss, the second driver is four times stronger, and each switch gate carries a MIM decap of about twice its gate capacitance.
