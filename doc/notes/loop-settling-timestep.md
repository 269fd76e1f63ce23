# loop: settling run's time step

## 1 Observation

The settling run of `python3 benches/loop.py --corner ss --dir build/runs/loop2/ss`
(schematic, maximum time step 50 ps) gave lock_error_ps = 6.53 ps against
the row's 5 ps, with settle_us = 2.70 us. Its last 25 offsets sat at -3.8 ps
with single cycles at -6.3 to -9.8 ps, and the next cycle back at -3.8 ps.
tt (2.30 ps) and ff (2.02 ps) showed the same single-cycle spikes, smaller.

## 2 Cause

A loop of 1 to 3 MHz bandwidth cannot move its phase by 6 ps for one cycle
and return the next, so the spikes were numerical. The reference edge at the
output of whirl_refbuf moved by up to ±4.9 ps from period to period although
its source is exactly periodic, while the divided edge moved by at most
1.4 ps. With a 50 ps step the refbuf's output edge (about 100 ps) is crossed
by two or three time points, and the linear interpolation of the crossing
carries errors of a few picoseconds that depend on where the points land.

The same deck was run twice more at ss with only the step control changed.
The results are listed in the following table (build/runs/loopexp/, copies
of build/runs/loop2/ss/settling.sp).

| Variant | lock_error_ps | static_offset_ps | settle_us | Reference period spread (ps) | Run (min) |
|---|---|---|---|---|---|
| 50 ps maximum step (as run) | 6.53 | -3.32 | 2.70 | ±4.9 | 6.7 |
| 50 ps with trtol = 1 | 1.96 | -7.65 | 1.90 | ±2.4 | 10.8 |
| 20 ps maximum step | 0.03 | -7.00 | 1.88 | 0.0 | 15.7 |

The run times were taken on the shared machine (load 6), so they are longer
than on an idle core.

## 3 Fix

The settling run now uses a 20 ps maximum step (SETTLING_TMAX), at which the
reference is periodic to within 0.05 ps and the lock error is set by the
loop alone. Note that the settled offset moved by 3.7 ps with the step, so
the 50 ps figures of the static offset were not reliable to better than
about 4 ps. The settling run takes about 2.3 times as long. The whole
bench's time at each corner is recorded by the loop bench as run_minutes and
short_run_minutes.

## 4 Convergence of the settled offsets

The settling run at 20 ps was not converged either. Its deck at tt (`python3 benches/loop.py --corner tt --dir /work/runs/s3/loop`, schematic) was run again with only the step control changed (/work/runs/s3/brk, figures read with the bench's own settling_figures). The results are listed in the following table.

| Variant | User CPU | static_offset_ps | gear_offset_ps | free_offset_ps | gear_step_ps | settle_us | lock_error_ps |
|---|---|---|---|---|---|---|---|
| 20 ps maximum step (as run) | 656 s | 9.98 | 7.66 | 8.18 | +0.52 | 0.1164 | 0.46 |
| 20 ps, reltol 1e-4 | 988 s | 4.59 | 1.45 | 1.56 | +0.11 | 0.1225 | 1.25 |
| 10 ps maximum step | 1122 s | 4.57 | 1.41 | 1.04 | -0.37 | 0.1229 | 1.08 |
| 5 ps maximum step | 2428 s | 4.07 | 1.57 | 1.33 | -0.25 | 0.1211 | 0.92 |
| 100 ps, breakpoints every 50 ps from 0.3 ns before to 0.7 ns after each reference edge | 260 s | 4.49 | 1.69 | 4.32 | +2.63 | 0.1161 | 0.77 |
| 200 ps, the same breakpoints | 220 s | 7.46 | 1.67 | 4.08 | +2.41 | 0.1174 | 3.92 |
| 200 ps, breakpoints every 25 ps | 300 s | 9.70 | 1.90 | 6.34 | +4.44 | 0.1152 | 0.59 |

At 20 ps every settled offset read 5 to 6 ps above the 10 and 5 ps runs, which agree within 0.5 ps, and the tighter reltol at 20 ps lands on them too. The error is therefore one of charge per cycle, not of reading the edges (the reference period spread is under 0.01 ps at 20, 10 and 5 ps). The settling run now uses a 10 ps maximum step. It costs 1.7 times the 20 ps run (about 19 core-minutes at tt), which the CI budget carries (ci-simulation-budget.md, section 5). The breakpoint windows, which would have cut the run to a third, were not adopted, since their figures moved by several picoseconds with the spacing. The model bench's static deck (5 ps maximum step) was run at tt with reltol 1e-4 too, and its charges moved by under 0.05 fC (/work/runs/s3/st2/tt_r4).
