# logic: band search never started

## 1 Observation

On the first cold start the sequencer reached CAL after the amplitude wait, but whirl_bandcal stayed idle with the band at 1000, and the controller never left calibration.

## 2 Cause

The sequencer held the band search's abort for the whole START state, to return the band to 1000 on every restart. The start pulse is issued in the last cycle of START, and the abort took priority over it in whirl_bandcal, so the pulse was lost.

## 3 Fix

The abort is now released in the cycle that issues the start. Every cold start of the logic bench has since calibrated and locked.

## 4 Run

A cold start of 30 us on an early stand-in of the loop plant, which whirl.model has since replaced in tb/logic.py.
