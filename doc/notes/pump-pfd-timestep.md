# PFD transient stopped on time step

## 1 Observation

The lock-window transient of benches/pump.py (PFD, pump and bias with vtune held) stopped at 125 ns with "Timestep too small" at tt. The node named in the message changed between runs (vvt#branch, vcp#branch), and a 10 ohm resistor in series with the vtune source did not help. Tighter tolerances (reltol 1e-3, abstol 1e-12) failed at the same time point.

## 2 Cause

The failure sits on a falling reference edge, where the kit flip-flops and the 64 um steering switches switch together. With a maximum step of 20 ps the trapezoidal integrator overshot at the edge and could not recover.

## 3 Fix

The maximum step of the transient is 10 ps. The run then completes at every corner, in about 2.5 minutes at tt.
