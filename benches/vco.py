#!/usr/bin/env python3
# ======================================================================
# vco.py  Band table, start-up gain and stress of the VCO
# ======================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402
from whirl.bands import coverage                     # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, describe, setup   # noqa: E402
from whirl.measure import MeasureError, crossings    # noqa: E402
from whirl.spice import SimulationError, read_table, run   # noqa: E402

PARENT = ROOT / "circuits" / "whirl_vco.spice"
CODES = range(16)
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.4, 0.85, 1.3
VTUNES = (0.4, 0.625, 0.85, 1.075, 1.3)
ROW_VTUNES = (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH)
TARGET_GHZ = 2.40
TMAX = 7e-12                 # 1/(50 f) at 2.86 GHz, above the top band
SETTLE = 15e-9
WINDOW = 12e-9
KICK_STOP = 60e-9
BOLTZMANN = 1.380649e-23
# Tail currents as (gate net, net whose current is read) under whirl_vco
TAIL_M3 = ("xvco.xtail.gate3", "xvco.sp")
TAIL_M4 = ("xvco.xtail.gate4", "xvco.sn")
TAIL_DIODE = ("xvco.xtail.diode", "xvco.xtail.diode")
THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")


class BenchError(RuntimeError):
    pass


def integrate(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def subcircuits(text):
    """Map each .subckt name to (ports, body lines), continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, name = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = (ports, [])
        elif head == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def parameters(words):
    return {key.lower(): value for key, _, value in
            (word.partition("=") for word in words if "=" in word)}


def flatten(cells, name, nets, path, found):
    """Collect (instance, model, [d, g, s, b]) of every thin-oxide transistor below name."""
    ports, body = cells[name]
    mapping = dict(zip(ports, nets))
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        child, pins = plain[-1], plain[1:-1]
        local = [mapping.get(pin, f"{path}.{pin}" if path else pin) for pin in pins]
        inst = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if child in cells:
            flatten(cells, child, local, inst, found)
        elif THIN_OXIDE.match(child):
            found.append((inst, child, local))


def mim_capacitance(width, length, header):
    """MIM capacitance from the kit's area term and edge bias at this corner."""
    area, bias = None, None
    for match in re.finditer(r"^\.include\s+(\S+parameters_cap_\w+\.spice)", header, re.M):
        text = Path(match.group(1)).read_text()
        area = re.search(r"sw_cap_mim_ca\s*=\s*\{([^}]*)\}", text)
        bias = re.search(r"sw_cap_mim_dw\s*=\s*\{([^}]*)\}", text)
    if area is None or bias is None:
        raise BenchError("the header names no kit MIM parameters (sw_cap_mim_ca, sw_cap_mim_dw)")
    values = {"corner_factor": 1.0}
    ca = eval(area.group(1), {}, values)
    dw = eval(bias.group(1), {}, values) * 1e6
    return ca * (width + dw) * (length + dw)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitances(cells, header, cell="whirl_vco_core"):
    """Sum MIM and wiring capacitance of one subcircuit by unordered net pair.

    Returns (ports, {frozenset(a, b): farads}, {frozenset: wiring farads})."""
    if cell not in cells:
        raise BenchError(f"{cell} is not in the netlist")
    ports, body = cells[cell]
    total, wiring = {}, {}
    for words in body:
        head = words[0].lower()
        if head.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if plain[-1] != MIM:
                continue
            values = parameters(words)
            value = mim_capacitance(spice_number(values["w"]), spice_number(values["l"]), header)
            pair = frozenset(plain[1:3])
        elif head.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"capacitor line too short: {' '.join(words)}")
            value = spice_number(words[3])
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + value
        else:
            continue
        if len(pair) == 2:
            total[pair] = total.get(pair, 0.0) + value
    return ports, total, wiring


