# ======================================================================
# test_isf.py  Known-answer tests of the ISF extraction
# ======================================================================
import numpy as np
import pytest

from whirl import isf
from whirl.isf import Density, Isf, IsfError

F0 = 2.4e9
T0 = 1 / F0
QMAX = 2.8e-12
SHARE = 0.005
CHARGE = SHARE * QMAX
KICKS = 24
FIRST = 10e-9
SPACING = 12 * T0


def gamma_known(tau):
    """An ISF with a dc part, a fundamental and a second harmonic."""
    tau = np.asarray(tau, dtype=float)
    return 0.2 + 0.9 * np.cos(2 * np.pi * tau + 0.6) - 0.3 * np.sin(4 * np.pi * tau)


def synthetic(gamma, kicks_at=None, step=T0 / 200):
    """sin(w0 t + phi(t)), whose phase steps by gamma(tau) * dq / qmax at each kick.

    Returns the unkicked time and wave, the kicked wave and the kick times."""
    stop = FIRST + (KICKS + 1) * SPACING
    time = np.arange(0.0, stop, step)
    reference = np.sin(2 * np.pi * F0 * time)
    rises = np.arange(0.0, stop, T0)
    # a kick exactly on a crossing would move that crossing across itself
    kicks = isf.kick_times(rises, T0, KICKS, FIRST, SPACING) + 0.01 * T0 \
        if kicks_at is None else kicks_at
    phase = np.zeros_like(time)
    accumulated = 0.0
    for kick in kicks:
        tau = np.mod(F0 * kick + accumulated / (2 * np.pi), 1.0)
        accumulated += gamma(tau) * SHARE
        phase[time >= kick] = accumulated
    return time, reference, np.sin(2 * np.pi * F0 * time + phase), kicks


# ---- Whole extraction ------------------------------------------------

def test_known_isf_is_recovered():
    time, reference, kicked, kicks = synthetic(gamma_known)
    found = isf.isf_from_runs(time, reference, time, kicked, kicks, CHARGE, QMAX)
    assert found.tau.size == KICKS
    assert np.max(np.abs(found.gamma - gamma_known(found.tau))) < 2e-3
    assert found.dc() == pytest.approx(0.2, abs=2e-3)
    assert found.rms() == pytest.approx(np.sqrt(0.04 + 0.81 / 2 + 0.09 / 2), rel=5e-3)


def test_kick_phases_spread_over_the_cycle():
    time, reference, kicked, kicks = synthetic(gamma_known)
    found = isf.isf_from_runs(time, reference, time, kicked, kicks, CHARGE, QMAX)
    assert np.all(np.diff(found.tau) > 0.5 / KICKS)
    assert found.tau[0] < 0.02 and found.tau[-1] > 1 - 1.5 / KICKS


def test_advance_is_positive_and_charge_sign_counts():
    """A positive step of the phase is an earlier crossing, read as Gamma > 0."""
    def constant(tau):
        return np.full_like(np.asarray(tau, dtype=float), 0.5)
    time, reference, kicked, kicks = synthetic(constant)
    found = isf.isf_from_runs(time, reference, time, kicked, kicks, CHARGE, QMAX)
    assert np.allclose(found.gamma, 0.5, atol=1e-3)
    negative = isf.isf_from_runs(time, reference, time, kicked, kicks, -CHARGE, QMAX)
    assert np.allclose(negative.gamma, -0.5, atol=1e-3)


def test_unkicked_run_gives_zero():
    time, reference, _, kicks = synthetic(gamma_known)
    found = isf.isf_from_runs(time, reference, time, reference, kicks, CHARGE, QMAX)
    assert np.max(np.abs(found.gamma)) < 1e-6


def test_over_charge_is_gamma_over_qmax():
    found = Isf(np.arange(8) / 8, gamma_known(np.arange(8) / 8), QMAX)
    assert found.over_charge(0.25) == pytest.approx(gamma_known(0.25) / QMAX)
    # periodic interpolation between the last point and the first
    middle = 0.5 * (gamma_known(7 / 8) + gamma_known(0.0)) / QMAX
    assert found.over_charge(15 / 16) == pytest.approx(middle)


# ---- Kick train ------------------------------------------------------

def test_kick_train_carries_its_charge():
    kicks = np.array([1e-9, 3e-9, 5e-9])
    points = np.array(isf.kick_pwl(kicks, CHARGE, 8e-12, 2e-12))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3 * CHARGE, rel=1e-9)
    assert points[:, 1].max() == pytest.approx(CHARGE / 8e-12)


def test_kick_times_follow_the_phases():
    rises = np.arange(0.0, 100e-9, T0)
    kicks = isf.kick_times(rises, T0, 8, 10e-9, 5e-9)
    assert np.allclose(isf.kick_phases(rises, kicks, T0), np.arange(8) / 8, atol=1e-9)


