# Flow: figures report refused on a name with a digit

## 1 Observation

The first read of the reports of /work/runs/flow/try1 (`python3 flow/flow.py --dir /work/runs/flow/try1 --reports`) stopped with "figures report line 9 not read: 'core_area_um2 = 44317.5'" and exited with 1.

## 2 Cause

The line pattern of flow/flow.py took figure names of letters and underscores only, and um2 carries a digit.

## 3 Fix

Names may hold digits. tests/test_flow.py reads a report with core_area_um2, and a line whose name or value cannot be read still fails.