def divider(ports, total):
    """(C1, C2, C2/C1) of each half of the core, keyed "p" and "n".

    C1 is drain to source, C2 twice the source-to-source capacitance plus
    the source's capacitance to every net other than the four tank nets,
    MIM and wiring alike."""
    outp, outn, sp, sn = ports[:4]
    tank = {outp, outn, sp, sn}
    bridge = total.get(frozenset((sp, sn)), 0.0)
    if bridge <= 0.0:
        raise BenchError(f"whirl_vco_core holds no C2/2 ({sp} to {sn})")
    halves = {}
    for name, drain, source in (("p", outp, sp), ("n", outn, sn)):
        c1 = total.get(frozenset((drain, source)), 0.0)
        if c1 <= 0.0:
            raise BenchError(f"whirl_vco_core holds no C1 ({drain} to {source})")
        ground = sum(value for pair, value in total.items()
                     if source in pair and not pair <= tank)
        c2 = 2.0 * bridge + ground
        halves[name] = (c1, c2, c2 / c1)
    return halves


def c2_over_c1(cells, header):
    """C2/C1 of the half further from 4, and C1 of the outp half."""
    ports, total, _ = capacitances(cells, header)
    halves = divider(ports, total)
    c1p, c1n = halves["p"][0], halves["n"][0]
    if abs(c1p - c1n) > 1e-3 * c1p:
        raise BenchError(f"C1 differs between the halves ({c1p:.4g} and {c1n:.4g} F)")
    worst = max(halves.values(), key=lambda half: abs(half[2] - 4.0))
    return worst[2], c1p


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

def sources(vdd, use_bias):
    lines = [
        "Vdd     vdd    0      {vdd}",
        "* the bias block has its own supply, so i(Vdd) holds the VCO and buffers only",
        "Vddb    vddb   0      {vdd}",
        "* vtune from the filter, C2 of the loop filter at its node",
        "Vtune   tunesrc 0     0.85",
        "Rtune   tunesrc vtune 1k",
        "Ctune   vtune  0      1.33p",
    ]
    for pin in ("band3", "band2", "band1", "band0", "itail1", "itail0", "vco_en", "tail_fast"):
        lines += [f"V{pin:<6} {pin}src 0 0", f"R{pin:<6} {pin}src {pin} 100"]
    if use_bias:
        lines += [
            "Xbias   ibias  iref   vg     vpre   vbvar  vddb   0      whirl_bias",
            "* pump reference diode as the iref load",
            "XMiref  iref   iref   0      0      sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2",
            "+       ad=1.45 as=2.9 pd=10.6 ps=21.2",
        ]
    else:
        lines += [
            "* stiff stand-ins for whirl_bias",
            "Iibias  vddb   ibias  50u",
            "Vvg     vgsrc  0      1.40",
            "Rvg     vgsrc  vg     1k",
            f"Vvbvar  vbvarsrc 0    {vdd - 0.05:.3f}",
            "Rvbvar  vbvarsrc vbvar 1k",
        ]
    return lines


