==========================
WHIRL design review table
==========================

1 Scope
=======

The architecture was reviewed by reading before any circuit was designed, and
a second reading of the plan and the specification added four cases (C1 to
C4). Each finding below gives the failing case, its severity, the fix in the
design and the bench or test that covers it. A finding whose part is not
built yet says so, and its part is listed in signoff/pending.

2 Findings
==========

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 3 mA of tail current the half-circuit loop gain at ss, 1.71 V,
       125 °C is 1.1 to 1.6, so the oscillator may not start and the
       controller has no clock.
     - serious
     - Tail of 6 to 8 mA sized at ss from the half-circuit admittance with
       the source-node parasitics, C1 near 0.3 pF, itail trim to hold the ff
       amplitude inside the gate-stress budget.
     - vco bench at every corner: startup_gain (band 0 and band 15, the
       smaller judged), kick_start_ns (start from a kT/C-sized kick),
       peak_gate_v (own row vco_gate_stress, 1.95 V).
   * - R2
     - A TSPC /2 that toggles at 3.5 GHz at tt reaches only 2.0 to 2.4 GHz
       at ss, so the band search counts a miscounting clock.
     - serious
     - Toggle budget stated at ss: 1.2 times the top band (3.1 GHz for the
       /2, 1.55 GHz for the /12's first stage).
     - divider bench at every corner: max_input_ghz and
       max_div12_input_ghz (own rows), realign_residual_ps; loop bench.
   * - R3
     - A pump fed from the beta multiplier gives Icp·R1 from 0.73 to 1.47
       of nominal, so the bandwidth leaves 1.5 to 4 MHz.
     - serious
     - Pump reference forces a fixed fraction of vdd across a res_high_po
       of R1's type and width, so Icp·R1 holds within ±6 %. C1 of 40 pF.
     - pump bench icp_r1_v at every corner (own row pump_icp_r1, met) and
       bias bench iref_r1_v (recorded); model bandwidth and peaking not
       built yet.
   * - R4
     - Relock from standby took 2.1 to 2.6 µs against 2 µs.
     - serious
     - Exit wait of 8 cycles with the tail filter kept charged, realignment
       on the first tank phase (±210 ps), gear until lock.
     - divider bench realign_residual_ps (own row realign_residual, missed:
       -212 / +304 / -296 ps at tt / ss / ff, listed); relock from the
       model not built yet.
   * - R5
     - One count over 64 reference cycles is more than a band step, so good
       parts fail calibration or settle one code off.
     - serious
     - Count to within one step, then a closed-loop vtune check with
       whirl_vtmon steps the code to the centre.
     - pump bench prints vt_lo_trip_v and vt_hi_trip_v; the logic bench is
       not built yet.
   * - R6
     - A CTRL standby exit cannot reach a controller whose clock has
       stopped, and a short stby pulse strands the block.
     - serious
     - Standby flip-flop held cleared while neither request is asserted.
     - not built yet (controller and logic bench).
   * - R7
     - Loss of reference, stby or en during a search window leaves a
       half-searched code on which the loop is enabled.
     - serious
     - Calibration waits for the reference and any interruption restarts
       it from the preset.
     - not built yet (controller and logic bench).
   * - R8
     - Varactor threshold drift moves the lock point by about 0.25 V over
       temperature, so a part calibrated cold can leave the window.
     - serious
     - Varactor channel biased so that its C-V curve follows the supply and
       the threshold's magnitude, the vtune check centres the lock point,
       STATUS flags vtune out of window.
     - vco bench lock_vtune_v at every corner (recorded); the temperature
       ramp of the model is not built yet.
   * - R9
     - 5 % pump mismatch times a 0.26 to 0.45 ns on-time gives 13 to 22 ps
       of static offset, against an absolute 5 ps lock row.
     - serious
     - Lock rows judge settling. Static offset budget of 10 ps, pump
       mismatch under 2 % from 0.4 to 1.3 V.
     - pump bench mismatch at 0.4, 0.85 and 1.3 V (own row pump_mismatch)
       and pfd_on_ps (recorded); loop bench static_offset_ps (own row
       loop_static_offset, missed and listed).
   * - R10
     - Peaking reached 1.59 dB at ff with the passives at their low corner.
     - minor
     - Covered by the R3 fix and C1 of 40 pF.
     - model peaking not built yet.

3 Second reading
================

The cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The lock-window flag wide was high only while UP or DN lasted over
       1 ns, so a controller clocked on the divided edge never sampled it,
       and a VCO running fast by one slip in 2400 cycles kept lock set.
     - serious
     - The PFD registers the over-1 ns condition once per cycle and holds
       wide for a whole cycle.
     - pump bench wide_misses (own row, 0) with errors of both signs from
       0.5 to 9 ns.
   * - C2
     - Dynamic flip-flops in the output gate lose their closed state during
       a long standby, so the first weak VCO cycles on exit could pass a
       runt.
     - serious
     - Static flip-flops and a static latch, cleared while vco_en is low.
     - gatecell bench min_pulse_pct and standby_false_pulses (own rows),
       with the gate's storage nodes preset to the wrong state.
   * - C3
     - A realignment with the reference stopped held both dividers in
       reset, so clk_div stopped, the loss of reference was never declared,
       and standby or en could no longer reach the sequencer.
     - serious
     - whirl_div12 releases both dividers by an RC time-out (90 kΩ
       res_high_po into 0.4 pF) about 30 ns after a sync that finds no
       reference edge, with the reference stopped low or high.
     - divider bench timeout_ns (own row timeout_min, 14.3 ns) and
       timeout_release_ns (own row timeout_release, 60 ns) at every corner:
       27.4 / 39.3 / 19.4 ns and 37.1 / 48.9 / 29.1 ns at tt / ss / ff on
       the schematic; the logic bench case with the reference removed at
       every realignment.
   * - C4
     - vtune was held only by C1 and leakage, about 5 mV per 100 µs at
       125 °C, so a standby of 10 ms left it 0.5 V off and relock took over
       3 µs.
     - serious
     - The tune-voltage hold whirl_vtdac: a 126-unit res_high_po ladder, a
       6-bit selector, the follower that drives vhold through the preset
       switch, and a comparator of vtune against vhold. The controller
       tracks vtune while locked and the preset holds the committed tap for
       any standby length.
     - hold bench at every corner (own rows hold_error, hold_drift,
       hold_offset, hold_tap_error and the rest): held error 17.5 / 16.0 /
       18.9 mV at tt / ss / ff and 21.3 mV worst of ten mismatch samples at
       tt (row hold_error_mismatch), departure after 30 µs of hold 11.3 /
       9.9 / 5.4 µV (CI run of fe750c3); model relock_us with the hold
       25 mV off.

4 Found in simulation
=====================

The whole transistor loop, the logic bench and the settling run showed
three more cases, which are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The preset leaves vtune 50 to 100 mV from the lock point, so C1 must
       move, and that charge settles with the slow pole near the filter's
       zero. When gear drops at 64 quiet cycles the pump current falls by
       four and the tail restarts at twice the time constant. At ff the
       lock error was still 6.5 ps 1.8 us after release.
     - serious
     - Closed. Gear runs for GEAR_CYCLES reference cycles from each
       realignment (V1, 100 cycles since L3), and the loop starts from the
       whirl_vtdac tap
       nearest its lock point, so the slow tail settles in gear. The gear
       change still moves the offset by the difference of the pump's
       static charge in and out of gear (signoff/pending,
       loop_static_offset).
     - loop bench lock_error_ps at every corner (rows lock and
       lock_typical): 0.47 / 0.74 / 0.05 ps at tt / ss / ff in the settling
       run of the CI run at commit 07d1296, and 4.23 ps on the whole
       transistor loop at ss (make loop-whole).
   * - S2
     - The band search's vtune check read vt_lo and vt_hi 32 reference
       cycles after the pump was enabled, while C1 was still 0.13 V short
       of its lock point. With 40 MHz steps and the target 0.4 step above
       band 7 (lock point 1.09 V, inside the window) the pump's
       proportional term held vtune above 1.1 V, so the check stepped to
       band 6, which locked at 0.60 V inside vt_lo's hysteresis (4 of 16
       starts).
     - serious
     - The check lasts the whole gear count (CHECK_CYCLES = GEAR_CYCLES),
       so the window is read on a settled loop. At the count of 160 cycles
       this was five time constants of the geared loop's slow pole, each
       check cost 1.28 µs more, and the cold start grew from 9.8 to 10.9 µs
       in the logic bench. The count is 100 cycles since L3, about four
       time constants of the slow pole in gear (R1 C1 / 3).
     - logic bench target_3tenths_step, target_4tenths_step and
       target_5tenths_step at 16 window phases (0 failures of 35 cases).
   * - S3
     - The settling run's offset in gear lay 1.1 / 2.8 / 4.0 ps above its
       offset out of gear at tt / ss / ff, because part of the pump's
       static charge grows with the square of its current. After the tail
       filter of section 8 moved the lock point at ff by one vt code, the
       gear-drop step there read -3.97 ps against the ±3 ps row (CI run of
       16d40b0).
     - serious
     - whirl_cp steers a source of about 1/100 of a pump unit, from the
       units' own mirror, into vtune in gear and into the dump node out of
       it, which moves the in-gear offset by about 2.7 ps at every corner.
       Settling runs gave steps of +1.52 / -0.85 / -1.50 ps
       (doc/notes/loop-gear-step-ff-regression.md).
     - loop bench gear_step_ps at every corner (row loop_gear_step)

