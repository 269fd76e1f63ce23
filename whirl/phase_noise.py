# ======================================================================
# phase_noise.py  Loop-shaped phase noise and integrated jitter
# ======================================================================
"""Output phase noise of each source through the linear loop.

Every L(f) here is single-sideband and linear (1/Hz), half the one-sided
phase density S_phi(f).  With G(f) the loop's open-loop gain (whirl.loop)
and H = G / (1 + G), a source at the reference input reaches the output as
N^2 |H|^2 and the VCO's own noise as |1 / (1 + G)|^2.
"""
import numpy as np

from whirl.loop import Loop

BOLTZMANN = 1.380649e-23


class PhaseNoiseError(ValueError):
    pass


def _frequencies(f, minimum=1):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < minimum:
        raise PhaseNoiseError(f"frequency grid must be one-dimensional with {minimum} "
                              f"points or more")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PhaseNoiseError("frequencies must be positive, finite and rising")
    return f


def _loop(loop):
    if not isinstance(loop, Loop):
        raise PhaseNoiseError(f"expected a whirl.loop.Loop, got {type(loop).__name__}")
    for name in ("icp", "r1", "c1", "c2", "kvco", "n", "fref"):
        value = getattr(loop, name)
        if not np.isfinite(value) or value <= 0:
            raise PhaseNoiseError(f"loop.{name} must be positive, got {value!r}")
    return loop


# ----------------------------------------------------------------------
# Loop transfers
# ----------------------------------------------------------------------

def input_gain(loop, f):
    """|N H|^2 from reference-input phase to output phase."""
    loop = _loop(loop)
    return loop.n ** 2 * np.abs(loop.closed_loop(_frequencies(f))) ** 2


def vco_gain(loop, f):
    """|1 / (1 + G)|^2 from free-running VCO phase to output phase."""
    loop = _loop(loop)
    return np.abs(1.0 / (1.0 + loop.open_loop(_frequencies(f)))) ** 2


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def reference_noise(loop, f, floor_dbc):
    """A reference of flat phase noise floor_dbc (dBc/Hz) at the output."""
    return 10 ** (floor_dbc / 10) * input_gain(loop, f)


def pump_noise(loop, f, thermal, duty, flicker=0.0):
    """Pump output-current noise (A^2/Hz) that reaches the filter for a share duty.

    The sources are steered to the filter only during the PFD on-time. A
    white density is sampled, so duty of it remains, but flicker is far
    slower than the reference and is scaled by duty squared. The current
    then acts as a reference phase of 2 pi i / Icp."""
    f = _frequencies(f)
    thermal = np.broadcast_to(np.asarray(thermal, dtype=float), f.shape)
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), f.shape)
    for name, density in (("thermal", thermal), ("flicker", flicker)):
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise PhaseNoiseError(f"pump {name} density must be finite and not negative")
    if not 0 < duty < 1:
        raise PhaseNoiseError(f"duty must lie between 0 and 1, got {duty!r}")
    phase = (2 * np.pi / loop.icp) ** 2 * (thermal * duty + flicker * duty ** 2)
    return phase / 2 * input_gain(loop, f)


def resistor_noise(loop, f, temperature_k):
    """Thermal noise of R1 in series with C1, through the closed loop.

    The voltage e of R1 reaches vtune as e Zs / (Zs + R1 + 1/(sC1)) with the
    pump open, Zs being C2 beside the varactor branch R3-C3, and reaches the
    oscillator's control through the branch, which moves the output phase by
    2 pi Kvco / s, suppressed in band by 1 + G."""
    loop = _loop(loop)
    f = _frequencies(f)
    if not temperature_k > 0:
        raise PhaseNoiseError(f"temperature must be positive, got {temperature_k!r} K")
    s = 2j * np.pi * f
    shunt = 1 / (s * loop.c2 + (s * loop.c3 / (1 + s * loop.r3 * loop.c3) if loop.c3 else 0))
    divider = shunt / (shunt + loop.r1 + 1 / (s * loop.c1))
    transfer = (2 * np.pi * loop.kvco * divider * loop.control(s)
                / (s * (1 + loop.open_loop(f))))
    return 4 * BOLTZMANN * temperature_k * loop.r1 * np.abs(transfer) ** 2 / 2


