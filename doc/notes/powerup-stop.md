# Power-up run: a stop on tail_fast that neither stopped nor recorded

## 1 Seen

To save time the power-up run was made to pause when tail_fast fell (`stop when v(tail_fast) < vdd/2` under `run`) and to resume for 0.4 µs more. At ss the run went on to its 4 µs bound anyway, ngspice reported the condition only after the last point and then failed to evaluate the resume time ("indexing a scalar (time)"), and the bench failed on the error in the log. The table that it wrote held the mirror currents at one constant value through the whole run, and its time vector ran backwards in places (/work/runs/tail/powerup/ss, 1218 s of user CPU).

## 2 Cause

Not traced. The same control lines paused and resumed as intended in a small XSPICE deck without device probes (/work/runs/tail/xtest/t3.sp). The runs of the time-step study used a plain `tran` command and recorded the device currents at every point.

## 3 Fix

The run is a plain `tran` to a fixed 2.8 µs again, since tail_fast falls near 2.0 µs at tt and 2.1 µs at ss, and the bench fails when less than 0.4 µs follows the fall. The run at ss and -40 °C, made once outside CI, is given 4 µs. The bench now also fails when the tail current does not move through the run or the time vector runs backwards, so a table like this one can't pass.
