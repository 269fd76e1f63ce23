# ======================================================================
# test_jitter.py  Known-answer tests of the jitter integrator
# ======================================================================
import importlib.util
import math

import numpy as np
import pytest

from whirl import phase_noise as pn
from whirl.loop import Loop
from whirl.phase_noise import PhaseNoiseError

F0 = 2.4e9
GRID = np.logspace(3, 9, 601)
F1, F2 = 10e3, 40e6


def jitter_bench():
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("bench_jitter", ROOT / "benches" / "jitter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- Integrator ------------------------------------------------------

def test_flat_density():
    level = np.full(GRID.shape, 1e-13)
    expected = math.sqrt(2 * 1e-13 * (F2 - F1)) / (2 * math.pi * F0)
    assert pn.rms_jitter(GRID, level, F0, F1, F2) == pytest.approx(expected, rel=1e-4)


def test_one_over_f_squared_density():
    # -100 dBc/Hz at 1 MHz
    level = 1e-10 * (1e6 / GRID) ** 2
    expected = math.sqrt(2 * 1e2 * (1 / F1 - 1 / F2)) / (2 * math.pi * F0)
    assert pn.rms_jitter(GRID, level, F0, F1, F2) == pytest.approx(expected, rel=1e-4)


def test_band_edges_are_honoured():
    level = np.where(GRID < 1e6, 1e-12, 1e-14)
    low = pn.rms_jitter(GRID, level, F0, F1, 0.9e6)
    high = pn.rms_jitter(GRID, level, F0, 1.1e6, F2)
    assert low == pytest.approx(math.sqrt(2 * 1e-12 * (0.9e6 - F1)) / (2 * math.pi * F0), rel=1e-3)
    assert high == pytest.approx(math.sqrt(2 * 1e-14 * (F2 - 1.1e6)) / (2 * math.pi * F0), rel=1e-3)


def test_nan_density_raises():
    level = np.full(GRID.shape, 1e-13)
    level[300] = np.nan
    with pytest.raises(PhaseNoiseError, match="finite"):
        pn.rms_jitter(GRID, level, F0)


def test_short_density_raises():
    with pytest.raises(PhaseNoiseError, match="points"):
        pn.rms_jitter(GRID, np.full(10, 1e-13), F0)


def test_band_outside_grid_raises():
    with pytest.raises(PhaseNoiseError, match="outside"):
        pn.rms_jitter(np.logspace(5, 9, 50), np.full(50, 1e-13), F0)


def test_falling_grid_raises():
    with pytest.raises(PhaseNoiseError, match="rising"):
        pn.rms_jitter(GRID[::-1], np.full(GRID.shape, 1e-13), F0)


# ---- Figure of merit -------------------------------------------------

def test_figure_of_merit_of_the_published_oscillator():
    # -139 dBc/Hz at 3 MHz from 1.8 GHz, 4 mA from 2.5 V
    assert pn.figure_of_merit(-139.0, 3e6, 1.8e9, 10e-3) == pytest.approx(184.56, abs=0.01)


# ---- Loop shaping ----------------------------------------------------

LOOP = Loop(icp=150e-6, kvco=100e6)


def test_reference_is_multiplied_by_n_in_band():
    level = pn.reference_noise(LOOP, np.array([1e3, 1e9]), -150.0)
    assert pn.dbc(level[0]) == pytest.approx(-150 + 20 * math.log10(24), abs=0.01)
    assert pn.dbc(level[1]) < -200


def test_vco_is_suppressed_in_band_only():
    gain = pn.vco_gain(LOOP, np.array([1e3, 1e9]))
    assert gain[0] < 1e-6
    assert gain[1] == pytest.approx(1.0, abs=1e-3)


def test_edge_jitter_in_band():
    sigma = 200e-15
    level = pn.edge_noise(LOOP, np.array([1e3]), sigma)[0]
    expected = 24 ** 2 * (2 * math.pi * 100e6 * sigma) ** 2 / 100e6
    assert level == pytest.approx(expected, rel=1e-3)


def test_pump_noise_in_band():
    level = pn.pump_noise(LOOP, np.array([1e3]), 4e-23, 0.035)[0]
    expected = 24 ** 2 * (2 * math.pi / 150e-6) ** 2 * 4e-23 * 0.035 / 2
    assert level == pytest.approx(expected, rel=1e-3)


def test_pump_flicker_scales_with_duty_squared():
    level = pn.pump_noise(LOOP, np.array([1e3]), 0.0, 0.035, flicker=4e-20)[0]
    expected = 24 ** 2 * (2 * math.pi / 150e-6) ** 2 * 4e-20 * 0.035 ** 2 / 2
    assert level == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_far_out():
    """Far above the loop, vtune sees R1's noise through R1 into C2."""
    f = 300e6
    kelvin = 300.0
    s = 2 * math.pi * f
    expected = 4 * pn.BOLTZMANN * kelvin * LOOP.r1 * (2 * math.pi * LOOP.kvco) ** 2 / (
        s ** 2 * (s * LOOP.c2 * LOOP.r1) ** 2) / 2
    level = pn.resistor_noise(LOOP, np.array([1e3, f]), kelvin)[1]
    assert level == pytest.approx(expected, rel=0.03)


def test_not_a_loop_raises():
    with pytest.raises(PhaseNoiseError, match="Loop"):
        pn.reference_noise({"icp": 150e-6}, GRID, -150.0)


def test_bad_duty_raises():
    with pytest.raises(PhaseNoiseError, match="duty"):
        pn.pump_noise(LOOP, GRID, 4e-23, 3.5)


# ---- Bench input -----------------------------------------------------

def test_netlist_without_core_raises():
    bench = jitter_bench()
    cells = bench.vco.subcircuits(".subckt whirl_coil a b ct vss\nLa a b 1n\n.ends\n")
    with pytest.raises(bench.BenchError, match="whirl_vco_core"):
        bench.device_lines(cells)


def test_noise_table_keeps_the_first_of_a_repeated_column(tmp_path):
    bench = jitter_bench()
    path = tmp_path / "noise.dat"
    path.write_text(" frequency frequency onoise_spectrum onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf\n"
                    " 1e3 1e3 2e-10 1e-10\n 1e4 1e4 1e-10 3e-11\n")
    table = bench.noise_columns(path)
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert np.allclose(table["onoise_spectrum"], [2e-10, 1e-10])


@pytest.mark.parametrize("text", [
    " frequency onoise_spectrum\n 1e3 nan\n 1e4 1e-10\n",
    " frequency inoise_spectrum\n 1e3 1e-10\n 1e4 1e-10\n",
    " frequency onoise_spectrum\n 1e3 1e-10\n",
])
def test_garbled_noise_table_raises(tmp_path, text):
    bench = jitter_bench()
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.noise_columns(path)


def test_missing_noise_table_raises(tmp_path):
    bench = jitter_bench()
    with pytest.raises(bench.BenchError, match="no such"):
        bench.noise_columns(tmp_path / "absent.dat")
