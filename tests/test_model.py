# ======================================================================
# test_model.py  Known-answer tests of the edge-by-edge loop model
# ======================================================================
import dataclasses
import math

import numpy as np
import pytest

from whirl.loop import phase_step
from whirl.model import (ModelError, Params, Pll, Segment, calibrated_band, filter_update,
                         held_span_c, held_spans, lock_vtune, preset_ohm_for,
                         preset_settle_s, worst_bandwidth, worst_peaking)

R1, C1, C2 = 19e3, 40e-12, 1.33e-12


def locked_pll(params=None, icp=1, settle=3e-6):
    params = params or Params.nominal()
    band, vtune = params.lock_point()
    pll = Pll(params)
    pll.band, pll.icp = band, icp
    pll.preset, pll.cp_en = False, True
    pll.v1 = pll.v2 = pll.v3 = vtune
    while pll.time < settle:
        pll.next_edge()
    return pll


# ---- Filter ----------------------------------------------------------

def test_filter_matches_closed_form():
    current, total = 150e-6, C1 + C2
    tau = R1 * C1 * C2 / total
    for t in (1e-9, 10e-9, 100e-9):
        expected = current * t / total + current * R1 * (C1 / total) ** 2 * (1 - math.exp(-t / tau))
        _, vtune = filter_update(0.0, 0.0, current, t, R1, C1, C2)
        assert vtune == pytest.approx(expected, rel=1e-9)


def test_filter_steps_compose():
    v1, v2 = 0.7, 0.9
    whole = filter_update(v1, v2, -80e-6, 30e-9, R1, C1, C2)
    for _ in range(3):
        v1, v2 = filter_update(v1, v2, -80e-6, 10e-9, R1, C1, C2)
    assert (v1, v2) == pytest.approx(whole, abs=1e-12)


def test_filter_without_current_shares_charge():
    v1, v2 = filter_update(0.5, 1.0, 0.0, 1e-6, R1, C1, C2)
    shared = (C1 * 0.5 + C2 * 1.0) / (C1 + C2)
    assert v1 == pytest.approx(shared, abs=1e-9) and v2 == pytest.approx(shared, abs=1e-9)


def test_preset_settles_on_the_tap():
    segment = Segment(0.2, 1.4, 0.0, R1, C1, C2, hold_v=0.85, preset_ohm=2e3)
    assert segment.state(20e-6) == pytest.approx([0.85, 0.85], abs=1e-6)
    assert segment.state(0.0) == pytest.approx([0.2, 1.4], abs=1e-12)


def preset_params():
    # a C2 that small leaves vtune on the divider of the switch and R1
    return dataclasses.replace(Params.nominal(), r1_ohm=4750.0, c1_f=200e-12, c2_f=1e-15)


def test_preset_time_known_answer():
    params = preset_params()
    tap = params.tap_v(32)
    # vtune sits R / (R1 + R) of C1's distance from the tap, which decays with (R1 + R) C1
    expected = 5540 * 200e-12 * math.log(tap * 790 / 5540 / 5e-3)
    assert preset_settle_s(params, 790.0) == pytest.approx(expected, rel=2e-3)
    assert preset_settle_s(params, 790.0, start_v=tap) == 0.0
    assert preset_ohm_for(params, expected) == pytest.approx(790.0, rel=5e-3)
    assert preset_ohm_for(params, 2 * expected) > 2 * 790.0


def test_preset_time_faults_raise():
    params = preset_params()
    with pytest.raises(ModelError):
        preset_settle_s(params, -10.0)
    with pytest.raises(ModelError):
        preset_ohm_for(params, 0.0)
    with pytest.raises(ModelError):
        preset_ohm_for(params, 1.0)


def test_cold_start_begins_where_asked():
    params = Params.nominal()
    assert Pll(params).v1 == pytest.approx(params.tap_v(32))
    pll = Pll(params, start_v=0.0)
    assert (pll.v1, pll.v2, pll.v3) == (0.0, 0.0, 0.0)


