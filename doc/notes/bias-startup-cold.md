# Bias start-up held at low current at ss and -40 C

## 1 Seen

At the ss process with 1.71 V and -40 C (the slow-cold crossing), benches/bias.py printed startup_ok = 0. After both the 1 us and the 10 us vdd ramp, ibias settled at 2.7 uA and iref at zero, while the operating point gave 35.1 uA. The three sign-off corners passed.

## 2 Cause

The first start-up transistor (xms3) injected current from the PMOS mirror gate vbp straight into the NMOS diode node vbn. While start was high it tied the two nodes together, and they came to rest near 0.61 V. At ss and -40 C, Vtn + |Vtp| is close to 1.9 V, above the 1.71 V supply, so neither diode could turn on strongly through that path. vbn stayed below the threshold of the detector xms2, start stayed high, and the circuit held there.

## 3 Fix

xms3 now sinks current from vbp to vss. This turns the PMOS mirror on, and xmp4 drives vbn up to its full diode voltage, which switches xms2 on and start low. The sign-off corner values did not change.

## 4 Check

benches/bias.py was rerun at tt, ss, ff and both crossings, and over a sweep of five process and resistor pairings, -40, 25 and 125 C, and 1.71 and 1.89 V. Every run printed startup_ok = 1. The crossing was run by adding the corner (process ss, 1.71 V, -40 C, resistors high) to the corner table for that run only.
