# Ten-cycle run's operating point at ff on the extracted blocks

## Seen

In the CI run of 43238d8 (clean clone, /work/ci_i), the first with the core, tail pair, varactors and bank simulated from their extracted layouts, the loop bench failed at ff in its ten-cycle run on transistors. ngspice's direct iteration, gmin stepping and source stepping all failed on whirl_pll whole, and the transient op that followed stopped with "timestep too small" at the core pair's body node. The settling run had finished (lock error 0.64 ps, settled offset +9.58 ps, gear-drop step -1.09 ps), but with no ten-cycle figures every loop row at ff gave no value, and CI ended with SIGNOFF FAIL.

## Cause

At ff the whole deck's operating point has never been found by the direct methods. With the schematic blocks (the same deck with the four cells swapped back, /work/runs/lay/opff/s.sp) gmin and source stepping fail there too, and the transient op converges. That transient op takes steps of about 100 ns, and with the extracted tank the oscillator grows during it until the step collapses. A transient op cut to 2 us at 1 ns steps converged (e.sp), but left the tail mirror's gate filter (1 M into about 20 pF) far from its operating point, with mgate at 0.137 V against 0.461 V on the schematic, so it was not used.

## Fix

A switch of 100 ohm across the tank is closed through the operating point and opens at 40 to 50 ps, before the kick at 0.1 ns. The coil shorts the tank at DC, so it moves no node of the operating point. It only stops the tank from ringing up during the transient op. With it the transient op converged at ff with mgate at 0.458 V (/work/runs/lay/opff/m.sp, 274 s of user CPU to the first step, of which the failed direct methods take about half).

The ten-cycle run at ff was then run alone with the CI run's header and netlist (/work/runs/lay/ten_ff/w). Its operating point converged, but the VCO never started: the kick rang down, clkp stayed between 1.55 and 1.56 V after 10 ns and the supply drew 4 mA.

## Second cause

The transient op runs for 10 us, and the slow nodes of the VCO are still far from their levels when it ends. The VCO's own operating point at ff (the vco bench's kick deck, which converges directly) puts the tail mirror's gate at 0.761 V and the core gate at 1.180 V. After the damped transient op they were at 0.458 V and 1.084 V, so the tail ran at a fraction of its current and the start-up gain was below one. Holding tail_fast high for the first 20 ns of the run (/work/runs/lay/opff/p.sp) charged the mirror's gate only to 0.547 V and did not start the VCO. A transient op of 100 us, and one with tail_fast high through it, did not finish within 10 minutes (n.sp, o.sp) and were stopped.

## Attempts on the start

The attempts at starting the VCO at ff are listed in the following table (deck of the ten-cycle run with the header and netlist of the CI run of 43238d8 for rows 1 to 5 and of fe750c3 for rows 6 and 7, folders under /work/runs/lay and /work/runs/ten).

| Attempt | Change | Result |
|---|---|---|
| 1 | tank damped through the operating point (opff/m.sp, ten_ff/w) | op found in 274 s, VCO does not start, mirror gate 0.458 V |
| 2 | as 1, tail_fast high for the first 20 ns (opff/p.sp) | mirror gate reaches 0.547 V, VCO does not start |
| 3 | as 1, slow nodes (mirror gate, core gate, varactor channels and gates) by .ic from the VCO's own op at the band and tap (ten_ff/w2) | transient op not finished after 20 minutes, stopped |
| 4 | as 3, transient op of 2 us at 1 ns steps (opff/t.sp) | op found, the .ic nodes drift to 0.612 V and 1.130 V, VCO does not start |
| 5 | as 3, the tank shorted by 1 ohm (opff/q.sp) | transient op stopped with timestep too small |
| 6 | as 1, tail_fast high from 60 ps to 300 ns with the tank damped, the kick and the ten cycles 300 ns later (ten/a6) | VCO starts, count_ok 1, correction_ok 1, offset -114.9 ps, vtune moved -38.8 mV, 1183 s of user CPU |
| 7 | tail_fast high through the operating point and falling at 40 to 50 ps, the tank damped by 20 ohm (ten/a7) | op found with the mirror gate at 0.761 V and the core gate at 1.180 V, VCO starts, count_ok 1, correction_ok 1, offset -202.6 ps, vtune moved -50.0 mV, 639 s of user CPU |

In attempt 6 the mirror gate came within 5 mV of its level 198 ns after tail_fast rose. While the diode charged the mirror's 20 pF, ibias and with it vg sagged (vg 1.106 V at 50 ns), so the core gate was still 22 mV short of vg's level when tail_fast fell at 300 ns, and the run took 574 s of user CPU more than attempt 7. Attempt 7 differs from the unfinished n.sp only in its damping. At ff the start-up gain of 4.66 on a tank of about 365 ohm across (Q = 11) puts the core's negative resistance near 78 ohm, so 100 ohm leaves the loop gain near one once the tail has its full current, and 20 ohm brings it to about 0.25.

## Outcome

The bench takes attempt 7. tail_fast is held high through the operating point and falls at 40 to 50 ps, as the damping opens, so both bypasses hold the slow filters at their DC levels during the transient op, and the ten cycles are counted as before, with no time added to the run. The same deck runs at every corner. At tt and ss, where the direct methods converge, the DC levels do not depend on tail_fast. The core gate's bypass now stays closed through the run, since it opens 1.2 to 1.7 us after tail_fast falls, and this ties the core gate to vg without the 4 M filter. The whole-loop make target (--whole) keeps tail_fast low, and the damping change applies to it too.

## Sign-off runs at the three corners

`signoff sim signoff/whirl.toml loop --corner ff`, then `--corner tt` and `--corner ss`, at commit 83fc649, on the extracted core, tail pair, varactors and bank with the same header and netlist as the CI run of fe750c3 (build/signoff/whirl.sim.loop, logs kept in /work/runs/ten/signoff_ff, signoff_tt and signoff_ss), gave the ten-cycle figures in the following table, next to those of that CI run. loop_count and loop_correction were met at every corner. The settling runs and model fits gave the same figures as the CI run.

| Figure | ff | tt | tt, CI | ss | ss, CI |
|---|---|---|---|---|---|
| count_ok, correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Largest divided period error (VCO periods) | 0.0005 | 0.0007 | 0.0005 | 0.0029 | 0.0030 |
| Mean offset over the ten cycles (ps) | -202.6 | -179.0 | -183.3 | +219.9 | +215.6 |
| vtune moved over the ten cycles (mV) | -50.0 | -43.5 | -44.7 | +46.9 | +45.7 |
| Supply power (mW) | 28.97 | 26.78 | 26.80 | 25.85 | 25.85 |
| Time points of the ten-cycle run | 17014 | 16814 | 16815 | 16777 | 16830 |
| Ten-cycle run, ngspice user CPU (s) | 745 | 305 | 243 | 226 | 219 |
| Loop bench, user CPU (core-minutes) | 45.2 | 32.6 | 29.1 | 27.5 | 28.7 |

At tt and ss the run still finds its operating point by gmin stepping, and it takes about the same time points as before. The machine carried a load of 17 to 19 on 8 cores during the ff and tt runs and about 12 during the ss run, which accounts for the higher CPU at tt. The change adds no simulated time, and the ff run takes as many time points as the CI run's ten-cycle run at ff (16855), whose VCO did not start and which took 609 s. Attempts 6 and 7, run side by side, took 1183 and 639 s, so the amplitude wait of attempt 6 would have added about 9 core-minutes a corner.
