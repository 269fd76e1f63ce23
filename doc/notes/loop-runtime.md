# Transistor loop run time

## 1 First deck

The first whole transistor loop deck (`python3 benches/loop.py --corner tt
--band 7`, 0.26 us) ran at about 30 ns of simulated time a minute on a loaded
machine, which put the planned 2.6 us run near 90 minutes a corner against a
budget of 20.

ngspice's own statistics (`rusage all` on a 10 ns run) gave 4377 circuit
equations, 3.8 Newton iterations a time point and three quarters of the time
in loading the device models. The expanded deck held 756 MOSFETs: 203 in the
PFD (kit flip-flops), 180 in the divide-by-12, 180 in the pump, 64 in the
output gate and only 46 in the oscillator. A run of the oscillator and bias
alone took 3.8 s for 30 ns, so the cost is the digital and pump logic, which
is evaluated at the oscillator's time step.

Three changes brought the run to 22 minutes for 1.36 us at tt (measured with
the rest of the machine partly loaded):

- the default reltol of 1e-3 in place of 1e-4 (the divided edges moved by 2
  to 7 ps after 30 ns, against a 5 ps lock row judged on departures, not on
  absolute edges), about 1.8 times faster;
- the KLU solver, which gave the same waveforms to the printed digit, about
  1.2 times faster;
- a time step limit of 8 ps, 52 points a cycle at 2.4 GHz.

## 2 Measures tried on the present deck

Each measure was timed on the first 130 ns of the tt deck (band 7, tap 32)
with `rusage all`. Time points and Newton iterations do not depend on the
machine's load, while the analysis time does, so the load average of the
machine is given beside it. The results are listed in the following table.

| Deck | MOSFETs | Time points | Newton iterations | Analysis time (s) | Load average |
|---|---|---|---|---|---|
| output gate open | 756 | 16987 | 67830 | 168.6 | 2 to 4 |
| output gate closed | 756 | 16704 | 66633 | 174.9 | 6 to 8 |
| with whirl_vtdac, gate closed | about 1065 | 16704 | 66610 | 421.7 | 8 to 9 |
| the same with bypass=1 | about 1065 | 16705 | 66851 | 267.1 | 6 to 8 |

Closing the output gate removed the 340 rejected time points of the output
buffer's edges into 250 fF, but saved no time, because every device is
evaluated at every iteration whether it toggles or not. The deck now keeps
the gate closed until gear drops and opens it for the last 300 ns, so the
supply figure includes the output buffer.

The bypass option skips the evaluation of devices whose terminals have not
moved, which suits the static tap selector of whirl_vtdac, and it cut the
load time by 1.7. It is not used, because it moved the realigned divided
edge by 37 ps and vtune by 5 mV at 100 ns against the same deck without it,
which is larger than the 5 ps lock row.

whirl_vtdac adds about 310 MOSFETs (252 in the tap selector), which raises
the cost of every iteration by about 1.4. Together with the fixed gear count
(160 reference cycles, loop-gear-count.md) and 30 cycles after it, a corner
runs 1.96 us of simulated time. The loop's ngspice run then took 71.5
minutes at tt and 80.8 minutes at ff on the shared machine
(loop-lock-corners.md), well over the 30 minutes of one core that the
whole deck may take. No measure found here closes that gap, so the
specification's two runs must serve in its place unless the deck itself
shrinks.
