# VCO: bench fails with a relative run folder

## 1 Observation

`python3 benches/vco.py --corner ff --dir build/runs/vco/base_ff` stopped at its first deck with "Could not find include file build/runs/vco/base_ff/header.spice".

## 2 Cause

The bench writes the header and the cell netlist into the run folder and names them in each deck by the folder path as given, while ngspice runs inside that folder. A relative path was therefore resolved twice. Runs under signoff and with an absolute --dir were not affected. The divider bench had the same fault (doc/notes/div-bench-run-folder.md).

## 3 Fix

The bench resolves the run folder to an absolute path before it writes anything.

## 4 Run

The same command then completed at ff on the schematic, with the figures of the README.
