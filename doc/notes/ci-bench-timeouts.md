# CI: model and loop benches past their time-outs

## 1 Observation

The whole CI (.ci/run on a clean clone beside the shared folder, empty HOME) was run twice here on 2026-12-23, and the project's CI ran once on the commit after; none of the three runs was signed off. Only part of the third run's output was read (the project's CI record).

| Commit | Design | What ran past its time-out |
|---|---|---|
| fa6b12c | redesigned pump and filter (branch filter) | pump (20 min), model (25 min) and loop (40 min) at every corner, none of which printed a figure |
| c839d25 | the pump and filter of the last passing run (07d1296) | model at tt (in its divider runs, after 24 min of block runs) and at ff (in its static deck), loop at every corner (tt and ss after the settling and ten-cycle figures, in the model fit) |
| d91283c | the same as c839d25 | the project's CI record (5628 s, exit 1): the model bench left its figures unmeasured (record_model_static_offset and others), so bandwidth failed without the planted pump fault too, and the fault entry failed |

The first run was stopped after 55 minutes. The second reached its verdict on the specification rows after 3494 s (ERROR spec, 37 of 58 items passed, every item in error being a time-out of the model or loop bench) and was stopped during its fault runs, which rerun the model bench at every corner. In it, the loop bench at tt and ss printed the same settling figures as the last passing run (lock error 0.47 and 0.74 ps, settled offset -13.1 and -5.4 ps), the model bench at ss printed its figures (peaking 4.11 dB), and the pump bench printed its figures at every corner (static offset +0.84 / -6.19 / +6.67 ps).

## 2 Cause

The benches of one configuration run side by side at three corners on eight cores. The last passing run (3514 s) already took 35, 33 and 36 minutes for the loop bench against its 40-minute time-out. Since then the PFD clear bench gained its sweep of late syncs (pfd-clear-late-sync.md), about 12.6 minutes a corner, and ran at the same time as the model and loop benches, so the load stayed at eight or more and those benches slowed past their time-outs. In the first run the redesigned pump's sixteen buf_16 drivers (44 MOSFETs each) added about 700 MOSFETs to every deck with whirl_cp (model-vtune-load.md, section 5.4).

## 3 Fix

### 3.1 The hold block in decks that do not use it

Four transient decks held the whole of whirl_vtdac (317 MOSFETs and 126 resistor units) although preset stays low and, in three of them, vt is forced: the pump bench's PFD sweep, the model fit's PFD on-time and static-charge decks, and the jitter stage's PFD on-time. A 60 ns cut of the pump bench's PFD deck took 63 s with the block and 21 s without it, at the same 6057 time points, so the block tripled the cost of each time point.

In those decks a stand-in now takes its place: the pump bench's own stand-in for vhold (a source at the reset tap's level behind a poly resistor) where vt is forced, and in the static-charge deck, where vtune is the filter's node, a source at the tap's level and the comparator's input capacitance, measured by a new one-point .ac run (`vtune_shunt` in benches/model.py, 0.224 pF at tt at the reference rate). The hold bench still measures whirl_vtdac, the pump bench's preset run and the loop bench's decks still hold it, and the jitter stage now takes the PFD on-time from the model fit instead of simulating it a second time. The runs at tt (run folders /work/runs/speed/*, this machine, one to four ngspice runs at a time) are listed in the following table.

| Run | With whirl_vtdac | With the stand-in |
|---|---|---|
| Pump bench, whole | 8.4 min | 3.8 min |
| Pump bench, charge_per_cycle_fc and static_offset_ps | 0.16831 fC, +0.8422 ps | 0.16828 fC, +0.8420 ps |
| Static-charge deck | 11.8 min | 6.8 min (0.262 pF typed in), 5.6 min (no capacitance) |
| Static charge out of gear and in gear | 2.477 fC, 3.555 fC | 2.450 fC, 3.515 fC (0.262 pF); 2.729 fC, 3.960 fC (no capacitance) |
| Model bench, whole, static charge | | 16.7 min, 2.484 fC, 3.569 fC (0.224 pF measured) |

Every other figure of the pump bench was equal to six digits. Without the capacitance the static charge read 10 % high, so the comparator's gates on vtune matter and the stand-in keeps them.

### 3.2 The model's C2 lacked the shunt loads on vtune