def test_filter_with_load_keeps_the_charge():
    current, r3, c3 = 150e-6, 1.15e3, 5.16e-12
    segment = Segment(0.7, 0.9, current, R1, C1, C2, v3=0.6, r3=r3, c3=c3)
    start = C1 * 0.7 + C2 * 0.9 + c3 * 0.6
    for t in (1e-9, 30e-9, 1e-6):
        v1, v2, v3 = segment.state(t)
        assert C1 * v1 + C2 * v2 + c3 * v3 == pytest.approx(start + current * t, rel=1e-9)


def test_filter_with_load_shares_the_charge():
    v1, v2, v3 = Segment(0.5, 1.0, 0.0, R1, C1, C2, v3=0.2, r3=1.15e3, c3=5.16e-12).state(5e-6)
    shared = (C1 * 0.5 + C2 * 1.0 + 5.16e-12 * 0.2) / (C1 + C2 + 5.16e-12)
    assert (v1, v2, v3) == pytest.approx((shared,) * 3, abs=1e-9)


def test_load_slows_the_first_step_of_vtune():
    # the pump's first 100 ps charges C2 alone, the load's R3 C3 is 5.9 ns
    current, t = 150e-6, 100e-12
    _, bare = Segment(0.0, 0.0, current, R1, C1, C2).state(t)
    _, loaded, _ = Segment(0.0, 0.0, current, R1, C1, C2, r3=1.15e3, c3=5.16e-12).state(t)
    assert bare == pytest.approx(current * t / C2, rel=0.02)
    assert loaded == pytest.approx(bare, rel=0.05)

    # late on, C3 counts beside C2
    total = C1 + C2 + 5.16e-12
    _, late, _ = Segment(0.0, 0.0, current, R1, C1, C2, r3=1.15e3, c3=5.16e-12).state(2e-6)
    assert late == pytest.approx(current * 2e-6 / total + current * R1 * (C1 / total) ** 2,
                                 rel=0.01)


def test_preset_with_load_settles_on_the_tap():
    segment = Segment(0.2, 1.4, 0.0, R1, C1, C2, hold_v=0.85, preset_ohm=2e3,
                      v3=1.0, r3=1.15e3, c3=5.16e-12)
    assert segment.state(20e-6) == pytest.approx([0.85] * 3, abs=1e-6)
    assert segment.state(0.0) == pytest.approx([0.2, 1.4, 1.0], abs=1e-12)


def test_control_is_the_varactor_state():
    segment = Segment(0.7, 0.9, 150e-6, R1, C1, C2, v3=0.6, r3=1.15e3, c3=5.16e-12)
    for t in (0.0, 3e-9, 1e-6):
        assert segment.control(t) == pytest.approx(segment.state(t)[2], abs=1e-12)
        assert segment.vtune(t) == pytest.approx(segment.state(t)[1], abs=1e-12)
    bare = Segment(0.7, 0.9, 150e-6, R1, C1, C2)
    assert bare.control(3e-9) == pytest.approx(bare.vtune(3e-9), abs=1e-15)


# ---- Pump and PFD ----------------------------------------------------

def test_charge_per_cycle_is_the_pump_pulses():
    params = Params.nominal()
    pll = locked_pll(params)
    while pll.next_edge()[1] != "div":
        pass

    # realign on a divided edge, as the controller does
    pll.realign_residual_s = 300e-12
    pll.div_sync = True
    charge = params.c1_f * pll.v1 + params.c2_f * pll.v2 + params.vtune_load_f * pll.v3
    while True:
        time, name = pll.next_edge()
        pll.div_sync = False
        if name == "div":
            break
        ref_at = time
    assert time - ref_at == pytest.approx(300e-12, abs=1e-15)

    while pll.next_edge()[1] != "ref":
        pass
    delivered = (params.c1_f * pll.v1 + params.c2_f * pll.v2 + params.vtune_load_f * pll.v3
                 - charge)
    up, down = params.pump_currents(1, False)
    expected = (up * (time - ref_at + params.pfd_on_s) - down * params.pfd_on_s
                + params.static_charge_c)
    assert delivered == pytest.approx(expected, rel=1e-6)


def test_releasing_reference_edge_is_ignored():
    params = dataclasses.replace(Params.nominal(), pfd_on_s=264e-12)
    pll = locked_pll(params)
    while pll.next_edge()[1] != "div":
        pass

    # residual beyond the on-time, pump off so that the phase stays put
    pll.cp_en = False
    pll.realign_residual_s = -296e-12
    pll.div_sync = True
    held_at = pll.time
    while pll.next_edge()[1] != "div":
        pll.div_sync = False
    for _ in range(8):
        pll.next_edge()
    errors = [error for t, error in pll.errors if t > held_at]
    assert len(errors) == 4
    assert errors == pytest.approx([-296e-12] * 4, abs=2e-12)


