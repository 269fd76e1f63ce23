# vtdac: cost in the transistor loop run

## 1 Observation

A short run of the whole transistor loop (0.16 us at tt, band 7) took 5 min 47 s with whirl_vtdac in whirl_pll, against 3 min 57 s for the same deck without it, so the hold makes the loop bench about 45 % slower. With the selector removed and sel tied to tap 32 the run took 4 min 47 s.

## 2 Cause

whirl_vtdac adds 317 MOSFETs to the 756 of the first loop deck (252 in the selector tree, 24 in the code inverters and 41 in the bias, follower and comparator) and 126 ladder resistors. All of them are evaluated at the oscillator's time step although the code is static through the run, and ngspice's model evaluation takes most of a loop run (loop-runtime.md).

## 3 Fix

None in the block yet. The selector is the transmission-gate tree of the plan, and no stand-in may replace a block of the IP in the loop. A tree with a single NMOS or PMOS switch wherever a branch only carries taps below about 0.64 V or above about 1.06 V would remove 68 devices, about a fifth of the added cost. It was not tried, because each such switch must still conduct at ss, -40 C and 1.71 V. The loop bench's run time stays open with that bench.

## 4 Run

`python3 benches/loop.py --corner tt --band 7 --settle 0.1e-6` with the first schematic of whirl_vtdac, and the same deck built from the circuits without the hold and with the selector removed, on the shared machine at a load average near 5.
