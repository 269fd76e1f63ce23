# Spur bench: reference spur of the calibrated loop

## 1 Bench

benches/spur.py (bench spur) reads the reference spur of the locked loop at one corner, after band calibration. It runs in three steps, all on the schematic.

1. The band is found as the calibration finds it. A binary search, MSB first, runs one 27 ns band-table transient of the VCO at the preset vtune (0.85 V) for each trial code and keeps every bit that leaves the band above 2.40 GHz. The nearer of the last code and the next one is taken. This reads 4 or 5 bands in place of the 16 of the loop bench's table.
2. Kvco and the lock vtune come from two more transients of that band, 50 mV either side of the lock vtune that the band's preset frequency gives at 90 MHz/V. Kvco is the chord of the pair and the lock vtune its crossing of 2.40 GHz. The pair is placed again once if the crossing falls outside it.
3. The loop bench's settling deck is run from lock. The PFD, pump, filter, vtmon, hold (at the tap nearest the lock vtune) and bias are transistors, the varactors and tail are their loads, and the oscillator is the behavioural phase integrator of the settling run, whose frequency follows the varactor gate (xvar.gatep) on the pair's line. vtune and C1 start at the lock vtune with the preset open, gear is off and icp is code 01 throughout, and the pump is enabled at 20 ns. A first run of 17 ns reads where the divided edge lands, and the main run starts it 3 ps after the reference edge. The main run lasts 24 reference cycles of settling and a window of 10.

The spur is read from the FFT of xvar.gatep over the window. The drift between the window's first and last period means is taken out first, because a ramp leaks about 1/(πk) of its rise into bin k. A ripple of amplitude A_n at n times 100 MHz then gives a sideband of 20 log10(Kvco A_n / (2 n f_ref)). ref_spur_dbc is the worst of the first ten harmonics. The bench also prints the first three sidebands and gate ripples, the vtune ripple at 100 MHz, the Kvco used, the settled offset and spur_change_db, the change of the worst sideband from the window before.

## 2 Figures

The figures of one run at each corner are listed in the following table (schematic, `python3 benches/spur.py --corner C --dir /work/runs/spur/final_C`). The ss run under `signoff sim signoff/whirl.toml spur --corner ss --samples 0 -j 1` (/work/runs/spur/signoff_ss) printed the same figures.

| Figure | tt | ss |
|---|---|---|
| Band, lock vtune (V), tap | 7, 0.9238, 37 | 3, 0.8532, 35 |
| Kvco (MHz/V) | 92.40 | 90.42 |
| Gate ripple at 100, 200, 300 MHz (µV) | 36.8, 21.9, 15.6 | 44.7, 25.7, 17.9 |
| vtune ripple at 100 MHz (µV) | 119.1 | 188.8 |
| Sidebands at 100, 200, 300 MHz (dBc) | -95.4, -105.9, -112.4 | -93.9, -104.7, -111.4 |
| ref_spur_dbc (dBc) | -95.4 | -93.9 |
| Settled offset (ps) | +1.16 | +4.43 |
| spur_change_db (dB) | +0.51 | -0.03 |
| User CPU (core-minutes) | 2.71 | 2.78 |

The spur is about 54 dB inside the specification's -40 dBc at ss and 49 dB inside the -45 dBc stretch row. The first harmonic is the worst at both corners. The band-table transient reads Kvco about 3 % low (review_band_table_unsettled in signoff/pending), which puts every sideband about 0.3 dB low. The ff corner was not run.

The mismatch samples are given in sections 5 to 7.

## 3 Settling and time step

Long runs from lock give the settled figure that the window must reach. They are listed in the following table, with the worst sideband read on a 10-cycle window ending the given number of cycles after the pump is enabled (/work/runs/spur/long_ss, started 4.4 ps from the settled offset, and /work/runs/spur/long_tt, started 3.3 ps from it).

