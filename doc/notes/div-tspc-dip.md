# div: dip on the TSPC sampler outputs

## 1 Observation

The tank-phase samplers of the retimer showed their held-high outputs dipping to about 1.2 V at tt on every clock edge where they should stay high. The dip reached the gate that builds rst2, and at a slower corner it could have released the /2 for a fraction of a cycle.

## 2 Cause

At the rising clock edge the precharged node b of a TSPC stage is still high while the output stack (n4, n5) is already conducting. The output discharges until b has fallen and p4 restores it. With equal widths in the evaluate and output stacks the race was close.

## 3 Fix

The evaluate stack (n2, n3) is 2 um wide and the output stack (n4, n5) 0.65 um, with p4 at 2 um. The input stage was widened as well (p1, p2 at 2 um) to keep the setup time short. The flip-flop that retimes div uses the same ratio.

## 4 Run

`Bench("tt", rundir).chain(2.4e9, "chain_2.40")` from benches/divider.py, corner tt, with xdiv12.relpb and xdiv12.relnb written out.
