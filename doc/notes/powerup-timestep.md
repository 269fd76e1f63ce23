# Power-up run: time step and cost

## 1 Comparison

The power-up run (benches/powerup.py) holds whirl_bias, whirl_vco and the divider chain through a 1 µs supply ramp, so most of its cost is the tank at 2.4 GHz. It was run at tt for 5 µs with three settings of the same deck, which differ only in the step limit and the truncation tolerance (schematic, run folders under /work/runs/tail/pu, `python3 benches/powerup.py --corner tt --step STEP --stop 5e-6`, the third by hand from the first's deck). The figures are listed in the following table, with the 3.5 ps run as the reference. The tail current is the 10 ns mean of the three mirror segments, the final value its mean over the last 100 ns, and the first edge the first of ten steady divided periods.

| Figure | 3.5 ps limit | 20 ps limit | 20 ps limit, trtol 20 |
|---|---|---|---|
| First clk_div edge | 1313.26 ns | 1313.23 ns | 1313.23 ns |
| tail_fast falls | 1965.71 ns | 1966.69 ns | 1966.69 ns |
| Tail current at 1.5 µs | 6.8101 mA | 6.8112 mA (+0.016 %) | same |
| Tail current at 2.0 µs | 6.6958 mA | 6.6934 mA (-0.036 %) | same |
| Tail current at 3.0 µs | 6.7086 mA | 6.7074 mA (-0.017 %) | same |
| Final tail current | 6.6996 mA | 6.7023 mA (+0.040 %) | same |
| Tail within 1 % from | 1.680 µs | 1.665 µs | same |
| Time points | 1460023 | 533183 | 533183 |
| ngspice user CPU | 2844 s | 1648 s | 1726 s |

The 20 ps limit agrees with the reference within 0.04 % in the cycle-averaged tail current and 0.04 ns in the first edge, inside the 0.1 % and 10 ns asked of it. While the tank runs, its median step is 8.1 ps whatever the limit, because the truncation error of the tank and of the dividers' edges sets it, and a larger trtol left every point where it was. A coarser limit therefore saves nothing, and the bench uses 20 ps. The tail current still moves by 0.07 % from 2.5 to 4.9 µs, as whirl_bias settles, which is inside the agreement above.

## 2 Cost

About 0.15 core-minutes go to the first microsecond, where the tank is still, and about 6 core-minutes to each microsecond of oscillation. The run ends at 2.8 µs, about 0.8 µs after tail_fast falls at tt. It took 952 s of ngspice user CPU at tt inside the model bench and 1142 s at ff, on a machine shared with other runs. That is the model bench's largest single run, and over the three corners it adds 45 to 55 core-minutes to CI, against the 120 that CI may spend in all.
