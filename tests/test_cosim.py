# ======================================================================
# test_cosim.py  Closure of the model around Icarus through cocotb
# ======================================================================
import json
import shutil
import sys

import pytest

from conftest import CASES, ROOT


def closure(tmp_path, band):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(CASES)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    runner.build(sources=[CASES / "cosim_top.sv"], hdl_toplevel="cosim_top",
                 build_dir=tmp_path / "build", timescale=("1ns", "1ps"),
                 parameters={"BAND": band})
    result = tmp_path / "closure.json"
    xml = runner.test(hdl_toplevel="cosim_top", test_module="cosim_closure",
                      build_dir=tmp_path / "build", test_dir=tmp_path,
                      extra_env={"CLOSURE_RESULT": str(result)})
    from cocotb_tools.check_results import get_results
    tests, failures = get_results(xml)
    assert tests == 1 and failures == 0
    return json.loads(result.read_text())


def test_closure_locks_and_counts(tmp_path):
    figures = closure(tmp_path, 7)

    # controls reach the model
    assert figures["band"] == 7 and figures["vt_code"] == 28 and figures["preset"] == 0

    # one clk_div edge a reference edge, less the realignment's held cycle
    assert figures["first"]["div_count"] >= 195
    assert abs(figures["ref_count"] - figures["div_count"]) <= 2
    assert 490 <= figures["ref_count"] <= 501

    # The loop locks on the model's static offset, and wide is read low once it does
    assert figures["locked"]
    assert abs(figures["phase_error_ps"] - figures["static_offset_ps"]) < 5
    assert figures["wide_count"] < figures["div_count"] / 4


def test_closure_flags_reach_the_controller(tmp_path):
    # band 9 sits about 50 MHz below 2.4 GHz at any vtune in the window
    figures = closure(tmp_path, 9)
    assert figures["band"] == 9
    assert not figures["locked"]
    assert figures["wide_count"] > figures["div_count"] / 2
