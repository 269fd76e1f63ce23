# Forced-switch pump current read high when hot

## 1 Observation

At the ff, 125 C, 1.71 V crossing (`python3 benches/pump.py --corner ff --temp 125 --vdd 1.71 --dir /work/runs/pump/ff_hot_low`) the up source alone read 208.4 uA and the down source alone 201.8 uA, a 3 % gap, while the run with both switches on vtune gave Iup - Idn = -0.3 %. At tt the three readings agreed.

## 2 Cause

With a single switch forced onto vtune, the other source is steered to the dump node for the whole DC point. The dump amplifier carries only tens of uA, so the node goes to a rail and the off switches on it leak at 125 C. Each single reading picks up that leakage with an opposite sign. The state never lasts more than a pulse in the loop.

## 3 Fix

The bench now takes Icp from the mean of the two single readings plus half the both-on difference, where the two leakage errors cancel. The mismatch figures use the both-on difference over that mean. The single readings are no longer printed on their own.
