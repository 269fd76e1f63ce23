# Filter bench forced no current

## 1 Observation

The first run of the R1 measurement in benches/pump.py (`python3 benches/pump.py --corner tt --dir /work/runs/pump/tt`, lpf deck) returned R1 = 0 ohm for both gear states instead of failing. The filter node stayed at its operating point for the whole run.

## 2 Cause

The PWL writer printed every level with four decimals, so the 10 uA forcing current became 0.0000 A. A zero voltage drop then divided into a zero resistance without any complaint.

## 3 Fix

Levels are now printed in general format with six significant digits. The bench also checks that the forced current ramps the filter at the rate of a 40 pF load (within a factor of two) and that the drop across R1 is positive, and it exits with an error otherwise.
