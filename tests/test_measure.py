# ======================================================================
# test_measure.py  Known-answer tests of the measurements
# ======================================================================
import numpy as np
import pytest

from whirl import measure
from whirl.measure import MeasureError
from whirl.spice import SimulationError, read_table

PS = 1e-12
NS = 1e-9
T_VCO = 1 / 2.4e9
MID = 0.9


def square(rises, highs, edge=20 * PS):
    """Breakpoints of a 0 to 1.8 V clock with linear edges."""
    times, values = [], []
    for rise, high in zip(rises, highs):
        times += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        values += [0.0, 1.8, 1.8, 0.0]
    return np.array(times), np.array(values)


# ---- Tables from the case folder -------------------------------------

def test_cases_match_their_generator(cases, make_cases):
    for name, text in make_cases.tables().items():
        assert (cases / name).read_text() == text, f"{name} differs from make_cases.py"


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="no such"):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="no such"):
        measure.read_signals(tmp_path / "absent.txt", "time")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["short_row.txt", "header_only.txt", "nan_row.txt"])
def test_garbled_table_raises(cases, name):
    with pytest.raises(SimulationError):
        read_table(cases / name)
    with pytest.raises(MeasureError):
        measure.read_signals(cases / name, "time", "v(clkp)")


def test_table_without_header_raises(cases):
    with pytest.raises(MeasureError, match="no header line"):
        measure.read_signals(cases / "no_header.txt", "time", "v(clkp)")


def test_missing_vector_raises(cases):
    with pytest.raises(MeasureError, match="v\\(clkn\\)"):
        measure.read_signals(cases / "sine_2g4.txt", "time", "v(clkn)")


def test_backward_time_raises(cases):
    time, value = measure.read_signals(cases / "backward_time.txt", "time", "v(clkp)")
    with pytest.raises(MeasureError, match="backward"):
        measure.crossings(time, value, MID, "rise")
    with pytest.raises(MeasureError, match="backward"):
        measure.period(time, value, MID)


# ---- Bad inputs ------------------------------------------------------

def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


CALLS = {
    "crossings":    lambda t, v: measure.crossings(t, v, MID, "both"),
    "period":       lambda t, v: measure.period(t, v, MID),
    "frequency":    lambda t, v: measure.frequency(t, v, MID),
    "average":      lambda t, v: measure.average(t, v, 0.0, 1.0),
    "pulse_widths": lambda t, v: measure.pulse_widths(t, v, MID),
    "min_pulse":    lambda t, v: measure.min_pulse_fraction(t, v, MID, T_VCO),
    "settling":     lambda t, v: measure.settling_time(t, v, 0.1, 0.0),
}

GOOD_TIME = np.linspace(0.0, 2.0, 9)
GOOD_VALUE = np.array([0, 1.8, 0, 1.8, 0, 1.8, 0, 1.8, 0.0])

BAD = {
    "missing":   (None, GOOD_VALUE),
    "empty":     (np.array([]), np.array([])),
    "nan":       (GOOD_TIME, np.where(np.arange(9) == 4, np.nan, GOOD_VALUE)),
    "backward":  (GOOD_TIME[[0, 1, 2, 4, 3, 5, 6, 7, 8]], GOOD_VALUE),
    "length":    (GOOD_TIME, GOOD_VALUE[:-1]),
    "text":      (GOOD_TIME, ["high"] * 9),
}


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("case", BAD)
def test_bad_input_raises(call, case):
    with pytest.raises(MeasureError):
        CALLS[call](*BAD[case])


@pytest.mark.parametrize("call", ["crossings", "period", "frequency", "pulse_widths", "min_pulse"])
def test_edgeless_input_raises(call):
    with pytest.raises(MeasureError):
        CALLS[call](GOOD_TIME, np.full(9, 1.8))


def test_bad_direction_raises():
    with pytest.raises(MeasureError, match="direction"):
        measure.crossings(GOOD_TIME, GOOD_VALUE, MID, "up")


# ---- Crossings -------------------------------------------------------

