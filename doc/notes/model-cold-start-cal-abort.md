# model: cold start never leaves the band search's idle state

## 1 Observation

With the first version of rtl/whirl_ctrl in Icarus around the model with its tt parameters, the sequencer reached CAL 1.1 µs after reset, but whirl_bandcal stayed in IDLE and the band stayed at 1000. lock never asserted within 60 µs, so the model bench had no cold start or relock figure.

## 2 Cause

whirl_seq raises cal_start in START when the amplitude wait ends, and cal_abort is high whenever the state is START, so both are high in the same clk_div cycle. whirl_bandcal tests abort before start, so it stays in IDLE, and the sequencer has moved on to CAL where nothing restarts the search.

## 3 Fix

cal_abort is now low in the cycle that raises cal_start, `(state == START && !cal_start)` in whirl_seq.sv. With that change the tt model calibrated to band 7 and settled to within 5 ps of lock 10.1 µs after reset, and the worst standby exit relocked in 1.39 µs (nominal parameters, before the corner runs of the model bench).

## 4 Run

`python3 benches/model.py --corner tt --dir build/runs/model/tt`, the controller run under controller/ (cocotb.log), with the tt parameters of the block benches.
