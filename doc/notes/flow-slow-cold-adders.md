# Flow: band search compare missing setup at the cold slow corner

## 1 Observation

With the slow corner at sky130_fd_sc_hd__ss_n40C_1v60 (flow-slow-corner-inversion.md) the routed layout of /work/runs/flow/run2 ended with -0.693 ns of setup slack at slow, and 1.676 ns at fast. The failing path ran from band_calibration.step through the window's error, its magnitude and the compare with the best distance into band_calibration.band, 8.1 ns of data path against the 8 ns clk_div period. The flow's repair after the tree and after global routing did not close it.

## 2 Cause

Synthesis maps the subtractions onto the kit's full and half adders (the platform's ADDER_MAP_FILE). At the cold slow corner fa_2 takes about 1.0 ns from carry in to carry out and or3b_4 about 1.1 ns, and the path held a chain of them that gate sizing cannot shorten.

## 3 Fix

flow/config.mk clears ADDER_MAP_FILE, so abc builds the arithmetic from plain gates. After placement the slack at slow moved from -0.736 to +0.991 ns (placement estimate, /work/runs/flow/synth_exp, runs base and noadder), with 23 more cells. Swapping the arithmetic operators (SWAP_ARITH_OPERATORS with a hierarchical netlist) gave -1.791 ns there and was not taken.
