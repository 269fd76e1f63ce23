# loop: the settling run's phase at the start

## 1 Observation

In the CI run of e1039b5 the settling run at ff read a first offset of -3935 ps after release, where the 200 ps step should leave about -200 ps, and acquisition was still running when gear dropped (gear_offset_ps -32.1, gear_step_ps +25.5). The ff run of the same bench before the preset switch was widened read a first offset of +7.7 ps, which had cancelled the step by chance.

## 2 Cause

At ff (1.89 V, -40 C) every homotopy of the settling deck's operating point fails (dynamic and true gmin stepping and source stepping), and ngspice falls back to its transient op. The behavioural phase node, a 1 F capacitor fed by the frequency error, integrates during that pseudo-transient and starts the run at a phase that is not its initial condition: -0.185 cycles in the main run and +0.442 cycles in the aligning run of 60 ns that precedes it (/work/ci_e/main/build/signoff/whirl/spec/loop/ff, settling.log and align/settling.log). The alignment, read in one run and applied in the other, was therefore off by 4.4 ns. A nodeset on vhold and larger gmin and source stepping counts did not help (/work/runs/s3/opff).

## 3 Fix

The phase node is clamped to zero by a 1 kS conductance until 20 ns and integrates the frequency error from there. Both runs then start their phase at exactly zero, and the aligning run of 60 ns and one of 90 ns read the same alignment to the last digit at ff (0.0011 cycles, /work/runs/s3/opff). The bench fails a run whose phase does not start at zero. The loop bench at tt and ff was run again with the fix (/work/runs/s3/loop_tt2, loop_ff2), and the CI run of section 2.4 of the README carries it.

The operating point itself still fails at ff and is found by the transient op, in the ten-cycle run too. Every node that the figures read starts where the deck puts it (vtune and vhold at the tap), which the bench checks for the phase only.
