# ======================================================================
# measure.py  Edge, lock, pulse and power measurements
# ======================================================================
import numpy as np

from whirl.spice import SimulationError, read_table


class MeasureError(ValueError):
    pass


class NoCrossingError(MeasureError):
    """A clean signal that never crosses the level, as opposed to a bad one."""


DIRECTIONS = ("rise", "fall", "both")
SENSES = ("max", "min")


# ---- Input checks ----------------------------------------------------

def _vector(values, name, minimum=1):
    if values is None:
        raise MeasureError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from exc
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name}: NaN or infinity at index {bad}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not a number ({value!r})") from exc
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name}: expected an integer of at least {minimum}, got {value!r}")
    return int(value)


def _time_axis(t, name="time"):
    # wrdata prints nine significant digits, so two close steps near a
    # breakpoint can print alike. Repeated times pass and only a step back fails.
    steps = np.diff(t)
    if np.any(steps < 0):
        bad = int(np.flatnonzero(steps < 0)[0])
        raise MeasureError(f"{name}: goes backward after index {bad} "
                           f"({t[bad]:.6e} then {t[bad + 1]:.6e})")
    if t[-1] <= t[0]:
        raise MeasureError(f"{name}: spans no time")


def _signal(t, v, names=("time", "signal")):
    t = _vector(t, names[0], minimum=2)
    v = _vector(v, names[1], minimum=2)
    if t.size != v.size:
        raise MeasureError(f"{names[0]} has {t.size} points but {names[1]} has {v.size}")
    _time_axis(t, names[0])
    return t, v


def _edges(edges, name, minimum=1):
    edges = _vector(edges, name, minimum=minimum)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times must increase")
    return edges


# ---- Waveform tables -------------------------------------------------

def read_signals(path, *names):
    """Read named vectors of a wrdata table, as MeasureError on any fault."""
    try:
        table = read_table(path)
    except SimulationError as exc:
        raise MeasureError(str(exc)) from exc
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(found {', '.join(table)})")
    return tuple(table[name] for name in names)


# ---- Edges and period ------------------------------------------------

def _crossings(t, v, level):
    side = np.sign(v - level)
    off_level = np.flatnonzero(side)
    sides = side[off_level]
    change = np.flatnonzero(sides[1:] != sides[:-1])
    before = off_level[change]
    after = off_level[change + 1]
    rising = sides[change + 1] > 0

    # Samples lying exactly on the level put the crossing at the first of them
    adjacent = after == before + 1
    times = t[before + 1].copy()
    a, b = before[adjacent], after[adjacent]
    times[adjacent] = t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a])
    return times, rising


def crossings(t, v, level, direction="both"):
    """Times where v crosses level, interpolated linearly between samples.

    A signal that only touches the level and turns back does not cross it.
    Raises MeasureError when no crossing of the asked direction is found."""
    t, v = _signal(t, v)
    level = _scalar(level, "level")
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be one of {', '.join(DIRECTIONS)}, "
                           f"got {direction!r}")

    times, rising = _crossings(t, v, level)
    if direction == "rise":
        times = times[rising]
    elif direction == "fall":
        times = times[~rising]
    if times.size == 0:
        kind = "crossing" if direction == "both" else f"{direction} crossing"
        raise NoCrossingError(f"no {kind} of {level:g} between {v.min():g} and {v.max():g}")
    return times


def period(t, v, level, skip=0):
    """Mean period between rising crossings, after the first skip edges."""
    skip = _count(skip, "skip", 0)
    rises = crossings(t, v, level, "rise")
    used = rises[skip:]
    if used.size < 2:
        raise MeasureError(f"{rises.size} rising edges with {skip} skipped, "
                           f"at least two must remain")
    return float((used[-1] - used[0]) / (used.size - 1))


def frequency(t, v, level, skip=0):
    return 1.0 / period(t, v, level, skip)


# ---- Phase and lock --------------------------------------------------

def edge_offsets(ref_edges, div_edges):
    """Divided edge minus reference edge, positive when the divided edge lags.

    Only reference edges with a divided edge closer than half a reference
    period are kept. Returns (reference edge times, offsets)."""
    ref = _edges(ref_edges, "reference edges", minimum=2)
    div = _edges(div_edges, "divided edges")

    # Median spacing keeps the half-period window right across a missing edge
    half = 0.5 * float(np.median(np.diff(ref)))

    after = np.searchsorted(div, ref)
    later = div[np.minimum(after, div.size - 1)] - ref
    earlier = div[np.maximum(after - 1, 0)] - ref
    later[after >= div.size] = np.inf
    earlier[after == 0] = np.inf
    offsets = np.where(np.abs(earlier) <= np.abs(later), earlier, later)

    paired = np.abs(offsets) < half
    if not np.any(paired):
        raise MeasureError(f"no divided edge within {half:.4g} s of any reference edge")
    return ref[paired], offsets[paired]


