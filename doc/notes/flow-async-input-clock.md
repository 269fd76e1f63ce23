# Flow: asynchronous inputs left without a clock

## 1 Observation

The first whirl_ctrl.sdc bounded the asynchronous inputs (rst_n, en, stby, wide, vt_lo, vt_hi, vt_above) with set_max_delay 2.0 -ignore_clock_latency and gave them no input delay. The routed layout of /work/runs/flow/try1, read again in OpenSTA with both corners and its SPEF, timed those paths in the path-delay group, but check_setup reported the seven inputs as missing set_input_delay and six synchroniser inputs (field_synchroniser.meta[0] and [1], and the first flops of wide, vt_lo, vt_hi and vt_above) as unconstrained endpoints.

## 2 Cause

A path-delay exception on a port with no clock bounds the path but does not make its endpoint a constrained one, so check_setup counts it as unconstrained.

## 3 Fix

The seven inputs get a zero input delay on clk_div ahead of the bound, and the hold checks stay removed. check_setup is then clean, and the bound still sets the required time (2.26 ns with the recovery time at the cold-start flop, 1.72 ns at the wide synchroniser).
