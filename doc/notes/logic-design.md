# whirl_ctrl

## 1 Design

whirl_ctrl is the controller of WHIRL, written as synthesisable SystemVerilog under rtl/. It runs from clk_div, the divided VCO at 100 MHz. Two small parts run in other domains: a 2-bit counter clocked by the reference, and the APB3 register block clocked by pclk. Every crossing passes a two-flop synchroniser (whirl_sync).

The modules are listed in the following table.

| Module | Function |
|---|---|
| whirl_ctrl | top level, reset synchroniser, cold-start flag, standby flip-flop and tail_fast |
| whirl_seq | sequencer state machine, registered analog controls, the gear counter and the acquisition time-out |
| whirl_bandcal | binary band search by counting, the closed-loop vtune check and its seed of the committed code |
| whirl_lockdet | lock after 64 quiet cycles, loss of lock on two wide cycles in 16 |
| whirl_refmon | reference-domain counter, toggle synchroniser, loss and return of the reference |
| whirl_track | successive approximation and tracking of vtune on whirl_vtdac, committed code and valid bit |
| whirl_regs | APB3 registers, status synchronisers and sticky flags |
| whirl_sync | two-flop synchroniser for a vector of levels |

The reference-domain counter divides the reference by 4, so its top bit holds each level for 20 ns and is sampled at least once by clk_div anywhere from 90 to 110 MHz. Each change of the synchronised bit is a reference edge for the controller and stands for two reference cycles. The band search counts clk_div cycles between these edges. Every other count of reference cycles (the vtune check, the 16-cycle tracking interval, GEAR_CYCLES, lock and loss of lock) is counted in clk_div cycles, which equal reference cycles once the loop is near lock.

The loop flags wide, vt_lo, vt_hi and vt_above each have their own synchroniser connected straight to the port. The reset is asserted asynchronously and released through a synchroniser on clk_div. The port ref is a SystemVerilog keyword, so it is declared as the escaped identifier `\ref`, whose name in the netlist and in cocotb is ref.

## 2 Ports

The ports are listed in the following table with their values during reset.

| Port | Dir | Reset | Function |
|---|---|---|---|
| clk_div | in | | divided VCO, the logic clock |
| ref | in | | reference, from ref_in, since whirl_pll has no port for the buffered one |
| rst_n | in | | asynchronous reset, low active |
| en | in | | enable; low stops the VCO and holds a cold start |
| stby | in | | standby request |
| wide, vt_lo, vt_hi, vt_above | in | | PFD lock-window flag, vtune window, vtune above the held tap |
| pclk, presetn, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | | APB3 bus |
| prdata[7:0] | out | 0 | read data, registered in the setup phase |
| pready | out | 1 | tied high, no wait states |
| band[3:0] | out | 1000 | capacitor bank code |
| itail[1:0], icp[1:0] | out | 01, 01 | tail trim from CTRL, pump code 01 or the step's 00 (section 6) |
| vt_code[5:0] | out | 32 | whirl_vtdac tap |
| gear | out | 0 | pump current × 3, R1 cut to a third |
| cp_en | out | 0 | pump enable |
| preset | out | 1 | vtune connected to vhold |
| vco_en | out | 1 | low stops the VCO |
| div_sync | out | 0 | one-cycle realignment request |
| gate_en | out | 0 | output gate |
| lock | out | 0 | lock status |
| tail_fast | out | 1 | shorts the tail source's gate-filter resistor, from reset or en low until the amplitude wait ends |

## 3 Sequencer

All analog controls are registered in whirl_seq, so none of them can glitch. The states are listed in the following table.