def lock_error(offsets, window=20, settle=5):
    """(settled, departure) from the last window offsets."""
    window = _count(window, "window", 1)
    settle = _count(settle, "settle", 1)
    if settle > window:
        raise MeasureError(f"settle ({settle}) must not exceed window ({window})")
    offsets = _vector(offsets, "offsets")
    if offsets.size < window:
        raise MeasureError(f"{offsets.size} offsets, the window needs {window}")

    settled = float(np.mean(offsets[-settle:]))
    departure = float(np.max(np.abs(offsets[-window:] - settled)))
    return settled, departure


def settling_time(times, offsets, tolerance, settled):
    """First time after which every offset stays within tolerance of settled.

    The time is interpolated between the last sample outside the band and
    the next one, so it can lie between two reference edges."""
    times, offsets = _signal(times, offsets, ("times", "offsets"))
    tolerance = _scalar(tolerance, "tolerance")
    settled = _scalar(settled, "settled")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")

    error = np.abs(offsets - settled)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(times[0])
    last = int(outside[-1])
    if last == error.size - 1:
        raise MeasureError(f"never settles: last offset is {error[-1]:.4g} from "
                           f"{settled:.4g}, tolerance {tolerance:.4g}")

    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def integrated_settling(times, offsets, start, step, settled):
    """Settling time as the integrated absolute error after a step, over the step.

    An error that decays as step exp(-t / tau) gives tau. Unlike a band
    crossing, the figure does not jump when a slow tail just touches the band."""
    times, offsets = _signal(times, offsets, ("times", "offsets"))
    start, step, settled = (_scalar(value, name) for value, name in
                            ((start, "start"), (step, "step"), (settled, "settled")))
    if step == 0:
        raise MeasureError("step must not be zero")
    after = times > start
    if after.sum() < 3:
        raise MeasureError(f"{after.sum()} offsets after the step at {start:.4g} s")
    # the first comparison's error is held back to the step
    error = np.abs(offsets[after] - settled)
    span = np.concatenate(([0.0], times[after] - start))
    error = np.concatenate((error[:1], error))
    return float(np.trapezoid(error, span) / abs(step))


def division_counts(vco_edges, div_edges):
    """VCO periods in every divided period, as fractions of a VCO period.

    Each divided edge is placed on the VCO edge index by interpolation, so a
    divided period of exactly N VCO periods reads N whatever the edge delay."""
    vco = _edges(vco_edges, "VCO edges", minimum=2)
    div = _edges(div_edges, "divided edges", minimum=2)
    if div[0] < vco[0] or div[-1] > vco[-1]:
        raise MeasureError("divided edges run outside the VCO edges")
    position = np.interp(div, vco, np.arange(vco.size, dtype=float))
    return np.diff(position)


def count_ok(vco_edges, div_edges, ratio, tolerance=0.25):
    """1 if every divided period is ratio VCO periods within tolerance."""
    ratio = _count(ratio, "ratio", 1)
    tolerance = _scalar(tolerance, "tolerance")
    if not 0 < tolerance < 0.5:
        raise MeasureError(f"tolerance must lie between 0 and 0.5, got {tolerance:g}")
    counts = division_counts(vco_edges, div_edges)
    return int(np.all(np.abs(counts - ratio) < tolerance))


def correction_ok(offsets, vtune_move, gain_sign):
    """1 if vtune moved so as to pull the divided edge onto the reference.

    offsets are divided minus reference edges (positive when the divided
    edge lags, which asks for a faster VCO), gain_sign is the sign of the
    tuning slope. A zero error or a zero move reads 0."""
    offsets = _vector(offsets, "offsets")
    vtune_move = _scalar(vtune_move, "vtune move")
    if gain_sign not in (1, -1):
        raise MeasureError(f"gain_sign must be +1 or -1, got {gain_sign!r}")
    wanted = np.sign(np.mean(offsets))
    got = np.sign(gain_sign * vtune_move)
    return int(wanted != 0 and got == wanted)


# ---- Figures ---------------------------------------------------------

