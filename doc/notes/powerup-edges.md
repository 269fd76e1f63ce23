# Power-up run: clk_div edges misread during the ramp and at the release

## 1 Seen

In the first power-up runs at tt the earliest rising crossings of clk_div through vdd/2 came at 0.50 and 0.69 µs, while the supply was still ramping and the tank had not started, and the divider ran steadily only from 1.31 µs (/work/runs/tail/pu_probe). In the 5 µs run at a 20 ps step limit, tail_fast fell at 1.967 µs, one divided period before the 66th rising clk_div edge after the release (1.977 µs), and the bench failed on that check (/work/runs/tail/pu/s20_tt).

## 2 Cause

During the ramp the divider's static outputs follow the supply, so clk_div crosses a mid-supply level without any division. At the release clk_div was standing high, and the counter that stands in for whirl_ctrl gated the clock with rst_n by an AND, whose output rose with rst_n and was counted as an edge.

## 3 Fix

The first edge is now the first rising edge from which ten divided periods in a row lie within 20 % of the settled period. rst_n now reaches the counter through a flip-flop clocked by clk_div, as in the controller's reset synchroniser, so only clock edges are counted. The runs of the time-step study (Power-up run: time step and cost) kept the old counter, which is the same in all of them, so their comparison stands.
