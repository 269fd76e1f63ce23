# vtdac: comparator offset from device mismatch

## 1 Observation

With the kit's mismatch turned on, eight seeds of the comparator ramps at tt (24 comparators, at taps 0, 32 and 63) gave offsets with a standard deviation of 4.3 mV and a largest magnitude of 8.5 mV, against 0.2 to 1.9 mV without mismatch. With 14.2 mV of step and 2.8 mV of half hysteresis, an 8.5 mV offset puts the held error at 25.5 mV, over the plan's 25 mV.

## 2 Cause

Low-Vt devices match poorly in this kit (5.5 mV um for the NMOS and 10.9 mV um for the PMOS threshold). The pairs were 16 and 32 um2 and the mirrors 4 and 8 um2, and each comparison passes through two mirrors on the PMOS side, so the mirrors added about as much as the pairs.

## 3 Fix

The pairs were doubled in width (16/2 NMOS, 32/2 PMOS) and every mirror made 4 um long at the same W/L (4/4 NMOS, 8/4 PMOS), which keeps their headroom and quarters their threshold spread. Ten seeds of the comparator deck (30 comparators) then gave a standard deviation of 1.7 mV and a largest magnitude of 3.0 mV. With the tails later doubled for speed, ten seeds of the whole bench give 2.3 mV and 5.9 mV, and a largest held error of 23.3 mV (vtdac-design.md, section 6). That leaves little margin at three standard deviations, which stays open. Mismatch of the follower moves vhold by up to about 14 mV at the lowest tap, which the tracking takes out.

## 4 Run

The comparator deck of benches/hold.py at tt with MC_MM_SWITCH set to 1 and ngspice seeds 1 to 4 and 6 to 9 (before) and 1 to 10 (after), then `python3 benches/hold.py --corner tt --seed N` for seeds 1 to 10.