| State | preset | cp_en | gate_en | Leaves for |
|---|---|---|---|---|
| START | 1 | 0 | 0 | CAL after START_CYCLES (68, the longer of the 64-cycle amplitude wait and the 68-cycle wait for the preset from 0 V) with the reference present (32 clean cycles) |
| CAL | from whirl_bandcal | from whirl_bandcal | 0 | ACQUIRE when the check passes, FAIL, START when the reference stops or on recalibration |
| REALIGN | 0 | 0 | 0 | ACQUIRE after one cycle, with div_sync raised and gear restarted |
| ACQUIRE | 0 | 1 | 0 | LOCKED on lock, NOREF on loss of reference, START after ACQUIRE_CYCLES (512) without lock when TIMEOUT.recalibrate is set |
| LOCKED | 0 | 1 | 1 | ACQUIRE on loss of lock, NOREF on loss of reference |
| NOREF | 1 | 0 | 0 | REALIGN when the reference has been present for 32 cycles |
| ENTRY | as before | as before | 0 | CLOSE after 2 cycles, and after the hold approximation when it runs |
| CLOSE | 1 | 0 | 0 | STOP after 2 cycles |
| STOP | 1 | 0 | 0 | STANDBY, setting the standby flip-flop |
| STANDBY | 1 | 0 | 0 | EXIT_WAIT once the standby flip-flop is clear |
| EXIT_WAIT | 1 | 0 | 0 | after 8 cycles: FAIL after a failed calibration, else REALIGN if the reference toggled, else NOREF |
| FAIL | 1 | 0 | 0 | START on recalibration or a cold start, ENTRY on a standby request |

A standby request (stby, CTRL.standby, en low or CTRL.enable low) moves every running state to ENTRY. Recalibration, reset and a cold start clear the valid bit and return the band to 1000. Loss of the reference during CAL restarts the calibration from the preset, and so does a standby request there, whose exit goes to START. At the end of EXIT_WAIT the sequencer goes to START after a cold start or a recalibration, then to FAIL after a failed calibration, and to START while uncalibrated. A failed calibration is therefore held through standby, and STATUS.failed clears only in START. gear is high for GEAR_CYCLES (100) cycles from each div_sync while the loop is closed. After every realignment cp_en rises two clk_div cycles after div_sync, on the second divided edge after the release. The releasing reference edge sets UP in the PFD a whole period before the first divided edge, and the pump is kept off until that pair has been reset (model-relock-realign-pulse.md).

The standby flip-flop sets only at the end of the entry and is cleared asynchronously while neither stby nor CTRL.standby is asserted and en and CTRL.enable are both high. vco_en is its inverse, so the VCO stops only if it did set, and a request that ends early lets the sequencer run straight through EXIT_WAIT. A second flop is set asynchronously while en or CTRL.enable is low and cleared in START, so an enable pulse that comes and goes while the clock is stopped still causes a cold start. The first 3 cycles of EXIT_WAIT ignore the reference toggle, because the synchronisers still hold what they saw before the clock stopped.

tail_fast is set asynchronously with that second flop (rst_n low, en low or CTRL.enable low) and cleared on clk_div once START has counted the 64 cycles of the amplitude wait. It stays low through standby by stby or CTRL.standby and through a loss of reference, where the tail's filter stays charged. Once cleared it is not set again by a later pass through START (recalibration, loss of the reference during the search).

Each stay in ACQUIRE is counted, and after ACQUIRE_CYCLES (512) clk_div cycles without lock the sequencer raises the TIMEOUT flag once. The slowest acquisition that ends in lock in the logic bench is 115 reference cycles (a 9 ns phase step in lock, on the model at tt), about 150 scaled to the bandwidth at ss, so the count leaves 3.4 times that, and 3.1 times with clk_div 10 % fast while unlocked. With TIMEOUT.recalibrate set, an expired count sends the sequencer to START, at once if the bit is written after the count has run out. With it clear, the loop waits in ACQUIRE with the flag set. A loss of reference in ACQUIRE goes to NOREF first, since a missing reference explains the missing lock.

## 4 Band search and vtune check

The search starts from 1000 with the preset closed and the pump off, and settles one bit per window, MSB first. A count at or above the window's length keeps the trial bit, because a higher code lowers the frequency. After 4 cycles of settling, each window starts on a reference edge. The windows are listed in the following table.

