# ======================================================================
# bands.py  Band coverage and overlap of the VCO
# ======================================================================
import numpy as np

from whirl.measure import MeasureError


def _table(ends, name):
    if ends is None:
        raise MeasureError(f"{name}: missing")
    if hasattr(ends, "keys"):
        codes = list(ends.keys())
        values = [ends[code] for code in codes]
    else:
        values = list(ends)
        codes = list(range(len(values)))
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from exc
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: expected one value a band, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        bad = codes[int(np.flatnonzero(~np.isfinite(values))[0])]
        raise MeasureError(f"{name}: NaN or infinity for code {bad}")
    return dict(zip(codes, values))


def coverage(f_a, f_b, target=2.40):
    """(cover_low, cover_high, overlap_min_pct) of the bands around target.

    f_a and f_b give the two ends of each band's fine range, in either order,
    indexed by code. The coverage is the unbroken union of bands that holds
    target, and the overlap is the smallest one of two bands adjacent by
    centre inside it, as a share of the step between their centres."""
    ends_a = _table(f_a, "f_a")
    ends_b = _table(f_b, "f_b")
    if set(ends_a) != set(ends_b):
        raise MeasureError(f"f_a has {len(ends_a)} bands and f_b has {len(ends_b)}, "
                           f"or their codes differ")
    try:
        target = float(target)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"target: not a number ({target!r})") from exc
    if not np.isfinite(target):
        raise MeasureError(f"target: not finite ({target!r})")

    # Bands by centre
    codes = list(ends_a)
    low = np.array([min(ends_a[code], ends_b[code]) for code in codes])
    high = np.array([max(ends_a[code], ends_b[code]) for code in codes])
    centre = 0.5 * (low + high)
    order = np.argsort(centre, kind="stable")
    codes = [codes[index] for index in order]
    low, high, centre = low[order], high[order], centre[order]

    # Merge by the lower end, because a wide band can join two neighbours
    # by centre that do not overlap each other.
    by_low = np.argsort(low, kind="stable")
    groups = []
    for index in by_low:
        if groups and low[index] <= groups[-1][1]:
            groups[-1][1] = max(groups[-1][1], high[index])
        else:
            groups.append([low[index], high[index]])
    holding = [group for group in groups if group[0] <= target <= group[1]]
    if not holding:
        below = [group[1] for group in groups if group[1] < target]
        above = [group[0] for group in groups if group[0] > target]
        gap = f" (gap from {max(below):.6g} to {min(above):.6g})" if below and above else ""
        raise MeasureError(f"no band covers {target:g}{gap}, bands span "
                           f"{low.min():.6g} to {high.max():.6g}")
    cover_low, cover_high = holding[0]

    # Overlap of neighbours
    members = np.flatnonzero((low >= cover_low) & (high <= cover_high))
    if members.size < 2:
        raise MeasureError(f"only band {codes[members[0]]} covers {target:g}, "
                           f"no overlap to measure")
    shares = []
    for first, second in zip(members[:-1], members[1:]):
        step = centre[second] - centre[first]
        if step <= 1e-9 * abs(centre[second]):
            raise MeasureError(f"bands {codes[first]} and {codes[second]} share a centre "
                               f"at {centre[first]:.6g}")
        overlap = min(high[first], high[second]) - max(low[first], low[second])
        if overlap <= 0:
            raise MeasureError(f"bands {codes[first]} and {codes[second]} do not overlap "
                               f"inside the coverage: gap from {high[first]:.6g} "
                               f"to {low[second]:.6g}")
        shares.append(100.0 * overlap / step)

    return float(cover_low), float(cover_high), float(min(shares))
