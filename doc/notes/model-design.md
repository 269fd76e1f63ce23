# Edge-by-edge loop model

## 1 Design

whirl/model.py steps the loop from one event to the next: reference edges, divided edges, PFD resets and the closing of the wide window. Between two events the pump current is constant, so the filter and the oscillator phase have closed forms and no time step is involved. The model returns every rising edge of the buffered reference and of clk_div, and the controller's outputs are read back after each edge. whirl/cosim.py drives those edges into the controller in Icarus through cocotb, so the same model closes the loop around the logic bench and the model bench.

## 2 Equations

The filter holds v1 on C1 behind R1 and vtune on C2. With a pump current I, the charge Q = C1 v1 + C2 vtune grows as I t, and the difference d = vtune - v1 relaxes toward its end value:

    d(t) = d_end + (d(0) - d_end) exp(-t / tau),   d_end = I R1 C1 / (C1 + C2),   tau = R1 C1 C2 / (C1 + C2)
    v1 = (Q - C2 d) / (C1 + C2),   vtune = v1 + d

whirl_varactor loads vtune with a third branch, C3 behind R3 (its gate resistors into the tank coupling capacitors and the varactors), which holds a third state v3. With that branch, and while the preset is closed (vtune then also tied to the held tap through the preset resistance), the system C dx/dt = -G x + b is solved by the eigenvalues of -C^-1 G. Without the preset all three nodes ramp together at I / (C1 + C2 + C3). R1 is R1 times r1_gear_ratio in gear, and R3 and C3 are kept in gear. The linear loop (whirl/loop.py) uses the same three branches, Z(s) = 1 / (s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)). The oscillator follows v3, the gate voltage behind R3, so the linear loop's open-loop gain carries 1 / (1 + s R3 C3) as well (varactor-control-lag.md).

The PFD is tri-state. A reference edge sets UP and a divided edge sets DN, and once both are set they clear pfd_on_s later. An edge that arrives while the reset is pending is lost, as in the kit flip-flops. The pump current is

    I = cp_en [(UP Iup - DN Idn) icp_scale[icp] (gear_ratio if gear) + UP DN Qs(icp, gear) / pfd_on_s]

Qs is the static charge of one comparison, the net charge that the PFD and pump deliver at zero phase error beyond the DC currents times the on-time. It flows while both outputs are on. It is measured at the loop's icp code 01 (static_charge_c), at the pump step's raised code 00 (step_static_charge_c) and in gear (gear_static_charge_c, which runs only at code 01). Codes that whirl_ctrl never runs take code 01's charge.

The leading edge of each PFD cycle opens a window of wide_window_s. When it closes, wide is registered high if UP or DN has been on longer than wide_threshold_s, and it holds until the next window closes.

The oscillator runs at f(band, v3) (1 + drift (T - T_table)), with f interpolated linearly in the band table and held at its end values outside it. The VCO phase is integrated over each segment by six-point Gauss-Legendre quadrature, and a divided edge falls where the phase reaches N = 24 cycles since the last one. vco_en low stops the phase, and after vco_en rises the oscillator starts vco_start_s later.

A rising div_sync holds the dividers. The first reference edge more than sync_setup_s after it releases them, and the preload puts the first divided edge one reference period later plus the realignment residual. Without a reference edge, the first divided edge comes timeout_restart_s after the sync. The residual is drawn uniformly from the measured range with the seed of the Pll, unless the test hook realign_residual_s fixes it. The PFD is cleared at the rising div_sync and ignores every reference edge up to and including the releasing edge, as rst2 holds whirl_pfd cleared until the dividers are released. The first divided edge therefore pairs with the next reference edge. After a time-out the clear ends one reference period before the first divided edge.

vt_lo and vt_hi compare vtune with the vtmon trips, with half the measured hysteresis either way. The taps of whirl_vtdac sit at (tap_base_v + k tap_step_v) vdd / 1.8 V, and vt_above compares vtune with the selected tap plus the comparator offset. The flags are updated at every returned edge.

The static phase offset follows from zero charge per cycle. A divided edge that lags by e gives Iup (pfd_on_s + e) - Idn pfd_on_s + Qs, and one that leads gives Iup pfd_on_s - Idn (pfd_on_s - e) + Qs, so

    offset = (pfd_on_s (Idn - Iup) - Qs) / Iup    when the numerator is positive
    offset = (pfd_on_s (Idn - Iup) - Qs) / Idn    otherwise