| Step | Reference cycles | Decision |
|---|---|---|
| 0 to 2 | 64, 64, 128 | bits 3 to 1 |
| 3 | 256 | bit 0 |
| 4 | 256 | the other code of the pair that brackets the target, kept if its count error is smaller |

COUNT keeps the last count minus its window length. The check then opens the preset, raises div_sync and enables the pump in gear two cycles later. It reads the flags after CHECK_CYCLES, which whirl_ctrl sets to GEAR_CYCLES (100), so the window is judged at the end of gear. The slow pole of the loop in gear has a time constant of about 25 cycles (R1 C1 / 3), so the reading comes after four of them. With the first pump a reading after 32 cycles caught vtune during the pull-in (logic-check-transient.md). A steady vt_hi (set in each of the last 4 samples) steps the band one code down, and a steady vt_lo one code up. The preset is closed for RESTORE_CYCLES (556) cycles, the follower's slowest restore from 1.3 V with a quarter of margin, and the check is repeated, at most twice. Calibration fails only when the flag asks for a step past code 0 or 15. When the check passes, or gives up stepping after two steps, whirl_track runs its approximation on the closed loop, out of gear, and commits the result after 8 clean cycles (section 5) before CAL is left, which adds about 58 cycles to each calibration. With CTRL.manual set, the search and check are skipped and BAND.manual is used, so no code is seeded.

## 5 Tracking

When lock asserts, whirl_track runs a 6-bit successive approximation on vt_above, with 8 cycles of settling a bit, and then steps vt_code by one on vt_above every 16 cycles. An interval is clean when the synchronised reference toggle came within every 4 cycles and wide never rose. A step, or the approximation's result, is committed after the following interval is clean and 8 more cycles stay clean, so that a reference stopping just before a tick is seen through the toggle synchroniser first. The committed code is the lower code of each step, which is the lower code of a dithering pair. An unclean interval drops the pending step and returns vt_code to the committed code.

The valid bit is set by the first commit and cleared by reset, recalibration, a cold start and any change of band. The first commit is the seed at the end of the vtune check (section 4), so a loss of reference before lock holds the lock point rather than code 32. Whenever the preset is closed, vt_code is the committed code if it is valid and code 32 otherwise. At standby entry with the loop closed, a calibrated band and the valid bit clear, the approximation runs before the pump is disabled. Its result is committed after 8 clean cycles, with wide ignored because the loop may still be settling. The seed at the end of the vtune check runs the same way.

## 6 Pump current step

The lock band's gain falls toward the top of the vtune window, most at ff (about 102 MHz/V at 0.6 V and 50 MHz/V at 1.1 V), so a fixed pump current leaves Icp times Kvco well under the loop's plan there. The controller therefore runs the pump at code 00 (16 units of 50 µA, 800 µA at tt) while the committed tap is high, and at code 01 (13 units, 650 µA) otherwise. Code 01 was 12 units until the lock band's lowest gain, at fast transistors and 125 °C, needed 13 (note "Loop: peaking at fast transistors and 125 °C"). The thresholds are parameters of whirl_ctrl and are listed in the following table.

| Parameter | Value | Function |
|---|---|---|
| ICP_STEP_UP | 36 | the step is taken once the committed code is at or above it (0.915 V at 1.8 V) |
| ICP_STEP_DOWN | 32 | the step is dropped once the committed code is at or below it (0.858 V at 1.8 V) |

Both codes are fixed, whatever CTRL.icp holds. With the pump of four times the current every other base code takes the bandwidth past 4 MHz at ff, or its step's peaking past 1.5 dB at ss, in the model's linear loop at every window point. The step is evaluated only in LOCKED with gear low and a valid committed code, so it moves at a committed tracking step, or at the end of gear when the code was committed earlier. Calibration, its vtune check and every acquisition run with the state they started with. The state is cleared with the valid bit (reset, recalibration, a cold start, a band change) and while PUMP.step is low, and it is kept through loss of lock, loss of reference and standby, where vtune is held on the committed tap. The four taps of hysteresis (57 mV at 1.8 V, about 15 °C of drift at ff and tt) are far wider than the one-code dither of the tracking, whose committed code is already the lower of the pair. icp is registered, so the two bits change on the same edge.

