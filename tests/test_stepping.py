# ======================================================================
# test_stepping.py  Known answers for the fine-window run control
# ======================================================================
import numpy as np
import pytest

from whirl import stepping
from whirl.spice import SimulationError

NS = 1e-9


# ---- Windows ---------------------------------------------------------

def test_merge_sorts_joins_and_clips():
    spans = [(5 * NS, 6 * NS), (-1 * NS, 1 * NS), (0.5 * NS, 2 * NS), (9 * NS, 12 * NS)]
    merged = stepping.merge(spans, 10 * NS)
    assert np.allclose(merged, [(0.0, 2 * NS), (5 * NS, 6 * NS), (9 * NS, 10 * NS)], rtol=0, atol=1e-15)
    assert stepping.merge([(11 * NS, 12 * NS)], 10 * NS) == []


@pytest.mark.parametrize("span", [(2 * NS, 1 * NS), (1 * NS, np.nan), ("a", 1), (1 * NS,)])
def test_merge_refuses_a_bad_window(span):
    with pytest.raises(SimulationError):
        stepping.merge([span], 10 * NS)


def test_merge_refuses_a_bad_stop():
    with pytest.raises(SimulationError):
        stepping.merge([], 0.0)


def test_around_offsets_each_time():
    spans = stepping.around([1 * NS, 4 * NS], 0.3 * NS, 2 * NS)
    assert np.allclose(spans, [(1.3 * NS, 3 * NS), (4.3 * NS, 6 * NS)], rtol=0, atol=1e-15)


# ---- Deck lines ------------------------------------------------------

def test_tran_line_exact_and_coarse_step():
    assert stepping.tran_line(2.4e9, 250.42e-9) == ".tran 8.3333e-12 2.5042e-07"
    assert stepping.tran_line(2.4e9, 250.42e-9, ()) == ".tran 3.3333e-11 2.5042e-07 0 3.3333e-11"
    assert stepping.tran_line(2.4e9, 250.42e-9, (), 25) == ".tran 1.6667e-11 2.5042e-07 0 1.6667e-11"
    with pytest.raises(SimulationError):
        stepping.tran_line(0.0, 1 * NS)
    with pytest.raises(SimulationError):
        stepping.tran_line(2.4e9, 1 * NS, (), 100)


def test_run_lines_switch_at_each_window_edge():
    lines = stepping.run_lines(10 * NS, [(5 * NS, 6 * NS), (1 * NS, 2 * NS)])
    fine, coarse = f"option {stepping.FINE_OPTIONS}", f"option {stepping.COARSE_OPTIONS}"
    assert lines == [
        coarse,
        "stop when time > 1.000000e-09", "run", "delete all", fine,
        "stop when time > 2.000000e-09", "resume", "delete all", coarse,
        "stop when time > 5.000000e-09", "resume", "delete all", fine,
        "stop when time > 6.000000e-09", "resume", "delete all", coarse,
        "resume",
    ]


def test_run_lines_exact_coarse_and_open_ends():
    fine, coarse = f"option {stepping.FINE_OPTIONS}", f"option {stepping.COARSE_OPTIONS}"
    assert stepping.run_lines(10 * NS) == ["run"]
    assert stepping.run_lines(10 * NS, ()) == [coarse, "run"]
    assert stepping.run_lines(10 * NS, [(0.0, 2 * NS), (8 * NS, 12 * NS)]) == [
        fine,
        "stop when time > 2.000000e-09", "run", "delete all", coarse,
        "stop when time > 8.000000e-09", "resume", "delete all", fine,
        "resume",
    ]


def test_fine_options_tighter_than_coarse():
    def trtol(options):
        return float(dict(item.split("=") for item in options.split())["trtol"])
    assert trtol(stepping.FINE_OPTIONS) * 10 <= trtol(stepping.COARSE_OPTIONS)
    assert "bypass=0" in stepping.FINE_OPTIONS


def test_check_end_passes_a_whole_run_and_fails_a_short_one():
    stop = 780.1041666e-9
    whole = {"time": np.array([0.0, 400 * NS, float(f"{stop:.4e}")])}
    assert stepping.check_end(whole, stop, "clear") is whole
    with pytest.raises(SimulationError, match="short"):
        stepping.check_end({"time": np.array([0.0, 400 * NS, 700 * NS])}, stop, "clear")
    with pytest.raises(SimulationError):
        stepping.check_end({}, stop, "clear")
