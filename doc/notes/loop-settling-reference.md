# Settling compared against different settled values

The behavioural loop (benches/behavioural_loop.sp, run by `make behavioural`)
was first compared with the linear loop equations (whirl/loop.py) by the time
each takes to come within 5 ps of its settled offset after a 200 ps reference
step. The behavioural run was measured against the mean of its last five
offsets, but the linear response was measured against zero, and the two
settling times differed by 13 %.

The cause is the slow tail of the filter's zero (R1 C1 = 0.76 us). Three
microseconds after the step the offset still moves by about 0.4 ps every 20
reference cycles, so "settled" depends on where the record ends.

The fix was to sample the linear response at the behavioural run's reference
edges and to take its settled value the same way (mean of the last five of a
20-cycle window). The two then agree within 4.4 % (settle_us 1.147 against
1.199). Every comparison of settling between two runs must use the same
record length and the same definition of the settled value.
