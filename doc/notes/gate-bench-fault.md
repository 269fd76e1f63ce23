# Gate bench passed a latch on the wrong clock phase

## 1 Seen

A copy of whirl_gate with its latch transparent while clk is high (the pass pairs' clock pins swapped) was run through the enable and standby cases of benches/gatecell.py at tt with the first sizing. Both cases reported whole pulses (narrowest 49.7 %) and no false pulses, so the bench would have passed the planted fault.

## 2 Cause

With the first sizing the second flip-flop changed about 160 ps after the rising edge of clk at 2.4 GHz at tt, close to half a period. A wrong-phase latch then passed the new state near the falling edge, and the output NOR still saw it only in the low phase. The fault was hidden by slow flip-flops, not by the reader.

## 3 Fix

No change was made to the bench. Once the gate was made faster for 3.1 GHz at ss (gate-retiming-speed.md), the same planted fault gives a narrowest pulse of 31.5 % in the enable case at tt. A second planted fault, with every clear input of the flip-flops and the latch tied inactive, gives 4 false pulses and a 26.8 % runt in the standby case at tt.

## 4 Check

The pulse reader was also run on a trapezoid with a known duty cycle (high 0.49 of the period). It returned 0.49 and 0.51, and the edge reader returned the expected 40 and 24 ps.
