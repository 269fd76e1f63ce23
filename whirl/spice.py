# ======================================================================
# spice.py  Run ngspice decks and read their wrdata tables
# ======================================================================
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def run(deck_text, workdir, name="run"):
    """Write a deck, run ngspice in batch on one thread, return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    spinit = workdir / ".spiceinit"
    if not spinit.exists():
        spinit.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    # stdout and stderr go to files and the child is reaped with wait4, so
    # that its own CPU time is known even when runs share the process
    out, err = workdir / f"{name}.stdout", workdir / f"{name}.stderr"
    with out.open("w") as out_file, err.open("w") as err_file:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                stdout=out_file, stderr=err_file)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = out.read_text(errors="replace") + err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    log.write_text(text + f"\n* ngspice user CPU {usage.ru_utime:.1f} s\n")
    if proc.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {proc.returncode}, see {log}")
    # A guessed operating point counts as a failure too. The transient
    # operating point is ngspice's last resort after gmin and source stepping,
    # and stands only when it converged.
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN",
                "simulation(s) aborted", "could not find a valid modelname",
                "singular matrix"):
        if bad in text:
            raise SimulationError(f"{deck}: '{bad}' in the log, see {log}")
    if "Transient op started" in text and "Transient op finished successfully" not in text:
        raise SimulationError(f"{deck}: no operating point converged, see {log}")
    return text


def cpu_minutes():
    """User CPU of this process and every child it has reaped, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return (own + children) / 60


def report_cpu(bench, stream=None):
    """Print the bench's user CPU as a comment line, for the CI budget table."""
    print(f"# {bench} user CPU {cpu_minutes():.2f} core-minutes", file=stream or sys.stderr)


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path}: empty waveform file")
        try:
            float(names[0])
            raise SimulationError(f"{path}: no header line of vector names")
        except ValueError:
            pass
        if len(set(names)) != len(names):
            raise SimulationError(f"{path}: repeated vector names in {names}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SimulationError(f"{path}: unreadable waveform data ({exc})") from exc
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: waveform holds NaN or infinity")
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log_text, names):
    """Pick 'name = value' lines that .meas or print wrote into a log."""
    found = {}
    for line in log_text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                found[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing)}")
    return found
