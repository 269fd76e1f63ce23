# Ten-cycle run's operating point at ff on the extracted blocks

## Seen

In the CI run of 43238d8 (clean clone, /work/ci_i), the first with the core, tail pair, varactors and bank simulated from their extracted layouts, the loop bench failed at ff in its ten-cycle run on transistors. ngspice's direct iteration, gmin stepping and source stepping all failed on whirl_pll whole, and the transient op that followed stopped with "timestep too small" at the core pair's body node. The settling run had finished (lock error 0.64 ps, settled offset +9.58 ps, gear-drop step -1.09 ps), but with no ten-cycle figures every loop row at ff gave no value, and CI ended with SIGNOFF FAIL.

## Cause

At ff the whole deck's operating point has never been found by the direct methods. With the schematic blocks (the same deck with the four cells swapped back, /work/runs/lay/opff/s.sp) gmin and source stepping fail there too, and the transient op converges. That transient op takes steps of about 100 ns, and with the extracted tank the oscillator grows during it until the step collapses. A transient op cut to 2 us at 1 ns steps converged (e.sp), but left the tail mirror's gate filter (1 M into about 20 pF) far from its operating point, with mgate at 0.137 V against 0.461 V on the schematic, so it was not used.

## Fix

A switch of 100 ohm across the tank is closed through the operating point and opens at 40 to 50 ps, before the kick at 0.1 ns. The coil shorts the tank at DC, so it moves no node of the operating point. It only stops the tank from ringing up during the transient op. With it the transient op converged at ff with mgate at 0.458 V (/work/runs/lay/opff/m.sp, 274 s of user CPU to the first step, of which the failed direct methods take about half).

The ten-cycle run at ff was then run alone with the CI run's header and netlist (/work/runs/lay/ten_ff).
