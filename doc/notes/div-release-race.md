# div: realignment release racing the counter reset

## 1 Observation

The first realignment runs at 2.4 GHz gave residuals that did not step evenly with the tank phase (922, 869, 817, 764, 744, 704, 649 ps for phase steps of 52 ps), and at the last phase the first divided edge came one /12 clock late (1379 ps). The first divided period after release was also 22 input periods instead of 24.

## 2 Cause

When the reference edge fell just before a vcon edge, rst2 was released only about 95 ps before the next clkp edge. The /12 reset was derived from rst2 through two more gates, so it lifted close to the first clk edge from the /2, and the first counted edge was slow or lost. The short first period came from a preload that was not a state of the divide-by-12 sequence (q3 set with q5 clear).

## 3 Fix

The /12 counter now leaves reset when the reference edge is taken (pend and gob), which is at least one tank half-period before the /2 can be released. rst2 comes from a single NOR3 of the two sampler outputs and pendb, so the release takes one gate after the sampler. The output flip-flop is a TSPC stage whose reset forces div high, and the preload (q1 to q5 = 0 1 1 0 1) is a state of the sequence whose first divided rising edge comes on the 12th clk edge. The residual now steps by 52 ps per phase at every corner.

## 4 Run

`realignment(Bench("tt", rundir), 8)` from benches/divider.py, corner tt.