| Window end (cycles) | ss, without the drift taken out | ss | tt, without the drift taken out | tt |
|---|---|---|---|---|
| 20 | -91.06 | -93.40 | -100.75 | -95.92 |
| 25 | -91.03 | -93.67 | -99.68 | -95.93 |
| 35 | -92.49 | -93.71 | -96.42 | -94.88 |
| 45 | -93.83 | -93.76 | -94.62 | -95.26 |
| 60 | -94.03 | -93.76 | -95.32 | -95.52 |
| 90 | -93.74 | -93.76 | -95.53 | -95.53 |

Without the drift taken out the reading swung by up to 5 dB while vtune still moved by a fraction of a millivolt. The window ends at 34 cycles, where both corners read within about 0.7 dB of their settled value, and the run costs under 3 core-minutes. The remaining error at tt is the loop's own ringing, since the gate ripple moves with the offset as it settles.

The time step was checked at ss on runs started 4.4 ps from the settled offset and read at 50 cycles (/work/runs/spur/s44_5ps_ss, s44_ss and s44_20ps_ss). They are listed in the following table.

| Maximum step | ref_spur_dbc | Gate ripple at 100 MHz (µV) | User CPU (s) |
|---|---|---|---|
| 5 ps | -93.864 | 44.83 | 318 |
| 10 ps | -93.857 | 44.87 | 222 |
| 20 ps | -93.605 | 46.19 | 142 |

The bench runs at 10 ps, which is within 0.01 dB of the 5 ps run.

## 4 Cost

Each run takes the search and the pair (17 to 19 s), the 17 ns alignment run (10 to 11 s) and the 0.36 µs main run (134 to 138 s). The hand runs at tt and ss took 2.71 and 2.78 core-minutes, two at a time on a machine with a load average near 3. The signoff run at ss took 2.53 core-minutes. In CI the bench runs once at ss and ten times with mismatch, which is about 30 core-minutes.

## 5 Mismatch samples

Two samples were run by `signoff sim signoff/whirl.toml spur --corner tt --samples 2 -j 2` (/work/runs/spur/signoff_tt_s2). The nominal tt run there printed the figures of section 2. The samples are listed in the following table.

| Sample | ref_spur_dbc | Settled offset (ps) | Offset spread in the window (ps) | spur_change_db | User CPU (core-minutes) |
|---|---|---|---|---|---|
| 1 | -85.10 | -48.17 | 3.21 | +2.18 | 2.70 |
| 2 | -87.41 | +12.12 | 0.39 | +0.04 | 3.09 |