def control_levels(code, vdd, itail=1, enable=True):
    bits = [(code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1]
    levels = dict(zip(("band3", "band2", "band1", "band0"), bits))
    levels["itail1"] = (itail >> 1) & 1
    levels["itail0"] = itail & 1
    levels["vco_en"] = int(enable)
    levels["tail_fast"] = 0
    return [f"alter V{pin} dc = {vdd * level:.4f}" for pin, level in levels.items()]


def deck(header, netlist, body, control):
    return "\n".join([
        "* WHIRL VCO bench",
        f".include {header}",
        f".include {netlist}",
        f".include {PARENT}",
        ".options method=trap reltol=1e-4",
        *body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


VCO = ("Xvco    vtune  band3  band2  band1  band0  itail1 itail0 vco_en tail_fast",
       "+       ibias  vg     vbvar  outp   outn   clkp   clkn   vdd    0      whirl_vco")


# ----------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------

def amplitude(time, single, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 20:
        raise BenchError(f"too few points between {start:.3g} and {stop:.3g} s")
    return 0.5 * np.ptp(single[mask])


def frequency(table, label):
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    stop = time[-1]
    start = stop - WINDOW
    early = amplitude(time, table["v(outp)"], start - 5e-9, start)
    late = amplitude(time, table["v(outp)"], start, stop)
    if late < 0.05:
        raise BenchError(f"{label}: no oscillation (amplitude {late * 1e3:.1f} mV)")
    if abs(late - early) > 0.03 * late:
        raise BenchError(f"{label}: amplitude not settled ({early:.3f} then {late:.3f} V)")
    try:
        edges = crossings(time, diff, 0.0, "rise")
    except MeasureError as exc:
        raise BenchError(f"{label}: {exc}") from exc
    edges = edges[edges >= start]
    if edges.size < 21:
        raise BenchError(f"{label}: only {edges.size} edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0]), late


# ----------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------

def band_table(header, netlist, vdd, use_bias, workdir, codes=CODES, vtunes=VTUNES):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    control = []
    files = {}
    for code in codes:
        control += control_levels(code, vdd)
        for vtune in vtunes:
            name = f"band{code:02d}_{vtune:.3f}.dat"
            files[(code, vtune)] = workdir / name
            control += [
                f"alter Vtune dc = {vtune}",
                f"tran {TMAX} {SETTLE + WINDOW} 0 {TMAX}",
                f"wrdata {name} v(outp) v(outn)",
                "destroy all",
            ]
    body = [*sources(vdd, use_bias), *VCO,
            "* differential kick to leave the operating point",
            "Ikick   outn   outp   pulse(0 0.5m 0.1n 20p 20p 60p 1)"]
    run(deck(header, netlist, body, control), workdir, "vco_bands")
    table = {}
    for key, path in files.items():
        table[key] = frequency(read_table(path), f"band {key[0]} at vtune {key[1]} V")
    return table


def bench_table(header, netlist, vdd, use_bias, workdir, full=False):
    """Band table of the rows: every band at 0.4, 0.85 and 1.3 V, the lock band at all five.

    The lock band's other two vtunes, which only its crossing of 2.4 GHz
    reads, take a second run once the band is known."""
    table = band_table(header, netlist, vdd, use_bias, workdir,
                       vtunes=VTUNES if full else ROW_VTUNES)
    band = nearest_band(table)
    missing = tuple(vtune for vtune in VTUNES if (band, vtune) not in table)
    if missing:
        table.update(band_table(header, netlist, vdd, use_bias, Path(workdir) / "lock_band",
                                codes=(band,), vtunes=missing))
    return table


def band_steps(table):
    """Centre steps between neighbouring bands (MHz) and each band's fine range in steps.

    A band's fine range is compared with the larger of its two neighbouring steps."""
    centre = np.array([table[(code, VTUNE_MID)][0] for code in CODES])
    span = np.array([abs(table[(code, VTUNE_HIGH)][0] - table[(code, VTUNE_LOW)][0])
                     for code in CODES])
    steps = np.abs(np.diff(centre)) / 1e6
    if np.any(steps <= 0) or not np.all(np.isfinite(steps)):
        raise BenchError("two bands share a centre frequency")
    last = len(steps) - 1
    fine = span / 1e6
    ranges = [min(fine[code] / steps[max(code - 1, 0)], fine[code] / steps[min(code, last)])
              for code in range(len(centre))]
    return steps, ranges


def nearest_band(table):
    """Calibration's band, whose frequency at 0.85 V is nearest 2.4 GHz."""
    mid = {code: table[(code, VTUNE_MID)][0] for code in CODES}
    return min(CODES, key=lambda code: abs(mid[code] - TARGET_GHZ * 1e9))


def lock_point(table):
    """Calibration's band and its vtune at 2.4 GHz, on the band's five vtunes."""
    band = nearest_band(table)
    absent = [vtune for vtune in VTUNES if (band, vtune) not in table]
    if absent:
        raise BenchError(f"band {band} was not run at vtune {', '.join(map(str, absent))} V")
    curve = np.array([table[(band, vtune)][0] for vtune in VTUNES])
    try:
        found = crossings(VTUNES, curve, TARGET_GHZ * 1e9)
    except MeasureError:
        found = []
    if len(found) != 1:
        raise BenchError(f"band {band} crosses {TARGET_GHZ} GHz {len(found)} times "
                         f"between {VTUNES[0]} and {VTUNES[-1]} V")
    return band, float(found[0])


# ----------------------------------------------------------------------
# Start-up gain
# ----------------------------------------------------------------------
# The active part (core and tail pair, with C1, C2, the pair's coupling caps
# and every source-node parasitic) is biased from vdd through 1 H chokes and
# driven by a differential AC current. The passive tank (coil, varactors,
# bank and both clock buffers) is driven the same way on its own. Each gives
# a differential admittance Y = I / (Voutp - Voutn). The tank's resonance is
# where Im(Y_active + Y_tank) = 0, and there the start-up loop gain is
# -Re(Y_active) / Re(Y_tank), the negative conductance over the loss.

def startup_gain(header, netlist, vdd, use_bias, workdir, code):
    body = [*sources(vdd, use_bias),
            "* active part",
            "Lchp    vdd    ap     1",
            "Lchn    vdd    an     1",
            "Xcore   ap     an     sp     sn     vg     tail_fast vdd 0 whirl_vco_core",
            "Xtail   sp     sn     ap     an     ibias  vco_en tail_fast itail1 itail0 vdd 0",
            "+       whirl_vco_tail",
            "Iactive an     ap     dc 0 ac 1",
            "* passive tank",
            "Xcoil   tp     tn     vdd    0      whirl_coil",
            "Xvar    tp     tn     vtune  vbvar  vdd    0      whirl_varactor",
            "Xbank   tp     tn     band3  band2  band1  band0  vdd    0 whirl_cap_bank",
            "Xbufp   tp     clkp   vdd    0      whirl_vco_buf",
            "Xbufn   tn     clkn   vdd    0      whirl_vco_buf",
            "Itank   tn     tp     dc 0 ac 1"]
    name = f"startup{code:02d}.dat"
    control = [*control_levels(code, vdd),
               "ac lin 1401 1.6g 3.0g",
               f"wrdata {name} v(ap) v(an) v(tp) v(tn)"]
    run(deck(header, netlist, body, control), workdir, f"vco_startup{code:02d}")
    table = read_complex(workdir / name)
    active = 1.0 / (table["v(ap)"] - table["v(an)"])
    tank = 1.0 / (table["v(tp)"] - table["v(tn)"])
    return loop_gain(table["frequency"], active, tank, code)


def loop_gain(frequency, active, tank, code):
    """-Re(Y_active) / Re(Y_tank) where Im(Y_active + Y_tank) rises through zero."""
    active = np.asarray(active, dtype=complex)
    tank = np.asarray(tank, dtype=complex)
    if active.size < 2 or active.shape != tank.shape or not (
            np.all(np.isfinite(active)) and np.all(np.isfinite(tank))):
        raise BenchError(f"band {code}: admittance sweep is empty or garbled")
    try:
        resonances = crossings(frequency, (active + tank).imag, 0.0, "rise")
    except MeasureError as exc:
        raise BenchError(f"band {code}: no resonance between 1.6 and 3.0 GHz ({exc})") from exc
    if resonances.size != 1:
        raise BenchError(f"band {code}: {resonances.size} resonances between 1.6 and 3.0 GHz")
    conductance_active = np.interp(resonances[0], frequency, active.real)
    conductance_tank = np.interp(resonances[0], frequency, tank.real)
    if conductance_tank <= 0:
        raise BenchError(f"band {code}: tank conductance {conductance_tank:.3g} S is not a loss")
    return -conductance_active / conductance_tank


def read_complex(path):
    """wrdata of AC vectors gives a real and an imaginary column for each name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    # each complex vector is written as two columns under the same name
    if data.shape[1] != len(names) or data.shape[0] == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: unexpected AC table of shape {data.shape}")
    if len(names) % 2 == 0 or names[1::2] != names[2::2]:
        raise SimulationError(f"{path}: AC columns do not come in pairs ({' '.join(names)})")
    table = {"frequency": data[:, 0]}
    for index in range(1, len(names), 2):
        table[names[index]] = data[:, index] + 1j * data[:, index + 1]
    return table


# ----------------------------------------------------------------------
# Lock band: Kvco, kick start, amplitude, stress and steering
# ----------------------------------------------------------------------

def thin_oxide_devices(netlist):
    cells = subcircuits(Path(netlist).read_text() + PARENT.read_text())
    nets = ["vtune", "band3", "band2", "band1", "band0", "itail1", "itail0", "vco_en",
            "tail_fast", "ibias", "vg", "vbvar", "outp", "outn", "clkp", "clkn", "vdd", "0"]
    found = []
    flatten(cells, "whirl_vco", nets, "xvco", found)
    if not found:
        raise BenchError("no thin-oxide transistor found under whirl_vco")
    return found


def lock_runs(header, netlist, vdd, use_bias, workdir, band, vtune, tank_cap):
    devices = thin_oxide_devices(netlist)
    nodes = sorted({net for _, _, pins in devices for net in pins}
                   - {"0", "outp", "outn"})
    probes = " ".join(f"v({net})" for net in nodes)
    tail = {name: terminal_probes(devices, *where) for name, where in
            (("tail_m3", TAIL_M3), ("tail_m4", TAIL_M4), ("tail_diode", TAIL_DIODE))}
    currents = " ".join(probe for probes in tail.values() for probe in probes)
    coil = "l.xvco.xcoil.la#branch l.xvco.xcoil.lb#branch"
    buffers = " ".join(buffer_probes(devices))

    body = [*sources(vdd, use_bias), *VCO,
            "Ikick   outn   outp   pulse(0 0.5m 0.1n 20p 20p 60p 1)"]
    control = [*control_levels(band, vdd)]
    for label, value in (("low", vtune - 0.05), ("high", vtune + 0.05)):
        control += [f"alter Vtune dc = {value:.4f}",
                    f"tran {TMAX} {SETTLE + WINDOW} 0 {TMAX}",
                    f"wrdata lock_{label}.dat v(outp) v(outn)",
                    "destroy all"]
    run(deck(header, netlist, body, control), workdir, "vco_lock")

    # kT/C-sized differential charge, spread over 10 ps
    kick_volts = math.sqrt(BOLTZMANN * (273.15 + temperature(header)) / (tank_cap / 2))
    kick_amps = kick_volts * (tank_cap / 2) / 10e-12
    body = [*sources(vdd, use_bias), *VCO,
            f"Ikick   outn   outp   pulse(0 {kick_amps:.4e} 0.1n 5p 5p 5p 1)"]
    # tail_fast is held high, as whirl_ctrl holds it through the amplitude
    # wait. Held low, the build-up from the operating point lifts the mirror
    # gate by about 4 mV through its gate capacitance, and the 20 us filter
    # keeps that for the whole run, a state the running VCO never reaches.
    control = [*control_levels(band, vdd),
               f"alter Vtail_fast dc = {vdd:.4f}",
               f"alter Vtune dc = {vtune:.4f}",
               f"save v(outp) v(outn) {probes} {currents} {coil} {buffers} i(Vdd)",
               f"tran {TMAX} {KICK_STOP} 0 {TMAX}",
               f"wrdata lock_kick.dat v(outp) v(outn) {currents} {coil} {buffers} i(Vdd) {probes}"]
    run(deck(header, netlist, body, control), workdir, "vco_kick")

    f_low, _ = frequency(read_table(workdir / "lock_low.dat"), "lock band below lock")
    f_high, _ = frequency(read_table(workdir / "lock_high.dat"), "lock band above lock")
    kvco = (f_high - f_low) / 0.1
    kick = read_table(workdir / "lock_kick.dat")
    for name, probes in tail.items():
        kick[name] = summed(kick, probes)
    return kvco, kick, devices, kick_volts


def terminal_probes(devices, gate, node):
    """Drain-current probes of the devices with their gate on gate that meet node.

    An extraction names every finger apart and draws every other one the
    other way round. ngspice gives each finger's id in the direction in
    which it conducts, so the probes add with one sign whichever way a
    finger is drawn, as long as none reverses within the run."""
    probes = [f"@m.{inst}.m{model}[id]" for inst, model, (drain, gate_net, source, _) in devices
              if gate_net == gate and node in (drain, source)]
    if not probes:
        raise BenchError(f"no device with its gate on {gate} meets {node}")
    return probes


def summed(table, probes):
    return sum(table[probe] for probe in probes)


def buffer_probes(devices):
    """Drain currents of the clock buffers' pfets that hang from vdd."""
    probes = [f"@m.{inst}.m{model}[id]" for inst, model, (drain, _, source, _) in devices
              if ".xbuf" in inst and "pfet" in model and "vdd" in (drain, source)]
    if not probes:
        raise BenchError("no pfet on vdd found in the clock buffers")
    return probes


def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise BenchError("the header sets no .temp")
    return float(match.group(1))


def envelope(time, single, period):
    """Half the peak-to-peak of each period, at the period's centre."""
    centres, peaks = [], []
    start = time[0]
    while start + period <= time[-1]:
        mask = (time >= start) & (time < start + period)
        if mask.sum() > 10:
            centres.append(start + period / 2)
            peaks.append(0.5 * np.ptp(single[mask]))
        start += period
    return np.array(centres), np.array(peaks)


def kick_figures(kick, vdd, devices, frequency_hz):
    time = kick["time"]
    period = 1.0 / frequency_hz
    stop = time[-1]
    final = amplitude(time, kick["v(outp)"], stop - 5e-9, stop)
    before = amplitude(time, kick["v(outp)"], stop - 10e-9, stop - 5e-9)
    if final < 0.05:
        raise BenchError(f"kick start: no oscillation by {stop * 1e9:.0f} ns "
                         f"(amplitude {final * 1e3:.2f} mV)")
    if abs(final - before) > 0.03 * final:
        raise BenchError(f"kick start: amplitude not settled ({before:.3f} then {final:.3f} V)")
    start_ns = kick_start_ns(time, kick["v(outp)"] - kick["v(outn)"], final, period)

    # Steady cycles at the end
    steady = time >= stop - 2 * period
    tail = kick["tail_m3"] + kick["tail_m4"]
    last = time >= stop - 5e-9
    tail_ma = mean_current(tail[last], time[last]) * 1e3
    # VCO power is its supply less the two clock buffers, plus ibias
    supply_ma = -mean_current(kick["i(Vdd)"][last], time[last]) * 1e3
    # ngspice gives a pfet's id as the current from source to drain
    buffer_ma = sum(mean_current(kick[probe][last], time[last])
                    for probe in buffer_probes(devices)) * 1e3
    if not 0 < buffer_ma < supply_ma:
        raise BenchError(f"buffer current {buffer_ma:.3f} mA does not fit in the supply's "
                         f"{supply_ma:.3f} mA")
    ibias_ma = mean_current(kick["tail_diode"][last], time[last]) * 1e3
    power_mw = vdd * (supply_ma - buffer_ma + ibias_ma)

    worst, where = gate_stress(kick, devices, steady)
    steer = steer_share(time, kick["v(outp)"], kick["tail_m3"], tail, stop, period)
    return start_ns, final, worst, where, tail_ma, power_mw, steer


def mean_current(current, time):
    return integrate(current, time) / np.ptp(time)


def kick_start_ns(time, diff, final, period):
    """Time after the 0.1 ns kick at which the envelope first reaches 90 % of final."""
    centres, peaks = envelope(time, diff, period)
    above = np.flatnonzero(peaks >= 0.9 * 2 * final)
    if above.size == 0:
        raise BenchError("kick start: never reaches 90 % of the final amplitude")
    return (centres[above[0]] - 0.1e-9) * 1e9


def gate_stress(kick, devices, steady):
    """Largest gate to drain, source or bulk voltage of any device, and where."""
    worst, where = 0.0, ""
    zero = np.zeros(steady.sum())
    for inst, _, (drain, gate, source, bulk) in devices:
        wave = {net: (zero if net == "0" else kick[f"v({net})"][steady])
                for net in (drain, gate, source, bulk)}
        stress = max(np.max(np.abs(wave[gate] - wave[other])) for other in (drain, source, bulk))
        if stress > worst:
            worst, where = stress, inst
    if not where:
        raise BenchError("no gate stress read from any device")
    return worst, where


def steer_share(time, outp, m3, tail, stop, period):
    """Mean share of the tail through M3 (under M1, on outp) at outp's minima."""
    shares = []
    for begin in np.arange(stop - 5e-9, stop - period, period):
        mask = (time >= begin) & (time < begin + period)
        index = np.flatnonzero(mask)[np.argmin(outp[mask])]
        shares.append(m3[index] / tail[index])
    if not shares:
        raise BenchError("no whole period to read the tail steering from")
    return 100.0 * float(np.mean(shares))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--process", choices=PROCESSES, help="process section of a hand run")
    parser.add_argument("--rescap", choices=RESCAPS, help="res/cap section of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    parser.add_argument("--extracted", help="folder of merged extracted netlists for the "
                        "drawn cells of a hand run (make extract)")
    parser.add_argument("--full-table", action="store_true",
                        help="every band at all five vtunes, for the tuning plot")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        raise BenchError("give a run folder with --dir (or SIGNOFF_DIR)")
    # The decks run inside the run folder, so their includes must be absolute.
    workdir = Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    moves = dict(temp=args.temp, vdd=args.vdd, process=args.process, rescap=args.rescap)
    extracted = Path(args.extracted).resolve() if args.extracted else None
    header, netlist, vdd, _ = setup(corner, workdir, extracted=extracted, **moves)
    corner = describe(corner, **moves)
    cells = subcircuits(Path(netlist).read_text())
    missing = [cell for cell in ("whirl_coil", "whirl_vco_core", "whirl_vco_tail",
                                 "whirl_varactor", "whirl_cap_bank", "whirl_vco_buf")
               if cell not in cells]
    if missing:
        raise BenchError(f"cells missing from the netlist: {', '.join(missing)}")
    use_bias = "whirl_bias" in cells
    print(f"# corner {corner}, bias from {'whirl_bias' if use_bias else 'stiff sources'}",
          file=sys.stderr)

    ratio, _ = c2_over_c1(cells, Path(header).read_text())

    table = bench_table(header, netlist, vdd, use_bias, workdir, args.full_table)
    f_high = {code: table[(code, VTUNE_HIGH)][0] / 1e9 for code in CODES}
    f_low = {code: table[(code, VTUNE_LOW)][0] / 1e9 for code in CODES}
    cover_low, cover_high, overlap = coverage(f_high, f_low, target=TARGET_GHZ)
    centre = {code: table[(code, VTUNE_MID)][0] for code in CODES}
    steps, ranges = band_steps(table)
    band, lock_vtune = lock_point(table)

    gains = {code: startup_gain(header, netlist, vdd, use_bias, workdir, code)
             for code in (0, 15)}

    lock_f = table[(band, VTUNE_MID)][0]
    coil_l = coil_inductance(cells)
    tank_cap = 1.0 / ((2 * math.pi * lock_f) ** 2 * coil_l)
    kvco, kick, devices, _ = lock_runs(header, netlist, vdd, use_bias, workdir,
                                       band, lock_vtune, tank_cap)
    start_ns, amp, peak, where, tail_ma, power_mw, steer = kick_figures(
        kick, vdd, devices, TARGET_GHZ * 1e9)
    print(f"# worst gate stress in {where}", file=sys.stderr)

    figures = [
        ("cover_low_ghz", cover_low),
        ("cover_high_ghz", cover_high),
        ("overlap_min_pct", overlap),
        ("startup_gain", min(gains.values())),
        ("startup_gain_band0", gains[0]),
        ("startup_gain_band15", gains[15]),
        ("c2_over_c1", ratio),
        ("kvco_mhz_per_v", kvco / 1e6),
        ("lock_band", band),
        ("lock_vtune_v", lock_vtune),
        ("band_step_min_mhz", steps.min()),
        ("band_step_max_mhz", steps.max()),
        ("fine_range_steps_min", min(ranges)),
        ("amplitude_v", amp),
        ("peak_gate_v", peak),
        ("tail_ma", tail_ma),
        ("vco_power_mw", power_mw),
        ("kick_start_ns", start_ns),
        ("steer_share_pct", steer),
        ("f_band0_ghz", centre[0] / 1e9),
        ("f_band15_ghz", centre[15] / 1e9),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    source = "whirl_bias" if use_bias else "stiff bias stand-ins"
    (workdir / "run.txt").write_text(
        f"benches/vco.py at {corner}, bias from {source}, lock band {band}\n")
    with open(workdir / "band_table.txt", "w") as handle:
        handle.write("code " + " ".join(f"f_{vtune:.3f}" for vtune in VTUNES) + "\n")
        for code in CODES:
            handle.write(f"{code} " + " ".join(
                f"{table[(code, vtune)][0]:.6e}" if (code, vtune) in table else "nan"
                for vtune in VTUNES) + "\n")


def coil_inductance(cells):
    ports, body = cells["whirl_coil"]
    for words in body:
        if words[0].lower().startswith("l") and ports[0] in words[1:3]:
            return float(words[3].lower().replace("n", "e-9").replace("p", "e-12"))
    raise BenchError("no inductor on the coil's first port")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError, KeyError, ValueError) as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("vco")