def edge_noise(loop, f, sigma_s):
    """White edge jitter sigma_s (s rms, one value an edge) at the PFD inputs.

    Sampled once a reference cycle, it is a white phase of variance
    (2 pi fref sigma)^2 spread over 0 to fref / 2."""
    loop = _loop(loop)
    if not sigma_s >= 0:
        raise PhaseNoiseError(f"edge jitter must not be negative, got {sigma_s!r}")
    phase = 2 * (2 * np.pi * loop.fref * sigma_s) ** 2 / loop.fref
    return phase / 2 * input_gain(loop, f)


def frequency_noise(f, noise_f, density):
    """Free-running L(f) of a frequency noise of one-sided density (Hz^2/Hz).

    The phase is 2 pi times the integral of the frequency, so S_phi = S_f / f^2
    and L = S_f / (2 f^2). density is interpolated on log-log axes from the
    rising grid noise_f, which must span f."""
    f = _frequencies(f)
    noise_f = _frequencies(noise_f, minimum=2)
    density = np.asarray(density, dtype=float)
    if density.shape != noise_f.shape:
        raise PhaseNoiseError(f"{density.size} densities for {noise_f.size} frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise PhaseNoiseError("frequency noise must be finite and not negative")
    if f[0] < noise_f[0] * (1 - 1e-9) or f[-1] > noise_f[-1] * (1 + 1e-9):
        raise PhaseNoiseError(f"offsets {f[0]:g} to {f[-1]:g} Hz lie outside the noise run "
                              f"({noise_f[0]:g} to {noise_f[-1]:g} Hz)")
    tiny = np.finfo(float).tiny
    level = np.exp(np.interp(np.log(f), np.log(noise_f), np.log(np.maximum(density, tiny))))
    level[level <= tiny * 10] = 0.0
    return level / (2 * f ** 2)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def rms_jitter(f, phase_noise, f0, fmin=10e3, fmax=40e6):
    """sqrt(2 integral of L(f) from fmin to fmax) / (2 pi f0), in seconds.

    L is interpolated on log-log axes between the grid points, and the
    integral uses a fine log grid, so a power-law L is integrated closely."""
    f = _frequencies(f, minimum=2)
    level = np.asarray(phase_noise, dtype=float)
    if level.shape != f.shape:
        raise PhaseNoiseError(f"{level.size} phase-noise points for {f.size} frequencies")
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise PhaseNoiseError("phase noise must be finite and not negative")
    if not 0 < fmin < fmax or fmin < f[0] * (1 - 1e-9) or fmax > f[-1] * (1 + 1e-9):
        raise PhaseNoiseError(f"band {fmin:g} to {fmax:g} Hz lies outside the grid "
                              f"{f[0]:g} to {f[-1]:g} Hz")
    if not f0 > 0:
        raise PhaseNoiseError(f"carrier must be positive, got {f0!r}")
    fine = np.logspace(np.log10(fmin), np.log10(fmax), 4001)
    floor = np.finfo(float).tiny
    fine_level = np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(level, floor))))
    fine_level[fine_level <= floor * 10] = 0.0
    area = np.sum(0.5 * (fine_level[1:] + fine_level[:-1]) * np.diff(fine))
    return float(np.sqrt(2 * area) / (2 * np.pi * f0))


def dbc(phase_noise):
    return 10 * np.log10(np.asarray(phase_noise, dtype=float))


def figure_of_merit(level_dbc, offset_hz, f0, power_w):
    """FOM = -L(offset) + 20 log(f0 / offset) - 10 log(P / 1 mW), in dBc/Hz."""
    if not (offset_hz > 0 and f0 > 0 and power_w > 0):
        raise PhaseNoiseError("offset, carrier and power must be positive")
    return float(-level_dbc + 20 * np.log10(f0 / offset_hz) - 10 * np.log10(power_w / 1e-3))
