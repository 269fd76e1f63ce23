# Pump low-Vt PMOS length

## 1 Observation

The first DC deck of whirl_cp stopped before the operating point with "could not find a valid modelname" on the low-Vt PMOS steering switch (sky130_fd_pr__pfet_01v8_lvt, L = 0.15 um). The run was the forced-switch DC deck of benches/pump.py at tt.

## 2 Cause

The kit bins pfet_01v8_lvt from L = 0.35 um only. A shorter device has no model.

## 3 Fix

Every low-Vt PMOS in the pump, filter and monitor is drawn at L = 0.35 um or longer. The steering switches went from 32/0.15 to 64/0.35 to keep their on-resistance near 110 ohm at vtune = 1.3 V.
