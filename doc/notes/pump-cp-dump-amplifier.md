# Dump amplifier too slow for a held phase error

## 1 Observation

A check run at the ff, 125 C, 1.71 V crossing held the phase error at +0.5 ns for five cycles with vtune held at 0.85 V (the lock-window deck of benches/pump.py with a fixed error). The charge per cycle fell from 106 fC in the first cycle to 90 fC in the fifth instead of settling, so the pump gain depended on the error history.

## 2 Cause

The dump amplifier had a 20 uA tail into 4 pF, which gives a settling time constant near 20 ns. Each 0.5 ns of error draws 100 fC from the dump node, and the node did not recover within a cycle. The down source then returned to vtune from a sagged dump level and took its node charge from vtune.

## 3 Fix

The tail is now 50 uA with a 40/0.5 low-Vt pair, and the dump capacitor is 2 pF. The same run then settles within one cycle (104, 101.5, 101.2, 101.2 fC). The pump power rises by about 0.05 mW.
