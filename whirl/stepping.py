# ======================================================================
# stepping.py  Fine time-step windows inside one transient run
# ======================================================================
import math

from whirl.spice import SimulationError

EXACT_STEPS = 50          # time steps a tank cycle in an exact run
COARSE_STEPS = 12.5       # step limit a tank cycle in a windowed or coarse run
FINE_OPTIONS = "trtol=0.5 bypass=0"
COARSE_OPTIONS = "trtol=20 bypass=1"
END_TOLERANCE = 1e-6      # share of the written stop time a table may end short of it


# ---- Windows ---------------------------------------------------------

def merge(spans, stop):
    """Sorted, merged (start, end) windows clipped to 0 and stop."""
    if not (math.isfinite(stop) and stop > 0):
        raise SimulationError(f"stop time {stop!r} is not a positive time")
    clipped = []
    for span in spans:
        try:
            start, end = (float(value) for value in span)
        except (TypeError, ValueError) as exc:
            raise SimulationError(f"window {span!r} is not a pair of times") from exc
        if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
            raise SimulationError(f"window {span!r} does not run forward")
        start, end = max(start, 0.0), min(end, stop)
        if end > start:
            clipped.append((start, end))
    merged = []
    for start, end in sorted(clipped):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def around(times, before, after):
    """A window from before to after each time."""
    return [(time + before, time + after) for time in times]


# ---- Deck lines ------------------------------------------------------

def tran_line(frequency, stop, fine=None, steps=COARSE_STEPS):
    """The .tran line: exact without windows, else a limit of steps a cycle."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise SimulationError(f"frequency {frequency!r} is not positive")
    if fine is None:
        return f".tran {1 / (EXACT_STEPS * frequency):.4e} {stop:.4e}"
    if not (math.isfinite(steps) and 0 < steps <= EXACT_STEPS):
        raise SimulationError(f"{steps!r} steps a cycle is not a coarse step")
    step = 1 / (steps * frequency)
    return f".tran {step:.4e} {stop:.4e} 0 {step:.4e}"


def run_lines(stop, fine=None):
    """Control lines that run the transient, fine inside each window.

    ngspice applies an option given while a run started by run is paused
    when it resumes, so each window opens and closes with a stop and a
    changed trtol. The whole run keeps the step limit of tran_line, so
    inside a window the truncation error alone refines the step."""
    if fine is None:
        return ["run"]
    windows = merge(fine, stop)
    switches = []
    for start, end in windows:
        if start > 0:
            switches.append((start, FINE_OPTIONS))
        if end < stop:
            switches.append((end, COARSE_OPTIONS))
    opening = FINE_OPTIONS if windows and windows[0][0] == 0 else COARSE_OPTIONS
    lines = [f"option {opening}"]
    command = "run"
    for time, options in switches:
        lines += [f"stop when time > {time:.6e}", command, "delete all", f"option {options}"]
        command = "resume"
    lines.append(command)
    return lines


def check_end(table, stop, name):
    """Fail a table that ends before the stop time."""
    time = table.get("time")
    if time is None or len(time) == 0:
        raise SimulationError(f"{name}: no time vector")
    # The .tran line carries the stop time to five digits.
    written = float(f"{stop:.4e}")
    if time[-1] < written * (1 - END_TOLERANCE):
        raise SimulationError(f"{name}: the run ended at {time[-1] * 1e9:.3f} ns, "
                              f"short of {stop * 1e9:.3f} ns")
    return table
