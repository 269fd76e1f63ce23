# vtdac: hysteresis current moved the held level

## 1 Observation

In the first tap run at tt the error of vhold against its ideal level jumped by 6.6 mV between codes 35 and 36 (from -4.2 to +2.4 mV), where the tap passed the 0.9 V on the comparator's vtune input. The held level therefore depended on the comparator's state.

## 2 Cause

The first hysteresis switched a 0.75 uA source or sink onto the comparator's reference node, which is tied to vhold through Rh. The whole current returned through vhold, and the follower's closed-loop output resistance (about 1/gm, 5 to 9 k) turned each change of state into a step of several mV. In tracking this widened the hysteresis to about 12 mV, and a hold then kept whichever shift the last decision left.

## 3 Fix

The source and the sink now stay on and only swap ends of Rh (one into the reference node and the other out of vhold, or the reverse), so vhold carries the same net current in both states. The current was cut to 0.1 uA and Rh raised to 19.5 k for the same 2 to 3 mV a side, so the mismatch of the two currents moves vhold by well under 1 mV, and by the same amount in both states.

## 4 Run

The tap run of `python3 benches/hold.py --corner tt` (64 operating points with vtune at vdd/2) on the first schematic of whirl_vtdac.
