# Hold bench: cost of a nominal and of a mismatch sample run

## 1 Observation

The hold bench took about 95 s of one core at tt, and signoff runs it at three corners with ten mismatch samples at each, so the bench cost about 52 core-minutes of the 120 that CI may spend (review findings K1 and T2). The two-stage follower of vtdac-preset-boost.md made it dearer: on the follower's first, class-AB version the same bench took 219 s at tt (`python3 benches/hold.py --corner tt --dir /work/runs/hold/m7_tt`).

## 2 Cause

Every deck starts from an operating point, and each of the 64 taps was read by an operating point of its own. With the two-stage follower an operating point needs 1400 to 1900 Newton iterations under gmin stepping, against 370 with the previous follower, so the 64 operating points cost 88 s in place of 14 s. The three-comparator ramp deck (85 us at 20 ns steps) cost 45 s, and 84 s on the new follower, whose operating point alone took 3000 to 3900 iterations, about 20 s. A sample run repeated every deck of a nominal run, although only the held error is judged on samples.

## 3 Fix

The bench now runs as follows.

1. The taps are read on a code staircase: one transient steps the code from 0 to 63 with 250 ns at each code, and vhold is read 2 ns before each change. Gear integration is used, because trap rings after each change and leaves tens of uV at the end of the dwell. Against operating points at reltol 1e-6 the staircase reads every tap within 5 uV. Operating points at the default tolerance read within 0.12 mV, with one outlier of 0.8 mV (code 39 at ff). The supply current is read at the end of code 32.
2. The comparator is read on ramps of 12 mV either side of each code's own held level, at the same 2 mV/us and with 2 us of settling, all three in one deck with a single instance. A deck draws its mismatch in the order of its instances, so decks of the same instances share their devices, and the comparator, the taps and the code steps belong to one sample. (vhold of codes 0 and 2 read the same in the tap and step decks within 23 uV at seed 3, against a 0.7 mV mismatch shift.) A pulse of vt_above shorter than 50 ns is dropped before the trips are read: at seed 3 the comparator leaves a runt of about 15 ns at the rising trip of tap 63, which reaches 0.91 V, just over vdd/2, with the bench's 20 ns step and 0.67 V with a 5 ns step (/work/runs/hold/cost/c3, compare.txt and compare5.txt).
3. The code-step deck runs once, with vtune set halfway between the two taps of the decision as the staircase read them. It ran twice before.
4. A nominal run adds the code steps, both 30 us holds and the three presets from 0 V. Each hold deck sets a nodeset of vhold at its tap, since at ff the follower's operating point at tap 63 was otherwise found only by ngspice's transient operating point, which drops the deck's .ic, and the bench fails a hold whose vtune starts more than 1 mV from its .ic. A sample run (SIGNOFF_SEED set, or `--seed` by hand) adds one 12 us hold of tap 63, the tap with the larger departure at every corner, and prints only the figures of the held error. The bench fails when the header's mismatch switch does not match the kind of run.

Signoff sets SIGNOFF_SEED empty in a nominal run and to the sample number in a sample run, whose header differs from the nominal one only in `.param MC_MM_SWITCH=1` and `.option seed=N`, with the same netlist. A run of `signoff sim signoff/whirl.toml hold --corner tt --samples 2 -j 2` judged the held error of both samples (18.246 and 18.675 mV, the figures of the hand runs of section 4) and every nominal row (/work/runs/hold/signoff_s2).

The user CPU time of each deck at tt is listed in the following table, in seconds. Before is the previous bench on the previous follower, after is the present bench on the present follower (decks of /work/runs/hold/after_tt and of the sample run /work/runs/hold/cost/c1, each rerun alone with `/usr/bin/time -f %U ngspice -b DECK.sp`). The machine carried a load average of 1 to 10 from other work during these runs, so each figure is uncertain by about 20 %.

| Deck | Before, nominal and sample | After, nominal | After, sample |
|---|---|---|---|
| Taps | 14.0 (64 operating points) | 12.7 (staircase) | 11.8 |
| Code steps | 18.8 (two runs) | 14.9 (one run) | not run |
| Comparator | 45.3 (three instances, 85 us) | 14.8 (one instance, 78 us) | 15.5 |
| Holds | about 18.6 (taps 0 and 63, 30 us) | 25.9 | 9.3 (tap 63, 12 us) |
| Presets from 0 V | none | 18.5 (taps 0, 32 and 63, 8 us) | not run |
| Whole bench (`/usr/bin/time -f %U python3 benches/hold.py`) | 95 to 97 | 89.7 (tt), 74.9 (ss), 81.7 (ff) | 33.5, 34.7, 36.7 (seeds 1 to 3) |

Three corners with ten samples each now cost about 3 x (82 + 10 x 35) s, about 22 core-minutes, against about 52 before and about 120 for the previous bench on the two-stage follower.

