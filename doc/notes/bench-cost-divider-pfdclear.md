# bench: simulation cost of the divider and PFD clear benches

## 1 Design

The divider and PFD clear benches now take the exact step (50 time steps a tank cycle, the step limit of every run before) only where a figure is read. A windowed run limits its step to 12.5 a tank cycle for the whole run and is paused by ngspice at each window edge (`stop when time > t`, then `resume`). Inside a window the truncation tolerance is tightened to trtol=0.5 with device bypass off, and outside it trtol=20 with bypass on, so there the step stays at its limit. ngspice applies an option given while a run started by `run` is paused, and every table is checked to reach its stop time, so a run that ends early fails. The windows are listed in the following table.

| Run | Fine steps |
|---|---|
| Divider realignment | 0.3 to 2.0 ns after the start of each reference ramp |
| PFD clear realignments | the same, and 0.3 ns before to 0.8 ns after each sync |
| Divider time-out, search estimates, PFD bisection bracket | none (coarse throughout) |
| Lock run, exact search runs, PFD bisection steps | the whole run (exact) |

The speed searches (max_input_ghz, max_div12_input_ghz) bisect with coarse runs down to 0.2 GHz and then settle the answer with exact runs on the 0.1 GHz grid, walking up or down until an exact pass lies next to an exact failure. The figure is therefore the one that exact runs alone give, wherever a coarse verdict errs, and it costs two exact runs when the estimate is right. The divider bench includes only the kit cells that the netlist and its decks use, not the whole standard-cell library. The early realignments of the PFD clear bench are two reference edges apart instead of three, and the late ones keep three.

The CPU time of each bench at tt, with the old and new bench run side by side on the same machine load (load average 10 to 12 on eight cores), is listed in the following table.

| Bench | Before | After | ngspice runs before, after |
|---|---|---|---|
| divider | 285 s | 161 s | 16, 17 |
| pfd_clear | 701 s | 361 s | 13, 13 |

On the lighter load of section 2 the old benches took 261 s and 574 s, which puts the new ones near 150 s and 300 s. Both are short of the targets of about 100 s and 150 s on an idle core, and section 5 gives what was not cut and why.

## 2 Where the time went

The runs of the old benches at tt (/work/runs/blocks2/before) are listed in the following table. The times are wall times a run, from the deck and log time stamps, with about four other runs on the machine.

| Run | Runs | Time points a run | Time |
|---|---|---|---|
| Divider lock run, 2.4 GHz | 1 | 6878 | 12.5 s |
| Chain search (4.0 to 7.2 GHz) | 7 | 7214 to 7916 | 100 s |
| /12 search (1.2 to 2.8 GHz) | 6 | 4998 to 5251 | 64 s |
| Divider realignment, 250 ns | 1 | 30501 | 54 s |
| Divider time-out, 155 ns | 1 | 18650 | 34 s |
| PFD bisection, 15 ns each | 12 | 1838 | 101 s |
| PFD clear run, 940 ns | 1 | 114321 | 478 s |

