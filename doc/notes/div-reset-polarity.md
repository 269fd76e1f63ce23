# div: /12 counter stuck in its preload state

## 1 Observation

In the first chain run at 2.4 GHz the /2 toggled normally, but q1 to q5 of the /12 never moved, before or after realignment. div stayed high for the whole run and the bench reported no release of rst2 once the retimer was fixed.

## 2 Cause

The active-low reset rstb was built from rst2 through four inverters, so it carried the polarity of rst2 instead of its complement. With rst low and rstb low at the same time, every master latch was held by its NAND (or NOR) gate and the counter could not leave the preload.

## 3 Fix

The rstb branch now has two inversions after holdb, and the reset tree is driven from holdb for both polarities. The counter divides by 12 from the first clk edge after release.

## 4 Run

`Bench("tt", rundir).chain(2.4e9, "chain_2.40")` from benches/divider.py, corner tt.