Several cheaper readings were tried and not kept, all but the 40 ns step on the follower's class-AB version. They are listed in the following table (run folders under /work/runs/hold/cost).

| Reading | Figure | Run |
|---|---|---|
| Comparator by a DC sweep both ways, three instances | every point needed gmin or source stepping, and the operating point and three points took 74 s | cmp_Nonecoarse |
| Comparator by a DC sweep, one instance, 0.1 mV steps over 30 mV both ways | 21 s a comparator (7.5 s on the previous follower), against 4 to 5 s for its ramp | conv/vs_a32, conv/vs_base32 |
| Taps by one DC sweep of the code | 240 s, every code change needing gmin stepping | conv/sweep_a |
| Operating points with gmin, rshunt, itl1, nodeset, noopiter or source stepping only | 790 to 1380 iterations each, 8 to 15 s for eight taps | conv/t1op*, conv/t8o |
| Staircase with a 120 or 150 ns dwell | taps off by up to 0.31 and 0.16 mV | ttaps_1.2e-07_20nmethodgear, ttaps_1.5e-07_20nmethodgear |
| Comparator ramps at a 40 ns step | 7.3 s in place of 10.8 s, hysteresis moved by up to 0.19 mV and offset by 0.14 mV | s2/c40.sp |
| Three-comparator deck started from a supply ramp (no operating point) | 28 s in place of 46 s, not kept once the single-instance deck's operating point cost about 1 s | uic_None_0.012_2e-06_20n_5e-07 |

The ramp keeps the meaning of the former reading, which a DC sweep would not. The static hysteresis lies about 0.17 mV below the 2 mV/us reading at tap 32 at tt, as the readings at 1, 2, 4 and 8 mV/us show (5.31, 5.40, 5.55 and 5.79 mV, offsets 0.44, 0.41, 0.47 and 0.42 mV, run folders rate_None_32_*).

## 4 Agreement of the sample reading

The sample figures of the present bench were compared with a full reading of the same devices at tt for seeds 1 to 3. The full reading is the previous method on the present deck structure: 64 operating points for the taps, ramps of 40 mV either side of the ideal tap with 5 us of settling, and both 30 us holds (`python3 full.py SEED`, run folders /work/runs/hold/cost/full_SEED_20n). The sample reading is the bench run as signoff runs a sample (`sample_env.sh SEED DIR`, run folders c1, s2 and c3). To estimate the numerical noise, the full reading of seed 2 was repeated with a 10 ns step in place of 20 ns (full_2_10n). All are schematic figures of the present follower. The results are listed in the following table, full reading first, in mV unless stated.

| Figure | Seed 1 | Seed 2 | Seed 2, 10 ns | Seed 3 |
|---|---|---|---|---|
| tap_step_max_mv | 14.5800 / 14.5785 | 14.7030 / 14.7031 | 14.7030 | 14.5750 / 14.5749 |
| offset_0_mv | -0.990 / -0.995 | 1.331 / 1.293 | 1.305 | 1.764 / 1.688 |
| offset_32_mv | 0.234 / 0.217 | 0.520 / 0.527 | 0.535 | 0.969 / 0.999 |
| offset_63_mv | 0.473 / 0.653 | 0.087 / 0.150 | 0.165 | 0.548 / 0.594 |
| hysteresis_0_mv | 5.263 / 5.274 | 5.288 / 5.356 | 5.195 | 5.374 / 5.417 |
| hysteresis_32_mv | 5.321 / 5.292 | 5.302 / 5.352 | 5.306 | 5.383 / 5.460 |
| hysteresis_63_mv | 5.001 / 5.345 | 5.171 / 5.282 | 5.376 | 5.476 / 5.481 |
| hold_drift_mv (uV) | 0.88 / 0.44 | 1.47 / 1.44 | 1.47 | 0.50 / 0.59 |
| hold_error_mv | 18.232 / 18.246 | 18.687 / 18.675 | 18.698 | 19.078 / 19.004 |

The held error agrees within 0.074 mV and the largest tap step within 2 uV. The offsets differ by up to 0.18 mV and the hysteresis by up to 0.34 mV, both at tap 63 of seed 1. Halving the full reading's own step moves its offsets by up to 0.08 mV and its hysteresis by up to 0.21 mV (seed 2), so the comparator figures agree within about twice that noise, and the held error, which follows the worst offset, within about the offset's noise. Over the nine comparators the sample reading's hysteresis is 0.07 mV higher on average and its offset 0.02 mV, which moves the held error by under 0.04 mV.

## 5 Open points

A sample run still costs about 35 s, over twice the 15 s aimed at. The staircase costs about 12 s (about 50 time points at each of the 64 code changes), the comparator ramps about 15 s and the short hold about 9 s, of which its operating point takes about 3 s. An operating point of the follower that converged without gmin stepping would make the taps and a DC reading of the comparator cheap, and no simulator option found one.