## 7 Registers

The registers are 8 bits wide at byte addresses. They are listed in the following table.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x0 | CTRL | read and write | 0x51 |
| 0x1 | BAND | bits 3:0 read and write, bits 7:4 read only | 0x08 |
| 0x2 | STATUS | read only, bits 1 and 5 cleared by writing 1 | 0x00 |
| 0x3 | COUNT | read only | 0x00 |
| 0x4 | VTUNE | read only | 0x00 |
| 0x5 | PUMP | bit 0 read and write, bits 5:4 read only | 0x01 |
| 0x6 | TIMEOUT | bit 0 read and write, bit 4 read only, cleared by writing 1 | 0x00 |

The fields of CTRL are listed in the following table.

| Bits | Field | Function |
|---|---|---|
| 0 | enable | with the en pin, runs the controller; low acts as en low |
| 1 | standby | standby request, with the stby pin |
| 2 | recalibrate | writing 1 starts a new search, reads 0 |
| 3 | manual | use BAND.manual instead of the search |
| 5:4 | icp | read and written, not used by the pump (section 6) |
| 7:6 | itail | tail current trim |

BAND holds the manual code in bits 3:0 and reads back the band in use in bits 7:4. VTUNE reads the committed code in bits 5:0 and the valid bit in bit 7. CTRL and STATUS have no free bit, so the pump step and the acquisition time-out each have a register of their own. The fields of PUMP are listed in the following table.

| Bits | Field | Function |
|---|---|---|
| 0 | step | pump current step enabled (section 6), reset 1 |
| 5:4 | icp | pump code in use, read back |

The fields of TIMEOUT are listed in the following table.

| Bits | Field | Function |
|---|---|---|
| 0 | recalibrate | an acquisition that times out starts a new search, reset 0 |
| 4 | expired | sticky, set by each acquisition time-out (section 3) |

The fields of STATUS are listed in the following table.

| Bit | Field | Function |
|---|---|---|
| 0 | locked | lock output |
| 1 | lock lost | sticky, set by each loss of lock |
| 2 | reference lost | loss of reference declared |
| 3 | calibrated | the band check passed |
| 4 | calibration failed | an end code left vtune outside the window |
| 5 | vtune out of window | sticky, set with vt_lo or vt_hi steady (4 samples, as in the vtune check) while the loop is closed in ACQUIRE or LOCKED, in lock or not |
| 6 | output on | gate_en |
| 7 | standby | the standby flip-flop is set |

Status crosses into pclk through whirl_sync. A word is taken only when two successive samples agree, so COUNT and VTUNE are never read half updated. The sticky flags of STATUS bit 1 and TIMEOUT bit 4 are set by a change of a toggle in that word, and the first word taken after presetn only loads the toggles' last values, so a bus reset alone never sets them. Recalibration crosses as a request and acknowledge. A write raises the request once the acknowledge is low, the clk_div side starts a search on the request's rising edge and returns it as the acknowledge, and the request falls when the acknowledge is seen. presetn drops the request without an edge, and rst_n clears the acknowledge, so a bus reset alone never restarts the loop, and a write pending across rst_n restarts a calibration that START is running anyway. The other CTRL and BAND fields cross as levels, so itail may pass one cycle of a mixed code when it is written while the loop runs. PUMP.step and TIMEOUT.recalibrate cross as levels with the CTRL fields, and the icp in use returns with the status.

## 8 Verification

`python3 tb/logic.py` runs the reset test and then the cocotb bench (cocotb 2.1, Icarus 13 with -g2012) on whirl_ctrl, closed around the edge-by-edge model whirl.model with Params.nominal() through whirl.cosim. The bench prints one line per case, `failures` and `unknown_outputs`, and has no corners because the logic and the model's nominal figures are the same at every corner. Every wait in a case is bounded by a count of reference cycles, and a case whose wait runs out fails with the reason. The counts are listed in the following table. Those that depend on the vtune check are read from the controller's parameters at the start of each case.