Every run was bound by its step limit, at 122 time points a nanosecond throughout. The cost of a run follows its Newton iterations (3.8 a time point). An iteration costs about 0.5 ms in the divider chain (1263 equations) and 1.3 ms with whirl_pfd added (2352 equations, the added ones in the PFD's kit cells), so a nanosecond of the PFD clear deck costs 2.6 times one of the divider's. Parsing and the operating point take about 0.9 s a run, 0.3 s of it the standard-cell library. The late syncs (the bisection and 15 realignments of 30 ns) were 630 of the PFD clear bench's 1120 simulated nanoseconds.

## 3 Changes and their savings

The saving of each change, measured in the side-by-side runs of section 1 (/work/runs/blocks2/final) unless stated, is listed in the following table.

| Change | Before | After |
|---|---|---|
| Realignment run windowed | 70.5 s, 30501 points | 36.0 s, 11754 points |
| Time-out run coarse | 36.3 s, 18650 points | 13.4 s, 4750 points |
| Chain search: coarse estimates, exact confirmation | 7 exact runs, 101 s | 6 coarse and 2 exact, 58 s |
| /12 search: the same, start taken as passing | 6 exact runs, 68 s | 4 coarse and 2 exact, 45 s |
| Kit cells in use only (a deck stopped after its operating point) | 0.79 s | 0.53 s |
| PFD clear run windowed, early realignments 20 ns apart | 594 s, 114321 points | 259 s, 38184 points |
| PFD bisection bracket coarse | 2 exact runs, 19.7 s | 2 coarse runs, 8.1 s |

A coarse nanosecond of the realignment deck costs about 180 Newton iterations against 466 exact, and a fine one about as much as an exact one, so the saving is set by the share of each run outside its windows.

The model bench calls divider.realignment and divider.timeout with unchanged signatures, and its divider stage now costs about 50 s at tt instead of about 107 s (the two rows above). The realignment residual range that its fit reads moves by less than 1 ps, and the latest time-out restart by +16 ps (37.098 to 37.113 ns).

The following candidates were measured and not adopted:

1. Coarse steps everywhere. At 12.5 steps a cycle the residuals read 7 to 17 ps high, and at 8 steps a cycle the chain's coarse verdict at 4.5 GHz at ss failed where the exact one passes.
2. A coarser step limit with a tight trtol in place of windows. At 25 steps a cycle, trtol=1 kept the residuals within 0.7 ps but cost as much as the exact run (59 s, against 54 to 61 s for exact runs of the same deck), and trtol=2 read 1.2 to 1.5 ps high.
3. Bypass in the whole run. It cut the PFD clear bench from 574 s to 491 s (runs at different times of the day) but moved the late first comparisons at the least lead taken (noise run of section 4), so bypass is on only outside the windows.
4. Windowed bisection steps. They put the least lead taken one step lower (-628.4 ps against -627.0 ps at tt), and the late figures follow that lead (section 4), so the ten bisection steps stay exact. A narrower bracket or fewer steps was not tried, since the last step (1.46 ps) already decides whether the late syncs at the least lead taken are released late.
5. The realignment and time-out cases in one run. It would save one operating point and parse, about 1 s, and the model bench reads the two separately.
6. KLU in place of Sparse. In a PFD deck of 15 ns the factor time fell from 1.3 to 0.9 s of 9.6 s, too little to change the solver.

## 4 Figures before and after

The figures at tt and ss, before and after, are listed in the following table. The noise columns are the old bench with 60 steps a tank cycle, and with bypass on in the whole run (PFD clear, tt), and the old realignment run with 100 steps a cycle (divider). All come from the schematic netlists.

| Figure | tt before | tt after | tt noise | ss before | ss after | ss noise |
|---|---|---|---|---|---|---|
| max_input_ghz | 5.90 | 5.90 | | 4.50 | 4.50 | |
| max_div12_input_ghz | 2.70 | 2.70 | | 2.10 | 2.10 | |
| realign_residual_ps | -211.6 | -211.4 | -212.4 | 304.2 | 304.6 | 303.6 |
| refbuf_delay_ps | 327.1 | 327.2 | 327.0 | 396.7 | 396.8 | 396.7 |
| divider_power_mw | 1.392 | 1.392 | | 1.289 | 1.289 | |
| timeout_ns | 27.4 | 27.4 | | 39.3 | 39.3 | |
| timeout_release_ns | 37.1 | 37.1 | | 48.9 | 48.9 | |
| pfd_clear_margin_ps | 452.6 | 451.9 | 451.8, 452.3 | 592.4 | 592.6 | |
| pfd_clear_faults | 0 | 0 | 0, 0 | 0 | 0 | |
| pfd_clear_late_up | 0 | 0 | 0, 0 | 0 | 0 | |
| realign_low_ps | -211.9 | -211.7 | -212.1, -211.9 | -78.1 | -78.0 | |
| realign_high_ps | 169.9 | 169.7 | 169.7, 170.0 | 303.9 | 304.1 | |
| pfd_late_lead_ps | -627.0 | -627.0 | -627.0, -627.0 | -646.0 | -646.0 | |
| pfd_late_clear_after | 12 | 11 | 12, 12 | 13 | 14 | |
| pfd_late_up_ps | 301.4 | 294.6 | 301.2, 307.6 | 1639.4 | 1652.8 | |
| pfd_late_faults | 3 | 5 | 3, 4 | 12 | 14 | |
| realign_late_low_ps | -107.7 | -246.9 | -108.0, -107.7 | 60.8 | 61.0 | |
| realign_late_high_ps | 2252.2 | 1002.0 | 2251.9, 1835.5 | 2489.9 | 1879.2 | |

The speed searches, the power and the time-outs print the same values. Unrounded, the time-out moved by +10 ps and the restart by +16 ps at tt. The realignment residuals of the twelve phases moved by -0.8 to +0.2 ps at tt, mostly toward the run with 100 steps a cycle, and by -0.2 to +0.4 ps at ss, against 0.6 to 0.9 ps between the exact and the 100-step runs. The early PFD clear figures moved by at most 0.7 ps.

The late-sync figures other than the lead are not reproducible to better than the spread of the noise columns. The syncs at the least lead taken lie within 1.5 ps of the edge, and whether each is released on time, late or on the next edge changes with bypass, with the step, and with the realignments before it. A late run in a deck of its own with the exact step (/work/runs/blocks2/after3/pfd_clear_tt) gave 4 faults and realign_late_high_ps 2946.5. The syncs 5 ps above it are partly inside that range too. The syncs 20 and 60 ps above it gave the same first comparisons, within 1 ps, in every run at tt with the bench's leads. They fail only after a realignment released one tank period off, as at ss, which is a design failure of its own (the note on the PFD clear with a sync that only just meets the releasing edge, section 5). The row pfd_late_faults (max 0) fails in every run, before and after.

## 5 What was not cut

The divider bench stays near 160 s under load because the lock run and the four exact search runs (about 65 s) take the exact step, since they set the figures, and the coarse estimates cost about 50 s more. Taking the coarse verdicts as the figures would bring it near 115 s under the same load. At 12.5 steps a cycle they agreed with the exact ones at the limits at tt and ss (5.9/6.0 and 4.5/4.6 GHz), and at 8 steps a cycle at ff (7.6/7.7 GHz), but that was not adopted, since the figure would then be a coarse run's.

The PFD clear bench stays near 360 s under load because its ten exact bisection steps (about 100 s) and its 31 realignments, each costing 2.6 times a divider nanosecond, remain. The late realignments need three reference edges each, since a sync at the least lead taken may be released on the next edge.

## 6 Runs

All runs are on the schematic netlists, one core each, with at most two of these runs at a time. The old benches ran from an export of the commit before this change. The runs are listed in the following table.

| Run | Command | Run folder |
|---|---|---|
| Old benches, tt and ss | `python3 benches/divider.py --corner C --dir DIR` and the same with benches/pfd_clear.py | /work/runs/blocks2/before, /work/runs/blocks2/final/*_before_tt |
| New benches, tt and ss | the same commands | /work/runs/blocks2/final/*_after_tt, /work/runs/blocks2/after5 |
| Noise, 60 steps and bypass | the old bench with its .tran step or options changed by a scratch script | /work/runs/blocks2/noise |
| Noise, 100 steps | the old realignment run only | /work/runs/blocks2/probe/realign100, /work/runs/blocks2/probe/ss100 |
| Step and window trials | scratch scripts in /work/runs/blocks2/tools | /work/runs/blocks2/probe |

ff was not run for either bench after the change, and no bench was run at the crossings.
