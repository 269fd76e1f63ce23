# vtdac: slow settling after a code change

## 1 Observation

After a one-step code change vhold took 139 to 197 ns to come within 1 mV of its final level at ss, -40 C and 1.71 V, and 218 ns after the change from code 33 to 31. That is longer than the 160 ns between two tracking decisions. The selector output (sel) itself took 187 ns after the change from 32 to 33.

## 2 Cause

The follower's input pairs were 40 and 80 um2 of gate, and the 5 uA ladder left a mid tap with 90 k of source resistance in series with six minimum transmission gates. A change of many bits at once (33 to 31, or 31 to 32) adds a glitch of 30 to 40 mV on the tree, which recovers through the same resistance. At a low tap only the PMOS pair drives vhold, and its 18 uA tail set a time constant near 35 ns into 2 pF.

## 3 Fix

The input pairs were cut to 6 and 12 um2, the ladder current raised to 10 uA (45 k at a mid tap), the gates widened to 0.84 um, the follower tails raised to 27 uA and the output capacitor cut to 1.5 pF, which still leaves no overshoot at ff and -40 C. The hold bench now measures the settling after codes 0 to 1, 31 to 32 and 63 to 62 (tap_settle_ns) at every corner.

## 4 Run

A transient of whirl_vtdac alone stepping the code through 32, 33, 31, 0, 1, 63, 62 and 32 at 1 us intervals, corner ss with the temperature at -40 C, and then the steps run of `python3 benches/hold.py` at every corner.
