# ======================================================================
# test_logic_bench.py  Readers and reset test of the logic bench
# ======================================================================
import importlib.util
import shutil

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# ---- Reset test log ----------------------------------------------------

def test_reset_log_gives_its_count():
    assert logic.parse_reset("samples = 1400\nunknown_outputs = 3\n") == 3
    assert logic.parse_reset("samples = 1400\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "samples = 1400\n",
    "samples = 1400\nunknown_outputs = x\n",
    "samples = 1400\nunknown_outputs = 1\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# ---- Case verdicts -----------------------------------------------------

def test_verdicts_in_any_order(cases):
    verdicts = logic.read_results(cases / "logic_results_mixed.jsonl", ("alpha", "beta"))
    assert verdicts["alpha"][:2] == (True, "")
    assert verdicts["beta"][:2] == (False, "band 7, undisturbed 6")
    verdicts = logic.read_results(cases / "logic_results_mixed.jsonl", ("beta", "alpha"))
    assert verdicts["alpha"].passed and not verdicts["beta"].passed


def test_case_without_verdict_fails(cases):
    verdicts = logic.read_results(cases / "logic_results_mixed.jsonl", ("alpha", "beta", "gamma"))
    assert verdicts["gamma"][:2] == (False, "no verdict (the case did not finish)")
    verdicts = logic.read_results(cases / "no_such_file.jsonl", ("alpha",))
    assert not verdicts["alpha"].passed


def test_case_that_raised_fails_even_after_a_pass(cases):
    crashed = logic.crashed_tests(cases / "logic_results.xml")
    assert list(crashed) == ["beta"] and "band is x" in crashed["beta"]
    verdicts = logic.read_results(cases / "logic_results_mixed.jsonl", ("alpha", "beta"),
                                  {"alpha": "ValueError"})
    assert verdicts["alpha"][:2] == (False, "ended in an exception: ValueError")


def test_case_that_timed_out_gives_the_exception(cases):
    # A case stopped by its time-out writes no verdict of its own
    verdicts = logic.read_results(cases / "logic_results_mixed.jsonl", ("alpha", "beta", "gamma"),
                                  {"gamma": "SimTimeoutError"})
    assert verdicts["gamma"][:2] == (False, "ended in an exception: SimTimeoutError")
    assert verdicts["alpha"][:2] == (True, "")


def test_garbled_or_unexpected_verdict_fails(cases):
    with pytest.raises(logic.BenchError):
        logic.read_results(cases / "logic_results_garbled.jsonl", ("alpha", "beta"))
    with pytest.raises(logic.BenchError):
        logic.read_results(cases / "logic_results_mixed.jsonl", ("alpha",))
    with pytest.raises(logic.BenchError):
        logic.crashed_tests(cases / "no_such_results.xml")


# ---- Listed misses and figures -----------------------------------------

MISS_LINE = ('{"case": "ramp", "pass": true, "reason": "", "misses": [{"key": "span_row", '
             '"text": "lock lost at 39 C"}], "figures": {"held_span_c": 79.0}, '
             '"acquire_cycles": 115}\n')


def test_miss_and_figures_are_read(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(MISS_LINE)
    result = logic.read_results(path, ("ramp",))["ramp"]
    assert result.passed
    assert result.misses == (("span_row", "lock lost at 39 C"),)
    assert result.figures == (("held_span_c", 79.0),)
    assert result.acquire_cycles == 115


def test_listed_miss_passes_and_unlisted_miss_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(MISS_LINE)
    verdicts = logic.read_results(path, ("ramp",))
    assert logic.judge(verdicts, {"span_row", "other"})["ramp"].passed
    judged = logic.judge(verdicts, {"other"})["ramp"]
    assert not judged.passed and "span_row" in judged.reason


@pytest.mark.parametrize("line", [
    MISS_LINE.replace('"figures": {"held_span_c": 79.0}', '"figures": {"held_span_c": "many"}'),
    MISS_LINE.replace('"misses": [{"key": "span_row", ', '"misses": [{'),
    MISS_LINE.replace('"figures": {"held_span_c": 79.0}', '"figures": [79.0]'),
])
def test_garbled_miss_or_figure_fails(tmp_path, line):
    path = tmp_path / "results.jsonl"
    path.write_text(line)
    with pytest.raises(logic.BenchError):
        logic.read_results(path, ("ramp",))


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\nwhirl:spec:row   text of the row\nlogic_span   held 49 K\n\n")
    assert logic.pending_keys(path) == {"whirl:spec:row", "logic_span"}
    with pytest.raises(logic.BenchError):
        logic.pending_keys(tmp_path / "no_such_pending")
    assert "logic_temperature_span" in logic.pending_keys()


# ---- Reset test on the RTL ---------------------------------------------

def test_reset_test_passes_the_controller(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_an_unreset_register(tmp_path):
    # prdata left out of the register block's reset: its 8 bits are unknown
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "whirl_regs.sv"
    text = regs.read_text()
    reset = "        if (!presetn)\n            prdata <= '0;\n        else if (read_setup)"
    assert reset in text
    regs.write_text(text.replace(reset, "        if (read_setup)"))
    assert logic.reset_test(tmp_path, sorted(rtl.glob("*.sv"))) == 8
