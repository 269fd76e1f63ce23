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

## Second fix

The ten-cycle run first finds the VCO's operating point alone at its band and tap (a VCO deck with whirl_bias, as the vco bench builds it, one op of a few seconds) and starts the tail mirror's gate, the core gate, the varactor channels and the varactor gates from those levels by .ic. The direct methods at tt and ss converge on the same levels, since the VCO and its bias are the same circuit there.
