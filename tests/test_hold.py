# ======================================================================
# test_hold.py  Known answers for the hold bench's readers
# ======================================================================

import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl.measure import MeasureError

US = 1e-6
MV = 1e-3
VDD = 1.8


load = load_bench


hold = load("hold")


def garbled(values, index=3):
    values = np.array(values, dtype=float)
    values[index] = np.nan
    return values


# ---- Taps ------------------------------------------------------------

def test_ideal_taps_span_the_plan():
    taps = hold.ideal_taps(VDD)
    assert taps[0] == pytest.approx(0.400, abs=1e-6)
    assert taps[32] == pytest.approx(0.8571, abs=1e-4)
    assert taps[63] == pytest.approx(1.300, abs=1e-6)
    assert np.diff(taps) == pytest.approx(np.full(63, VDD / 126))
    assert hold.ideal_taps(1.71)[63] == pytest.approx(1.235, abs=1e-6)


def test_tap_figures_known_answer():
    # every tap 2 mV high, tap 10 a further 7 mV low
    vhold = hold.ideal_taps(VDD) + 2 * MV
    vhold[10] -= 7 * MV
    found = hold.tap_figures(vhold, VDD)
    assert found["step_mean"] == pytest.approx(VDD / 126, abs=1e-9)
    assert found["error_max"] == pytest.approx(-5 * MV, abs=1e-9)
    assert found["error_code"] == 10
    assert found["step_min"] == pytest.approx(VDD / 126 - 7 * MV, abs=1e-9)
    assert found["step_max"] == pytest.approx(VDD / 126 + 7 * MV, abs=1e-9)


@pytest.mark.parametrize("first, second, code, error", [
    (8 * MV, -6 * MV, 50, 8 * MV),
    (6 * MV, -8 * MV, 20, -8 * MV),
])
def test_tap_figures_worst_in_both_orders(first, second, code, error):
    vhold = hold.ideal_taps(VDD).copy()
    vhold[50] += first
    vhold[20] += second
    found = hold.tap_figures(vhold, VDD)
    assert found["error_max"] == pytest.approx(error, abs=1e-9)
    assert found["error_code"] == code


def test_tap_figures_reads_a_gain_error():
    # vhold at 98 % of the ideal level: the step shrinks by 2 %
    found = hold.tap_figures(0.98 * hold.ideal_taps(VDD), VDD)
    assert found["step_mean"] == pytest.approx(0.98 * VDD / 126, rel=1e-9)
    assert found["error_max"] == pytest.approx(-0.02 * 1.3, abs=1e-9)


def test_tap_figures_faults_raise():
    taps = hold.ideal_taps(VDD)
    with pytest.raises(MeasureError):
        hold.tap_figures(taps[:63], VDD)
    with pytest.raises(MeasureError):
        hold.tap_figures(garbled(taps), VDD)
    with pytest.raises(MeasureError):
        hold.tap_figures(taps, 0.0)
    with pytest.raises(MeasureError):
        hold.tap_figures(None, VDD)


