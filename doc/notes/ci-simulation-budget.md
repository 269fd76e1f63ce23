# CI: the simulation budget

## 1 Baseline

Every bench was run once at tt on this machine on 2026-12-23 at commit e54f831 (schematic, run folders /work/runs/base/NAME, `python3 benches/NAME.py --corner tt`, up to nine benches side by side on eight cores). The user CPU time of each run is listed in the following table, with the count of runs that `signoff run signoff/whirl.toml` makes of it.

| Bench | User CPU at tt | Runs in CI | Core-minutes in CI (estimate) |
|---|---|---|---|
| vco | 277 s | 3 | 14 |
| divider | 272 s | 3 | 14 |
| pfdclear | 601 s | 3 | 30 |
| pump | 188 s | 3 | 9 |
| hold, nominal | 95 s | 3 | 5 |
| hold, mismatch sample | 99 s | 30 | 49 |
| bias | 2 s | 3 | 0 |
| gatecell | 106 s | 3 | 5 |
| model | 878 s | 3, and 3 more for the pump reference fault | 88 |
| loop (doc/notes/ci-bench-timeouts.md, section 3.4) | about 2200 s | 3 | 110 |
| logic | 203 s | 1, and the band search fault | 4 |

The model bench's 878 s were 189 s for the band table (57 oscillator transients), 340 s for the pump, filter and static charge (275 s of it the static deck), 95 s for the divider runs, 29 s for the controller in Icarus and 234 s for the jitter stage (five transients of 180 ns at 200 steps a cycle). That is about 330 core-minutes, against the 120 that CI may spend.

## 2 Cuts

Each cut was measured before it was adopted, with the figures before and after in the note named, and none drops a row, corner, sample or fault.

| Bench | Cut | Note |
|---|---|---|
| vco | band table at three vtunes, the lock band's two extra points in a second session; gatecell's standby hold at a 1 ns step | bench-cost-vco-gatecell.md |
| divider, pfdclear | coarse steps between the edges they measure, searches settled by exact runs, only the kit cells in use | bench-cost-divider-pfdclear.md |
| hold | mismatch samples read only what the held error needs; taps on a code staircase, comparator on short ramps | hold-bench-cost.md |
| loop | whirl_vtdac at its fixed code in the settling and ten-cycle runs (same figures, 44 % and 29 % less time); no static deck in the fit, whose charges come from the settling run's own offsets; one short free-state deck for the pump's gain near zero error | loop-second-step.md |
| model | band table at the preset vtune for every band and over the range for the lock band and its neighbours (31 transients, was 57); static deck of 26 cycles (was 42); 20 ISF kicks (was 32) | this note |
| pump reference fault | aimed at the model's short run (loopgain bench, about 2 minutes a corner) instead of the whole model bench | this note |

The runs at tt that measured the benches after the cuts (user CPU, machine loaded by four to eight other runs) are listed in the following table.

