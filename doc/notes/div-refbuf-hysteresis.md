# div: reference buffer hysteresis too wide

## 1 Observation

A slow input ramp at tt showed the reference buffer switching at 1.26 V on the rising input and 0.49 V on the falling input. The intended window was about 0.2 V either side of mid-supply, and the wide window added about 150 ps of delay on a 1 ns input edge.

## 2 Cause

The feedback pair of the Schmitt trigger (n3, p3) was at minimum length and nearly as wide as the input stacks, so it moved the internal nodes too far.

## 3 Fix

Both feedback devices are now 0.42/0.5 um. The trips are 1.07 to 1.12 V rising and 0.71 to 0.74 V falling over tt, ss and ff.

## 4 Run

A 20 ns triangle from 0 V to vdd on whirl_refbuf alone, corners tt, ss and ff.
