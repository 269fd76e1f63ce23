# Hold bench: cost of a nominal and of a mismatch sample run

The hold bench on main is that of commit d91a766. Its successor at commit fc3d749 (in main's history, not adopted with the class-A follower it was written for) also drops vt_above runts shorter than 50 ns when it reads the comparator's trip points. In the CI run of 301b9a1 signoff ran the ten mismatch samples at tt only.

## 1 Observation

The hold bench took about 95 s of one core at tt, and signoff runs it at three corners with ten mismatch samples at each, so the bench cost about 52 core-minutes of the 120 that CI may spend (review findings K1 and T2). The two-stage follower of vtdac-preset-boost.md made it dearer: the previous bench took 219 s at tt on the follower's design netlist, which differs from the committed one only in junction areas (`python3 benches/hold.py --corner tt --dir /work/runs/hold/m7_tt`).

## 2 Cause

Every deck starts from an operating point, and each of the 64 taps was read by an operating point of its own. With the two-stage follower an operating point needs about 1400 Newton iterations under gmin stepping, against 370 with the previous follower, so the 64 operating points cost 88 s in place of 14 s. The three-comparator ramp deck (85 us at 20 ns steps) cost 45 s, and 84 s on the new follower, whose operating point alone took 3000 to 3900 iterations, about 20 s. A sample run repeated every deck of a nominal run, although only the held error is judged on samples.

## 3 Fix

The bench now runs as follows.

1. The taps are read on a code staircase: one transient steps the code from 0 to 63 with 250 ns at each code, and vhold is read 2 ns before each change. Gear integration is used, because trap rings after each change and leaves tens of uV at the end of the dwell. Against operating points at reltol 1e-6 the staircase reads every tap within 5 uV. Operating points at the default tolerance read within 0.12 mV, with one outlier of 0.8 mV (code 39 at ff). The supply current is read at the end of code 32.
2. The comparator is read on ramps of 12 mV either side of each code's own held level, at the same 2 mV/us and with 2 us of settling, all three in one deck with a single instance. A deck whose instances repeat those of another deck draws the same mismatch, so the comparator, the taps and the code steps belong to one sample. (vhold of codes 0 and 2 read the same in the tap and step decks within 23 uV at seed 3, against a 0.7 mV mismatch shift.)
3. The code-step deck runs once, with vtune set halfway between the two taps of the decision as the staircase read them. It ran twice before.
4. A nominal run adds the code steps, both 30 us holds and the three presets from 0 V. A sample run (SIGNOFF_SEED set, or `--seed` by hand) adds one 12 us hold of tap 63, the tap with the larger departure at every corner, and prints only the figures of the held error. The bench fails when the header's mismatch switch does not match the kind of run.

Signoff sets SIGNOFF_SEED empty in a nominal run and to the sample number in a sample run, whose header differs from the nominal one only in `.param MC_MM_SWITCH=1` and `.option seed=N`, with the same netlist.

The user CPU time of each deck at tt is listed in the following table, in seconds. Before is the previous bench on the previous follower, after is the present bench on the present follower (decks of /work/runs/hold/after_tt and of the sample run /work/runs/hold/cost/c1, each rerun alone with `/usr/bin/time -f %U ngspice -b DECK.sp`). The machine carried a load average of 4 to 10 from other work during these runs, so each figure is uncertain by about 20 %.

| Deck | Before, nominal and sample | After, nominal | After, sample |
|---|---|---|---|
| Taps | 14.0 (64 operating points) | 13.0 (staircase) | 10.6 |
| Code steps | 18.8 (two runs) | 11.6 (one run) | not run |
| Comparator | 45.3 (three instances, 85 us) | 13.4 (one instance, 78 us) | 13.9 |
| Holds | about 18.6 (taps 0 and 63, 30 us) | 18.8 | 5.9 (tap 63, 12 us) |
| Presets from 0 V | none | 15.5 (taps 0, 32 and 63, 8 us) | not run |
| Whole bench (`/usr/bin/time -f %U python3 benches/hold.py`) | 95 to 97 | 80.2 (tt), 74.5 (ss), 86.3 (ff) | 28.4, 37.4, 30.9 (seeds 1 to 3) |

Three corners with ten samples each now cost about 3 x (80 + 10 x 31) s, about 20 core-minutes, against about 52 before and about 120 for the previous bench on the present follower.

Several cheaper readings were tried and not kept. They are listed in the following table (run folders under /work/runs/hold/cost).

| Reading | Figure | Run |
|---|---|---|
| Comparator by a DC sweep both ways, three instances | every point needed gmin or source stepping, and the operating point and three points took 74 s | cmp_Nonecoarse |
| Comparator by a DC sweep, one instance, 0.1 mV steps over 30 mV both ways | 21 s a comparator (7.5 s on the previous follower), against 4 to 5 s for its ramp | conv/vs_a32, conv/vs_base32 |
| Taps by one DC sweep of the code | 240 s, every code change needing gmin stepping | conv/sweep_a |
| Operating points with gmin, rshunt, itl1, nodeset, noopiter or source stepping only | 790 to 1380 iterations each, 8 to 15 s for eight taps | conv/t1op*, conv/t8o |
| Staircase with a 120 or 150 ns dwell | taps off by up to 0.31 and 0.16 mV | ttaps_1.2e-07_20nmethodgear, ttaps_1.5e-07_20nmethodgear |
| Comparator ramps at a 40 ns step | 8.9 s in place of 15.2 s, hysteresis moved by up to 0.24 mV | s2/c40.sp |
| Three-comparator deck started from a supply ramp (no operating point) | 28 s in place of 46 s, not kept once the single-instance deck's operating point cost about 1 s | uic_None_0.012_2e-06_20n_5e-07 |

The ramp keeps the meaning of the former reading, which a DC sweep would not. The static hysteresis lies about 0.17 mV below the 2 mV/us reading at tap 32 at tt, as the readings at 1, 2, 4 and 8 mV/us show (5.31, 5.40, 5.55 and 5.79 mV, offsets 0.44, 0.41, 0.47 and 0.42 mV, run folders rate_None_32_*).

## 4 Agreement of the sample reading

The sample figures of the present bench were compared with a full reading of the same devices at tt for seeds 1 to 3. The full reading is the previous method on the present deck structure: 64 operating points for the taps, ramps of 40 mV either side of the ideal tap with 5 us of settling, and both 30 us holds (`python3 full.py SEED`, run folders /work/runs/hold/cost/full_SEED_20n). The sample reading is the bench run as signoff runs a sample (`sample_env.sh SEED DIR`, run folders c1, s2 and c3). To estimate the numerical noise, the full reading of seed 2 was repeated with a 10 ns step in place of 20 ns (full_2_10n). All are schematic figures. The results are listed in the following table, full reading first, in mV unless stated.

| Figure | Seed 1 | Seed 2 | Seed 2, 10 ns | Seed 3 |
|---|---|---|---|---|
| tap_step_max_mv | 14.6200 / 14.6178 | 14.7560 / 14.7556 | 14.7560 | 14.8720 / 14.8731 |
| offset_0_mv | -1.439 / -1.498 | -0.730 / -0.535 | -0.660 | -0.327 / -0.381 |
| offset_32_mv | 0.111 / 0.061 | 2.918 / 2.969 | 2.936 | -0.446 / -0.400 |
| offset_63_mv | 0.723 / 0.623 | 4.281 / 4.254 | 4.243 | -0.776 / -0.800 |
| hysteresis_0_mv | 5.039 / 5.097 | 5.437 / 5.103 | 5.239 | 5.129 / 5.220 |
| hysteresis_32_mv | 5.255 / 5.221 | 5.352 / 5.355 | 5.295 | 5.171 / 5.139 |
| hysteresis_63_mv | 5.166 / 5.038 | 5.247 / 5.310 | 5.205 | 5.063 / 5.037 |
| hold_drift_mv (uV) | 0.90 / 0.85 | 0.26 / 0.23 | 0.26 | 0.56 / 0.64 |
| hold_error_mv | 18.687 / 18.727 | 21.755 / 21.687 | 21.646 | 18.234 / 18.284 |

The held error agrees within 0.07 mV, below the 0.11 mV by which the full reading itself moves with its time step, and the largest tap step within 2 uV. The offsets differ by up to 0.20 mV and the hysteresis by up to 0.33 mV, both at tap 0 of seed 2, where the full reading moves by 0.07 and 0.20 mV with its step. Against the finer full reading those differences are 0.13 and 0.14 mV. The comparator figures therefore agree within about twice the noise estimated on one seed, and the held error within its own noise.

## 5 Open points

A sample run still costs about 30 s, twice the 15 s aimed at. The staircase costs about 11 s (about 50 time points at each of the 64 code changes), the comparator ramps about 14 s and the short hold about 6 s, of which its operating point takes about 3 s. An operating point of the follower that converged without gmin stepping would make the taps and a DC reading of the comparator cheap, and no simulator option found one.
