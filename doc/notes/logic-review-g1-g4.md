# Controller faults G1 to G4 and T5

## 1 Cases

The design review after the controller and model landed found four faults in whirl_ctrl (G1 to G4), and the review of the third revision one more (T5). Each got a case in the logic bench before the RTL was touched. The cases were run on the RTL of commit 492fa50 with

    python3 tb/logic.py --dir /work/runs/ctrl/old_all

which took 249 s of user CPU for all 45 cases. The new cases gave 7 failures, and every case that existed before passed. The cases are listed in the following table.

| Finding | Case | On the RTL of 492fa50 |
|---|---|---|
| G1 | temperature_ramp_up, temperature_ramp_down | FAIL, and a miss of the span |
| G1 | acquisition_timeout | FAIL |
| G2 | recalibrate_bus_reset | FAIL after one write |
| G3 | fail_standby_pin, fail_standby_register | FAIL |
| T5 | fail_en_cycle | pass |
| G4 | ref_loss_before_commit | FAIL |

## 2 Temperature span and acquisition time-out (G1)

### 2.1 Seen

The ramp cases calibrate at one end of the range and move the model's temperature to the other end in steps of 1 K, 20 reference cycles each. At every sample the loop must be locked with vtune inside 0.6 to 1.1 V. The span held from the calibration is printed as held_span_cold_cal_c and held_span_hot_cal_c. While it falls short of the range it is a listed miss (logic_temperature_span in the pending list), which the bench prints without counting it as a failure. Once lock is lost the acquisition must time out, and with STATUS bit 5 cleared by writing 1 the vtune flag must set again while vtune sits outside the window out of lock. acquisition_timeout locks, holds the model's pump off and moves the VCO by 23 MHz (40 K), so the loop can never lock again. The time-out flag must not be set at 0.9 of the count and must be set 60 cycles after it, the loop must wait in ACQUIRE while recalibration is disabled, and setting the enable must start a search that locks once the pump works again.

The cases printed the following lines on the RTL of 492fa50.

    case temperature_ramp_up FAIL the controller has no acquisition time-out; TIMEOUT 0x00 lacks the time-out 2060 cycles after lock was lost; STATUS vtune flag not set again out of lock with vtune at 1.80 V
    case temperature_ramp_up MISS logic_temperature_span: vtune left the window at 10 C (vtune 1.102 V), 49 K held after a calibration at -40 C
    case temperature_ramp_down FAIL the controller has no acquisition time-out; TIMEOUT 0x00 lacks the time-out 2060 cycles after lock was lost; STATUS vtune flag not set again out of lock with vtune at 0.00 V
    case temperature_ramp_down MISS logic_temperature_span: vtune left the window at 102 C (vtune 0.597 V), 22 K held after a calibration at 125 C
    case acquisition_timeout FAIL the controller has no acquisition time-out; TIMEOUT 0x00 lacks the time-out 2060 cycles after lock was lost; no recalibration after TIMEOUT.recalibrate was set

The sequencer waited in ACQUIRE without end, and vt_out, gated by lock, stayed low with vtune at a rail. The held span is short because the search centres vtune only within half a band step of the middle tap. After the hot calibration the lock point was 0.75 V, so the window's low edge was reached 22 K down.

### 2.2 Fix

whirl_seq counts each stay in ACQUIRE and, after ACQUIRE_CYCLES (512) clk_div cycles without lock, raises a one-cycle event that toggles a flag into the register block. The count comes from the slowest acquisition that ended in lock in the logic bench on the RTL of 492fa50, 115 reference cycles (wide_errors, a 9 ns phase step in lock, printed as acquisition_longest_cycles). Scaled to the bandwidth at ss (2.06 against 3.38 MHz at tt) it is about 150, so 512 leaves 3.4 times that, and 3.1 times with clk_div 10 % fast while unlocked. Every other acquisition took 68 cycles, the lock detector's 64 quiet cycles and its synchroniser. CTRL and STATUS have no free bit, so the control bit and the flag are in a new register TIMEOUT at 0x6, with recalibrate (bit 0, reset 0) and expired (bit 4, sticky, cleared by writing 1). With recalibrate set, an expired count sends the sequencer to START, also when the bit is written after the count has run out. vt_out is now raised by vt_lo or vt_hi whenever the loop is closed in ACQUIRE or LOCKED. Since ACQUIRE includes every pull-in, where the pump's ripple can trip a window comparator once a cycle, the flag takes the vtune check's steady flags (set in each of the last 4 samples) rather than the bare synchronised ones. The model samples vtune only at its edges and so cannot show that ripple, and the steady flags were added after the case run given at the end of this section. The whole bench of section 6 ran with them.

