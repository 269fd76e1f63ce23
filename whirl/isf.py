# ======================================================================
# isf.py  Impulse sensitivity and cyclostationary phase noise
# ======================================================================
"""Impulse sensitivity function (ISF) of an oscillator from charge kicks.

A small charge dq injected at phase tau of the cycle shifts the oscillator's
phase for good by dphi = Gamma(tau) dq / qmax.  The phase is read from the
zero crossings of the kicked run against those of an unkicked run of the
same deck.  A noise current whose density S(tau) follows the cycle then
gives, with Gamma / qmax = dphi / dq,

    L_thermal(f) = mean[(Gamma/qmax)^2 S_th(tau)] / (2 (2 pi f)^2)
    L_flicker(f) = mean[(Gamma/qmax) sqrt(S_fl(tau, f))]^2 / (2 (2 pi f)^2)

The first is equation (1) of "A Noise-Shifting Differential Colpitts VCO"
(Section II) with the effective ISF Gamma alpha of its equation (2).  The
second keeps only the dc part of the effective ISF, which sets the
up-conversion of low-frequency noise (same paper, Section III, after "A
General Theory of Phase Noise in Electrical Oscillators").
"""
from dataclasses import dataclass

import numpy as np

from whirl import measure
from whirl.measure import MeasureError


class IsfError(ValueError):
    pass


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _vector(values, name, minimum=1):
    try:
        return measure._vector(values, name, minimum)
    except MeasureError as exc:
        raise IsfError(str(exc)) from exc


def _positive(value, name):
    try:
        number = measure._scalar(value, name)
    except MeasureError as exc:
        raise IsfError(str(exc)) from exc
    if number <= 0:
        raise IsfError(f"{name} must be positive, got {number:g}")
    return number


def _wave(time, wave, name):
    try:
        return measure._signal(time, wave, (f"{name} time", name))
    except MeasureError as exc:
        raise IsfError(str(exc)) from exc


# ----------------------------------------------------------------------
# Kick schedule
# ----------------------------------------------------------------------

def kick_times(rises, period, count, start, spacing):
    """Centres of count kicks, kick k at phase k/count of the cycle.

    rises are the rising zero crossings of the unkicked run. Kick k lands
    k/count of a period after the first rise at or after start + k spacing."""
    rises = _vector(rises, "rises", minimum=2)
    period = _positive(period, "period")
    spacing = _positive(spacing, "spacing")
    if not isinstance(count, (int, np.integer)) or count < 2:
        raise IsfError(f"count must be an integer of at least 2, got {count!r}")
    times = []
    for k in range(count):
        later = np.flatnonzero(rises >= start + k * spacing)
        if later.size == 0:
            raise IsfError(f"kick {k}: the unkicked run ends before {start + k * spacing:.4g} s")
        times.append(rises[later[0]] + k * period / count)
    return np.array(times)


def kick_pwl(times, charge, width, edge):
    """Breakpoints of a train of trapezoid current pulses of the given charge.

    width is the full width at half height, so each pulse carries
    charge = height * width."""
    times = _vector(times, "kick times")
    width = _positive(width, "width")
    edge = _positive(edge, "edge")
    if edge >= width:
        raise IsfError(f"edge ({edge:g}) must be shorter than the width ({width:g})")
    if np.any(np.diff(times) <= width + edge):
        raise IsfError("kicks overlap")
    height = charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        begin = centre - (width + edge) / 2
        points += [(begin, 0.0), (begin + edge, height),
                   (centre + (width - edge) / 2, height), (centre + (width + edge) / 2, 0.0)]
    return points


# ----------------------------------------------------------------------
# Phase from zero crossings
# ----------------------------------------------------------------------