def test_crossing_interpolates_linearly():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.4, 2.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([1.75])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([3.5])
    assert measure.crossings(t, v, 1.0, "both") == pytest.approx([1.75, 3.5])


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    assert measure.crossings(t, [0, 1, 2, 1, 0], 1.0, "both") == pytest.approx([1.0, 3.0])


def test_touching_level_is_no_crossing():
    with pytest.raises(MeasureError, match="no crossing"):
        measure.crossings(np.arange(3.0), [0.0, 1.0, 0.0], 1.0, "both")


def test_sine_edges_rise_and_fall(cases):
    time, value = measure.read_signals(cases / "sine_2g4.txt", "time", "v(clkp)")
    rises = measure.crossings(time, value, MID, "rise")
    falls = measure.crossings(time, value, MID, "fall")
    assert rises[0] == pytest.approx(100 * PS, abs=0.1 * PS)
    assert falls[0] == pytest.approx(100 * PS + T_VCO / 2, abs=0.1 * PS)
    both = measure.crossings(time, value, MID, "both")
    assert both.size == rises.size + falls.size
    assert np.all(np.diff(both) > 0)


# ---- Period and frequency --------------------------------------------

def test_uneven_sine_period(cases):
    time, value = measure.read_signals(cases / "sine_2g4.txt", "time", "v(clkp)")
    assert measure.period(time, value, MID) == pytest.approx(416.67 * PS, abs=0.1 * PS)
    assert measure.frequency(time, value, MID) == pytest.approx(2.4e9, abs=0.5e6)


def test_skip_drops_start_up_edges():
    rises = np.concatenate((500 * PS * np.arange(4), 1500 * PS + T_VCO * np.arange(1, 11)))
    t, v = square(rises, np.full(rises.size, 150 * PS))
    assert measure.period(t, v, MID, skip=3) == pytest.approx(T_VCO, abs=0.01 * PS)
    assert measure.period(t, v, MID) > T_VCO + 10 * PS


@pytest.mark.parametrize("skip", [-1, 1.5, 13])
def test_bad_skip_raises(skip):
    rises = T_VCO * np.arange(12)
    t, v = square(rises, np.full(12, T_VCO / 2))
    with pytest.raises(MeasureError):
        measure.period(t, v, MID, skip=skip)


# ---- Edge offsets ----------------------------------------------------

def test_lagging_divider_is_positive(cases):
    time, ref, div = measure.read_signals(cases / "div_lag.txt", "time", "v(ref)", "v(div)")
    ref_edges = measure.crossings(time, ref, MID, "rise")
    div_edges = measure.crossings(time, div, MID, "rise")
    times, offsets = measure.edge_offsets(ref_edges, div_edges)
    assert offsets.size == 12
    assert times == pytest.approx(ref_edges)
    assert offsets == pytest.approx(np.full(12, 37 * PS), abs=0.01 * PS)


def test_leading_divider_is_negative():
    ref = 10 * NS * np.arange(10)
    times, offsets = measure.edge_offsets(ref, ref - 37 * PS)
    assert offsets == pytest.approx(np.full(10, -37 * PS), abs=1e-3 * PS)


def test_half_period_window_from_reference():
    ref = 10 * NS * np.arange(3)
    times, offsets = measure.edge_offsets(ref, [4 * NS])
    assert times == pytest.approx([0.0]) and offsets == pytest.approx([4 * NS])
    times, offsets = measure.edge_offsets(ref, [6 * NS])
    assert times == pytest.approx([10 * NS]) and offsets == pytest.approx([-4 * NS])


def test_missing_divided_edge_is_skipped():
    ref = 10 * NS * np.arange(4)
    div = ref[[0, 1, 3]] + 37 * PS
    times, offsets = measure.edge_offsets(ref, div)
    assert times == pytest.approx(ref[[0, 1, 3]])
    assert offsets == pytest.approx(np.full(3, 37 * PS))