def staircase(values, dwell=None, points=20):
    """vhold stepping to each value with a 20 ns time constant, as the staircase does."""
    dwell = dwell or hold.TAP_DWELL
    time = np.linspace(0, dwell * len(values), points * len(values) + 1)
    index = np.minimum((time // dwell).astype(int), len(values) - 1)
    previous = np.concatenate([[values[0]], values[:-1]])[index]
    rise = 1 - np.exp(-(time - index * dwell) / 20e-9)
    return time, previous + (np.asarray(values)[index] - previous) * rise


def test_staircase_taps_known_answer():
    values = hold.ideal_taps(VDD)
    time, vhold = staircase(values, points=250)
    found = hold.staircase_taps(time, vhold)
    # 248 ns into each dwell a 14 mV step is 14 mV exp(-12.4) from its level
    assert found == pytest.approx(values, abs=2e-6)
    assert hold.staircase_taps(time, vhold[::-1])[0] != pytest.approx(values[0], abs=1e-3)


def test_staircase_taps_faults_raise():
    values = hold.ideal_taps(VDD)
    time, vhold = staircase(values[:40])
    with pytest.raises(MeasureError):
        hold.staircase_taps(time, vhold)
    time, vhold = staircase(values)
    with pytest.raises(MeasureError):
        hold.staircase_taps(time, garbled(vhold))
    with pytest.raises(MeasureError):
        hold.staircase_taps(time[:-3], vhold)


def test_staircase_supply_reads_code_32():
    time = np.linspace(0, hold.TAPS * hold.TAP_DWELL, 64001)
    code = np.minimum((time // hold.TAP_DWELL).astype(int), hold.TAPS - 1)
    current = 100e-6 + 1e-7 * code
    assert hold.staircase_supply(time, current) == pytest.approx(103.2e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        hold.staircase_supply(time, garbled(current, 100))


def test_section_keeps_the_window():
    time = np.linspace(0, 10 * US, 1001)
    part, (value,) = hold.section(time, [2 * time], 2 * US, 3 * US)
    assert part[0] == pytest.approx(2 * US) and part[-1] == pytest.approx(3 * US)
    assert value == pytest.approx(2 * part)
    with pytest.raises(MeasureError):
        hold.section(time, [time], 11 * US, 12 * US)


def pwl_codes(lines):
    levels = {}
    for line in lines:
        if line.startswith("Vc"):
            text = line[line.index("PWL(") + 4:-1].split()
            levels[int(line[2])] = (np.array(text[0::2], float), np.array(text[1::2], float))
    return lambda when: sum(int(np.interp(when, *levels[bit]) > VDD / 2) << bit for bit in range(6))


def test_staircase_holds_each_code_through_its_dwell():
    code_at = pwl_codes(hold.code_steps(hold.staircase_changes(), VDD))
    for code in range(hold.TAPS):
        assert code_at((code + 0.5) * hold.TAP_DWELL) == code
        assert code_at((code + 1) * hold.TAP_DWELL - hold.TAP_READ) == code


def test_compare_deck_holds_each_code_through_its_ramps():
    code_at = pwl_codes(hold.code_steps(hold.compare_changes(), VDD))
    for index, code in enumerate(hold.COMPARE_CODES):
        _, ramp, stop = hold.compare_section(index)
        assert code_at(ramp) == code and code_at(stop - 1e-9) == code


# ---- Sample runs -----------------------------------------------------

def test_sample_seed_from_signoff_or_hand(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert hold.sample_seed(None) is None
    assert hold.sample_seed(4) == 4
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert hold.sample_seed(None) is None
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert hold.sample_seed(None) == 7


def test_sample_seed_faults_raise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(ValueError):
        hold.sample_seed(None)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    with pytest.raises(ValueError):
        hold.sample_seed(3)


def test_check_mismatch_matches_the_run(tmp_path):
    on = tmp_path / "on.spice"
    on.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n")
    off = tmp_path / "off.spice"
    off.write_text(".param MC_MM_SWITCH=0\n")
    hold.check_mismatch(on, True)
    hold.check_mismatch(off, False)
    with pytest.raises(ValueError):
        hold.check_mismatch(on, False)
    with pytest.raises(ValueError):
        hold.check_mismatch(off, True)
    neither = tmp_path / "neither.spice"
    neither.write_text("* no switch\n")
    with pytest.raises(ValueError):
        hold.check_mismatch(neither, False)


# ---- Comparator ------------------------------------------------------

def ramp_case(rise_at, fall_at, vhold_level=0.85, flips=None):
    """vtune 40 mV either side of vhold, up over 40 us and down over 40 us.

    vt_above rises where vtune - vhold passes rise_at going up and falls
    where it passes fall_at coming down, with 10 ns edges."""
    time = np.linspace(0, 80 * US, 8001)
    vtune = vhold_level - 0.04 + 0.08 * np.where(time < 40 * US, time / (40 * US),
                                                   2 - time / (40 * US))
    vhold = np.full_like(time, vhold_level)
    t_rise = (rise_at + 0.04) / 0.08 * 40 * US
    t_fall = 80 * US - (fall_at + 0.04) / 0.08 * 40 * US
    above = np.interp(time, [0, t_rise - 5e-9, t_rise + 5e-9, t_fall - 5e-9, t_fall + 5e-9,
                             80 * US], [0, 0, VDD, VDD, 0, 0])
    if flips:
        for when in flips:
            above = np.where(np.abs(time - when) < 50e-9, VDD - above, above)
    return time, vtune, vhold, above


def test_trip_figures_known_answer():
    found = hold.trip_figures(*ramp_case(3 * MV, -1 * MV), VDD)
    assert found["offset"] == pytest.approx(1 * MV, abs=20e-6)
    assert found["hysteresis"] == pytest.approx(4 * MV, abs=20e-6)


def test_trip_figures_sign_of_offset_and_hysteresis():
    found = hold.trip_figures(*ramp_case(-2 * MV, -8 * MV), VDD)
    assert found["offset"] == pytest.approx(-5 * MV, abs=20e-6)
    assert found["hysteresis"] == pytest.approx(6 * MV, abs=20e-6)
    # a comparator that trips down above its rising trip reads negative
    found = hold.trip_figures(*ramp_case(-2 * MV, 2 * MV), VDD)
    assert found["hysteresis"] == pytest.approx(-4 * MV, abs=20e-6)


def test_trip_figures_follows_vhold():
    time, vtune, vhold, above = ramp_case(3 * MV, -1 * MV)
    found = hold.trip_figures(time, vtune + 0.3, vhold + 0.3, above, VDD)
    assert found["offset"] == pytest.approx(1 * MV, abs=20e-6)


def test_trip_figures_faults_raise():
    time, vtune, vhold, above = ramp_case(3 * MV, -1 * MV)
    with pytest.raises(MeasureError):
        hold.trip_figures(time, vtune, vhold, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        hold.trip_figures(*ramp_case(3 * MV, -1 * MV, flips=[10 * US]), VDD)
    with pytest.raises(MeasureError):
        hold.trip_figures(time, garbled(vtune), vhold, above, VDD)
    with pytest.raises(MeasureError):
        hold.trip_figures(time, vtune, vhold[:-5], above, VDD)


def test_trip_figures_drops_a_runt_at_the_trip():
    time, vtune, vhold, above = ramp_case(3 * MV, -1 * MV)
    t_rise = (3 * MV + 0.04) / 0.08 * 40 * US
    runt = np.interp(time, [0, t_rise - 40e-9, t_rise - 35e-9, t_rise - 25e-9, t_rise - 20e-9, 80 * US],
                     [0, 0, VDD, VDD, 0, 0])
    found = hold.trip_figures(time, vtune, vhold, np.maximum(above, runt), VDD)
    assert found["offset"] == pytest.approx(1 * MV, abs=20e-6)
    assert found["hysteresis"] == pytest.approx(4 * MV, abs=20e-6)


@pytest.mark.parametrize("values, name, value", [
    ({0: 2 * MV, 32: -5 * MV, 63: 4 * MV}, 32, -5 * MV),
    ({0: 5 * MV, 32: -2 * MV, 63: 4 * MV}, 0, 5 * MV),
    ({0: 2 * MV, 32: -4 * MV, 63: 5 * MV}, 63, 5 * MV),
])
def test_worst_magnitude_in_every_order(values, name, value):
    assert hold.worst_magnitude(values) == (name, pytest.approx(value))


def test_worst_magnitude_faults_raise():
    with pytest.raises(MeasureError):
        hold.worst_magnitude({})
    with pytest.raises(MeasureError):
        hold.worst_magnitude({0: float("nan")})


# ---- Hold ------------------------------------------------------------

def hold_case(residual, start=0.04, tau=1 * US, stop=30.5 * US, held=0.4):
    time = np.linspace(0, stop, 6101)
    gap = np.where(time < hold.PRESET_AT, start,
                   residual + (start - residual) * np.exp(-(time - hold.PRESET_AT) / tau))
    # vhold pulled by vtune once the preset closes, as the follower is
    vhold = np.where(time < hold.PRESET_AT, held, held + 0.5 * (gap - residual))
    return time, held + gap, vhold


def test_hold_figures_known_answer():
    found = hold.hold_figures(*hold_case(0.3 * MV), hold.PRESET_AT)
    assert found["held"] == pytest.approx(0.4, abs=1e-9)
    assert found["drift"] == pytest.approx(0.3 * MV, abs=1e-6)
    # 40 mV decays to within 1 mV of the tap after tau ln(39.7 / 0.7)
    assert found["settle"] == pytest.approx(US * np.log(39.7 / 0.7), abs=0.02 * US)


def test_hold_figures_keeps_a_negative_departure_as_its_size():
    found = hold.hold_figures(*hold_case(-2 * MV, start=-0.04), hold.PRESET_AT)
    assert found["drift"] == pytest.approx(2 * MV, abs=1e-6)
    assert found["settle"] == pytest.approx(30 * US, abs=0.01 * US)


def test_hold_figures_judges_against_vhold_before_the_preset():
    # vhold that follows vtune after the preset closes must not hide a departure
    time, vtune, vhold = hold_case(4.7 * MV)
    found = hold.hold_figures(time, vtune, np.where(time < hold.PRESET_AT, vhold, vtune),
                              hold.PRESET_AT)
    assert found["drift"] == pytest.approx(4.7 * MV, abs=1e-6)


def test_hold_figures_faults_raise():
    time, vtune, vhold = hold_case(0.3 * MV, stop=15 * US)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune, vhold, hold.PRESET_AT)
    time, vtune, vhold = hold_case(0.3 * MV)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, garbled(vtune), vhold, hold.PRESET_AT)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune[:100], vhold, hold.PRESET_AT)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune, vhold, 0.1 * US)


def test_hold_figures_checks_the_start():
    time, vtune, vhold = hold_case(0.3 * MV)
    found = hold.hold_figures(time, vtune, vhold, hold.PRESET_AT, start=0.44)
    assert found["drift"] == pytest.approx(0.3 * MV, abs=1e-6)
    # an operating point that dropped the .ic starts vtune far from it
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune - 0.5, vhold, hold.PRESET_AT, start=0.44)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune, vhold, hold.PRESET_AT, start=0.442)


def test_hold_figures_short_hold_with_its_own_minimum():
    time, vtune, vhold = hold_case(0.3 * MV, tau=0.5 * US, stop=12.5 * US)
    with pytest.raises(MeasureError):
        hold.hold_figures(time, vtune, vhold, hold.PRESET_AT)
    found = hold.hold_figures(time, vtune, vhold, hold.PRESET_AT, hold.SAMPLE_HOLD_MIN)
    assert found["drift"] == pytest.approx(0.3 * MV, abs=1e-6)


def preset_case(tap=0.857, tau=0.5 * US, stop=8.5 * US, peak=1.2e-3):
    time = np.linspace(0, stop, 17001)
    after = np.clip(time - hold.PRESET_AT, 0, None)
    vtune = np.where(time < hold.PRESET_AT, 0.0, tap * (1 - np.exp(-after / tau)))
    vhold = np.where(time < hold.PRESET_AT, tap, tap - 0.3 * tap * np.exp(-after / (0.02 * US)))
    supply = 0.1e-3 + np.where(time < hold.PRESET_AT, 0.0, peak * np.exp(-after / tau))
    return time, vtune, vhold, supply


def test_preset_figures_known_answer():
    found = hold.preset_figures(*preset_case(), hold.PRESET_AT)
    # 857 mV decays to 5 mV after tau ln(857 / 5)
    assert found["settle"] == pytest.approx(0.5 * US * np.log(857 / 5), abs=0.01 * US)
    # the drive is the rise above the 0.1 mA drawn before the preset closed
    assert found["drive"] == pytest.approx(1.2e-3, rel=1e-3)
    assert found["tap"] == pytest.approx(0.857, abs=1e-9)
    slow = hold.preset_figures(*preset_case(tau=1 * US), hold.PRESET_AT)
    assert slow["settle"] == pytest.approx(2 * found["settle"], rel=0.01)


def test_preset_figures_from_above_the_tap():
    time, vtune, vhold, supply = preset_case()
    above = np.where(time < hold.PRESET_AT, 1.3, 1.3 - (1.3 - 0.857) * (vtune / 0.857))
    found = hold.preset_figures(time, above, vhold, supply, hold.PRESET_AT, start=1.3)
    # 443 mV decays to 5 mV after tau ln(443 / 5)
    assert found["settle"] == pytest.approx(0.5 * US * np.log(443 / 5), abs=0.01 * US)
    with pytest.raises(MeasureError):
        hold.preset_figures(time, above, vhold, supply, hold.PRESET_AT)


def droop_case(tap=0.95, droop=0.1, tau=0.8 * US, stop=6.6 * US):
    """C1 falls linearly while DN is held, vtune sits near ground, and the
    preset then restores vtune in 20 ns and C1 in tau."""
    time = np.linspace(0, stop, 66001)
    at, off = hold.PRESET_AT, hold.PRESET_AT + hold.DROOP_TIME
    after = np.clip(time - off, 0, None)
    falling = tap - droop * np.clip(time - at, 0, None) / hold.DROOP_TIME
    c1 = np.where(time < off, falling, tap - droop * np.exp(-after / tau))
    vtune = np.where(time < at, tap,
                     np.where(time < off, 0.02, tap - (tap - 0.02) * np.exp(-after / (0.02 * US))))
    vhold = np.full_like(time, tap)
    return time, vtune, vhold, c1


def test_droop_figures_known_answer():
    at, off = hold.PRESET_AT, hold.PRESET_AT + hold.DROOP_TIME
    found = hold.droop_figures(*droop_case(), at, off)
    assert found["tap"] == pytest.approx(0.95, abs=1e-9)
    assert found["droop"] == pytest.approx(0.1, abs=1e-5)
    assert found["vtune_min"] == pytest.approx(0.02, abs=1e-9)
    # 930 mV to 5 mV in 20 ns ln(186), and 100 mV to 5 mV in tau ln(20)
    assert found["restore"] == pytest.approx(0.02 * US * np.log(930 / 5), abs=2e-9)
    assert found["restore_c1"] == pytest.approx(0.8 * US * np.log(20), abs=0.01 * US)
    deeper = hold.droop_figures(*droop_case(droop=0.2, tau=0.4 * US), at, off)
    assert deeper["droop"] == pytest.approx(2 * found["droop"], rel=1e-3)
    assert deeper["restore_c1"] == pytest.approx(0.4 * US * np.log(40), abs=0.01 * US)


def test_droop_figures_faults_raise():
    at, off = hold.PRESET_AT, hold.PRESET_AT + hold.DROOP_TIME
    time, vtune, vhold, c1 = droop_case()
    with pytest.raises(MeasureError):
        hold.droop_figures(time, vtune, vhold, garbled(c1, 9000), at, off)
    with pytest.raises(MeasureError):
        hold.droop_figures(time, vtune, vhold, c1, off, at)
    with pytest.raises(MeasureError):
        hold.droop_figures(time, vtune, vhold, c1[:-2], at, off)
    # C1 still 10 mV low when the run ends
    with pytest.raises(MeasureError):
        hold.droop_figures(*droop_case(tau=4 * US), at, off)


def test_within_time_known_answer_and_faults():
    time = np.linspace(0, 8.5 * US, 17001)
    after = np.clip(time - hold.PRESET_AT, 0, None)
    c1 = 0.857 + 0.443 * np.exp(-after / US)
    # 443 mV decays to 100 mV after tau ln(4.43)
    found = hold.within_time(time, c1, 0.857, hold.PRESET_AT, 0.1)
    assert found == pytest.approx(US * np.log(4.43), abs=0.01 * US)
    assert hold.within_time(time, 1.714 - c1, 0.857, hold.PRESET_AT, 0.1) == pytest.approx(found)
    with pytest.raises(MeasureError):
        hold.within_time(time, c1, 0.857, hold.PRESET_AT, 1e-4)
    with pytest.raises(MeasureError):
        hold.within_time(time, garbled(c1, 5000), 0.857, hold.PRESET_AT, 0.1)
    with pytest.raises(MeasureError):
        hold.within_time(time, c1, 0.857, 9 * US, 0.1)


def test_preset_figures_faults_raise():
    time, vtune, vhold, current = preset_case(tau=2 * US)
    with pytest.raises(MeasureError):
        hold.preset_figures(time, vtune, vhold, current, hold.PRESET_AT)
    time, vtune, vhold, current = preset_case()
    with pytest.raises(MeasureError):
        hold.preset_figures(time, vtune + 0.1, vhold, current, hold.PRESET_AT)
    with pytest.raises(MeasureError):
        hold.preset_figures(time, garbled(vtune, 5000), vhold, current, hold.PRESET_AT)
    with pytest.raises(MeasureError):
        hold.preset_figures(time, vtune, vhold, current[:-2], hold.PRESET_AT)
    with pytest.raises(MeasureError):
        hold.preset_figures(time, vtune, vhold, current, 0.1 * US)


def test_settle_time_known_answer():
    time = np.linspace(0, 2 * US, 20001)
    value = 0.8 + 0.014 * (1 - np.exp(-np.clip(time - 1 * US, 0, None) / (20e-9)))
    # 14 mV step to within 1 mV after 20 ns ln(14)
    found = hold.settle_time(time, value, 1 * US, 2 * US, 1 * MV)
    assert found == pytest.approx(20e-9 * np.log(14), abs=0.3e-9)
    falling = 1.6 - value
    assert hold.settle_time(time, falling, 1 * US, 2 * US, 1 * MV) == pytest.approx(found, abs=1e-12)


def test_settle_time_reads_a_late_glitch():
    time = np.linspace(0, 2 * US, 20001)
    value = np.where((time > 1.3 * US) & (time < 1.31 * US), 0.805, 0.8)
    assert hold.settle_time(time, value, 1 * US, 2 * US, 1 * MV) == pytest.approx(0.31 * US, abs=0.2e-9)
    assert hold.settle_time(time, np.full_like(time, 0.8), 1 * US, 2 * US, 1 * MV) == 0.0


def test_settle_time_faults_raise():
    time = np.linspace(0, 2 * US, 2001)
    value = np.full_like(time, 0.8)
    with pytest.raises(MeasureError):
        hold.settle_time(time, value, 1 * US, 3 * US, 1 * MV)
    with pytest.raises(MeasureError):
        hold.settle_time(time, garbled(value), 1 * US, 2 * US, 1 * MV)
    with pytest.raises(MeasureError):
        hold.settle_time(time, value, 1 * US, 2 * US, 0.0)
    with pytest.raises(MeasureError):
        hold.settle_time(time, value[:10], 1 * US, 2 * US, 1 * MV)


def above_case(fall_at, rise_at=None, early_toggle=False):
    time = np.linspace(0, 8 * US, 80001)
    times = [0, fall_at - 5e-9, fall_at + 5e-9, 8 * US]
    levels = [VDD, VDD, 0, 0]
    if rise_at is not None:
        times[-1:-1] = [rise_at - 5e-9, rise_at + 5e-9]
        levels[-1:-1] = [0, VDD]
        levels[-1] = VDD
    above = np.interp(time, times, levels)
    if early_toggle:
        above = np.where((time > 2 * US) & (time < 3 * US), 0.0, above)
    return time, above


def test_decision_time_known_answer():
    time, above = above_case(7 * US + 42e-9)
    assert hold.decision_time(time, above, VDD, 7 * US, 8 * US) == pytest.approx(42e-9, abs=0.2e-9)


def test_decision_time_ignores_what_came_before():
    time, above = above_case(7 * US + 42e-9, early_toggle=True)
    assert hold.decision_time(time, above, VDD, 7 * US, 8 * US) == pytest.approx(42e-9, abs=0.2e-9)


def test_decision_time_faults_raise():
    time, above = above_case(7 * US + 42e-9)
    with pytest.raises(MeasureError):
        hold.decision_time(time, np.full_like(time, VDD), VDD, 7 * US, 8 * US)
    with pytest.raises(MeasureError):
        hold.decision_time(*above_case(6.5 * US), VDD, 7 * US, 8 * US)
    with pytest.raises(MeasureError):
        hold.decision_time(*above_case(7.1 * US, rise_at=7.5 * US), VDD, 7 * US, 8 * US)
    with pytest.raises(MeasureError):
        hold.decision_time(time, garbled(above), VDD, 7 * US, 8 * US)
    with pytest.raises(MeasureError):
        hold.decision_time(time, VDD - above, VDD, 7 * US, 8 * US)
    with pytest.raises(MeasureError):
        hold.decision_time(time, above, VDD, 7 * US, 9 * US)


def test_hold_error_sums_the_budget_terms():
    assert hold.hold_error(14.3 * MV, -3 * MV, 4 * MV, 0.5 * MV) == pytest.approx(19.8 * MV)
    assert hold.hold_error(14.3 * MV, 3 * MV, 4 * MV, -0.5 * MV) == pytest.approx(19.8 * MV)
    with pytest.raises(MeasureError):
        hold.hold_error(14.3 * MV, "x", 4 * MV, 0.5 * MV)
