# ======================================================================
# test_icp_step.py  Pump current step against whirl_ctrl
# ======================================================================
import re
from pathlib import Path

import pytest

from whirl import model
from whirl.model import ModelError, Params

CTRL = Path(__file__).resolve().parent.parent / "rtl" / "whirl_ctrl.sv"


def sv_parameter(text, name):
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"parameter {name} appears {len(found)} times")
    return int(found[0])


def test_thresholds_match_the_rtl():
    text = CTRL.read_text()
    assert sv_parameter(text, "ICP_STEP_UP") == model.ICP_STEP_UP
    assert sv_parameter(text, "ICP_STEP_DOWN") == model.ICP_STEP_DOWN


def test_thresholds_leave_hysteresis():
    assert 2 <= model.ICP_STEP_UP - model.ICP_STEP_DOWN <= 8


def test_reader_refuses_a_missing_parameter():
    with pytest.raises(ValueError):
        sv_parameter("module whirl_ctrl #(parameter int GEAR_CYCLES = 160) ();", "ICP_STEP_UP")


def test_raised_codes():
    assert [model.raised_icp(code) for code in range(4)] == [0b10, 0b00, 0b10, 0b10]
    with pytest.raises(ModelError):
        model.raised_icp(4)


def test_step_hysteresis_both_ways():
    up, down = model.ICP_STEP_UP, model.ICP_STEP_DOWN
    assert model.step_icp(False, up) and not model.step_icp(False, up - 1)
    assert not model.step_icp(True, down) and model.step_icp(True, down + 1)
    with pytest.raises(ModelError):
        model.step_icp(False, 64)


def test_committed_tap_known_answer():
    params = Params.nominal()
    assert model.committed_tap(params, params.tap_v(40) + 0.005) == 40
    assert model.committed_tap(params, params.tap_v(40) - 0.005) == 39
    low = Params(band_vtunes_v=params.band_vtunes_v, band_hz=params.band_hz, vdd=1.71)
    assert model.committed_tap(low, low.tap_v(40) + 0.005) == 40


def test_window_points_codes():
    params = Params.nominal()
    points = {name: (vtune, code) for name, vtune, code in model.window_points(params, 1)}
    assert points["low"] == (params.vt_lo_v, 1)
    assert points["high"] == (params.vt_hi_v, 0)
    assert points["step_up"][1] == 1 and points["step_down"][1] == 0
    assert points["step_down"][0] < points["step_up"][0]


def test_window_edges_reach_the_comparator_trip():
    params = Params.nominal()
    points = {name: vtune for name, vtune, _ in model.window_points(params, 1)}
    reach = 3 * 2.3e-3 + 0.5 * 4e-3
    assert points["step_up"] == pytest.approx(params.tap_v(36) + reach, abs=1e-6)
    assert points["step_down"] == pytest.approx(params.tap_v(33) - reach, abs=1e-6)
    bare = Params(band_vtunes_v=params.band_vtunes_v, band_hz=params.band_hz,
                  hold_offset_sigma_v=0.0, hold_hyst_v=0.0, hold_offset_v=0.004)
    points = {name: vtune for name, vtune, _ in model.window_points(bare, 1)}
    assert points["step_up"] == pytest.approx(bare.tap_v(36) + 0.004, abs=1e-9)
    assert points["step_down"] == pytest.approx(bare.tap_v(33) + 0.004, abs=1e-9)


def test_window_points_take_the_base_code_at_a_stepped_end():
    params = Params.nominal()
    points = {name: (vtune, code) for name, vtune, code in model.window_points(params, 1)}
    assert points["high_unstepped"] == (params.vt_hi_v, 1)
    assert "low_unstepped" not in points


def test_window_taps_cover_the_window_with_every_code_held():
    params = Params.nominal()
    taps = model.window_taps(params, 1)
    assert all(params.vt_lo_v < vtune < params.vt_hi_v for _, vtune, _ in taps)
    base = [name for name, _, code in taps if code == 1]
    raised = [name for name, _, code in taps if code == 0]
    assert len(base) > 30
    assert raised and all(int(name[3:5]) > model.ICP_STEP_DOWN for name in raised)
    assert all(name.endswith("_raised") for name in raised)