with the currents and Qs of the gear state in force.

locked_within(ps) is true when the last 16 reference cycles each paired a divided edge within ps of that offset.

## 3 Parameters

The model bench (benches/model.py) fits every parameter at its corner from the block benches' own functions. Params.nominal() holds tt figures typed in from the same benches on the schematic: the band table of the vco bench, and the pump, filter, varactor load and preset of the four-times pump from the model bench's tt fit (`python3 benches/model.py --corner tt --dir /work/runs/preset/model_tt`). The parameters are listed in the following table.

| Parameter | tt nominal | Source |
|---|---|---|
| band_hz, band_vtunes_v | 16 bands, 0.4 to 1.3 V | vco: band_table, the lock band at 11 vtunes and the others at 3 |
| drift_ppm_per_c | -240 | vco: band_table of the lock band at 0.85 V, 50 °C off the corner |
| vco_start_s | 7.2 ns | vco: kick start, typed in (7.2 ns at every corner) |
| icp_up_a, icp_dn_a | 799.4, 801.4 µA | pump: dc_currents and pump_currents at 0.85 V, icp code 00 |
| icp_scale | 1, 0.750, 1.250, 1.0 | pump: codes 01 and 10 measured, code 11 as the sum of their unit groups |
| gear_ratio | 3.0 | pump: gear currents |
| static_charge_c, gear_static_charge_c | -1.91, -4.91 fC | model: static_charges, the loop's icp code 01 at the lock vtune with a 5 ps step, out of gear and in gear |
| step_static_charge_c | -1.91 fC | model: static_free at the raised code 00, same deck out of gear; the nominal figure is code 01's, since code 00 was not run on the schematic |
| pfd_on_s | 290 ps | pump: the deck of pfd_run cut to its zero-error cycles, read by on_time |
| wide_threshold_s, wide_window_s | 1.2, 2.3 ns | whirl_pfd's RC values, not measured |
| r1_ohm, r1_gear_ratio | 4.75 kΩ, 0.348 | pump: lpf_run |
| c1_f, c2_f | 160.17, 3.36 pF | pump: lpf_run table, C2 from the first 200 ps, C1 + C2 from the late slope; the fit adds to C2 the shunt capacitance of the hold and monitor comparators and the idle pump on vtune (vtune_shunt) |
| vtune_load_ohm, vtune_load_f | 1017 Ω, 4.91 pF | model: control_load (benches/control.py), .ac of whirl_varactor at the lock vtune, series R and C fitted up to 20 MHz |
| vt_lo_v, vt_hi_v and hysteresis | 0.599, 1.102 V, 22 mV | pump: vtmon_run |
| realign_low_s, realign_high_s | -212, +170 ps | divider: realignment over 12 tank phases |
| timeout_restart_s | 37.1 ns | divider: timeout, latest restart of clk_div |
| sync_setup_s | 0.5 ns | design value, the bench's shortest sync lead is 0.6 ns |
| tap_base_v, tap_step_v | 0.4 V, 14.3 mV | whirl_vtdac design values |
| hold_offset_v, hold_hyst_v | 0, 4 mV | whirl_vtdac design values |
| hold_offset_sigma_v | 2.3 mV | hold: comparator offset over ten mismatch seeds at tt (vtdac-design.md, section 6) |
| preset_ohm | 28.7 Ω | hold: preset of tap 32 from 0 V (0.022 µs at tt), and the resistance that gives the model's R1, C1 and C2 the same time (preset_ohm_for) |

## 4 Loop figures

The bandwidth and peaking come from whirl/loop.py with the fitted Icp, R1, C1 and C2 and the lock band's Kvco, at every point of the vtune window where the controller's pump step (logic-design.md, section 6) sets the current. These are both ends of the window (the vtmon trips) and both edges of the step's hysteresis: CTRL.icp 01 at 0.6 V and up to the tap ICP_STEP_UP, and the raised code 00 down to the tap ICP_STEP_DOWN + 1 and at 1.1 V. Each edge lies beyond its tap by the reach of the comparator, three standard deviations of its offset (hold_offset_sigma_v) plus half its hysteresis, 8.9 mV in all, because a committed tap one short of a threshold holds vtune anywhere below that tap's trip. An end that falls inside the hysteresis is taken with both codes. Each code's current is the pump bench's measurement at the corner (code 00 directly, codes 01 and 10 as their ratios to it). The worst point is printed: the bandwidth nearest to or furthest beyond a limit of 1.5 to 4 MHz, and the largest peaking. Each point's figures follow under its name (bandwidth_low_mhz, peaking_high_db, icp_step_up_ua and so on). The thresholds and the code mapping sit in whirl.model beside the RTL's parameters, and tests/test_icp_step.py reads the parameters from whirl_ctrl to keep the two equal. A 20 ps phase step in the edge-by-edge model follows the linear loop's response within 5 % of the step (tests/test_model.py).