5 Review of the revision
========================

The revision that added the tune-voltage hold, the realignment time-out and
the faster loop bench was read once more against the measured figures of the
first loop. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Gear ended when lock asserted, 64 cycles after release, so the rest
       of the settling ran at half the rate and relock took 2.0 to 2.3 µs.
     - serious
     - Gear runs for GEAR_CYCLES reference cycles from each realignment
       in whirl_seq (160 at the time, 100 since L3), and the loop bench
       holds it for the same count.
     - model relock_us with the hold 25 mV off and the residual swept over
       a VCO period; loop bench settle_us and run time.
   * - V2
     - A ±1-step tracker with a binary comparator dithers about vtune, so
       the held tap could be 45 mV off against a 25 mV hold budget.
     - serious
     - 64 taps of 14.3 mV, the comparator reads vtune against the
       follower's own output, and the hold takes the lower code of a
       dithering pair.
     - hold bench hold_error_mv at every corner and with mismatch; logic
       bench standby_step_phases (held tap within 4.6 mV of vtune at 32
       phases) and relock_worst_tap.
   * - V3
     - Standby between the vtune check and lock held the reset tap or a
       stale one, up to 0.2 V off.
     - serious
     - A valid bit, set by the approximation and cleared by reset,
       recalibration and any band change. With the bit clear the
       approximation runs at standby entry before the pump is disabled.
     - logic bench standby_before_lock.
   * - V4
     - A tracking step taken while DN pulled vtune down before a loss of
       reference was declared moved the held code by up to 70 mV.
     - serious
     - A step is committed only after the next 16-cycle interval is clean,
       and the hold uses the last committed code.
     - logic bench ref_loss_after_step (reference removed at 16 phases
       after a step, VTUNE unchanged).
   * - V5
     - A standby exit whose reference returns late realigned without a
       reference and drained C1 by 35 to 50 mV before the loss was
       declared.
     - serious
     - The exit realigns only if the synchronised reference toggled during
       the 8-cycle wait, and otherwise enters the loss-of-reference state
       with the preset closed.
     - logic bench standby_late_reference. The reference is stopped at
       the exit itself rather than during standby, because the model does
       not return an edge while both the reference and the VCO are stopped.


