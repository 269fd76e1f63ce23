# Transistor loop at the corners

## 1 Run

Each corner runs `python3 benches/loop.py --corner C --dir build/runs/loop/C`
on the schematic with whirl_vtdac as wired on the vtdac branch (commit
d0ce769). The bench chooses the band from the vco bench's band table at
0.85 V, finds the band's lock vtune from a 50 mV table and starts on the
nearest tap of whirl_vtdac. The divider is realigned at 30 ns, and at 60 ns
the preset opens, the pump is enabled in gear and the reference moves 200 ps
late. Gear holds for 160 reference cycles, the output gate then opens, and
the run ends 30 cycles later (1.96 us). The lock error is the largest
departure of the last 20 reference-to-divided offsets from the settled
value (the mean of the last five), and settling is counted from 60 ns to
within 5 ps of that value. run_minutes is the wall time of the loop's own
ngspice run, with the machine shared by other runs (load average 5 to 8).

## 2 Results

The figures are listed in the following table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, tap code (lock vtune) | 7, 27 (0.779 V) | not run | 12, 29 (0.853 V) | |
| Lock error, last 20 cycles (ps) | 8.85 | not run | 14.3 | ≤ 5 |
| Settled offset (ps) | -17.9 | not run | -38.8 | 10 (budget) |
| Settling to within 5 ps (us) | 1.80 | not run | 1.80 | |
| Supply power, whole IP (mW) | 20.4 | not run | 21.5 | ≤ 40 at tt |
| Run time (minutes) | 71.5 | not run | 80.8 | 30 |

The settling times of 1.80 us are set by the move after the gear change
(1.66 us), not by the phase step. The ss run was not made, because each run took 70 to 80 minutes and at most
two runs may share the machine.

## 3 Failures

At tt and ff the loop misses the lock row. At tt the offset sat at -3.4 ps
through the second half of gear and moved to -19.0 ps in the 30 cycles
after it, still moving by 0.6 ps a cycle when the run ended. At ff it was
-14.3 ps at the end of gear and still moving by about 1 ps every 50 ns, and
after gear dropped it moved to -37.7 ps within 0.25 us and was still moving.
At ff vtune fell by about 12 mV a microsecond through the whole of gear
(0.858 V at 0.87 us, 0.845 V at 1.66 us).

Both come from the free-running VCO, which is still drifting 1.6 to 2 us
after its start. The loop tracks that drift with a phase error four times
larger once gear drops, so the offset moves after the gear change and the
lock window sees it move. The cause is shown in loop-static-offset.md and
stays open.

Every corner misses the 30-minute run time. See loop-runtime.md for what was
measured.

## 4 Whole loop at ss

`make loop-whole CORNER=ss` (`python3 benches/loop.py --whole --corner ss
--dir build/runs/loop-whole/ss`, schematic, commit aa25c74, with the PFD
clear wired to rst2) gave the following figures, with the machine shared by
three to six other runs.

| Figure | ss |
|---|---|
| Band, tap code (lock vtune) | 3, 33 (0.825 V) |
| Lock error, last 20 cycles (ps) | 4.23 |
| Settled offset (ps) | +13.8 |
| Settling to within 5 ps (us) | 1.44 |
| Supply power, whole IP (mW) | 21.0 |
| Run time of the loop's ngspice run (minutes) | 43.1 |
| Whole command (minutes) | 44.6 |

The lock row is met at ss on the whole transistor loop, and the settled
offset misses the 10 ps budget. The run takes over 30 minutes, so the loop
bench in CI runs the specification's two runs instead (loop-two-runs.md).