The span itself is not changed by the controller. The model bench prints it at each corner from the fitted band table and the drift it measures at a held vtune (held_spans in whirl/model.py): the band that the search and check settle on at -40 C and at 125 C, and the temperature at which that band's lock vtune reaches 0.6 or 1.1 V. On Params.nominal() the calculation gives 49.5 K and 24.5 K, against 49 K and 22 K sampled by the ramp cases, which see vtune with the pump's ripple and the lag of the loop behind the 1 K steps.

The model bench measures a drift of about half the plan's -240 ppm/°C. Its spans are listed in the following table. The tt column comes from `python3 benches/model.py --corner tt --dir /work/runs/ctrl/model_tt` (596.8 s of user CPU, 9.95 core-minutes), and the ss and ff columns from the same calculation on the parameters that the CI run of f55a8da fitted, since the model bench was not run there on this tree.

| Figure | tt | ss | ff |
|---|---|---|---|
| Drift at a held vtune (ppm/°C) | -128.8 | -126.2 | -138.3 |
| Held after a calibration at -40 °C (K) | 106.0 | 98.4 | 61.6 |
| Held after a calibration at 125 °C (K) | 106.6 | 76.9 | 87.4 |

Params.nominal() first kept the plan's -240 ppm/°C, and the spans of 49 K and 22 K above come from it. It now carries the drift measured at tt, -128.8 ppm/°C. The ramps still carry the loop out of the window inside the range, so the time-out and the ungated vtune flag are still exercised. With the measured drift, `python3 tb/logic.py --dir /work/runs/s4/logic_drift` (219.7 s of user CPU) passed every case and reported the listed miss as 36 K held after a calibration at -40 °C (vtune left the window at -3 °C) and 56 K after one at 125 °C (at 68 °C). These differ from the model bench's 106 K at tt because the logic bench's band table is the three-point table of the vco bench and the model bench's the eleven-point table of its own fit, so the calibrations at each end settle on other bands and lock points. The span held depends on where the calibrated band puts the lock point, which the search leaves anywhere within half a band step (about 16 MHz at tt, 0.17 V below and 0.24 V above it on the nominal table) of the middle tap. A lock point 0.06 V inside the window edge ahead holds only about 16 K at 0.31 MHz/K, so the span is a property of the part's calibration and not a single figure, and the range of 165 K is held at no corner. The attempts to widen the span are recorded in the note "Logic: temperature span held after calibration".

With the fix, `python3 tb/logic.py --dir /work/runs/ctrl/g1 --case temperature_ramp_up --case temperature_ramp_down --case acquisition_timeout --case wide_errors --case ref_loss_realign_return --case icp_step_ramp` passed all six cases in 40.5 s of user CPU, with the two ramp cases reporting the listed miss of 49 K and 22 K.

## 3 Recalibration across a bus reset (G2)

### 3.1 Seen

recalibrate_bus_reset locks, writes CTRL.recalibrate once (and, in a second start, twice), waits for lock after each search, and pulses presetn for 10 reference cycles. For 300 cycles afterwards the band, div_sync, lock and the valid bit must not move, and a further write must still start a search. The case printed the following line.

    case recalibrate_bus_reset FAIL after 1 write: the bus reset started a search; after 1 write: lock lost after the bus reset; after 1 write: band or VTUNE lost after the bus reset

The recalibration toggle was cleared by presetn and its edge detector only by rst_n, so after an odd number of writes the bus reset alone looked like a write.

### 3.2 Fix

CTRL.recalibrate now crosses as a request and acknowledge. A write sets a pending bit in whirl_regs, which raises the request once the synchronised acknowledge is low. On clk_div the acknowledge follows the synchronised request, and a search starts only where the request is high and the acknowledge still low. The request falls when the acknowledge is seen. presetn clears the request and the pending bit but no clk_div flop, so the clk_div side sees the request fall and never a rise. The sticky flags that are set by a toggle (lock lost, and the new time-out) had the same hazard after a bus reset, so the first status word taken after presetn now only loads the toggles' last values.

With the fix, `python3 tb/logic.py --dir /work/runs/ctrl/g2 --case recalibrate_bus_reset --case recalibrate --case manual_band --case reset_values --case wide_errors` passed all five cases in 23.8 s of user CPU.

## 4 Failed calibration through standby and enable (G3, T5)

### 4.1 Seen

