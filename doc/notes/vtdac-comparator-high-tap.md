# vtdac: comparator offset at the high tap

## 1 Observation

The first comparator, two five-transistor amplifiers whose outputs were tied into one node, read -8 mV of offset at tap 63 (1.3 V) at tt, against 1.3 and -1.0 mV at taps 0 and 32. Longer devices made it worse (-11.5 mV), so gain was not the cause.

## 2 Cause

The NMOS pair's output device sat on the shared node. At a 1.3 V input the pair's source is near 0.8 V, so the node could not fall below about 0.8 V, which is where the second stage trips. The comparator needed a large overdrive before the node reached the trip point. At a 0.4 V input the PMOS pair has the same limit from the other side, so no single trip point suits both ends.

## 3 Fix

Both pairs now work into diode loads, and their four branch currents are mirrored onto one summing node (cz) on which no pair device sits. cz swings from rail to rail at every input level and balances where the mirrored currents cancel, so the second stage trips at the same point across the tap range. The offset is now within 2 mV at all three taps and every corner (vtdac-design.md, section 4).

## 4 Run

`python3 benches/hold.py --corner tt`, comparator ramps at taps 0, 32 and 63, on the first schematic and on the one with longer devices.