The reach moves only the two edge points. At ff, in the model's short run on the CI run's netlist of fe750c3 (`python3 benches/model.py --linear` with that run's header and netlist as its signoff files, /work/runs/model_h/peak/ff_w3, 5.3 core-minutes), the step_down point moved from 0.916 to 0.907 V, where Kvco is 92.3 MHz/V and the bandwidth 3.52 MHz (3.47 MHz before), and the step_up point kept 2.59 MHz and 1.23 dB, because the lock band's curve is flat near 0.96 V. The worst figures at ff are now 3.52 MHz and 1.30 dB, the peaking still at the top of the window (model, extracted core, tail pair, varactors and bank). The CI fits of tt and ss read 1.12 and 1.34 dB with the reach.

The pump step's own static charge was read at ff with the model bench's static_free at code 00 on the same netlist, at the lock vtune of the CI run (0.864 V, /work/runs/model_h/w5_ff, 2.3 core-minutes for the deck). It is -11.22 fC against -9.13 fC at code 01, so the static offset moves from +12.17 ps at code 01 to +11.22 ps at code 00, by -0.96 ps when the step is taken (pump_step_offset_ps). The gear step at code 01 is unchanged (-6.59 ps). The extra deck adds about 2.3 core-minutes a corner to the model bench.

Cold start and relock run rtl/whirl_ctrl in Icarus around the model (benches/model_cases.py). The cold start begins with vtune, C1 and the varactor node at 0 V and the preset closed, and it is timed from the release of rst_n to the point after which every phase comparison stays within 5 ps of the settled value. With the power-up run of the same bench (benches/powerup.py, Tail source gate filter and its bypass, section 3), model time starts at the supply ramp, the VCO runs from one divided period before the measured first clk_div edge, reset is released at 1 µs as in that run, and cold_start_ramp_us adds the release time to cold_start_us. The preset runs through the fitted preset_ohm, which is read at the corner from the hold bench's preset deck of tap 32 (one run of about 10 s). The bench prints where vtune stood against the held tap when whirl_bandcal began its first count (count_start_us, count_vtune_error_mv), and withholds cold_start_us when that is more than 5 mV. The preset resistance does not carry the follower's 24 µA sink limit, so the model's restores from above the tap are faster than the circuit's. Relock is timed from the fall of stby in the same way. Each standby exit holds vtune 25 mV above or below the lock point (one tap step plus the comparator offset, the hold budget) by moving the band table with the temperature hook during standby, and the realignment residual is swept in 12 steps over its measured range. The worst of the 24 exits is printed. At tt, with the low-Vt preset switch of whirl_cp and the controller's 64-cycle start, the bench gave a preset of 0.022 us (28.7 ohm), a first count 0.73 us after reset with vtune 1.73 mV below the tap, cold_start_us 9.45 and relock_us 0.88 (/work/runs/switch/model_tt, model, 11.8 core-minutes). With the previous switch (2.88 us, 816 ohm) and a 768-cycle start it gave 16.61 and 0.88 (/work/runs/preset/model_tt).

The jitter figures (jitter_ps, vco_pn_3mhz_dbc, fom_dbc_hz) come from the estimate of benches/jitter.py, given the fitted linear loop at the lock band and lock vtune, with the icp code that a cold start selects there (lock_icp_code). They are estimates from simulated sensitivities and device noise, not from a noisy run.

## 5 Limits of the model

The model carries no noise, leakage or pump compliance. vtune and v1 are held inside 0 V to vdd at each event, and the pump current does not fall near the rails. The controller's asynchronous standby clear reaches the model at the next returned edge, up to one reference period late. Edges closer than 1 ps are driven 1 ps apart in the simulator, although the model keeps their exact times.