| Bench | User CPU at tt | Run folder |
|---|---|---|
| model | 752 s (was 878) | /work/runs/main/model2 |
| loopgain (model's short run) | 117 s at ss, 280 s at ff under a load near 12 | /work/runs/main/lin_ss, lin_ff |
| loop, four stages | 1064 s (about 2200 before) | /work/runs/main/loop2 |
| vco, gatecell, divider, pfdclear, hold | see the notes of the table above | |

## 3 The CI run

The whole CI of commit 301b9a1 was run on a clean clone beside the shared folder with an empty HOME (/work/ci_b). For most of its first 16 minutes a stopped earlier CI run (/work/ci_a, commit 7a00c8c) was still simulating beside it, and other design runs shared the eight cores, so its wall time is not CI's own; its user time is.

Its specification stage took 2160 s of wall time and ended with 51 of 65 items passed. The three rows that it missed beyond the pending list of that commit (model_agreement at ff, loop_gear_step at ss and ff, model_gear_step at ff) are now listed, with their figures. The loop bench took 21 to 27 minutes a corner of wall time with two jobs under that load. The whole run took 41.5 minutes of wall time and 11366 s of user time (189 core-minutes), against the 120 that CI may spend, so the budget is not met yet; part of that user time was spent under a load of 12 to 20 on eight cores, which slows every run, and the loop bench alone is about 19 core-minutes a corner on a lighter machine (ci_run_time, loop_run_time). It ended with SIGNOFF FAIL: besides those three rows, the pump reference fault was aimed at loopgain_bandwidth and moved it only to 3.97 MHz at ss and 1.61 MHz at ff, inside 1.5 to 4 MHz, while it took the short run's peaking to 2.26 dB at ss and 1.62 dB at ff (build/signoff/whirl/faults/pump_reference_scaling of that run). The fault is now aimed at loopgain_peaking, which it moves from pass to fail at ss and ff. That change and the pending rows were not run through CI again before the session closed.

## 4 The CI run of 236d215

With the pending rows and the fault's new target, the whole CI was run again on a clean clone beside the shared folder with an empty HOME (/work/ci_c, `time bash .ci/run` read by /usr/bin/time), this time with nothing else simulating. It passed (exit 0, SIGNOFF OPEN, 51 of 65 specification items passed, every failing item on the pending list, both planted faults caught, the pump reference fault by loopgain_peaking). It took 30.3 minutes of wall time and 11417 s of user time, 190 core-minutes. So the load of the earlier run did not inflate its user time, and CI's simulation is 190 core-minutes against the 120 it may spend: on a 2-core machine it would take about 95 minutes of simulation alone. The loop bench (about 19 core-minutes a corner), the model bench (about 12.5) and the pump, vco and PFD clear benches are the largest parts; no further cut was made.

## 5 Where the time goes now

Every ngspice run is now reaped with wait4, its user CPU is written at the end of its log, and every bench prints its own user CPU in core-minutes when it ends, so a CI run gives the table per bench and corner (its command.log) without a separate timed run. The benches were run one at a time at tt on the otherwise idle machine on 2026-12-24 (commit 65bf273, run folders /work/runs/s3/NAME). Their user CPU is listed in the following table.

| Bench | Core-minutes at tt | Largest runs |
|---|---|---|
| loop (settling run at 20 ps) | 19.41 | settling 656 s, ten-cycle 273 s, band table 70 s, lock curve 61 s, PFD on-time 40 s |
| model | 12.46 | static deck 200 s, DC currents 109 s, band table 78 s, five kicked oscillator runs 140 s |
| pump | 5.94 | PFD sweep 189 s, DC currents 119 s, gear 37 s |
| pfdclear | 5.77 | clear run 224 s, ten leads 110 s |
| vco | 3.38 | band table 172 s |
| logic (no corner) | 3.14 | Icarus |
| loopgain | 2.52 | band table 51 s, DC currents 49 s |
| divider | 2.40 | |
| hold, nominal | 1.29 | |
| gatecell | 1.07 | |
| bias | 0.05 | |

The DC currents of the pump (pump, model and loopgain benches, and the loop bench's step currents) held whirl_vtdac at the reset tap, 0.857 V, beside the forced vtune of 0.85 V. There every operating point went through gmin stepping at 4.4 s a point, and with KLU one point settled on a second solution up to 7 uA away. With the hold at tap 0 (its preset is open, so it is only a load) the same deck took 45 s in place of 119 s, and the pump bench's figures at tt were identical to the last printed digit (/work/runs/s3/pump and pump2).

The attempts at the 120 core-minute budget are listed in the following table.

| Attempt | Saving | Outcome |
|---|---|---|
| Cuts of sections 2 and 4 (previous session) | 285 to 190 core-minutes | adopted |
| Hold at tap 0 in the DC decks | about 4.8 core-minutes a corner | adopted |
| Free-state static deck dropped from the loop's fit | 165 s a corner | restored, since the deck's start at ff was the fault (loop-second-step.md, section 5) |
| Settling run with breakpoint windows around the reference edges and a coarse step between them | 656 to 220 to 300 s at tt | not adopted, the settled offsets moved by 2 to 7 ps with the spacing (loop-settling-timestep.md, section 4) |

The same study showed that the settling run was not converged at its 20 ps step, and it now runs at 10 ps (1122 s at tt in place of 656 s). That adds about 23 core-minutes over the three corners, more than the cuts above saved, so CI stays well above 120 core-minutes (ci_run_time, pending). The settling run alone now needs about 56 core-minutes of the 120, and the other transistor runs of the loop bench about 20 more.

## 6 The CI run of e1039b5

The whole CI of commit e1039b5 was run on a clean clone beside the shared folder with an empty HOME, with nothing else simulating (/work/ci_e). It took 38.3 minutes of wall time and 13987 s of user time, 233 core-minutes. Each bench's own report of its user CPU (the last line of its command.log) is listed in the following table, in core-minutes.

| Bench | tt | ss | ff | Samples and faults | Total |
|---|---|---|---|---|---|
| loop | 32.5 | 31.5 | 36.4 | | 100.4 |
| model | 12.9 | 11.3 | 15.6 | | 39.8 |
| pfdclear | 6.9 | 6.7 | 7.5 | | 21.0 |
| loopgain | 2.6 | 2.0 | 4.5 | pump reference fault 2.8, 2.4, 4.5 | 18.8 |
| pump | 4.8 | 4.1 | 6.0 | | 14.9 |
| hold | 1.5 | 1.3 | 2.5 | ten samples at tt 6.3 | 11.5 |
| vco | 3.2 | 2.7 | 3.6 | | 9.5 |
| divider | 2.9 | 2.4 | 3.7 | | 8.9 |
| logic | 4.0 (no corner) | | | band search fault 0.2 | 4.2 |
| gatecell | 1.1 | 1.1 | 1.1 | | 3.3 |
| bias | 0.0 | 0.0 | 0.0 | | 0.1 |

The benches sum to 232 core-minutes, and the unit tests, pip and signoff's own work take the rest. The loop bench alone, with its settling run now at a 10 ps step, is 100 core-minutes, nearly the whole budget. Its settling run takes about 25 to 28 minutes of wall time a corner under CI's load, so the loop bench sets CI's wall time too. That run failed on two stale pending rows and on the settling run's start at ff (loop-settling-phase-start.md), and the same configuration was run again after both were mended (README, section 2.4).

## 7 The CI run of f55a8da

The whole CI of commit f55a8da, which carries the mended phase start and the pending list of section 6's findings, was run the same way (/work/ci_f). It took 41:12.76 of wall time and 15490.00 s of user time, 258 core-minutes. Its verdict line was: SIGNOFF OPEN whirl (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals. Its spec line was: OPEN spec 54 of 65 items passed, 2097 s.