6 Review of the third revision
==============================

The third revision raised the pump current with the tracked tap (R1), held
the PFD cleared while the dividers are held (R2) and split the loop bench
into the specification's two runs (R3). It was read once more, against the
requirements and the revised plan alone. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The settling run ties the PFD clear low, so a realignment modelled
       by setting the divided phase would let the releasing edge set UP
       for a whole period and start the run from the wrong error.
     - none
     - No fault. The behavioural divider runs from the start of the run
       and its phase is set on the reference edge at 35 ns, so the PFD
       pairs every reference edge with a divided edge before release. The
       first pumped comparison after the 200 ps step reads -193 / -201 /
       -192 ps at tt / ss / ff.
     - loop bench alignment_ps and the first offset of the settling trace.
   * - W2
     - Relock must hold at the measured residual, and at ss that residual
       is +304 ps. The model relocks in 2.35 µs there (CI run at commit
       07d1296), because the end of gear lands before the loop has settled
       from that start.
     - serious
     - Closed by the pump and gear count of L1 and L3. A tracking retimer
       that met the residual budget stopped below the divider's highest
       input and was not adopted (three attempts recorded), so the residual
       stays at +312 ps at ss. The model relocks in 0.93 / 1.23 / 1.13 µs
       at tt / ss / ff (CI run of fe750c3).
     - model relock_us at every corner (row relock, met).
   * - W3
     - The worst bandwidth point was judged at the tap below the step's
       threshold, but a committed tap one below the threshold lets vtune
       sit one step plus the comparator's offset higher, where Kvco at ff
       is about 5 % lower (estimated 1.66 MHz and 1.35 dB).
     - minor
     - Closed. The model puts each edge of the step's hysteresis three
       standard deviations of the comparator's offset plus half its
       hysteresis beyond its tap (8.9 mV). At ff the lower edge then reads
       3.52 MHz and the upper 2.59 MHz and 1.23 dB, and the worst peaking
       stays at the top of the window (1.30 dB).
     - model bandwidth_mhz and peaking_db at ff.
   * - W4
     - With the step taken, a loss of reference drains vtune faster during
       the 8 to 10 cycles before it is declared (200 µA instead of
       150 µA), so the hold must restore up to 0.48 V.
     - minor
     - No fault. The pump pulls vtune to within 31 mV of ground in a few
       ns and leaves its compliance, so C1 drains only through R1 and
       loses at most 164 / 118 / 226 mV at tt / ss / ff in 120 ns. The
       preset restores vtune within 0.1 µs and C1 within 3.2 µs
       (schematic, note "Hold: loss of reference at the stepped pump
       code").
     - hold bench --droop at tt, ss and ff (hand run).
   * - W5
     - The step changes the code, and the pump's mismatch differs by code,
       so the static phase offset moves when the step is taken.
     - minor
     - Closed. The model bench measures the static charge at the raised
       code 00 as well as at code 01, and the model uses it while the step
       is taken. At ff the offset moves by -0.96 ps when the step is
       taken (+12.17 to +11.22 ps).
     - model pump_step_offset_ps.
   * - W6
     - The behavioural oscillator of the settling run, and the model,
       leave out the varactor network's load on vtune. The ten-cycle run
       was also suspected to run with the output gate closed.
     - serious
     - The gate is open through the ten-cycle run, so its power includes
       the output buffer. The load was measured at 4.6 to 5.2 pF behind
       about 1 kΩ, four times C2, and is now in the model and in the
       settling run. With it the model's peaking is 3.53 / 2.95 dB at tt /
       ff against 1.5 dB. Open: a redesign with twice the pump current,
       half the R1, C1 of 90 pF and C2 of 0.3 pF meets 1.05 / 1.34 / 1.37 dB
       in the model, but its pump drivers made the benches run past CI's
       time-outs, so it stays on branch filter (note model-vtune-load.md,
       section 5).
     - model peaking_db (row peaking, listed); loop bench settle_error_pct.

7 Review after the controller and model landed
==============================================

The landed controller, model, hold and loop bench were reviewed by reading
and by recomputing their figures. The findings that this revision fixes are
listed in the following table. The others of the same review (J1, J2, G1 to
G4) are taken up in section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The varactor branch (about 1 kΩ into 5 pF) puts a pole at 1.45 MHz
       against a 2.4 MHz crossover, so no change of R1, C1, C2 or the gate
       resistors at 200 µA meets peaking and bandwidth together (3.2 to
       4.3 dB, 36 to 41° of phase margin).
     - serious
     - Four times the pump current (code 00 800 µA, the loop's code 01
       600 µA) into R1 of 4.75 kΩ and C1 of 160 pF, with gear a slice of
       twice the current of its own and two thirds of R1 shorted.
     - model and loopgain benches, bandwidth_mhz and peaking_db at every
       window point
   * - L2
     - The VCO follows each varactor group's gate-to-channel voltage, which
       lags vtune by 4 to 10° at 2 MHz, while the model and the settling
       run's oscillator read vtune.
     - serious
     - The channel nodes are held by 100 pF of MIM (80 pF to ground, 20 pF
       between the channels), so each group's gate-to-channel voltage stays
       within 1° and 3 % of the gate node up to 25 MHz, and the model and
       the settling run take the frequency from the gate behind its
       resistor.
     - model bench rows model_control_lag and model_control_gain, tests of
       benches/control.py
   * - L3
     - Relock was set by the offset jump when gear dropped (8 to 11 ps),
       not by the loop's dynamics, and ss missed 2 µs.
     - serious
     - The gear slice carries the same current density in the same
       switches, so the static charge per unit of current is equal in and
       out of gear, and gear runs for 100 reference cycles, the count that
       the linear loop needs for 2 ps.
     - rows loop_gear_step and model_gear_step, model relock_us
   * - L4
     - The model was compared on a step that the gear change ended, with
       static charges from another deck, and the band-threshold settling
       time jumped by tens of points with the threshold.
     - serious
     - A second 100 ps step in lock after gear has dropped, the model's
       static charges set from the settling run's own settled offsets, and
       the settling read as the integrated error over the step. The pump
       currents are scaled to the charge slope near zero error, read by the
       static deck with the preset holding vtune on the tap until the pump
       is enabled (its start at ff had dropped to 0.135 V).
     - loop bench settle_error_pct (row model_agreement, listed)
   * - K1
     - CI held 285 core-minutes of simulation.
     - serious
     - The hold's selector fixed at the run's code in the settling and
       ten-cycle runs, cheap mismatch samples of the hold, coarse steps
       between the measured edges of the divider and PFD clear benches,
       fewer band-table points, a shorter static deck, 20 ISF kicks, the
       pump reference fault aimed at the model's short run, the hold's tap
       moved away from the forced vtune in the DC decks, and no free-state
       static deck in the loop's fit. Open: CI still needs more than 120
       core-minutes.
     - user time of .ci/run, doc/notes/ci-simulation-budget.md
   * - T2
     - The plan's own allowances broke the 120 core-minute budget.
     - serious
     - An allocation table from a timed run (doc/notes/ci-simulation-budget.md).
     - user time of .ci/run
   * - T3
     - With four times the current every base code other than 01 takes
       the bandwidth past 4 MHz at ff, or the step's peaking past 1.5 dB
       at ss.
     - moderate
     - whirl_ctrl runs code 01, stepped to code 00 at the top of the
       window, whatever CTRL.icp holds, and the model judges every code
       that the controller can set.
     - model and loopgain benches
   * - T4
     - The follower charged 160 pF at 35 to 48 µA, so the preset from 0 V
       took 5.7 / 7.6 µs at tt / ss.
     - moderate
     - A two-stage follower with a class-A output (24 µA sink), and a
       low-Vt preset switch in whirl_cp (88 and 192 µm) whose gates turn off
       on a ramp, so the preset from 0 V into 200 pF takes 0.31 / 0.51 /
       0.17 µs at tt / ss / ff. The sequencer waits 68 cycles for it and
       gives the vtune check's restore 556 cycles, since the follower
       sinks only 24 µA.
     - hold bench hold_preset_us and --restore, logic bench

8 Controller faults and the tail source's noise
================================================

The findings of the same review that the previous section left open (G1 to
G4, J1, J2) and two of the third revision's review (T1, T5) are fixed in
this revision. Each controller finding got a logic bench case that was run
on the old RTL (commit 492fa50) before the fix, and failed there except the
en case of T5, which the old RTL already met (note Controller faults G1 to
G4 and T5). The noise findings were measured with the jitter estimate, an
estimate from simulated sensitivities and device noise on the schematic.
They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The temperature ramps passed while the loop lost lock, the sequencer
       waited in ACQUIRE without end, and vt_out was gated by lock.
       temperature_ramp_up and _down and acquisition_timeout failed on the
       old RTL.
     - serious
     - An acquisition that has not locked within 512 clk_div cycles (3.4
       times the slowest acquisition of the bench scaled to ss) sets
       TIMEOUT.expired, and with TIMEOUT.recalibrate set starts a new
       search. STATUS bit 5 is set whenever the loop is closed. The span
       held is printed. Open: after a calibration at -40 °C and at 125 °C
       the logic bench holds 36 K and 56 K (drift measured at tt), and the
       model bench's calculation holds 108 K and 109 K at tt (CI run of
       fe750c3), against the 165 K range.
     - logic bench cases temperature_ramp_up, temperature_ramp_down
       (listed misses, logic_temperature_span), acquisition_timeout; model
       bench held_span_cold_cal_c and held_span_hot_cal_c at every corner
   * - G2
     - A bus reset alone restarted a locked loop after one recalibration
       write (recalibrate_bus_reset failed on the old RTL).
     - serious
     - CTRL.recalibrate crosses as a request and acknowledge, and the
       toggled sticky flags load their last value from the first status
       word after a bus reset.
     - logic bench recalibrate_bus_reset
   * - G3
     - A failed calibration searched again after standby (fail_standby_pin
       and fail_standby_register failed on the old RTL).
     - serious
     - The exit wait tests for a failure before it tests for a missing
       calibration, so FAIL and STATUS bit 4 are held through standby.
     - logic bench fail_standby_pin, fail_standby_register
   * - G4
     - A loss of reference between the vtune check and the first commit
       held the middle tap, 82 mV from the lock point
       (ref_loss_before_commit failed on the old RTL).
     - serious
     - The vtune check ends with its own approximation, which seeds the
       committed code, so the held tap lies within 3.9 mV of the lock point.
     - logic bench ref_loss_before_commit
   * - T5
     - The answer for en from FAIL was not defined.
     - minor
     - Raising en is a cold start that searches again, which the old RTL
       already did (fail_en_cycle passed there).
     - logic bench fail_en_cycle
   * - J1
     - The mirror's noise deck held its terminals with ideal sources, so the
       diode, the 100 kΩ filter resistor and whirl_bias reached the tank
       unseen. Measured with the whole tail source, the mirror term rose
       from 0.061 to 0.378 ps at tt (hand runs).
     - serious
     - The jitter estimate runs the whole tail source in .noise with the
       mirror node held at its operating point. The gate filter is 1 MΩ
       into 11 pF and about 9 pF of mirror gate (a pole near 8 kHz), so the
       network's noise current at the mirror node is 27 to 53 times lower
       from 100 kHz to 3 MHz, and the mirror devices' own noise sets the
       total from 1 MHz up.
     - model bench jitter_ps and its terms at every corner
   * - J2
     - The bias lines were left out of the estimate. Measured, the core
       gate's line (50 kΩ into 2 pF, 167 to 183 MHz/V) added 0.84 ps at tt
       and set the figure of merit at 165 dBc/Hz.
     - serious
     - Each line's df/dV from a stepped VCO transient, its noise from .noise
       of its network, carried through the loop. The core gate takes vg
       through 4 MΩ into 5 pF (about 6 kHz) with a transmission-gate
       bypass. Open: the tail pair's gate bias (ibias through 20 kΩ) now
       adds 0.40 / 0.68 / 0.30 ps at tt / ss / ff (hand runs), the largest
       VCO term, and the figure of merit is 170 to 171 dBc/Hz at 3 MHz
       against the aim of 182.
     - model bench jitter_bias_lines_ps, record rows of the VCO's phase
       noise and figure of merit at 1 and 3 MHz
   * - T1
     - A gate filter near 15 kHz would hold the tail off for 11 to 17 µs
       after power-up.
     - serious
     - tail_fast, high from reset until the amplitude wait ends, shorts the
       tail filter's resistor and, about 1.4 µs longer, the core gate's. A
       second bypass in the tail cell holds the filter through standby and
       for 0.4 to 0.8 µs after vco_en rises. The power-up run (1 µs supply
       ramp) gives the first clk_div edge at 1.31 / 1.41 / 1.17 µs and the
       tail within 1 % at 1.65 / 1.58 / 1.62 µs at tt / ss / ff, and the
       model's cold start begins at the ramp. Open: at ss, -40 °C and
       1.71 V the tail moves 1.15 % after tail_fast falls.
     - model bench powerup rows at every corner; make powerup-cold

