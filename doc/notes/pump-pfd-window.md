# Lock-window timing of the PFD

## 1 Observation

The first wide circuit timed its sampling window with four kit delay gates (sky130_fd_sc_hd__dlygate4sd3_1) and reset its one-shot from the end of the chain. A debug run at tt (the lock-window deck of benches/pump.py, stopped at 125 ns) showed a window of only 1.6 ns, against about 1.4 ns needed for the long-pulse detector to set its flag.

## 2 Cause

Gate delays scale by about 1.7 at ss and 0.65 at ff, while the detector is an RC made of poly and MIM that moves by about 25 %. At ff the window would close before the flag is set. Lengthening the chain does not help, because the one-shot stays blocked for twice the chain delay, which exceeds a reference cycle at ss.

## 3 Fix

The window is now timed by its own poly-and-MIM RC of about 2.3 ns with a fast discharge, so it tracks the detector at every corner and rearms within about 0.1 ns of closing. No delay gates remain in the window path.
