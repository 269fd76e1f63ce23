# div: bench fails with a relative run folder

## 1 Observation

`python3 benches/divider.py --corner tt --dir build/runs/base_tt` stopped at its first run with "Could not find include file build/runs/base_tt/header.spice".

## 2 Cause

The bench writes its header and netlist into the run folder and names them in each deck by the folder path as given. ngspice runs inside the run folder, so a relative path was resolved twice. Runs under signoff and with an absolute --dir were not affected.

## 3 Fix

The bench resolves the run folder to an absolute path before it writes anything.

## 4 Run

The same command, which then completed at tt.