@pytest.mark.parametrize("ref, div", [
    ([], [1.0]),
    ([0.0, 10 * NS], []),
    ([0.0], [37 * PS]),
    ([0.0, 10 * NS, 5 * NS], [37 * PS]),
    ([0.0, 10 * NS], [np.nan]),
    (None, [37 * PS]),
    ([0.0, 10 * NS], [25 * NS]),
])
def test_bad_edges_raise(ref, div):
    with pytest.raises(MeasureError):
        measure.edge_offsets(ref, div)


# ---- Lock error and settling -----------------------------------------

def test_lock_error_known_offsets():
    window = [37, 40, 25, 37, 39, 35, 37, 37, 38, 36, 37, 37, 44, 37, 37, 36, 38, 37, 36, 38]
    offsets = np.array([500.0] * 10 + window) * PS
    settled, departure = measure.lock_error(offsets, window=20, settle=5)
    assert settled == pytest.approx(37 * PS)
    assert departure == pytest.approx(12 * PS)


def test_lock_error_needs_a_full_window():
    with pytest.raises(MeasureError, match="window"):
        measure.lock_error(np.full(19, 37 * PS), window=20)
    with pytest.raises(MeasureError, match="settle"):
        measure.lock_error(np.full(30, 37 * PS), window=5, settle=6)
    with pytest.raises(MeasureError):
        measure.lock_error([], window=20)


def test_settling_exponential_is_analytic():
    times = np.arange(0.0, 1000 * NS, 1 * NS)
    expected = 50 * NS * np.log(200 / 5)
    rising = 37 * PS + 200 * PS * np.exp(-times / (50 * NS))
    falling = 37 * PS - 200 * PS * np.exp(-times / (50 * NS))
    for offsets in (rising, falling):
        assert measure.settling_time(times, offsets, 5 * PS, 37 * PS) == pytest.approx(expected, abs=0.05 * NS)


def test_settling_from_divider_table(cases, make_cases):
    time, ref, div = measure.read_signals(cases / "loop_settle.txt", "time", "v(ref)", "v(div)")
    times, offsets = measure.edge_offsets(measure.crossings(time, ref, MID, "rise"),
                                          measure.crossings(time, div, MID, "rise"))
    assert offsets.size == 40
    assert offsets == pytest.approx(make_cases.settle_lag(times), abs=0.01 * PS)

    settled, departure = measure.lock_error(offsets, window=20, settle=5)
    tail = make_cases.settle_lag(times[-20:])
    assert settled == pytest.approx(np.mean(tail[-5:]), abs=0.01 * PS)
    assert departure == pytest.approx(tail[0] - np.mean(tail[-5:]), abs=0.01 * PS)

    # The edges are 10 ns apart, so the interpolated time is within a fraction of one
    expected = 50 * NS * np.log(200 / 5)
    assert measure.settling_time(times, offsets, 5 * PS, 37 * PS) == pytest.approx(expected, abs=0.2 * NS)


def test_settling_takes_the_last_exit():
    times = np.arange(6.0)
    offsets = [10.0, 0.0, -8.0, 0.0, 0.0, 0.0]
    assert measure.settling_time(times, offsets, 5.0, 0.0) == pytest.approx(2.375)


def test_settled_from_the_start():
    assert measure.settling_time([1.0, 2.0, 3.0], [0.1, -0.1, 0.0], 0.5, 0.0) == 1.0


def test_never_settling_raises():
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(np.arange(5.0), [9.0, 0.0, 0.0, 0.0, 9.0], 1.0, 0.0)
    with pytest.raises(MeasureError, match="tolerance"):
        measure.settling_time(np.arange(3.0), [0.0, 0.0, 0.0], 0.0, 0.0)


# ---- Worst case ------------------------------------------------------

FIGURES = [("tt", 1.2), ("ss", 3.4), ("ff", -0.5)]


@pytest.mark.parametrize("order", [FIGURES, FIGURES[::-1]])
def test_worst_in_both_orders(order):
    values = dict(order)
    assert measure.worst(values, "max") == ("ss", 3.4)
    assert measure.worst(values, "min") == ("ff", -0.5)