| Count | Reference cycles | Bounds |
|---|---|---|
| COLD_START_CYCLES | 2500 | reset release or a restart of the calibration to lock (25 us) |
| RELOCK_CYCLES | 200 | standby exit to within 5 ps of lock (2 us) |
| RETURN_CYCLES | 500 | return of the reference or standby exit to lock |
| TRACK_CYCLES | 300 | lock to the first committed code |
| STEP_CYCLES | 400 | one tracking step |
| calibration | 2930 | 1.25 × (START_CYCLES + 800 + 3 CHECK_CYCLES + 2 RESTORE_CYCLES + 64), a whole calibration with both band steps and the seed, with whirl_ctrl's CHECK_CYCLES of 100 |
| TIMEOUT_BOUND | 2000 | the acquisition time-out, only where the controller has no ACQUIRE_CYCLES |
| recheck | 672 | CHECK_CYCLES + RESTORE_CYCLES + 16, from the sync of one check to the next |
| EDGE_CYCLES | 4 | the next edge of clk_div or pclk |
| CASE_CYCLES | 100 000 | a whole case, as a cocotb time-out, reported as an exception |

The reset test (tb/reset_test.sv) holds rst_n and presetn low for 200 ns with all three clocks running, releases them and samples all 31 output bits every 0.5 ns for 700 ns. unknown_outputs counts the bits that were x or z in any sample.

The cases set the band table of the model with tb/plant.py and are listed in the following table.