def worst(values, sense):
    """(name, value) of the largest or smallest named figure."""
    if sense not in SENSES:
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise MeasureError("no figures to choose from")
    figures = {name: _scalar(value, str(name)) for name, value in values.items()}
    pick = max if sense == "max" else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule."""
    t, y = _signal(t, y)
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if t1 <= t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")

    # wrdata keeps nine significant digits, so a window that ends at the stop
    # time can lie a rounding step past the last sample. Clip such windows.
    slack = 1e-6 * (t[-1] - t[0])
    if t[0] - slack <= t0 < t[0]:
        t0 = float(t[0])
    if t[-1] < t1 <= t[-1] + slack:
        t1 = float(t[-1])
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] runs outside the data "
                           f"[{t[0]:g}, {t[-1]:g}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


# ---- Spectrum --------------------------------------------------------

def harmonic_amplitudes(t, v, fundamental, harmonics, start, cycles, samples=4000,
                        detrend=True):
    """Amplitudes of v at 1 to harmonics times fundamental, over whole periods from start.

    v is resampled on a uniform grid of samples a period, so each harmonic
    falls on one FFT bin of the window and needs no taper. With detrend, the
    drift between the first and the last period's means is taken out."""
    t, v = _signal(t, v)
    fundamental = _scalar(fundamental, "fundamental")
    if fundamental <= 0:
        raise MeasureError(f"fundamental must be positive, got {fundamental:g}")
    harmonics = _count(harmonics, "harmonics", 1)
    cycles = _count(cycles, "cycles", 1)
    samples = _count(samples, "samples", 2 * harmonics + 2)
    start = _scalar(start, "start")
    stop = start + cycles / fundamental

    # wrdata keeps nine significant digits, as in average()
    slack = 1e-6 * (t[-1] - t[0])
    if t[0] - slack <= start < t[0]:
        start = float(t[0])
    if t[-1] < stop <= t[-1] + slack:
        stop = float(t[-1])
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] runs outside the data "
                           f"[{t[0]:g}, {t[-1]:g}]")

    # A sparse record cannot carry the highest harmonic
    inside = t[(t >= start) & (t <= stop)]
    gaps = np.diff(np.concatenate(([start], inside, [stop])))
    limit = 0.25 / (harmonics * fundamental)
    if gaps.max() > limit:
        raise MeasureError(f"a {gaps.max():.3g} s gap in the window, above the {limit:.3g} s "
                           f"that harmonic {harmonics} needs")

    grid = start + (stop - start) * np.arange(cycles * samples) / (cycles * samples)
    values = np.interp(grid, t, v)

    # A ramp across the window leaks into every bin as 1/(pi k) of its rise,
    # more than the ripple of a loop still settling by a few microvolts. The
    # means of whole periods hold no ripple, so their drift is the ramp alone.
    if detrend and cycles > 1:
        means = values.reshape(cycles, samples).mean(axis=1)
        slope = (means[-1] - means[0]) / ((cycles - 1) / fundamental)
        values = values - slope * (grid - grid.mean())

    spectrum = np.fft.rfft(values) / grid.size
    return 2 * np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])


def fm_sideband_dbc(gain, amplitude, harmonic, fundamental):
    """Narrow-band FM sideband (dBc) of a control ripple of amplitude (V) at
    harmonic times fundamental, on an oscillator of gain (Hz/V)."""
    gain = abs(_scalar(gain, "gain"))
    amplitude = _scalar(amplitude, "amplitude")
    fundamental = _scalar(fundamental, "fundamental")
    harmonic = _count(harmonic, "harmonic", 1)
    if gain == 0 or amplitude <= 0 or fundamental <= 0:
        raise MeasureError(f"gain {gain:g}, amplitude {amplitude:g} and fundamental "
                           f"{fundamental:g} must be positive")
    index = gain * amplitude / (harmonic * fundamental)
    if index > 0.2:
        raise MeasureError(f"modulation index {index:.3g} is too large for narrow-band FM")
    return float(20 * np.log10(index / 2))


# ---- Pulses ----------------------------------------------------------

def flagged_crossings(t, v, level):
    """Every crossing of level in time order, each flagged rising or not."""
    found, flags = [], []
    for direction, rising in (("rise", True), ("fall", False)):
        try:
            times = crossings(t, v, level, direction)
        except NoCrossingError:
            continue
        found.append(times)
        flags.append(np.full(times.size, rising))
    if not found:
        return np.array([]), np.array([], dtype=bool)
    times, rising = np.concatenate(found), np.concatenate(flags)
    order = np.argsort(times)
    return times[order], rising[order]


def pulse_widths(t, v, level):
    """(high, low) widths of every pulse bounded by two crossings."""
    t, v = _signal(t, v)
    level = _scalar(level, "level")
    edges, rising = _crossings(t, v, level)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} crossing(s) of {level:g}, no complete pulse")

    widths = np.diff(edges)
    starts_high = rising[:-1]
    return widths[starts_high], widths[~starts_high]


def min_pulse_fraction(t, v, level, period):
    """Narrowest high or low pulse as a share of period."""
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period:g}")
    high, low = pulse_widths(t, v, level)
    return float(np.concatenate((high, low)).min() / period)
