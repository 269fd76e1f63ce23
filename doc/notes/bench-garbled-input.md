# Bench readers that passed garbled input

## 1 Seen

Known-answer tests of the benches' own readers gave a number, or an empty result, for input that should have stopped the bench. Every reader gave the right answer on clean input. The faults are listed in the table below.

| Bench | Reader | Input | Result before the fix |
|---|---|---|---|
| bias | printed | `i(vib) = nan` or `= inf` in the log | NaN or infinity returned as the current |
| bias | printed | `i(vib) =` with no value, or a word | IndexError or ValueError, outside the bench's error handling |
| vco | read_complex | AC table whose header names each vector once | columns paired into the wrong complex vectors |
| vco | frequency | NaN in v(outn) | a frequency from the remaining edges |
| gatecell | crossings | NaN in the output | no crossings, so no pulses |
| divider, pump | crossings | NaN in a waveform | the NaN samples skipped |

## 2 Cause

Python's float() accepts "nan" and "inf", and the bias bench's check for a zero operating point is false for NaN, so the figure would have been printed as nan. The AC reader checked only that the header and the data had the same number of columns. The private crossing finders compared samples with the level, and a NaN sample fails every comparison. The gate bench's wrapper of whirl.measure.crossings caught every MeasureError as "no crossing".

## 3 Fix

printed raises SimulationError on a missing, non-numeric or non-finite value. read_complex requires each vector name to appear twice in a row after the frequency. The divider, pump and VCO benches now call whirl.measure.crossings, which refuses NaN, and the wrappers in the divider, pump and gate benches return an empty result only when whirl.measure reports that no crossing of the asked direction exists. The printed figures of the bias, divider, pump, gate and VCO benches at tt are unchanged.

## 4 Run

No simulation and no corner is involved. The cases are kept in tests/test_bench_measurements.py and are run from the repository root by

    python3 -m pytest -q tests/test_bench_measurements.py