The same .ac run reads the capacitance that the hold comparator, the vtune monitor and the idle pump put on vtune together: 0.398 pF at tt, against the filter's own C2 of 1.33 pF. The model's filter had only the latter, while the transistor loop has all of it, so the model fit now adds it to C2. In the model bench at tt (/work/runs/speed/model_tt) peaking rose from 3.53 to 3.76 dB and the phase margin is 38.2 degrees; the peaking row was already pending.

### 3.3 Order and side-by-side stages

The benches of one configuration started in the order of their first row (CI run of c839d25), so the PFD clear bench, 16 minutes a corner under load, started last and set the end of the run. Its rows now stand first among the block rows. The loop bench runs with `--jobs 2` in CI: the settling run beside the ten-cycle run and then the model fit, each ngspice on one thread. Three jobs would put 14 ngspice runs on the eight cores while the model bench runs.

### 3.4 The CI run of b89e7dc

The whole CI was run here on commit b89e7dc (clean clone, empty HOME) and stopped after 41 minutes, once the model and loop benches had run past their time-outs again. With the loop benches' second stages there were 11 to 12 ngspice runs on the eight cores (load average 11.5 to 12.0), and every stage took 2.1 to 2.3 times its time on an idle core, as the following table shows.

| Stage at tt | Idle core (section 3.1) | CI run of b89e7dc |
|---|---|---|
| Model bench, oscillator | 2.7 min | 3.8 min |
| Model bench, pump, filter and static charge | 8.3 min | 19.0 min |
| Loop bench, ten-cycle run | 4 to 6 min | 10.3 min |
| Loop bench, static charge of the model fit | 7.5 min | 15.8 min |
| Loop bench, settling run | about 20 min | more than 37 min, stopped |

So the time-outs, which were set from runs on a lightly loaded machine, do not hold under CI's own load. The benches' work is what CI has to do, about 250 core-minutes on an idle machine, of which the loop bench is 108 and the hold bench's ten mismatch samples 43. The configuration now sets patience = 2, which doubles every time-out (model 50 minutes, loop 80), and CI is expected to take 70 to 80 minutes against the 30 it aims at. The loop bench's one-core time (loop_run_time) and CI's run time stay open.

## 4 The CI run of b08a701

With patience = 2 the whole CI was run here on commit b08a701 (clean clone beside the shared folder, empty HOME). It ended with SIGNOFF OPEN in 59.8 minutes, every failing row on the pending list, and both planted faults caught (966 s). The model bench took 18 to 20 minutes a corner and the loop bench 39.0 / 38.3 / about 40 minutes, with its settling runs at 37.3 / 36.9 / 37.6 minutes, inside the doubled time-outs of 50 and 80 minutes but not inside the old ones. The later commit that only brings the docs and the pending list up to this run's figures was not run through CI again.

## 5 Review of the change

The diff from d91283c was read in benches/model.py, benches/pump.py, benches/jitter.py, benches/loop.py, benches/offset.py, signoff/whirl.toml, signoff/pending, tests/test_model_bench.py, the README and these notes. Two things were found.

- pfd_run in the pump bench kept a hold argument that the stand-in left unused. It was dropped, and the pump bench at tt (/work/runs/speed/pump_final) printed the same figures as before.
- hold_tap in benches/model.py computes the same tap code as tap_code in benches/loop.py, which loads the model bench only at run time. The two were not merged.

The static-charge deck still runs twice at each corner, once in the model bench and once in the loop bench's fit, because benches share no results. After b08a701, the whole CI was not run again on the commits that changed only docs, the pending list and the unused argument.

## 6 The CI run of 8257f40 beside design runs

The whole CI was run here on commit 8257f40 (clean clone beside the shared folder, empty HOME, /work/ci_l) while seven design runs shared the machine, which held a load average of 12 to 19 on its eight cores for the whole run. Its specification check ended in ERROR after 7870 s with 39 of 67 items passed, and every item in error was a time-out: the model bench at tt (70 minutes), the loop bench at tt (80 minutes), nine of the spur bench's ten mismatch samples (20 minutes each), the gate bench (24 minutes) and the logic bench (20 minutes). The run was stopped during its fault runs. No figure of it is quoted elsewhere. It shows again that the doubled time-outs hold only while CI has the machine to itself, at a load near eight.