# ---- Garbled or missing input ----------------------------------------

def test_flat_wave_raises():
    time = np.linspace(0, 50e-9, 5000)
    flat = np.full_like(time, 0.3)
    with pytest.raises(IsfError, match="oscillat"):
        isf.isf_from_runs(time, flat, time, flat, [10e-9, 20e-9], CHARGE, QMAX)


def test_nan_in_wave_raises():
    time, reference, kicked, kicks = synthetic(gamma_known)
    kicked = kicked.copy()
    kicked[1000] = np.nan
    with pytest.raises(IsfError, match="NaN"):
        isf.isf_from_runs(time, reference, time, kicked, kicks, CHARGE, QMAX)


def test_missing_wave_raises():
    time, reference, _, kicks = synthetic(gamma_known)
    with pytest.raises(IsfError, match="missing"):
        isf.isf_from_runs(time, reference, time, None, kicks, CHARGE, QMAX)


def test_crowded_kicks_raise():
    time, reference, kicked, _ = synthetic(gamma_known)
    with pytest.raises(IsfError, match="closer"):
        isf.isf_from_runs(time, reference, time, kicked,
                          FIRST + np.arange(KICKS) * 2 * T0, CHARGE, QMAX)


def test_overlapping_kicks_raise():
    with pytest.raises(IsfError, match="overlap"):
        isf.kick_pwl([1e-9, 1.005e-9], CHARGE, 8e-12, 2e-12)


def test_extract_rejects_mismatched_lengths():
    with pytest.raises(IsfError, match="phase steps"):
        isf.extract(np.arange(8) / 8, np.zeros(7), CHARGE, QMAX)


# ---- Noise-modulating function and phase noise ---------------------

TAU = np.arange(32) / 32


def density(thermal, flicker=None, exponent=1.0):
    flicker = np.zeros(32) if flicker is None else flicker
    return Density(TAU, np.broadcast_to(thermal, (32,)).astype(float),
                   np.broadcast_to(flicker, (32,)).astype(float),
                   np.full(32, exponent), 1e3)


def test_thermal_noise_of_a_constant_isf():
    flat = Isf(TAU, np.full(32, 0.5), QMAX)
    f = np.array([1e6, 3e6])
    level = isf.thermal_noise(f, flat, density(4e-22), count=2)
    expected = 2 * (0.5 / QMAX) ** 2 * 4e-22 / (2 * (2 * np.pi * f) ** 2)
    assert np.allclose(level, expected, rtol=1e-9)


def test_thermal_noise_weighs_the_isf_where_the_noise_is():
    """Noise only where Gamma is zero gives no phase noise, and where it peaks the most."""
    cosine = Isf(TAU, np.cos(2 * np.pi * TAU), QMAX)
    at_zero = np.where(np.isin(TAU, [0.25, 0.75]), 1e-21, 0.0)
    at_peak = np.where(np.isin(TAU, [0.0, 0.5]), 1e-21, 0.0)
    assert isf.thermal_noise([1e6], cosine, density(at_zero))[0] < 1e-12 * \
        isf.thermal_noise([1e6], cosine, density(at_peak))[0]


def test_effective_isf_and_nmf():
    shaped = np.linspace(1e-22, 4e-22, 32)
    alpha, gamma_eff = isf.effective(Isf(TAU, np.full(32, 0.8), QMAX), density(shaped))
    assert alpha.max() == pytest.approx(1.0)
    assert alpha[0] == pytest.approx(0.5)
    assert np.allclose(gamma_eff, 0.8 * alpha)


def test_flicker_needs_the_dc_of_the_effective_isf():
    f = np.array([1e5, 1e6])
    cosine = Isf(TAU, np.cos(2 * np.pi * TAU), QMAX)
    flat = Isf(TAU, np.full(32, 0.3), QMAX)
    noise = density(1e-22, flicker=1e-18, exponent=1.0)
    expected = (0.3 / QMAX) ** 2 * 1e-18 * (1e3 / f) / (2 * (2 * np.pi * f) ** 2)
    assert np.allclose(isf.flicker_noise(f, flat, noise), expected, rtol=1e-9)
    assert np.all(isf.flicker_noise(f, cosine, noise) < 1e-20 * expected)


def test_negative_density_raises():
    with pytest.raises(IsfError, match="negative"):
        isf.thermal_noise([1e6], Isf(TAU, np.ones(32), QMAX), density(-1e-22))


def test_short_density_raises():
    with pytest.raises(IsfError, match="flicker has 8 points"):
        isf.nmf(Density(TAU, np.ones(32), np.ones(8), np.ones(32), 1e3))