@pytest.mark.parametrize("values, sense", [
    ({}, "max"),
    (None, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": 1.0, "ss": None}, "min"),
    ({"tt": 1.0}, "largest"),
])
def test_bad_worst_raises(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


# ---- Average ---------------------------------------------------------

def test_supply_average(cases):
    time, current = measure.read_signals(cases / "supply.txt", "time", "i(vdd)")
    mean = 5e-3 + 20e-3 * 50 * PS / T_VCO
    assert measure.average(time, current, T_VCO + 10 * PS, 5 * T_VCO + 10 * PS) == pytest.approx(mean, rel=1e-6)
    assert measure.average(time, current, 0.0, 8 * T_VCO) == pytest.approx(mean, rel=1e-6)


def test_average_of_a_ramp_and_a_square():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 10.0], rng.uniform(0.0, 10.0, 50))))
    assert measure.average(t, 3 * t, 2.0, 6.0) == pytest.approx(12.0)
    t = np.linspace(0.0, 1.0, 2001)
    assert measure.average(t, t**2, 0.0, 1.0) == pytest.approx(1 / 3, rel=1e-6)


@pytest.mark.parametrize("t0, t1", [(-1.0, 5.0), (2.0, 11.0), (6.0, 2.0), (3.0, 3.0), (np.nan, 5.0)])
def test_bad_average_window_raises(t0, t1):
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError, match="window|t0"):
        measure.average(t, t, t0, t1)


# ---- Pulses ----------------------------------------------------------

def test_burst_pulse_widths(cases):
    time, out = measure.read_signals(cases / "gate_burst.txt", "time", "v(out)")
    high, low = measure.pulse_widths(time, out, MID)
    assert high == pytest.approx([150 * PS] + [T_VCO / 2] * 5, abs=0.01 * PS)
    assert low == pytest.approx([T_VCO - 150 * PS] + [T_VCO / 2] * 4, abs=0.01 * PS)
    assert measure.min_pulse_fraction(time, out, MID, T_VCO) == pytest.approx(0.36, abs=1e-4)


def test_inverted_burst_swaps_high_and_low(cases):
    time, out = measure.read_signals(cases / "gate_burst.txt", "time", "v(out)")
    high, low = measure.pulse_widths(time, 1.8 - out, MID)
    assert high == pytest.approx([T_VCO - 150 * PS] + [T_VCO / 2] * 4, abs=0.01 * PS)
    assert low == pytest.approx([150 * PS] + [T_VCO / 2] * 5, abs=0.01 * PS)


def test_single_crossing_has_no_pulse():
    with pytest.raises(MeasureError, match="no complete pulse"):
        measure.pulse_widths([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], MID)


@pytest.mark.parametrize("period", [0.0, -T_VCO, np.nan, None])
def test_bad_pulse_period_raises(period):
    t, v = square(T_VCO * np.arange(4), np.full(4, T_VCO / 2))
    with pytest.raises(MeasureError, match="period"):
        measure.min_pulse_fraction(t, v, MID, period)


def test_no_crossing_is_its_own_error():
    t = np.linspace(0.0, 1e-9, 50)
    with pytest.raises(measure.NoCrossingError):
        measure.crossings(t, np.full(t.size, 0.2), 0.9, "rise")
    with pytest.raises(measure.MeasureError) as caught:
        measure.crossings(t, np.full(t.size, np.nan), 0.9, "rise")
    assert not isinstance(caught.value, measure.NoCrossingError)


# ---- Division count and correction sign ------------------------------

def test_division_by_24_reads_ok():
    vco = 1 * NS + T_VCO * np.arange(24 * 10 + 5)
    div = vco[:24 * 10 + 1:24] + 80 * PS
    assert measure.count_ok(vco, div, 24) == 1
    assert measure.division_counts(vco, div) == pytest.approx(np.full(10, 24.0))


