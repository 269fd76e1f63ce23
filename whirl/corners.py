# ======================================================================
# corners.py  Process, supply and temperature corners for own runs
# ======================================================================
"""Corner headers for runs made outside signoff.

Under signoff a bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST.  A bench
started by hand (make vco CORNER=ss) gets the same kit sections from here,
with the netlist made of every file under circuits/.
"""
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: (process, vdd, temp, res and cap)
CORNERS = {
    "tt": ("tt", 1.80, 25, "nom"),
    "ss": ("ss", 1.71, 125, "high"),
    "ff": ("ff", 1.89, -40, "low"),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAPS = ("low", "nom", "high")

KIT_MODELS = [
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A models under {combined}")
    return combined


def header_text(corner, temp=None, vdd=None, process=None, rescap=None):
    """Kit sections of a corner, optionally moved in any of its four axes."""
    title = describe(corner, temp, vdd, process, rescap)
    process, vdd, temp, rescap = resolve(corner, temp, vdd, process, rescap)
    combined = kit_root()
    # The rescap files name the nominal section typical.
    section = "typical" if rescap == "nom" else rescap
    lines = [
        f"* {title}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{rescap}.spice",
        f".include {combined}/continuous/parameters_cap_{rescap}.spice",
    ]
    lines += [f".include {combined}/{name}" for name in KIT_MODELS]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{section}__cap_{section}.spice",
        f".include {combined}/rescap/res_{section}__cap_{section}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def resolve(corner, temp=None, vdd=None, process=None, rescap=None):
    """(process, vdd, temp, rescap) of a corner with any overrides applied."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    if process is not None and process not in PROCESSES:
        raise ValueError(f"unknown process section {process!r}")
    if rescap is not None and rescap not in RESCAPS:
        raise ValueError(f"unknown res/cap section {rescap!r}")
    corner_process, corner_vdd, corner_temp, corner_rescap = CORNERS[corner]
    return (corner_process if process is None else process,
            corner_vdd if vdd is None else vdd,
            corner_temp if temp is None else temp,
            corner_rescap if rescap is None else rescap)


def describe(corner, temp=None, vdd=None, process=None, rescap=None):
    """One-line name of a run's corner, with every moved axis spelled out."""
    moved = [f"{name} {value}" for name, value in
             (("process", process), ("res/cap", rescap), ("vdd", vdd), ("temp", temp))
             if value is not None]
    return corner + (f" ({', '.join(moved)})" if moved else "")


def setup(corner, workdir, temp=None, vdd=None, process=None, rescap=None, extracted=None):
    """Return (header, netlist, vdd, temp) for a run, from signoff or by hand.

    temp, vdd, process and rescap move a hand run off its corner (the
    crossings). extracted names a folder of merged extracted netlists
    (make extract), which then replace the schematics of the drawn cells.
    Under signoff the corner and netlist are signoff's, so any override
    there is an error.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        if any(value is not None for value in (temp, vdd, process, rescap, extracted)):
            raise ValueError("process, res/cap, temperature, supply and netlist come from "
                             "signoff in a signoff run")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        return Path(header), Path(netlist), vdd, temp
    _, vdd, temp, _ = resolve(corner, temp, vdd, process, rescap)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text(corner, temp, vdd, process, rescap))
    netlist = workdir / "cells.spice"
    leaves = sorted(p for p in (ROOT / "circuits").glob("whirl_*.spice")
                    if p.stem not in PARENTS)
    if extracted is not None:
        leaves = drawn_leaves(leaves, Path(extracted))
    netlist.write_text("".join(p.read_text() for p in leaves))
    return header, netlist, vdd, temp


def moved_header(header, workdir, temp):
    """Copy of a corner header, signoff's or our own, at another temperature."""
    text = Path(header).read_text()
    if not re.search(r"^\.temp .*$", text, flags=re.M):
        raise ValueError(f"{header} has no .temp line to move to {temp} C")
    path = Path(workdir) / "header_moved.spice"
    path.write_text(re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M))
    return path


def drawn_leaves(leaves, folder):
    """Leaf files with each drawn cell's merged extracted netlist in place."""
    chosen = [folder / f"{p.stem}_merged.spice" if p.stem in DRAWN else p for p in leaves]
    missing = [p.name for p in chosen if not p.is_file()]
    if missing:
        raise RuntimeError(f"extracted netlists missing under {folder} "
                           f"(make layout extract): {', '.join(missing)}")
    return chosen


PARENTS = ("whirl_vco", "whirl_pll")
DRAWN = ("whirl_vco_core", "whirl_vco_tail", "whirl_varactor", "whirl_cap_bank")
