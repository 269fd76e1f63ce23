# Band pair with a shared centre not reported

## 1 Seen

Two bands with the same centre (2.38 to 2.42 GHz and 2.37 to 2.43 GHz) were passed to `coverage`. No error was raised, and the overlap share came out near 10^16 %.

## 2 Cause

The two centres were computed by floating point as values one unit in the last place apart. The step between them was therefore a tiny positive number instead of zero, and the check for a step of zero or less never fired.

## 3 Fix

A step smaller than 1e-9 of the centre frequency is treated as a shared centre, and `coverage` raises with both codes named. Note that two codes a fraction of a megahertz apart (a bank bit that does nothing) still give a large share for that pair. They fall under the band step budget (22 to 40 MHz), not under the overlap.

## 4 Run

The failure was shown by `python3 -m pytest -q tests` (test_shared_centre_raises in tests/test_bands.py), with no simulation and so no corner.
