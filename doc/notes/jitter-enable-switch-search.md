# Jitter bench: enable switch not found in the tail source

## 1 Seen

With the tail source's standby bypass in place, `python3 benches/jitter.py` stopped before its first simulation with "whirl_vco_tail holds 3 devices gated by vco_en, expected one enable switch".

## 2 Cause

The bench took the mirror node from the source of the one device gated by vco_en. The standby bypass added an inverter on vco_en (XMhn, XMhp), so three devices matched.

## 3 Fix

The enable switch is now picked by its nodes. It is the device gated by vco_en with one end on the tail pair's common source (the source of the two devices draining into the cell's first two ports, sp and sn) and the other on a drain of the mirror devices. The test netlists in tests/test_bias_noise.py cover the present cell, whose three devices gated by vco_en give one switch, and three faults that must fail with the same message: a switch gated by vdd, a switch shorted to the tail node, and a switch to the diode instead of the mirror.