@pytest.mark.parametrize("ratio", [23, 25, 12, 48])
def test_wrong_division_reads_zero(ratio):
    vco = T_VCO * np.arange(ratio * 6 + 2)
    assert measure.count_ok(vco, vco[:ratio * 6 + 1:ratio], 24) == 0


def test_one_slipped_period_reads_zero():
    vco = T_VCO * np.arange(24 * 6 + 4)
    div = vco[:24 * 6 + 1:24].copy()
    div[3:] += T_VCO
    assert measure.count_ok(vco, div, 24) == 0


def test_count_within_a_quarter_period():
    vco = T_VCO * np.arange(24 * 4 + 4)
    div = vco[:24 * 4 + 1:24].copy()
    div[2] += 0.2 * T_VCO
    assert measure.count_ok(vco, div, 24) == 1
    div[2] += 0.1 * T_VCO
    assert measure.count_ok(vco, div, 24) == 0


def test_division_count_garbled_input_raises():
    vco = T_VCO * np.arange(100)
    with pytest.raises(MeasureError):
        measure.count_ok(vco, [24 * T_VCO], 24)
    with pytest.raises(MeasureError):
        measure.count_ok(vco, [0.0, np.nan, 48 * T_VCO], 24)
    with pytest.raises(MeasureError, match="outside"):
        measure.count_ok(vco, [0.0, 200 * T_VCO], 24)
    with pytest.raises(MeasureError, match="increase"):
        measure.count_ok(vco, [48 * T_VCO, 24 * T_VCO], 24)
    with pytest.raises(MeasureError):
        measure.count_ok(None, [0.0, 24 * T_VCO], 24)


def test_late_divider_with_rising_vtune_corrects():
    # divided edge 50 ps late asks for a faster VCO, so vtune rises on a positive slope
    offsets = np.full(10, 50 * PS)
    assert measure.correction_ok(offsets, +2e-3, 1) == 1
    assert measure.correction_ok(-offsets, -2e-3, 1) == 1
    assert measure.correction_ok(offsets, -2e-3, -1) == 1


@pytest.mark.parametrize("offset, move, sign", [(50, -2e-3, 1), (-50, 2e-3, 1),
                                                (50, 2e-3, -1), (50, 0.0, 1), (0, 2e-3, 1)])
def test_wrong_or_missing_correction_reads_zero(offset, move, sign):
    assert measure.correction_ok(np.full(10, offset * PS), move, sign) == 0


def test_correction_garbled_input_raises():
    with pytest.raises(MeasureError):
        measure.correction_ok([], 1e-3, 1)
    with pytest.raises(MeasureError):
        measure.correction_ok([50 * PS, np.nan], 1e-3, 1)
    with pytest.raises(MeasureError):
        measure.correction_ok([50 * PS], None, 1)
    with pytest.raises(MeasureError, match="gain_sign"):
        measure.correction_ok([50 * PS], 1e-3, 0)


# ---- Integrated settling --------------------------------------------

def test_integrated_settling_of_an_exponential():
    times = np.arange(0, 5e-6, 10e-9)
    step, tau, settled = 100e-12, 0.3e-6, 8e-12
    offsets = settled - step * np.exp(-(times - 1e-6) / tau)
    offsets[times <= 1e-6] = settled
    found = measure.integrated_settling(times, offsets, 1e-6, step, settled)
    assert found == pytest.approx(tau, rel=0.02)
    assert measure.integrated_settling(times, offsets, 1e-6, -step, settled) == found
    assert measure.integrated_settling(times, offsets, 1e-6, step / 2, settled) == \
        pytest.approx(2 * tau, rel=0.02)


def test_integrated_settling_garbled_or_short():
    times = np.arange(0, 1e-6, 10e-9)
    offsets = np.zeros_like(times)
    with pytest.raises(measure.MeasureError):
        measure.integrated_settling(times, offsets, 0.99e-6, 1e-10, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.integrated_settling(times, np.where(times > 5e-7, np.nan, 0.0), 0.0, 1e-10, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.integrated_settling(times, offsets, 0.0, 0.0, 0.0)