def test_static_offset_from_mismatch_and_on_time():
    params = dataclasses.replace(Params.nominal(), icp_up_a=200e-6, icp_dn_a=202e-6,
                                 pfd_on_s=400e-12, step_static_charge_c=0.0)
    assert params.static_offset_s(0) == pytest.approx(4e-12, rel=1e-9)
    pll = locked_pll(params, icp=0, settle=5e-6)
    assert pll.phase_error_s == pytest.approx(4e-12, abs=0.2e-12)
    assert pll.locked_within(1)


@pytest.mark.parametrize("code, gear, field, charge, offset", [
    (1, False, "static_charge_c", -2e-15, 10e-12),
    (1, False, "static_charge_c", 3e-15, -15e-12),
    (0, False, "step_static_charge_c", -2e-15, 10e-12),
    (0, False, "step_static_charge_c", 3e-15, -15e-12),
    (1, True, "gear_static_charge_c", -8e-15, 10e-12),
])
def test_static_offset_from_static_charge(code, gear, field, charge, offset):
    # matched currents and equal codes, so the offset is the charge over the current alone
    charges = {"static_charge_c": 0.0, "step_static_charge_c": 0.0, "gear_static_charge_c": 0.0}
    charges[field] = charge
    params = dataclasses.replace(Params.nominal(), icp_up_a=200e-6, icp_dn_a=200e-6,
                                 icp_scale=(1.0, 1.0, 1.0, 1.0), gear_ratio=4.0, **charges)
    assert params.static_offset_s(code, gear) == pytest.approx(offset, rel=1e-9)
    for other_code, other_gear in ((1, False), (0, False), (1, True)):
        if (other_code, other_gear) != (code, gear):
            assert params.static_offset_s(other_code, other_gear) == pytest.approx(0.0, abs=1e-18)

    band, vtune = params.lock_point()
    pll = Pll(params)
    pll.band, pll.icp, pll.gear = band, code, gear
    pll.preset, pll.cp_en = False, True
    pll.v1 = pll.v2 = pll.v3 = vtune
    while pll.time < 3e-6:
        pll.next_edge()
    assert pll.phase_error_s == pytest.approx(offset, abs=0.3e-12)
    assert pll.locked_within(1)


def test_static_charge_with_mismatch():
    params = dataclasses.replace(Params.nominal(), icp_up_a=200e-6, icp_dn_a=202e-6,
                                 pfd_on_s=400e-12, step_static_charge_c=-1e-15)
    assert params.static_offset_s(0) == pytest.approx(9e-12, rel=1e-9)
    params = dataclasses.replace(params, step_static_charge_c=2e-15)
    assert params.static_offset_s(0) == pytest.approx(-6e-12 / 1.01, rel=1e-9)


def test_gear_scales_current_and_halves_r1():
    params = Params.nominal()
    up, down = params.pump_currents(0, True)
    assert up == pytest.approx(params.icp_up_a * params.gear_ratio)
    assert params.r1(True) == pytest.approx(params.r1_ohm * params.r1_gear_ratio)


def test_wide_flag_follows_the_error():
    pll = locked_pll()
    assert not pll.wide
    pll.ref_phase_s = 3e-9
    for _ in range(6):
        pll.next_edge()
    assert pll.wide
    quiet = locked_pll()
    quiet.ref_phase_s = 0.3e-9
    for _ in range(6):
        quiet.next_edge()
    assert not quiet.wide


# ---- Oscillator, dividers and monitors -------------------------------

def test_band_table_interpolation():
    params = Params.nominal()
    row = params.band_hz[7]
    assert params.frequency(7, 0.85) == pytest.approx(row[1])
    assert params.frequency(7, 0.625) == pytest.approx(0.5 * (row[0] + row[1]))
    assert params.kvco(7, 0.6) == pytest.approx((row[1] - row[0]) / 0.45)
    warmer = params.frequency(7, 0.85, params.table_temp_c + 100)
    assert warmer / row[1] - 1 == pytest.approx(params.drift_ppm_per_c * 1e-4)


