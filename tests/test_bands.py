# ======================================================================
# test_bands.py  Known-answer tests of the band coverage
# ======================================================================
import numpy as np
import pytest

from whirl.bands import coverage
from whirl.measure import MeasureError

# ---- Band table ------------------------------------------------------
# Sixteen bands 30 MHz apart, a higher code lower in frequency, each 51 MHz
# wide (1.7 steps) unless narrowed. Frequencies in GHz.

STEP  = 0.030
WIDTH = 0.051
TOP   = 2.625


def table(widths=None, shift=None):
    widths = dict(widths or {})
    shift = dict(shift or {})
    centre = np.array([TOP - STEP * code + shift.get(code, 0.0) for code in range(16)])
    width = np.array([widths.get(code, WIDTH) for code in range(16)])
    high = centre + width / 2
    low = centre - width / 2

    # Odd codes list their ends in the other order
    odd = np.arange(16) % 2 == 1
    f_a = np.where(odd, low, high)
    f_b = np.where(odd, high, low)
    return f_a, f_b


def share(width_a, width_b):
    return 100 * ((width_a + width_b) / 2 - STEP) / STEP


# ---- Known answers ---------------------------------------------------

def test_full_table():
    low, high, overlap = coverage(*table({9: 0.040}))
    assert low == pytest.approx(TOP - 15 * STEP - WIDTH / 2, abs=1e-9)
    assert high == pytest.approx(TOP + WIDTH / 2, abs=1e-9)
    assert overlap == pytest.approx(share(WIDTH, 0.040), abs=1e-6)
    assert overlap == pytest.approx(51.6667, abs=1e-3)


def test_even_table_overlap():
    assert coverage(*table())[2] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("narrow, wider", [(2, 13), (13, 2)])
def test_smallest_overlap_in_both_orders(narrow, wider):
    _, _, overlap = coverage(*table({narrow: 0.040, wider: 0.045}))
    assert overlap == pytest.approx(share(WIDTH, 0.040), abs=1e-6)


def test_ends_in_either_order():
    f_a, f_b = table({9: 0.040})
    assert coverage(f_b, f_a) == pytest.approx(coverage(f_a, f_b))


def test_codes_as_dicts_in_any_order():
    f_a, f_b = table({9: 0.040})
    codes = [5, 12, 0, 15, 3, 9, 1, 14, 7, 2, 11, 6, 13, 4, 10, 8]
    by_code_a = {code: f_a[code] for code in codes}
    by_code_b = {code: f_b[code] for code in reversed(codes)}
    assert coverage(by_code_a, by_code_b) == pytest.approx(coverage(f_a, f_b))


def test_gap_outside_the_target_bounds_coverage():
    f_a, f_b = table(shift={13: -0.05, 14: -0.05, 15: -0.05})
    low, high, overlap = coverage(f_a, f_b, target=2.40)
    assert low == pytest.approx(TOP - 12 * STEP - WIDTH / 2, abs=1e-9)
    assert high == pytest.approx(TOP + WIDTH / 2, abs=1e-9)
    assert overlap == pytest.approx(70.0, abs=1e-6)


# ---- Failures --------------------------------------------------------

def test_target_in_a_gap_raises():
    f_a, f_b = table(shift={13: -0.05, 14: -0.05, 15: -0.05})
    with pytest.raises(MeasureError, match="gap from 2.2105 to 2.2395"):
        coverage(f_a, f_b, target=2.22)


@pytest.mark.parametrize("target", [2.0, 2.9])
def test_target_outside_every_band_raises(target):
    with pytest.raises(MeasureError, match="no band covers"):
        coverage(*table(), target=target)


def test_neighbours_bridged_by_a_wide_band_raise():
    f_a = [2.30, 2.37, 2.44, 2.10]
    f_b = [2.36, 2.43, 2.50, 2.90]
    with pytest.raises(MeasureError, match="bands 0 and 1 do not overlap.*gap from 2.36 to 2.37"):
        coverage(f_a, f_b, target=2.40)


def test_single_band_raises():
    with pytest.raises(MeasureError, match="only band"):
        coverage([2.38, 2.60], [2.42, 2.64], target=2.40)


def test_shared_centre_raises():
    with pytest.raises(MeasureError, match="share a centre"):
        coverage([2.38, 2.37], [2.42, 2.43], target=2.40)


@pytest.mark.parametrize("f_a, f_b", [
    ([2.38, 2.40], [2.42]),
    ([2.38, np.nan], [2.42, 2.44]),
    (None, [2.42, 2.44]),
    ([], []),
    (["low", 2.40], [2.42, 2.44]),
    ({0: 2.38, 1: 2.40}, {0: 2.42, 2: 2.44}),
])
def test_bad_tables_raise(f_a, f_b):
    with pytest.raises(MeasureError):
        coverage(f_a, f_b, target=2.40)