9 Drawn VCO blocks
==================

The core, the tail pair, the varactors and the bank are drawn in Magic and
simulated from their extracted netlists (capacitance only) in the vco,
model, loop, spur and gate benches. The failures met on the way back into
the loop are listed in the following table, with the CI run of 43238d8 on a
clean clone as the first whole run on the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extracted bank's plate wiring, which does not follow the MIM
       corner, took the largest band step at ss to 40.49 MHz against 40 and
       left the smallest at ff 0.13 MHz inside its row.
     - serious
     - Track shields and column sheets tied to the tank nets, units and
       fixed halves resized (fixed halves trimmed again to 11.35 µm for the
       drawn tail's coupling wiring). Band steps 22.36 to 38.23 / 22.49 to
       39.27 / 22.33 to 37.09 MHz at tt / ss / ff in the CI run of 43238d8.
     - vco bench vco_band_step_min and vco_band_step_max
   * - D2
     - With the drawn tank the clock buffer's input devices reached
       1.9504 V at ff against 1.95 V.
     - serious
     - The buffer's drive stage is fed through a gate resistor. Peak gate
       1.832 / 1.866 / 1.923 V at tt / ss / ff in the CI run of 43238d8.
     - vco bench vco_gate_stress
   * - D3
     - Magic's netlists hold every finger as its own device, several times
       the schematic's count and run time.
     - minor
     - The benches simulate copies with the fingers merged into nf devices
       (layout/merge_fingers.py, with unit tests).
     - the four configurations of kind analog, lvs on Magic's own netlist
   * - D4
     - The loop bench's ten-cycle run at ff found no operating point on
       the drawn blocks, so every loop row at ff gave no value in the CI
       run of 43238d8, and after a damped operating point the VCO did not
       start, since the transient op left the tail mirror's and the core's
       gate filters far from their levels.
     - serious
     - The tank is damped by 20 ohm and tail_fast held high through the
       operating point, which the transient op then finds with both gate
       filters at their levels. The VCO starts, and count_ok and
       correction_ok are met at ff in signoff sim (note Ten-cycle run's
       operating point at ff on the extracted blocks, attempt 7).
     - loop bench count_ok, correction_ok and power_mw at ff

Against the schematic, Kvco at the lock point fell from 92.3 / 90.4 / 104.5
to 89.7 / 88.7 / 97.8 MHz/V at tt / ss / ff, still above its budget, and the
settled offset of the settling run fell to +4.28 / +8.05 / +9.58 ps, inside
its row at every corner. The model's gear-drop step is +2.02 / -0.02 /
-6.59 ps and still misses at ff.

10 Loop gain at fast transistors and 125 °C
============================================

The model's short run was judged at ff moved to 125 °C at both ends of the
supply. The finding is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - At ff and 125 °C the lock band's gain falls to 51 MHz/V, and the
       loop had 1.48 MHz and 1.66 dB at the bottom of the window.
     - minor
     - Code 01 of 13 units, C1 of 200 pF.
     - loopgain_bandwidth_fast_hot and loopgain_peaking_fast_hot

11 Jitter estimate's tail pair gate line
========================================

The estimate's reading of the tail pair's gate line was checked against a
reading whose two runs differ by the step alone. The finding is listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Forcing the ibias pin moved the oscillator itself: the line read
       -82 MHz/V at tt, against -194 with the step alone.
     - serious
     - Current injected at the pair gates, taken back at the pin.
     - jitter_pair_line_agreement

12 Datasheet's band rows and loss latency
=========================================

A reading of the datasheet against the benches found the finding listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Band rows gave no vtune range beside the 0.6 to 1.1 V window, and the
       loss latency was an unmeasured count.
     - minor
     - Rows read at vtune 0.40 to 1.30 V; latency measured, 11 to 12 cycles.
     - ref_loss_after_step's figures
