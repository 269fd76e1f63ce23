# Monitor trip points off centre

## 1 Observation

With taps at 12 and 22 of 36 equal ladder units, the tt run of the monitor deck in benches/pump.py gave vt_lo_trip_v = 0.6076 V and vt_hi_trip_v = 1.0924 V. Both windows sat about 8 mV inside their targets.

## 2 Cause

Shorting one unit after a trip moves the tap to one side only, so the mean of the rising and falling trip points lies half a hysteresis step away from the tap. A first correction replaced a unit by a half unit instead of adding one, which moved the points the wrong way (0.616 and 1.082 V).

## 3 Fix

A half unit (two units in parallel) was added between the taps, giving 36.5 units with taps at 12 and 22.5. The averaged trip points are then 0.5991 and 1.1023 V at tt with 22 mV of hysteresis.
