# ======================================================================
# test_corners.py  Corner headers of hand runs and their crossings
# ======================================================================
import pytest

from whirl import corners


def test_header_keeps_the_corner_unless_moved():
    text = corners.header_text("ss")
    assert ".temp 125" in text and ".param vdd=1.71" in text
    moved = corners.header_text("ff", temp=125, vdd=1.71)
    assert ".temp 125" in moved and ".param vdd=1.71" in moved
    assert "parameters_fet_ff.spice" in moved and "res_low__cap_low.spice" in moved
    cold = corners.header_text("ss", temp=-40)
    assert ".temp -40" in cold and ".param vdd=1.71" in cold


def test_setup_returns_the_moved_values(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    _, _, vdd, temp = corners.setup("ss", tmp_path, temp=-40)
    assert (vdd, temp) == (1.71, -40)
    _, _, vdd, temp = corners.setup("tt", tmp_path)
    assert (vdd, temp) == (1.80, 25)


def test_signoff_run_refuses_a_moved_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(ValueError, match="signoff"):
        corners.setup("tt", tmp_path, temp=-40)


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="unknown corner"):
        corners.header_text("nokit")
