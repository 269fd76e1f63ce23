# ======================================================================
# test_spur.py  Ripple spectrum, sidebands and band search of the spur bench
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench
from whirl import measure

bench = load_bench("spur")

FREF = 100e6
KVCO = 90e6


def ripple(amplitudes, phases=None, stop=300e-9, step=10e-12, level=0.85):
    """vtune at level with a sine of each amplitude at its harmonic of FREF."""
    time = np.arange(0.0, stop + step / 2, step)
    phases = phases or [0.4 * harmonic for harmonic in range(len(amplitudes))]
    value = np.full_like(time, level)
    for harmonic, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        value += amplitude * np.sin(2 * math.pi * harmonic * FREF * time + phase)
    return time, value


# ---- Spectrum --------------------------------------------------------

def test_known_sine_gives_its_amplitude():
    time, value = ripple([1e-3, 0.0, 2e-4])
    found = measure.harmonic_amplitudes(time, value, FREF, 4, 100e-9, 10)
    assert found == pytest.approx([1e-3, 0.0, 2e-4, 0.0], abs=1e-8)


def test_window_need_not_start_on_a_sample():
    time, value = ripple([5e-4])
    found = measure.harmonic_amplitudes(time, value, FREF, 2, 123.4567e-9, 7)
    assert found[0] == pytest.approx(5e-4, rel=1e-4)


def test_drift_is_taken_out_of_the_window():
    # 200 uV of rise over the window leaks about 64 uV into the first bin
    time, value = ripple([3e-5])
    drifting = value + 2e-4 * time / 100e-9
    found = measure.harmonic_amplitudes(time, drifting, FREF, 2, 100e-9, 10)
    kept = measure.harmonic_amplitudes(time, drifting, FREF, 2, 100e-9, 10, detrend=False)
    assert found[0] == pytest.approx(3e-5, rel=1e-3)
    assert abs(kept[0] - 3e-5) > 5e-6


def test_sideband_of_a_known_ripple():
    # 90 MHz/V and 1 mV at 100 MHz: index 0.9e-3, sideband 20 log10(0.45e-3)
    assert measure.fm_sideband_dbc(KVCO, 1e-3, 1, FREF) == pytest.approx(-66.936, abs=1e-3)


def test_sideband_falls_with_the_harmonic():
    first = measure.fm_sideband_dbc(KVCO, 1e-3, 1, FREF)
    third = measure.fm_sideband_dbc(KVCO, 1e-3, 3, FREF)
    assert first - third == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_sideband_takes_the_gain_sign_off():
    assert (measure.fm_sideband_dbc(-KVCO, 1e-3, 1, FREF)
            == measure.fm_sideband_dbc(KVCO, 1e-3, 1, FREF))


def test_bench_sidebands_from_a_synthetic_control():
    time, value = ripple([2e-3, 1e-3, 1e-4])
    amplitudes, levels = bench.sidebands(time, value, KVCO, 300e-9, 10, harmonics=3)
    assert amplitudes == pytest.approx([2e-3, 1e-3, 1e-4], rel=1e-4)
    expected = [20 * math.log10(KVCO * amplitude / (2 * harmonic * FREF))
                for harmonic, amplitude in enumerate([2e-3, 1e-3, 1e-4], start=1)]
    assert levels == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("amplitudes, worst", [([1e-3, 0.0, 4e-3], 3), ([4e-3, 0.0, 1e-3], 1)])
def test_worst_sideband_in_either_order(amplitudes, worst):
    time, value = ripple(amplitudes)
    _, levels = bench.sidebands(time, value, KVCO, 300e-9, 10, harmonics=3)
    assert int(np.argmax(levels)) + 1 == worst


# ---- Faulty inputs ---------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.spur_figures(tmp_path / "spur.txt", 1.8, KVCO, 300e-9, 10, 0.85)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "spur.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        bench.spur_figures(path, 1.8, KVCO, 300e-9, 10, 0.85)


def test_empty_arrays_fail():
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes([], [], FREF, 3, 0.0, 1)


def test_window_past_the_record_fails():
    time, value = ripple([1e-3], stop=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, value, FREF, 3, 50e-9, 10)


def test_sparse_record_fails():
    time, value = ripple([1e-3], step=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, value, FREF, 3, 100e-9, 10)


def test_flat_control_fails():
    with pytest.raises(measure.MeasureError):
        measure.fm_sideband_dbc(KVCO, 0.0, 1, FREF)


def test_ripple_too_large_for_narrow_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.fm_sideband_dbc(KVCO, 0.5, 1, FREF)


# ---- Band search and lock line ---------------------------------------

def table(centre_band):
    """Band frequencies falling by 30 MHz a code, 2.4 GHz 12 MHz below centre_band."""
    return {code: bench.TARGET_HZ + 12e6 - 30e6 * (code - centre_band) for code in range(16)}


@pytest.mark.parametrize("centre_band, found", [(6, 6), (0, 0), (15, 15)])
def test_search_takes_the_nearest_band(centre_band, found):
    frequencies = table(centre_band)
    assert bench.band_search(frequencies.__getitem__) == found


def test_search_takes_the_next_band_when_nearer():
    frequencies = {code: bench.TARGET_HZ + 20e6 - 30e6 * (code - 6) for code in range(16)}
    assert bench.band_search(frequencies.__getitem__) == 7


def test_search_reads_few_bands():
    frequencies = table(9)
    read = []
    bench.band_search(lambda code: read.append(code) or frequencies[code])
    assert len(set(read)) <= 6


def test_search_ends_at_the_table_edges():
    high = {code: 2.6e9 - 10e6 * code for code in range(16)}
    low = {code: 2.3e9 - 10e6 * code for code in range(16)}
    assert bench.band_search(high.__getitem__) == 15
    assert bench.band_search(low.__getitem__) == 0


def test_lock_line_from_a_pair():
    kvco, vlock = bench.lock_line((0.8, 0.9), (2.3955e9, 2.4045e9))
    assert kvco == pytest.approx(90e6)
    assert vlock == pytest.approx(0.85)


def test_lock_line_of_a_falling_band_fails():
    with pytest.raises(bench.BenchError):
        bench.lock_line((0.8, 0.9), (2.4045e9, 2.3955e9))


# ---- Start of the run --------------------------------------------------

def test_start_at_the_initial_vtune_passes():
    time = np.linspace(0.0, 60e-9, 601)
    vtune = np.full_like(time, 0.9382)
    assert bench.check_start(time, vtune, 0.9380) == pytest.approx(0.9382)


@pytest.mark.parametrize("began", [0.0668, 0.9382 + 0.003, 0.9382 - 0.003])
def test_start_away_from_the_initial_vtune_fails(began):
    time = np.linspace(0.0, 60e-9, 601)
    vtune = np.full_like(time, began)
    with pytest.raises(bench.BenchError):
        bench.check_start(time, vtune, 0.9382)


def test_start_of_nan_fails():
    time = np.linspace(0.0, 60e-9, 601)
    with pytest.raises(bench.BenchError):
        bench.check_start(time, np.full_like(time, np.nan), 0.9382)
