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
