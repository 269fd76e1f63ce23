# logic: window flags read one edge late during the vtune check

## 1 Observation

The logic bench on whirl.model missed 6 of 16 starts in target_5tenths_step. With the target half a 40 MHz step above band 7, the check at band 7 saw vt_hi and stepped to band 6, and the check at band 6 then saw vt_lo and stepped back. The loop locked at band 7 with vtune at 1.15 V, outside the window.

## 2 Cause

The model's edge log showed vtune on band 6 at 0.69 V at each divided edge and 0.53 V at each reference edge. In gear the DN pulse of about 0.75 ns pulls the node on C2 down by 0.17 V, and vt_lo follows it once a cycle. The closure writes the flags one delta before each clock edge, but the four loop flags reached their synchroniser through a concatenated vector, and that continuous assignment was evaluated after the clk_div edge in the same time step. The synchroniser therefore took the value of the previous reference edge, the low point of the ripple, at every clk_div edge.

## 3 Fix

wide, vt_lo, vt_hi and vt_above now have a synchroniser each, connected straight to the port, so the register samples the flag of its own edge. The check also acts on a window flag only when it was asserted in each of the last 4 samples, because the comparators can toggle once a cycle on the ripple while the loop pulls in. target_5tenths_step then passed in all 16 starts.

## 4 Run

`python3 tb/logic.py --case target_5tenths_step`, whirl.model with Params.nominal() and the band table of tb/plant.py (40 and 22 MHz steps), no corner.