Both meet the -40 dBc row by more than 45 dB. Sample 1 was not settled, however. Mismatch moved its settled offset to about -42 ps, 45 ps from the bench's start of +3 ps, and the loop's slow tail had not died out in 24 cycles. The same sample started at -48 ps and run for 60 cycles of settling (/work/runs/spur/s1_settled, signoff's header and netlist of sample 1, 5.41 core-minutes) read -107.60 dBc with a settled offset of -41.64 ps, a spread of 0.03 ps and spur_change_db of -0.04 dB. A sample far from the start therefore reads its spur too high by as much as 22 dB.

A repeat of the main run from the first run's settled offset was tried and not kept (/work/runs/spur/s1_restart). Its second run, started at -48.17 ps after the 24-cycle settling, lost lock at once: the divided edge drifted by about 0.33 ns a cycle from the first free edge and the offset ended near 3.6 ns. Its operating point failed gmin and source stepping and was found by the transient op, which dropped the .ic of vtune and C1, so vtune began at 0.067 V instead of 0.938 V (section 7). The hand run of sample 1 started at -48 ps with a 60-cycle settling found its operating point by source stepping and did not show it.

## 6 Samples of the CI run

All ten samples ran in the CI run of fe750c3 (`signoff run`, /work/ci_k, extracted core, tail pair, varactors and bank). They are listed in the following table.

| Sample | ref_spur_dbc | Settled offset (ps) | Offset spread in the window (ps) | spur_change_db | User CPU (core-minutes) |
|---|---|---|---|---|---|
| 1 | -85.32 | -48.69 | 2.32 | +4.39 | 5.26 |
| 2 | -88.30 | +12.02 | 0.41 | +0.08 | 3.95 |
| 3 | -98.45 | +0.45 | 0.05 | +0.36 | 3.91 |
| 4 | -94.38 | -13.03 | 1.02 | +2.90 | 4.07 |
| 5 | -89.93 | +6.60 | 0.21 | -0.02 | 3.70 |
| 6 | -88.14 | -26.21 | 2.61 | +0.54 | 3.68 |
| 7 | -85.51 | -45.77 | 1.77 | +3.97 | 3.43 |
| 8 | -81.53 | +62.87 | 3.16 | +1.58 | 3.17 |
| 9 | -82.89 | -63.94 | 5.23 | +2.06 | 3.31 |
| 10 | -83.05 | -59.29 | 4.86 | +1.31 | 3.42 |

Seven of the ten spread by 1 ps or more in the window, so they were still settling. Mismatch puts their settled offsets 13 to 64 ps from the bench's start of +3 ps, far beyond the nominal static offset, and the loop's slow tail (the zero at 209 kHz at tt) outlasts the 24 cycles. Sample 1, the only one also read settled, reads 20 dB higher unsettled than settled, so the row's worst figure (-81.5 dBc) is most likely a bound on the spur rather than its value. The spread of the settled offsets comes from the mismatch of the PFD's kit cells (note "PFD: static offset from device mismatch").

## 7 Attempts on the unsettled samples

The attempts are listed in the following table (sample 1 at tt). Attempts 3 and 4 run a copy of the bench (/work/runs/model_h/spur, spur_probe.py and spur_probe4.py) with the CI run's header and netlist of sample 1 as its signoff files. Each replaces the 17 ns alignment run with a probe. In the probe the divided phase stays fixed, the pump is enabled at 20 ns, the reference is shifted in groups of three cycles, and the charge of each cycle is read through a 0 V source between the pump and vtune. The zero of the charge against the skew, taken on the side where it falls, is the start of the main run, which is otherwise the bench's.

| # | Change | Run folder | Start (ps) | ref_spur_dbc | Window mean, spread (ps) | spur_change_db | User CPU (core-minutes) |
|---|---|---|---|---|---|---|---|
| 1 | started at -48 ps, 60 cycles of settling, older schematic | /work/runs/spur/s1_settled | -48 | -107.60 | -41.64, 0.03 | -0.04 | 5.41 |
| 2 | main run repeated from the first run's window mean | /work/runs/spur/s1_restart | -48.17 | none, lost lock (vtune began at 0.067 V) | | | 8.71 |
| 3 | probe of two skews (+17.8, -12.3 ps) | /work/runs/model_h/spur/s1_probe | -54.1 | -97.94 | -39.60, 0.52 | +6.86 | 4.38 |
| 4 | probe of four skews (+47.8 to -42.3 ps) | /work/runs/model_h/spur/s1_probe4 | -46.3 | -105.41 | -40.82, 0.21 | +2.47 | 5.34 |
| 5 | probe of attempt 4 at a 5 ps step, probe alone | /work/runs/model_h/spur/s1_probe4_5ps | -46.6 | | | | 2.54 |

The best settled figure of sample 1 is -107.60 dBc (attempt 1, schematic of that time), and on the drawn blocks the best is -105.41 dBc (attempt 4, still settling by 2.5 dB). The probe of attempt 3 straddled the PFD's zero, where the charge's slope changes from that of the up current to that of the down current (497 and 739 µA in attempt 4), and it started the run 14 ps off. Attempt 4 read both slopes, and it still started about 5 ps beyond where the run settles (near -41.4 ps, from the overshoot of its trace). Attempt 5 gave the same start at half the step, so the error is not the probe's time step, and its cause was not traced. Its probe costs 81 s of ngspice against 14 s for the alignment run, about 12 core-minutes over the CI run's eleven spur runs, for a reading that is still not settled, so no attempt was adopted. The bench now fails a run whose vtune at the pump enable is more than 2 mV from the initial condition it was given, which catches the transient op that stopped attempt 2 (no figure or cost changes).

## 8 Runs

Every run folder is under /work/runs/spur. The long runs of section 3 started the divided edge 0 ps (long_ss) and 5 ps (long_tt) after the reference edge, and the bench then read the FFT without removing the drift. The 3 ps start and the drift removal came from them, and spur_change_db was added to show how far a run still is from settling.
