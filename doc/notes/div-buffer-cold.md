# div: tank buffer too slow at ss and -40 °C

## 1 Observation

At the crossing of slow transistors with cold (ss, 1.71 V, -40 °C) the chain divided exactly only up to 3.1 GHz, against 4.5 GHz at ss and 125 °C. At 3.2 GHz the first stage of whirl_vco_buf swung only from 0.40 to 1.11 V, the /2 toggled irregularly for the first few cycles after release, and the divided periods ranged from 23.7 to 24.0 input periods.

## 2 Cause

The self-biased first stage (1/2 um) drove a second stage twice its size, and with the cold threshold voltage its gain at 3.2 GHz was too low to square the 0.4 V sine. The 3.1 GHz budget at ss was met with no margin at this crossing.

## 3 Fix

The first stage was doubled to 2/4 um, so it drives the second stage at a fan-out of one. The chain then divides exactly at 3.2, 3.6 and 4.0 GHz at this crossing. The tank load per buffer rose by about 4 fF (to 14 fF at tt) and its parallel resistance fell from 20 to 16 kΩ.

## 4 Run

`python3 benches/divider.py` with SIGNOFF_HEADER set to a ss header at 1.71 V and -40 °C, SIGNOFF_NETLIST to the leaf netlist, SIGNOFF_VDD=1.71 and SIGNOFF_TEMP=-40, figure max_input_ghz.