| Case | Contents |
|---|---|
| reset_values | outputs during reset against section 2 |
| tail_fast_start | tail_fast high in reset, low 64 to 72 cycles after release, low through standby and a loss of reference, high 1 ns after en falls and until the amplitude wait after en rises |
| cold_start | search, check, lock and settling within 5 ps, valid code, registers read back |
| cal_fail_above_band0, cal_fail_below_band15 | band table moved by -350 and +400 MHz: calibration fails, gate stays closed |
| fail_standby_pin, fail_standby_register | standby by stby and by CTRL.standby from FAIL: FAIL and STATUS.failed held, no band tried |
| fail_en_cycle | en low and high from FAIL: a new search with STATUS.failed clear, which fails again |
| ref_late_start | reference starting 5 us after reset |
| ref_loss_search_w0 to w4 | reference removed in each search window for 1 us: restart from the preset, same band |
| ref_loss_mid_lock | loss while locked: gate closed, pump off, preset on the committed code, VTUNE kept, relock |
| ref_loss_after_step | reference removed 0 to 15 cycles after a tracking step: VTUNE must not change |
| ref_loss_realign_check, _recheck, _return, _exit | reference removed on the div_sync of the check, of the check repeated after a band step (40 MHz steps, target half a step above band 7), of a return and of a standby exit: clk_div keeps running, the loss is declared, relock on the undisturbed band |
| ref_loss_before_commit | reference removed 0 to 128 cycles after the vtune check: held tap within 16.3 mV (one step and the plant's comparator offset) of the lock point |
| standby_pin, standby_register | entry and exit by stby and by CTRL.standby, and a register pulse |
| standby_pin_pulses | stby pulses of 1 to 8 cycles |
| standby_pin_and_register | overlapping requests in both orders |
| standby_during_exit_wait | stby again 1 to 8 cycles into the exit wait |
| standby_late_reference | reference returning 0.3 us after the exit: no div_sync, preset stays closed |
| standby_step_phases | standby at 32 phases around a tracking step: held tap within 25 mV of vtune |
| standby_before_lock | standby halfway through the quiet count after the check, before lock: a valid code is held |
| en_low_search, en_low_locked | en low during the search and while locked, then a cold start |
| target_3tenths_step to target_5tenths_step | target 0.3, 0.4 and 0.5 step from band 7 at 16 reference phases, 22 and 40 MHz steps of both signs |
| temperature_ramp_up, _down | calibration at one end, then 1 K steps of 20 cycles to the other: lock and vtune in the window at every sample, the span held printed (a listed miss while short of the range), no realignment or band change, the vtune flag set only if vtune left the window and set again out of lock after clearing, the time-out flagged with no recalibration |
| acquisition_timeout | pump held off by the plant and the VCO moved 23 MHz after lock: no time-out flag at 0.9 of the count, the flag 60 cycles after it, the loop waiting in ACQUIRE, then a search and lock once TIMEOUT.recalibrate is set and the pump works |
| icp_step_ramp | lock at 25 C (tap 26), then a temperature ramp that carries the committed code to ICP_STEP_UP + 4 and back: exactly one change of icp each way (01 to 00 and back), each in lock with gear low, no loss of lock, no realignment, PUMP read back |
| icp_step_off | the same ramp with PUMP.step written 0 before lock: icp stays 01 |
| relock_worst_tap | comparator 10 mV high and lock point 9 mV above tap 41, so tap 40 is held 23 mV low for 5 us of standby: within 5 ps 2 us after the exit, residual swept over a VCO period |
| wide_errors | reference phase steps of ±1 to 9 ns: lock drops exactly when two wide cycles fall in 16 |
| recalibrate, manual_band | register-driven recalibration and manual band |
| recalibrate_bus_reset | presetn pulsed after one and after two recalibration writes in lock: no search, realignment or loss of lock, CTRL reads 0x51, and a later write still recalibrates |

The model can only see vco_en rise at an edge, so standby_late_reference stops the reference at the exit itself rather than during the standby. A target case passes when the loop locks with neither vt_lo nor vt_hi asserted and vtune inside 0.4 to 1.3 V. cold_start, standby_step_phases, relock_worst_tap and ref_loss_before_commit print their figures after the verdict. A case may report a listed miss, a shortfall whose key is in signoff/pending, which the bench prints as a MISS line and counts in listed_misses but not in failures. A miss whose key is not on the pending list is a failure. The ramp cases print held_span_cold_cal_c and held_span_hot_cal_c, and the bench prints acquisition_longest_cycles, the longest stay in ACQUIRE that ended in LOCKED over every case except the two that hold the loop out of lock on purpose. The settling figures use the model's own test, 16 successive phase errors within 5 ps of the static offset.

## 9 Results

The results below come from `python3 tb/logic.py --dir /work/runs/ctrl/final2` on whirl.model with Params.nominal(), in 240.5 s of user CPU. They are listed in the following table.

| Figure | Value |
|---|---|
| failures | 0 of 46 cases |
| listed_misses | 2 (logic_temperature_span) |
| unknown_outputs | 0 of 31 output bits |
| cold start, reset to lock | 10.92 us, band 7, vtune 0.776 V |
| cold start, reset to within 5 ps of lock | 9.60 us |
| tail_fast low after reset | 66.8 reference cycles |
| held tap from the lock point, reference removed 0 to 128 cycles after the vtune check | 3.9 mV at most |
| held tap from vtune, standby at 32 phases around a tracking step | 4.6 mV at most |
| within 5 ps of lock after a standby exit with the tap held 23.3 mV low | 0.64 to 1.05 us |
| committed taps and icp in icp_step_ramp | 26, 39, 26, and icp 01, 00, 01 |
| held_span_cold_cal_c, held_span_hot_cal_c | 49 K, 22 K |
| acquisition_longest_cycles | 115 (wide_errors) |

The seed at the end of the vtune check moved lock 0.59 us later than on the RTL of 492fa50 (10.33 us), and left the settling within 5 ps where it was.

With tests/faults/bandcal_skip_vtune_check.patch applied to a copy of the tree, the fault's own command (`python3 tb/logic.py --strict --case cal_fail_above_band0 --case cal_fail_below_band15`, /work/runs/ctrl/fault_run2) fails both cases with "calibration did not fail". The whole bench was not rerun with the patch.

Synthesis of rtl/ by yosys (read_slang, synth -flatten, /work/runs/ctrl/synth) gives no latches and 407 flip-flops, against 380 by the same script on the RTL of 492fa50.
