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


def test_process_and_rescap_move_apart_from_the_corner():
    skewed = corners.header_text("ss", process="sf")
    assert "parameters_fet_sf.spice" in skewed and "corners/sf.spice" in skewed
    assert "parameters_fet_ss.spice" not in skewed
    assert "parameters_res_high.spice" in skewed and "res_high__cap_high.spice" in skewed
    assert ".temp 125" in skewed and ".param vdd=1.71" in skewed
    passives = corners.header_text("ff", rescap="high")
    assert "parameters_fet_ff.spice" in passives
    assert "parameters_cap_high.spice" in passives and "res_high__cap_high__lin.spice" in passives
    assert "parameters_cap_low.spice" not in passives


def test_nominal_rescap_uses_the_kits_typical_files():
    text = corners.header_text("ss", rescap="nom")
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text
    assert "res_nom" not in text.replace("parameters_res_nom", "")


def test_header_names_every_moved_axis():
    first = corners.header_text("tt", process="fs", temp=-40).splitlines()[0]
    assert "fs" in first and "-40" in first
    assert corners.header_text("tt").splitlines()[0] == "* tt"


def test_unknown_sections_raise():
    with pytest.raises(ValueError, match="process"):
        corners.header_text("tt", process="nokit")
    with pytest.raises(ValueError, match="res/cap"):
        corners.header_text("tt", rescap="typical")


@pytest.mark.parametrize("override", [{"process": "sf"}, {"rescap": "low"}, {"vdd": 1.71}])
def test_signoff_run_refuses_every_override(tmp_path, monkeypatch, override):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(ValueError, match="signoff"):
        corners.setup("tt", tmp_path, **override)


def test_setup_writes_the_moved_sections(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    header, _, vdd, temp = corners.setup("ff", tmp_path, temp=125, vdd=1.71,
                                         process="fs", rescap="high")
    text = header.read_text()
    assert (vdd, temp) == (1.71, 125)
    assert "parameters_fet_fs.spice" in text and "parameters_res_high.spice" in text


def test_extracted_netlists_replace_the_drawn_cells(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in corners.DRAWN:
        (folder / f"{cell}_merged.spice").write_text(f"* drawn {cell}\n")
    _, netlist, _, _ = corners.setup("ss", tmp_path / "run", temp=-40, extracted=folder)
    text = netlist.read_text()
    for cell in corners.DRAWN:
        assert f"* drawn {cell}" in text
    assert ".subckt whirl_vco_core " not in text.lower()
    assert ".subckt whirl_vco_buf " in text.lower()


def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "whirl_vco_core_merged.spice").write_text("* drawn core\n")
    with pytest.raises(RuntimeError, match="whirl_vco_tail_merged"):
        corners.setup("tt", tmp_path / "run", extracted=folder)


def test_signoff_run_refuses_extracted_netlists(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(ValueError, match="signoff"):
        corners.setup("tt", tmp_path, extracted=tmp_path)


def test_moved_header_changes_only_the_temperature(tmp_path):
    header = tmp_path / "signoff_header.spice"
    header.write_text("* ss\n.lib models ss\n.temp 125\n.param vdd=1.71\n")
    moved = corners.moved_header(header, tmp_path, 115.0)
    assert moved.read_text() == "* ss\n.lib models ss\n.temp 115.0\n.param vdd=1.71\n"


def test_moved_header_without_a_temperature_fails(tmp_path):
    header = tmp_path / "signoff_header.spice"
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(ValueError):
        corners.moved_header(header, tmp_path, 115.0)
