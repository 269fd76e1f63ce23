# CI: model and loop benches past their time-outs

## 1 Observation

The whole CI (.ci/run on a clean clone beside the shared folder, empty HOME) was run twice on 2026-12-23 and neither run was signed off.

| Commit | Design | What ran past its time-out |
|---|---|---|
| fa6b12c | redesigned pump and filter (branch filter) | pump (20 min), model (25 min) and loop (40 min) at every corner, none of which printed a figure |
| c839d25 | the pump and filter of the last passing run (07d1296) | model at tt (in its divider runs, after 24 min of block runs) and at ff (in its static deck), loop at every corner (tt and ss after the settling and ten-cycle figures, in the model fit) |

The first run was stopped after 55 minutes. The second reached its verdict on the specification rows after 3494 s (ERROR spec, 37 of 58 items passed, every item in error being a time-out of the model or loop bench) and was stopped during its fault runs, which rerun the model bench at every corner. In it, the loop bench at tt and ss printed the same settling figures as the last passing run (lock error 0.47 and 0.74 ps, settled offset -13.1 and -5.4 ps), the model bench at ss printed its figures (peaking 4.11 dB), and the pump bench printed its figures at every corner (static offset +0.84 / -6.19 / +6.67 ps).

## 2 Cause

The benches of one configuration run side by side at three corners on eight cores. The last passing run (3514 s) already took 35, 33 and 36 minutes for the loop bench against its 40-minute time-out. Since then the PFD clear bench gained its sweep of late syncs (pfd-clear-late-sync.md), about 12.6 minutes a corner, and ran at the same time as the model and loop benches, so the load stayed at eight or more and those benches slowed past their time-outs. In the first run the redesigned pump's sixteen buf_16 drivers (44 MOSFETs each) added about 700 MOSFETs to every deck with whirl_cp (model-vtune-load.md, section 5.4).

## 3 Fix

Not made yet. The loop bench's run time is open (loop_run_time), and the model's static deck (5 ps step, 42 cycles, 13 to 21 minutes under load) is the largest single cost of both the model and the loop bench. The choices are a cheaper static deck with the same reading, the late-sync sweep of the PFD clear bench as a make target with recorded results, or fewer benches side by side, and the next CI run must show which one brings every bench inside its time-out. No time-out was raised, and the configuration's patience setting, which multiplies every time-out, was not used.
