# Flow: slow corner taken at the hot end

## 1 Observation

The first configuration took sky130_fd_sc_hd__ss_100C_1v60 as the slow corner and gave 0.499 ns of setup slack (/work/runs/flow/run1). The same routed layout, timed in OpenSTA with its SPEF against the other views at 1.60 V, gave the slacks in the following table.

| Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 0.499 | 0.359 |
| ss_n40C_1v60 | -1.108 | 0.216 |
| ss_n40C_1v76 | 1.251 | 0.253 |
| ff_100C_1v95 | 1.714 | 0.146 |
| ff_n40C_1v95 | 1.723 | 0.127 |

## 2 Cause

At 1.60 V the cells are slower cold than hot (temperature inversion), so the hot view is not the slow end of the range, and the flow never repaired the band search's compare paths for the cold one. The specification's supply reaches down to 1.71 V at -40 °C, between the kit's 1.60 V and 1.76 V views.

## 3 Fix

The slow corner is now ss_n40C_1v60, the slowest view that covers 1.71 V at -40 °C, and the flow repairs against it. Its first run then missed setup by 0.693 ns on the band search's compare, which the arithmetic without full adders mended (flow-slow-cold-adders.md). The fast corner stays ff_n40C_1v95, whose hold slack is the lower of the two fast views.