def test_higher_band_code_is_lower_in_frequency():
    params = Params.nominal()
    assert all(params.frequency(code + 1, 0.85) < params.frequency(code, 0.85)
               for code in range(15))


def test_first_edge_after_realignment_is_a_period_after_release():
    params = Params.nominal()
    pll = locked_pll(params)
    while pll.next_edge()[1] != "div":
        pass
    pll.realign_residual_s = -150e-12
    pll.div_sync = True
    held_at = pll.time
    refs = []
    while True:
        time, name = pll.next_edge()
        pll.div_sync = False
        if name == "div":
            break
        refs.append(time)
    release = min(t for t in refs if t > held_at + params.sync_setup_s)
    assert time == pytest.approx(release + 1 / params.fref_hz - 150e-12, abs=1e-15)


def test_realignment_without_reference_times_out():
    params = Params.nominal()
    pll = locked_pll(params)
    pll.reference_on = False
    pll.div_sync = True
    held_at = pll.time
    while True:
        time, name = pll.next_edge()
        if name == "div":
            break
    assert time - held_at == pytest.approx(params.timeout_restart_s, abs=1e-15)


def test_no_divided_edge_while_the_oscillator_is_off():
    pll = locked_pll()
    pll.vco_en = False
    names = [pll.next_edge()[1] for _ in range(20)]
    assert set(names) == {"ref"}
    assert pll.frequency_hz == 0


def test_oscillator_reads_the_varactor_branch():
    # vtune (v2) drives the monitors, v3 behind R3 drives the oscillator
    params = Params.nominal()
    band, vtune = params.lock_point()
    pll = Pll(params)
    pll.band, pll.preset = band, False
    pll._apply_inputs()
    pll.v1 = pll.v2 = 1.2
    pll.v3 = vtune
    pll._update_flags()
    assert pll.vt_hi and pll.vtune == 1.2
    assert pll.frequency_hz == pytest.approx(params.frequency(band, pll.v3), rel=1e-12)
    assert pll.frequency_hz != pytest.approx(params.frequency(band, pll.v2), rel=1e-3)


def test_cycles_follow_the_lagging_control():
    # 100 mV more on vtune than on the varactors, so the count falls short of
    # what vtune gives by Kvco times the area between the two
    params = Params.nominal()
    band, vtune = params.lock_point()
    pll = Pll(params)
    pll.band, pll.preset = band, False
    pll._apply_inputs()
    segment = Segment(vtune + 0.1, vtune + 0.1, 0.0, params.r1_ohm, params.c1_f, params.c2_f,
                      v3=vtune, r3=params.vtune_load_ohm, c3=params.vtune_load_f)
    span = 10e-9
    times = np.linspace(0.0, span, 20001)
    rates = [params.frequency(band, segment.control(t)) for t in times]
    expected = float(np.sum(0.5 * (np.array(rates[1:]) + rates[:-1]) * np.diff(times)))
    assert pll._cycles_over(segment, 0.0, span) == pytest.approx(expected, abs=1e-6)

    gap = [segment.vtune(t) - segment.control(t) for t in times]
    area = float(np.sum(0.5 * (np.array(gap[1:]) + gap[:-1]) * np.diff(times)))
    rates = [params.frequency(band, segment.vtune(t)) for t in times]
    plain = float(np.sum(0.5 * (np.array(rates[1:]) + rates[:-1]) * np.diff(times)))
    assert area > 0.1e-9
    assert plain - expected == pytest.approx(params.kvco(band, vtune) * area, rel=0.05)


def test_taps_are_ratiometric():
    params = Params.nominal()
    assert params.tap_v(32) == pytest.approx(0.4 + 32 * 14.3e-3)
    low = dataclasses.replace(params, vdd=1.71)
    assert low.tap_v(32) == pytest.approx(params.tap_v(32) * 1.71 / 1.80)


def test_vtune_flags_with_hysteresis():
    params = Params.nominal()
    pll = Pll(params)
    pll.vt_code = 10

    # the preset charges C2 and the varactor load, about 13 ns
    while pll.time < 100e-9:
        pll.next_edge()
    assert pll.vt_lo and not pll.vt_hi
    pll.vt_code = 60
    while pll.time < 4e-6:
        pll.next_edge()
    assert pll.vt_hi and not pll.vt_lo
    assert not pll.vt_above