The three cases start on a band table moved 350 MHz down, so calibration fails above band 0. fail_standby_pin and fail_standby_register then request standby by stby and by CTRL.standby for 100 cycles. After the exit the state must stay FAIL with STATUS.failed set, and no band may be tried. fail_en_cycle takes en low for 100 cycles and raises it, after which a new search must run with STATUS.failed clear, and fail again. The cases printed the following lines.

    case fail_standby_pin FAIL band searched again after the standby; state 1 after the standby, not FAIL; STATUS 00000000: failed not held, or calibrated set
    case fail_standby_register FAIL band searched again after the standby; state 1 after the standby, not FAIL; STATUS 00000000: failed not held, or calibrated set
    case fail_en_cycle pass

EXIT_WAIT tested !calibrated before failed, so the FAIL branch was never taken and the exit searched again. Raising en was already a cold start, which is what T5 settles.

### 4.2 Fix

EXIT_WAIT now goes to START after a cold start or a recalibration, then to FAIL after a failed calibration, and only then to START while uncalibrated. en low sets the cold-start flop, so raising it still searches again.

With the fix, `python3 tb/logic.py --dir /work/runs/ctrl/g3 --case fail_standby_pin --case fail_standby_register --case fail_en_cycle --case cal_fail_above_band0 --case standby_pin --case en_low_locked` passed all six cases in 12.6 s of user CPU.

## 5 Loss of reference before the first commit (G4)

### 5.1 Seen

ref_loss_before_commit takes the lock point from an undisturbed start (vtune 300 cycles after lock, 0.776 V), then starts again nine times and removes the reference 0 to 128 cycles (in steps of 16) after the sequencer enters ACQUIRE from the vtune check. The tap held by the preset must lie within 16.3 mV of the lock point, that is one tap step (14.3 mV) and the plant's comparator offset (0 V, and half its 4 mV hysteresis). The case printed the following line.

    case ref_loss_before_commit FAIL held tap over 16.3 mV from the lock point 0.776 V: 0 cycles: tap 32 (0.858 V), 16 cycles: tap 32 (0.858 V), 32 cycles: tap 32 (0.858 V)

With the valid bit still clear, the preset held the middle tap, 82 mV above the lock point.

### 5.2 Fix

When the vtune check passes, or gives up stepping after its two steps, whirl_bandcal enters CHECK_SEED and asks whirl_track for the same approximation that the standby entry uses: 6 bits of 8 cycles on vt_above with the loop closed and out of gear, wide ignored, committed after 8 clean cycles. CAL is left only when that has finished, so the valid bit is set and the committed code is the lock point before the sequencer enters ACQUIRE. A loss of reference during the seed is a loss during CAL and restarts the calibration. The seed adds about 58 cycles to each calibration (lock 10.92 us after reset in cold_start, 10.33 us before), while the settling within 5 ps is unchanged at 9.60 us.

With the fix, `python3 tb/logic.py --dir /work/runs/ctrl/g4 --case ref_loss_before_commit --case cold_start --case standby_before_lock --case ref_loss_realign_recheck --case target_5tenths_step --case ref_loss_mid_lock` passed all six cases in 57.0 s of user CPU. The held tap came within 3.9 mV of the lock point at every delay, where it had been 82 mV away.

## 6 Whole bench after the fixes

With the four fixes and the new output tail_fast (the note whirl_ctrl, section 3), `python3 tb/logic.py --dir /work/runs/ctrl/final2` ran all 46 cases in 240.5 s of user CPU. It gave 0 failures, 2 listed misses (the two ramp cases, 49 K and 22 K held at the plan's drift, 36 K and 56 K at the measured one, section 2.2) and 0 unknown output bits of 31, with acquisition_longest_cycles at 115. The registers that changed are listed in the following table.

| Register | Bits | Change |
|---|---|---|
| CTRL (0x0) | 2 | recalibrate crosses as a request and acknowledge, still reads 0 |
| STATUS (0x2) | 5 | vtune out of window, set in ACQUIRE as well as in LOCKED |
| TIMEOUT (0x6) | 0 | recalibrate on an acquisition time-out, reset 0 |
| TIMEOUT (0x6) | 4 | expired, sticky, cleared by writing 1 |

CTRL and STATUS have all eight bits in use, so the control bit and the flag that G1 asks for could not be added there without moving existing bits, and went to TIMEOUT.

The model bench at tt on the tree of 774c5df (/work/runs/ctrl/model_tt, before the steady flags, which feed only a status bit) gave cold_start_us 9.47 and relock_us 0.88, as in the CI run of e1039b5, so the seed after the vtune check costs nothing in the settling. Synthesis of rtl/ by yosys (/work/runs/ctrl/synth) gives no latches and 407 flip-flops, 27 more than the RTL of 492fa50.
