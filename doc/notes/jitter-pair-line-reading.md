# Jitter: the tail pair's gate line read against a forced twin

## 1 Observation

The jitter estimate (benches/jitter.py, run by the model bench at every corner) read the sensitivity of the tail pair's gate line at -82.4 / -123.4 / -56.2 MHz/V at tt / ss / ff. Two runs that differ by the step alone (the ibias pin forced 2.5 mV below and above its level, the mirror gate held in both) read -194.3 / -190.4 / -207.3 MHz/V, so the estimate's figure was 57.6 / 35.2 / 72.9 % low. The line's jitter, the VCO's phase noise and its figure of merit were optimistic by the square of that ratio in the line's share.

Every run in this note is the model bench's jitter stage (`jitter.estimate`) run by hand on the fit that the model bench made in the CI run of 3b24818 (its params.txt, header and netlist: core, tail pair, varactors and bank from their extracted layouts, every other block from its schematic), with the loop, lock band, lock vtune, pump code and PFD on-time that the bench passes: `python3 /work/runs/i22/est.py TREE FIT OUT`. On the unchanged estimate it gave the CI run's jitter to the last digit (0.529214 / 0.903703 / 0.44459 ps). One corner takes about 8 minutes of one core.

## 2 Cause

The pair's gates sit behind 20 kΩ and about 8 pF, near 160 ns, which the 40 ns segments of the stepped run cannot hold, so the line was read from a separate run started with the ibias pin forced 5 mV above its level and the mirror gate held, against the still run, in which both nodes are free. The pin carries the gates' common-mode swing through the 20 kΩ resistors, and a source holds it for AC as well as DC, so forcing the pin changes the oscillator by itself: the two runs differed by more than the step, and the difference was read as the line's sensitivity. No check compared that reading with one whose runs differ by the step alone.

## 3 Fix

The line is now read from a run that starts with 0.25 µA injected into each pair gate and 0.5 µA taken back at the ibias pin, against the still run. No node is forced, the current into the pin's network sums to zero, and the gates move about 5 mV above the pin through their own resistors, so the two runs differ by the gates' offset alone. The model bench also reads the line by the pinned method (two forced runs, 11 s of CPU each) and the row jitter_pair_line_agreement (signoff/whirl.toml) judges the two within ±10 % at every corner. Before the fix that row read -57.6 / -35.2 / -72.9 % (/work/runs/i22/s1_*).

| Figure (estimate) | tt | ss | ff |
|---|---|---|---|
| Pair line, injected (MHz/V) | -181.9 | -185.6 | -202.7 |
| Pair line, pinned (MHz/V) | -194.3 | -190.4 | -207.3 |
| Agreement (%) | -6.4 | -2.5 | -2.2 |
| Pair line's jitter (ps), before / after | 0.304 / 0.671 | 0.640 / 0.963 | 0.203 / 0.734 |
| Jitter, 10 kHz to 40 MHz (ps), before / after | 0.529 / 0.820 | 0.904 / 1.170 | 0.445 / 0.867 |
| VCO L(3 MHz) (dBc/Hz), before / after | -125.4 / -120.1 | -123.5 / -120.6 | -126.7 / -118.5 |
| Figure of merit at 3 MHz (dBc/Hz), before / after | 172.5 / 167.1 | 170.3 / 167.4 | 173.7 / 165.5 |

Runs: /work/runs/i22/s1_* (the old reading, with the pinned check beside it) and /work/runs/i22/s2_* (the injected reading). The jitter row (1.5 ps) and its stretch row at tt (1.2 ps) are still met, with 0.33 ps of margin at ss. The pinned reading stays a few percent above the injected one at every corner, as expected of a pin held for AC in both of its runs.

## 4 What was not rerun

The hand runs of benches/jitter.py quoted in notes "Core gate bias noise in the VCO phase noise" (sections 4 and 5) and "Jitter estimate from the impulse sensitivity function", and the what-if with the pair's gate bias filtered by 1 MΩ into 20 pF (0.122 ps for the line, 177.9 dBc/Hz at tt), were read with the forced pin and are optimistic by the same mechanism; they were not rerun. The plot of phase noise by source predates this and says so.