def test_vt_above_against_the_held_tap():
    params = Params.nominal()
    pll = Pll(params)
    pll.preset = False
    pll.vco_en = False
    pll.v1 = pll.v2 = pll.v3 = params.tap_v(32) + 0.010
    pll.next_edge()
    assert pll.vt_above
    pll.v1 = pll.v2 = pll.v3 = params.tap_v(32) - 0.010
    pll.next_edge()
    assert not pll.vt_above


# ---- Against the linear loop -----------------------------------------

def step_departure(params, step=20e-12):
    """Largest departure of the model's response to a phase step from the linear loop's."""
    band, vtune = params.lock_point()
    pll = locked_pll(params)
    base = pll.phase_error_s
    pll.ref_phase_s = step
    times, errors = [], []
    while pll.time < 6e-6:
        time, name = pll.next_edge()
        if name == "div":
            times.append(time)
            errors.append(pll.phase_error_s - base)
    times, errors = np.array(times), np.array(errors)
    first = np.flatnonzero(np.abs(errors) > step / 2)[0]
    linear_t, linear = phase_step(params.loop(band, vtune), step, 3e-6, dt=10e-12)
    expected = np.interp(times[first:] - times[first], linear_t, linear)
    return np.max(np.abs(errors[first:] - expected)) / step


def test_small_step_agrees_with_linear_loop():
    # The first pump's filter spreads each comparison's kick over R1 (C2 + C3),
    # about 12 reference periods, where the continuous loop holds closely.
    first_pump = dataclasses.replace(
        Params.nominal(), icp_up_a=199.8e-6, icp_dn_a=200.3e-6, gear_ratio=4.0,
        r1_ohm=19.0e3, r1_gear_ratio=0.515, c1_f=40.06e-12, c2_f=1.38e-12,
        vtune_load_ohm=1146.0, vtune_load_f=5.16e-12, pfd_on_s=351e-12,
        static_charge_c=2.53e-15, gear_static_charge_c=3.87e-15)
    assert step_departure(first_pump) < 0.05


def test_small_step_of_the_four_times_pump():
    # With a quarter of R1 that span is about 4 periods, so the sampled loop
    # answers a little ahead of the continuous one: 8.1 % of the step at most.
    assert step_departure(Params.nominal()) < 0.10


def test_linear_loop_at_the_operating_point():
    params = Params.nominal()
    band, vtune = params.lock_point()
    loop = params.loop(band, vtune, icp_code=1)
    assert loop.icp == pytest.approx(13 / 16 * 0.5 * (params.icp_up_a + params.icp_dn_a))
    assert loop.kvco == pytest.approx(params.kvco(band, vtune))
    # Gear triples the current and cuts R1 to about a third, so Icp R1 and the
    # bandwidth barely move while the slow pole R1 C1 falls to a third
    geared = params.loop(band, vtune, icp_code=1, gear=True)
    assert geared.icp * geared.r1 == pytest.approx(loop.icp * loop.r1 * 3.0 * 0.348, rel=1e-9)
    assert geared.r1 < 0.4 * loop.r1
    assert 0.9 < geared.bandwidth_hz() / loop.bandwidth_hz() < 1.3


# ---- Worst cases -----------------------------------------------------

def test_worst_bandwidth_both_orders():
    for values in ({"low": 1.7e6, "high": 3.9e6}, {"high": 3.9e6, "low": 1.7e6}):
        assert worst_bandwidth(values) == ("high", 3.9e6)
    for values in ({"a": 1.4e6, "b": 4.05e6}, {"b": 4.05e6, "a": 1.4e6}):
        assert worst_bandwidth(values) == ("a", 1.4e6)
    for values in ({"a": 2.0e6, "b": 1.55e6}, {"b": 1.55e6, "a": 2.0e6}):
        assert worst_bandwidth(values) == ("b", 1.55e6)


def test_worst_peaking_both_orders():
    for values in ({"low": 0.8, "high": 1.1}, {"high": 1.1, "low": 0.8}):
        assert worst_peaking(values) == ("high", 1.1)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "fast"}, {"a": None}])