def _track(times, reference, period):
    """Phase of each crossing against the nearest crossing of the reference."""
    index = np.clip(np.searchsorted(reference, times), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(times - before <= after - times, before, after)
    phase = -2 * np.pi * (times - nearest) / period
    return np.unwrap(phase)


def phase_track(ref_time, ref_wave, time, wave, period):
    """(crossing times, excess phase) of a kicked run against the unkicked one.

    Both waves are differential, crossing zero twice a cycle. A crossing
    that comes early is a phase advance (positive)."""
    ref_time, ref_wave = _wave(ref_time, ref_wave, "unkicked wave")
    time, wave = _wave(time, wave, "kicked wave")
    period = _positive(period, "period")
    tracks = []
    for direction in ("rise", "fall"):
        try:
            reference = measure.crossings(ref_time, ref_wave, 0.0, direction)
            kicked = measure.crossings(time, wave, 0.0, direction)
        except MeasureError as exc:
            raise IsfError(f"no oscillation to read the phase from ({exc})") from exc
        if reference.size < 4 or kicked.size < 4:
            raise IsfError(f"only {min(reference.size, kicked.size)} {direction} crossings")
        kicked = kicked[(kicked >= reference[0]) & (kicked <= reference[-1])]
        tracks.append((kicked, _track(kicked, reference, period)))
    times = np.concatenate([track[0] for track in tracks])
    phases = np.concatenate([track[1] for track in tracks])
    order = np.argsort(times)
    return times[order], phases[order]


def phase_steps(times, phases, kicks, period, window=4, stop=None):
    """Settled phase change across each kick.

    The phase before a kick is the mean over the window cycles that end a
    quarter period before it, and the phase after it is the same mean
    before the next kick (or before stop for the last one)."""
    times, phases = _wave(times, phases, "phase track")
    kicks = _vector(kicks, "kick times")
    period = _positive(period, "period")
    stop = times[-1] + period / 4 if stop is None else stop
    marks = np.append(kicks, stop)
    if np.any(np.diff(marks) < (window + 1) * period):
        raise IsfError(f"kicks closer than {window + 1} periods leave no settled window")

    def settled(mark):
        inside = (times >= mark - (window + 0.25) * period) & (times < mark - 0.25 * period)
        if inside.sum() < window:
            raise IsfError(f"only {inside.sum()} crossings in the window before {mark:.4g} s")
        return float(np.mean(phases[inside]))

    levels = np.array([settled(mark) for mark in marks])
    return np.diff(levels)


def kick_phases(rises, kicks, period):
    """Phase of each kick in the cycle (0 to 1) from the last rise before it."""
    rises = _vector(rises, "rises", minimum=2)
    kicks = _vector(kicks, "kick times")
    period = _positive(period, "period")
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0):
        raise IsfError("a kick comes before the first rising crossing")
    return np.mod((kicks - rises[index]) / period, 1.0)


# ----------------------------------------------------------------------
# ISF, NMF and effective ISF
# ----------------------------------------------------------------------

@dataclass
class Isf:
    tau: np.ndarray          # phase in the cycle, 0 to 1
    gamma: np.ndarray        # ISF, normalised to qmax
    qmax: float              # C

    def over_charge(self, grid):
        """Gamma / qmax (rad/C) on a phase grid, interpolated periodically."""
        grid = np.asarray(grid, dtype=float)
        return np.interp(grid, self.tau, self.gamma, period=1.0) / self.qmax

    def weights(self):
        """Share of the cycle that each kick stands for (periodic trapezoid)."""
        after = np.roll(self.tau, -1)
        after[-1] += 1.0
        before = np.roll(self.tau, 1)
        before[0] -= 1.0
        return (after - before) / 2

    def rms(self):
        return float(np.sqrt(np.sum(self.weights() * self.gamma ** 2)))

    def dc(self):
        return float(np.sum(self.weights() * self.gamma))


def extract(tau, steps, charge, qmax):
    """Isf from kick phases and the settled phase step of each kick."""
    tau = _vector(tau, "kick phases", minimum=4)
    steps = _vector(steps, "phase steps", minimum=4)
    if tau.size != steps.size:
        raise IsfError(f"{tau.size} kick phases but {steps.size} phase steps")
    if np.any((tau < 0) | (tau >= 1)):
        raise IsfError("kick phases must lie in [0, 1)")
    charge = _positive(abs(charge), "charge") * np.sign(charge)
    qmax = _positive(qmax, "qmax")
    order = np.argsort(tau)
    return Isf(tau[order], steps[order] * qmax / charge, qmax)


def isf_from_runs(ref_time, ref_wave, time, wave, kicks, charge, qmax, window=4):
    """Whole extraction: phase track, settled steps, kick phases and Gamma."""
    ref_time, ref_wave = _wave(ref_time, ref_wave, "unkicked wave")
    try:
        rises = measure.crossings(ref_time, ref_wave, 0.0, "rise")
    except MeasureError as exc:
        raise IsfError(f"unkicked run does not oscillate ({exc})") from exc
    period = float(np.median(np.diff(rises)))
    times, phases = phase_track(ref_time, ref_wave, time, wave, period)
    steps = phase_steps(times, phases, kicks, period, window)
    kicked_rises = measure.crossings(time, wave, 0.0, "rise")
    tau = kick_phases(kicked_rises, kicks, period)
    return extract(tau, steps, charge, qmax)


@dataclass
class Density:
    """Drain-current noise of one source at each instant of the cycle.

    thermal is in A^2/Hz.  The flicker part is flicker * (f_ref / f)^exponent
    at each instant."""
    tau: np.ndarray
    thermal: np.ndarray
    flicker: np.ndarray
    exponent: np.ndarray
    f_ref: float

    def flicker_at(self, f):
        f = np.asarray(f, dtype=float)
        return self.flicker[:, None] * (self.f_ref / f[None, :]) ** self.exponent[:, None]

    def check(self):
        for name in ("tau", "thermal", "flicker", "exponent"):
            values = _vector(getattr(self, name), name, minimum=4)
            if values.size != np.asarray(self.tau).size:
                raise IsfError(f"{name} has {values.size} points, tau has {np.asarray(self.tau).size}")
        if np.any(np.asarray(self.thermal) < 0) or np.any(np.asarray(self.flicker) < 0):
            raise IsfError("a noise density is negative")
        _positive(self.f_ref, "f_ref")


def nmf(density):
    """Noise-modulating function alpha(tau), normalised to a peak of 1."""
    density.check()
    peak = np.max(density.thermal)
    if peak <= 0:
        raise IsfError("the thermal density is zero over the whole cycle")
    return np.sqrt(np.asarray(density.thermal) / peak)


def effective(isf, density):
    """(alpha, Gamma_eff) on the density's instants."""
    alpha = nmf(density)
    return alpha, isf.over_charge(density.tau) * isf.qmax * alpha


def thermal_noise(f, isf, density, count=1):
    """L(f) of the 1/f^2 region from count alike sources (linear, 1/Hz)."""
    density.check()
    f = np.asarray(f, dtype=float)
    weight = np.mean(isf.over_charge(density.tau) ** 2 * np.asarray(density.thermal))
    return count * weight / (2 * (2 * np.pi * f) ** 2)


def flicker_noise(f, isf, density, count=1):
    """L(f) of the 1/f^3 region from count alike sources (linear, 1/Hz)."""
    density.check()
    f = np.asarray(f, dtype=float)
    amplitude = np.mean(isf.over_charge(density.tau)[:, None]
                        * np.sqrt(density.flicker_at(f)), axis=0)
    return count * amplitude ** 2 / (2 * (2 * np.pi * f) ** 2)


def stationary_noise(f, isf, density, count=1):
    """L(f) of a white source of one density over the whole cycle (A^2/Hz)."""
    density = _positive(density, "density")
    f = np.asarray(f, dtype=float)
    weight = (isf.rms() / isf.qmax) ** 2 * density
    return count * weight / (2 * (2 * np.pi * f) ** 2)


def network_noise(f, isf, noise_f, density, count=1):
    """L(f) of a stationary source whose density is slow but for a white floor.

    density (A^2/Hz) is given on the rising grid noise_f. Its value at the
    highest point is taken as white up to the carrier's harmonics and
    weighted by the rms ISF, as stationary_noise does. The rest is slow
    against the carrier, so only the dc ISF converts it, as in
    flicker_noise."""
    f = np.asarray(f, dtype=float)
    noise_f = _vector(noise_f, "noise frequencies", minimum=2)
    density = _vector(density, "network density", minimum=2)
    if density.size != noise_f.size:
        raise IsfError(f"{density.size} densities for {noise_f.size} frequencies")
    if np.any(noise_f <= 0) or np.any(np.diff(noise_f) <= 0):
        raise IsfError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise IsfError("a noise density is negative")
    if f.min() < noise_f[0] * (1 - 1e-9) or f.max() > noise_f[-1] * (1 + 1e-9):
        raise IsfError(f"offsets {f.min():g} to {f.max():g} Hz lie outside the noise run "
                       f"({noise_f[0]:g} to {noise_f[-1]:g} Hz)")
    floor = density[-1]
    slow = np.maximum(density - floor, 0.0)
    tiny = np.finfo(float).tiny
    slow_at = np.exp(np.interp(np.log(f), np.log(noise_f), np.log(np.maximum(slow, tiny))))
    slow_at[slow_at <= tiny * 10] = 0.0
    weight = (isf.dc() / isf.qmax) ** 2 * slow_at + (isf.rms() / isf.qmax) ** 2 * floor
    return count * weight / (2 * (2 * np.pi * f) ** 2)