def test_worst_rejects_garbage(values):
    with pytest.raises(ModelError):
        worst_bandwidth(values)
    with pytest.raises(ModelError):
        worst_peaking(values)


# ---- Bad parameters --------------------------------------------------

@pytest.mark.parametrize("change", [
    {"band_hz": ()},
    {"band_hz": Params.nominal().band_hz[:15]},
    {"band_hz": tuple(row[:2] for row in Params.nominal().band_hz)},
    {"band_hz": ((float("nan"),) * 3,) + Params.nominal().band_hz[1:]},
    {"band_hz": (("2.4 GHz",) * 3,) * 16},
    {"band_vtunes_v": (0.4, 1.3, 0.85)},
    {"r1_ohm": None},
    {"c1_f": -40e-12},
    {"icp_up_a": float("inf")},
    {"icp_scale": (1.0, 0.75)},
    {"n": 24.5},
    {"vt_lo_v": 1.2},
    {"vtune_load_f": None},
    {"vtune_load_f": -5e-12},
    {"vtune_load_ohm": float("nan")},
    {"static_charge_c": None},
    {"static_charge_c": "0.5 fC"},
    {"static_charge_c": float("nan")},
    {"gear_static_charge_c": None},
    {"gear_static_charge_c": True},
    {"gear_static_charge_c": float("inf")},
    {"step_static_charge_c": None},
    {"step_static_charge_c": "1 fC"},
    {"step_static_charge_c": float("nan")},
    {"hold_offset_sigma_v": None},
    {"hold_offset_sigma_v": "2.3 mV"},
    {"hold_offset_sigma_v": -2.3e-3},
])
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        dataclasses.replace(Params.nominal(), **change)


def test_bad_codes_fail():
    pll = Pll(Params.nominal())
    pll.band = 16
    with pytest.raises(ModelError):
        pll.next_edge()
    pll = Pll(Params.nominal())
    pll.vt_code = 64
    with pytest.raises(ModelError):
        pll.next_edge()


# ---- Temperature held after a calibration -------------------------------

def drifting_params(drift_ppm_per_c=-200.0):
    """Even bands of 100 MHz/V, 30 MHz apart, with band 7 reaching 2.4 GHz
    at 0.75 V at -40 C."""
    centre = 2.4e9 / (1 + drift_ppm_per_c * 1e-6 * (-40.0 - 25.0)) + 10e6
    vtunes = (0.4, 0.85, 1.3)
    rows = tuple(tuple(centre - (band - 7) * 30e6 + 100e6 * (v - 0.85) for v in vtunes)
                 for band in range(16))
    return Params(band_vtunes_v=vtunes, band_hz=rows, drift_ppm_per_c=drift_ppm_per_c)


def test_held_span_known_answer():
    # vtune climbs from 0.75 to 1.1 V: 35 MHz, at about 0.48 MHz/K 73.7 K
    params = drifting_params()
    assert calibrated_band(params, -40.0) == 7
    assert lock_vtune(params, 7, -40.0) == pytest.approx(0.75, abs=1e-6)
    assert held_span_c(params, -40.0, 125.0) == pytest.approx(73.74, abs=0.1)
    assert held_spans(params)["held_span_cold_cal_c"] == pytest.approx(73.74, abs=0.1)


def test_held_span_follows_the_drift():
    # Half the drift holds about twice the span, and a drift of the other
    # sign takes vtune down to the low edge, 15 MHz away
    half = held_span_c(drifting_params(-100.0), -40.0, 125.0)
    assert half == pytest.approx(2 * 73.74, rel=0.03)
    rising = held_span_c(drifting_params(+200.0), -40.0, 125.0)
    assert rising == pytest.approx(31.2, abs=1.0)
    assert held_span_c(drifting_params(-1.0), -40.0, 125.0) == pytest.approx(165.0)


def test_held_span_faults():
    with pytest.raises(ModelError):
        held_span_c(drifting_params(0.0), -40.0, 125.0)
    with pytest.raises(ModelError):
        drifting_params(math.nan)
    # A target the calibrated band cannot reach holds nothing
    params = dataclasses.replace(drifting_params(), n=30)
    assert held_span_c(params, -40.0, 125.0) == 0.0
