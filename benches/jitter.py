#!/usr/bin/env python3
# ======================================================================
# jitter.py  Phase noise and jitter estimate of the loop
# ======================================================================
import argparse
import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl import isf as isf_math                          # noqa: E402
from whirl import measure                                  # noqa: E402
from whirl import phase_noise as pn                        # noqa: E402
from whirl.corners import setup                            # noqa: E402
from whirl.loop import Loop                                # noqa: E402
from whirl.measure import MeasureError                     # noqa: E402
from whirl.spice import SimulationError, measures, read_table, run   # noqa: E402


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load_bench("vco")
pump = load_bench("pump")

TARGET_HZ = 2.40e9
STEPS_PER_CYCLE = 200
KICKS = 20                   # the fewest the ISF method asks for; each kick costs 5 ns of run
FIRST_KICK = 20e-9
SPACING = 5e-9               # 12 cycles, so the amplitude settles between kicks
WINDOW = 4                   # cycles averaged for each phase reading
KICK_SHARE = 0.005           # kick charge over qmax
KICK_WIDTH = 8e-12
KICK_EDGE = 2e-12
INSTANTS = 32
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
THERMAL_AT = 1e8
FLICKER_SLOPE = (1e3, 1e5)
REFERENCE_FLOOR = -150.0     # dBc/Hz, an assumption about the source
BAND = (10e3, 40e6)
STAGES = 20                  # gate stages on both PFD input paths
HAND_FILTER = {"r1": 4.75e3, "c1": 200e-12, "c2": 1.33e-12}   # whirl_lpf at tt
LINE_STEP = 5e-3             # V, each bias line's step
LINE_STEPS_PER_CYCLE = 50
LINE_FIRST_STEP = 40e-9
LINE_SEGMENT = 40e-9         # each step's share of the run
LINE_SETTLE = 25e-9          # from a step to its read window
LINE_EDGE = 0.1e-9
LINE_NOISE = (1e3, 1e9)      # Hz, range of the network's .noise
# The tail pair's gates sit behind 20 k and about 8 pF, near 160 ns, which
# a 40 ns segment cannot hold, so that line is read from a run that starts
# with PAIR_INJECT_A into each pair gate, taken back at their bias node,
# against the still run. Nothing is forced, so the two runs differ by the
# gates' offset alone: a source on the bias node would hold the gates'
# common-mode swing that it carries through the 20 k and move the
# oscillator by itself.
OFFSET_LINES = ("pair",)
PAIR_INJECT_A = 0.25e-6      # 5 mV across each 20 k gate resistor
LINE_POINTS = 5              # a decade
OFFSETS = {"100khz": 100e3, "1mhz": 1e6, "3mhz": 3e6}


class BenchError(RuntimeError):
    pass


# Noise sources of the oscillator: kick pins (into the first, out of the
# second), devices whose drain noise they carry, and how many alike copies
# the circuit holds. M2 and M4 are M1 and M3 half a cycle later. Devices
# are found by their gate and channel nets, since an extracted cell names
# its devices afresh and may merge the parallel halves of the mirror.
SOURCES = {
    "core":   ("outp", "xvco.sp", (("whirl_vco_core", "gate", ("outp", "sp")),), 2),
    "tail":   ("xvco.sp", "xvco.xtail.tail", (("whirl_vco_tail", "gate3", ("sp", "tail")),), 2),
    "mirror": ("xvco.xtail.mirror", "0",
               (("whirl_vco_tail", "mgate", ("mirror", "vss")),
                ("whirl_vco_tail", "mgate", ("trim0", "vss"))), 1),
    "tank":   ("outp", "outn", (), 1),
}
INSTANCE_PATH = {"whirl_vco_core": "xvco.xcore", "whirl_vco_tail": "xvco.xtail"}


# ----------------------------------------------------------------------
# Lock setting of the oscillator
# ----------------------------------------------------------------------

def lock_setting(header, netlist, vdd, workdir, band=None):
    """Band, vtune at 2.4 GHz and Kvco (Hz/V), as calibration would set them."""
    workdir = Path(workdir)
    if band is None:
        table = vco.band_table(header, netlist, vdd, True, workdir / "bands",
                               codes=range(16), vtunes=(vco.VTUNE_MID,))
        band = min(range(16), key=lambda code: abs(table[(code, vco.VTUNE_MID)][0] - TARGET_HZ))
    vtunes = (0.4, 0.625, 0.85, 1.075, 1.3)
    table = vco.band_table(header, netlist, vdd, True, workdir / "tuning",
                           codes=(band,), vtunes=vtunes)
    curve = np.array([table[(band, vtune)][0] for vtune in vtunes])
    if not (curve[0] < TARGET_HZ < curve[-1]) or np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} does not tune through {TARGET_HZ / 1e9} GHz "
                         f"({curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz)")
    vtune = float(np.interp(TARGET_HZ, curve, vtunes))
    pair = (round(vtune - 0.05, 4), round(vtune + 0.05, 4))
    table = vco.band_table(header, netlist, vdd, True, workdir / "kvco",
                           codes=(band,), vtunes=pair)
    kvco = (table[(band, pair[1])][0] - table[(band, pair[0])][0]) / 0.1
    vtune += (TARGET_HZ - 0.5 * (table[(band, pair[0])][0] + table[(band, pair[1])][0])) / kvco
    return band, vtune, kvco


# ----------------------------------------------------------------------
# Oscillator transients
# ----------------------------------------------------------------------

def device_lines(cells):
    """(instance, model, parameter words, [d, g, s, b]) of every source device."""
    missing = [cell for cell in ("whirl_vco", "whirl_vco_core", "whirl_vco_tail")
               if cell not in cells]
    if missing:
        raise BenchError(f"cells missing from the netlist: {', '.join(missing)}")
    flat = {inst: (model, pins) for inst, model, pins in vco_devices(cells)}
    found = {}
    for name, (_, _, devices, _) in SOURCES.items():
        found[name] = []
        for cell, gate, channel in devices:
            for words in channel_devices(cells, cell, gate, channel):
                inst = f"{INSTANCE_PATH[cell]}.{words[0].lower()}"
                if inst not in flat:
                    raise BenchError(f"{inst} is not a thin-oxide transistor under whirl_vco")
                model, pins = flat[inst]
                found[name].append((inst, model, [word for word in words if "=" in word], pins))
    return found


def channel_devices(cells, cell, gate, channel):
    """Instance lines of the transistors in cell with this gate net and this
    pair of channel nets, drain and source either way round."""
    if cell not in cells:
        raise BenchError(f"{cell} is not in the netlist")
    lines = []
    for words in cells[cell][1]:
        plain = [word.lower() for word in words if "=" not in word]
        if not plain[0].startswith("x") or len(plain) != 6 or not is_transistor(plain[-1]):
            continue
        if plain[2] == gate and {plain[1], plain[3]} == set(channel) and plain[1] != plain[3]:
            lines.append(words)
    if not lines:
        raise BenchError(f"{cell} holds no transistor gated by {gate} between "
                         f"{' and '.join(channel)}")
    return lines


def mirror_devices(cells):
    """Instance names, in lower case, of the tail mirror's devices."""
    return {words[0].lower() for cell, gate, channel in SOURCES["mirror"][2]
            for words in channel_devices(cells, cell, gate, channel)}


VCO_NETS = ["vtune", "band3", "band2", "band1", "band0", "itail1", "itail0", "vco_en",
            "tail_fast", "ibias", "vg", "vbvar", "outp", "outn", "clkp", "clkn", "vdd", "0"]


def vco_devices(cells):
    found = []
    vco.flatten(cells, "whirl_vco", VCO_NETS, "xvco", found)
    return found


def period_step(frequency):
    return 1.0 / (STEPS_PER_CYCLE * frequency)


def pwl_text(points):
    pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
    lines = []
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    return "\n".join(lines)


def vco_run(header, netlist, vdd, workdir, name, band, vtune, step, stop,
            kick=None, saves=()):
    """One transient of the VCO at the lock setting, with an optional kick train."""
    body = [*vco.sources(vdd, True), *vco.VCO,
            "Ikick   outn   outp   pulse(0 0.5m 0.1n 20p 20p 60p 1)"]
    if kick is not None:
        into, out_of, points = kick
        body += [f"Iisf    {out_of} {into} pwl(", pwl_text(points), "+ )"]
    vectors = " ".join(["v(outp)", "v(outn)", *saves])
    control = [*vco.control_levels(band, vdd),
               f"alter Vtune dc = {vtune:.5f}",
               f"save {vectors}",
               f"tran {step:.5e} {stop:.5e} 0 {step:.5e}",
               f"wrdata {name}.dat {vectors}"]
    run(vco.deck(header, netlist, body, control), workdir, name)
    return read_table(Path(workdir) / f"{name}.dat")


def steady_figures(table, vdd, devices, stop):
    """Frequency, amplitude a side and VCO power over the last 5 ns before stop."""
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    last = (time >= stop - 5e-9) & (time <= stop)
    rises = measure.crossings(time[last], diff[last], 0.0, "rise")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    amplitude = 0.5 * np.ptp(table["v(outp)"][last])
    earlier = (time >= stop - 10e-9) & (time < stop - 5e-9)
    if abs(0.5 * np.ptp(table["v(outp)"][earlier]) - amplitude) > 0.03 * amplitude:
        raise BenchError(f"amplitude not settled {stop * 1e9:.1f} ns into the run")
    supply = -vco.mean_current(table["i(Vdd)"][last], time[last])
    buffers = sum(vco.mean_current(table[probe][last], time[last])
                  for probe in vco.buffer_probes(devices))
    diode = vco.summed(table, vco.terminal_probes(devices, *vco.TAIL_DIODE))
    ibias = vco.mean_current(diode[last], time[last])
    if not 0 < buffers < supply:
        raise BenchError(f"buffer current {buffers:.4g} A does not fit in the supply's {supply:.4g} A")
    return frequency, amplitude, vdd * (supply - buffers + ibias)


def bias_points(table, before, nets):
    """Node voltages at INSTANTS instants of the last whole cycle before a time."""
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    rises = measure.crossings(time, diff, 0.0, "rise")
    period = float(np.median(np.diff(rises[-20:])))
    start = rises[rises < before - 1.25 * period][-1]
    instants = start + np.arange(INSTANTS) * period / INSTANTS
    voltages = {}
    for net in nets:
        voltages[net] = (np.zeros(INSTANTS) if net == "0"
                         else np.interp(instants, time, table[f"v({net})"]))
    return np.arange(INSTANTS) / INSTANTS, voltages


# ----------------------------------------------------------------------
# Device noise at the bias points
# ----------------------------------------------------------------------

def noise_deck(header, netlist, devices, voltages):
    """Every device copy at every instant, terminals held by sources.

    Each copy's drain current is sensed by its own source, and the sensed
    currents are summed by a chain of 1 ohm transresistances, so the output
    carries each copy's drain-current noise as its own contribution."""
    body, names, previous = [], {}, "0"
    for name, group in devices.items():
        for index, (inst, model, params, pins) in enumerate(group):
            for instant in range(INSTANTS):
                tag = f"{name}{index}_{instant:02d}"
                nodes = []
                for pin, net in zip("dgsb", pins):
                    if net == "0":
                        nodes.append("0")
                        continue
                    body.append(f"V{pin}_{tag} {pin}_{tag} 0 {voltages[net][instant]:.6f}")
                    nodes.append(f"{pin}_{tag}")
                body += [f"X{tag} x{tag} {' '.join(nodes[1:])} {model} {' '.join(params)}",
                         f"Vsen_{tag} {nodes[0]} x{tag} 0",
                         f"H{tag} h{tag} {previous} Vsen_{tag} 1"]
                previous = f"h{tag}"
                element = f"m.x{tag}.m{model}"
                names[(name, index, instant)] = (f"onoise.{element}", f"onoise.{element}.1overf")
    vectors = " ".join(v for pair in names.values() for v in pair)
    text = "\n".join([
        "* WHIRL VCO device noise at the cycle's bias points",
        f".include {header}",
        f".include {netlist}",
        "* KLU breaks .noise, so the sparse solver is asked for",
        ".options sparse",
        *body,
        "Vin in 0 dc 0 ac 1",
        "Rin in 0 1k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v({previous}) Vin dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
        "setplot previous",
        f"wrdata device_noise.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])
    return text, names


def device_densities(header, netlist, devices, voltages, tau, workdir):
    text, names = noise_deck(header, netlist, devices, voltages)
    run(text, workdir, "device_noise")
    table = read_table(Path(workdir) / "device_noise.dat")
    f = table["frequency"]
    if f.size != len(NOISE_FREQUENCIES) or not np.allclose(f, NOISE_FREQUENCIES, rtol=1e-6):
        raise BenchError(f"noise ran at {f} Hz, expected {NOISE_FREQUENCIES}")
    at = NOISE_FREQUENCIES.index(THERMAL_AT)
    low, high = (NOISE_FREQUENCIES.index(point) for point in FLICKER_SLOPE)
    densities = {}
    for name, group in devices.items():
        thermal = np.zeros(INSTANTS)
        flicker = np.zeros(INSTANTS)
        exponent = np.zeros(INSTANTS)
        for index in range(len(group)):
            for instant in range(INSTANTS):
                total, one_over_f = (table[vector] for vector in names[(name, index, instant)])
                thermal[instant] += total[at] ** 2 - one_over_f[at] ** 2
                flicker[instant] += one_over_f[low] ** 2
                exponent[instant] += one_over_f[low] ** 2 * 2 * math.log10(
                    one_over_f[low] / one_over_f[high]) / math.log10(f[high] / f[low])
        exponent = np.where(flicker > 0, exponent / np.maximum(flicker, 1e-300), 1.0)
        densities[name] = isf_math.Density(tau, thermal, flicker, exponent, float(f[low]))
        densities[name].check()
    return densities


def tank_conductance(header, netlist, vdd, band, vtune, frequency, workdir):
    """Re(Y) of the passive tank (coil, varactors, bank, buffers) at the carrier."""
    body = [*vco.sources(vdd, True),
            "Xcoil   tp     tn     vdd    0      whirl_coil",
            "Xvar    tp     tn     vtune  vbvar  vdd    0      whirl_varactor",
            "Xbank   tp     tn     band3  band2  band1  band0  vdd    0 whirl_cap_bank",
            "Xbufp   tp     clkp   vdd    0      whirl_vco_buf",
            "Xbufn   tn     clkn   vdd    0      whirl_vco_buf",
            "Itank   tn     tp     dc 0 ac 1"]
    control = [*vco.control_levels(band, vdd), f"alter Vtune dc = {vtune:.5f}",
               f"ac lin 3 {frequency - 1e6:.6e} {frequency + 1e6:.6e}",
               "wrdata tank.dat v(tp) v(tn)"]
    run(vco.deck(header, netlist, body, control), workdir, "tank")
    table = vco.read_complex(Path(workdir) / "tank.dat")
    admittance = 1.0 / (table["v(tp)"][1] - table["v(tn)"][1])
    if not admittance.real > 0:
        raise BenchError(f"tank conductance {admittance.real:.4g} S is not a loss")
    return float(admittance.real)


# ----------------------------------------------------------------------
# Tail source network and bias lines
# ----------------------------------------------------------------------
# The mirror's copies above hold its gate with a source, so the noise of
# the diode, the gate filter and whirl_bias is taken here from .noise of
# the whole VCO deck with the mirror node held and its current sensed. The
# bias lines (varactor channels, varactor gates, core gate, tail pair gates)
# are read at their device nodes in the same deck, weighted by each node's
# measured frequency sensitivity.

def cell_devices(cells, cell):
    """(instance, model, pins) of every subcircuit call in a cell, in lower case."""
    if cell not in cells:
        raise BenchError(f"{cell} is not in the netlist")
    found = []
    for words in cells[cell][1]:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word.lower() for word in words if "=" not in word]
        found.append((plain[0], plain[-1], plain[1:-1]))
    return found


def child_path(cells, child):
    """Instance path of the one call of child inside whirl_vco."""
    calls = [inst for inst, model, _ in cell_devices(cells, "whirl_vco") if model == child.lower()]
    if len(calls) != 1:
        raise BenchError(f"whirl_vco holds {len(calls)} calls of {child}, expected one")
    return f"xvco.{calls[0]}"


def is_transistor(model):
    return bool(vco.THIN_OXIDE.match(model))


def is_resistor(model):
    return model.startswith("sky130_fd_pr__res_")


def tail_pair(cells):
    """(devices, gate nets, source net) of whirl_vco_tail's pair, the devices
    with one channel end on its first two ports (sp, sn)."""
    if "whirl_vco_tail" not in cells:
        raise BenchError("whirl_vco_tail is not in the netlist")
    ports = [port.lower() for port in cells["whirl_vco_tail"][0]]
    pair = [(inst, pins) for inst, model, pins in cell_devices(cells, "whirl_vco_tail")
            if is_transistor(model) and (pins[0] in ports[:2]) != (pins[2] in ports[:2])]
    sources = {pins[2] if pins[0] in ports[:2] else pins[0] for _, pins in pair}
    if len(pair) != 2 or len(sources) != 1:
        raise BenchError(f"whirl_vco_tail holds {len(pair)} devices draining into "
                         f"{' and '.join(ports[:2])} on {len(sources)} source nets, "
                         f"expected a pair on one")
    return [inst for inst, _ in pair], sorted(pins[1] for _, pins in pair), sources.pop()


def mirror_node(cells):
    """The tail mirror's output node: the far end of the switch that vco_en
    drives between the tail pair's source and the mirror devices' drains."""
    ports = [port.lower() for port in cells.get("whirl_vco_tail", ([], []))[0]]
    if "vco_en" not in ports:
        raise BenchError("whirl_vco_tail has no vco_en port")
    _, _, tail = tail_pair(cells)
    devices = cell_devices(cells, "whirl_vco_tail")
    mirror = mirror_devices(cells)
    drains = {pin for inst, model, pins in devices if inst in mirror
              for pin in (pins[0], pins[2])} - {"vss"}
    if not drains:
        raise BenchError(f"whirl_vco_tail holds none of the mirror devices "
                         f"({', '.join(sorted(mirror))})")
    switches = [pins for _, model, pins in devices if is_transistor(model)
                and pins[1] == "vco_en" and tail in (pins[0], pins[2])
                and ({pins[0], pins[2]} - {tail}) <= drains and pins[0] != pins[2]]
    if len(switches) != 1:
        raise BenchError(f"whirl_vco_tail holds {len(switches)} devices gated by vco_en "
                         f"between the tail pair's source ({tail}) and the mirror's drains "
                         f"({', '.join(sorted(drains))}), expected one enable switch")
    pins = switches[0]
    node = pins[2] if pins[0] == tail else pins[0]
    path = f"{INSTANCE_PATH['whirl_vco_tail']}.{node}"
    if SOURCES["mirror"][0] != path:
        raise BenchError(f"the mirror is kicked at {SOURCES['mirror'][0]}, but the enable "
                         f"switch's mirror end is {path}")
    return path


def mirror_gate(cells):
    """Path of the gate net that the mirror devices share."""
    mirror = mirror_devices(cells)
    gates = {pins[1] for inst, model, pins in cell_devices(cells, "whirl_vco_tail")
             if inst in mirror}
    if len(gates) != 1:
        raise BenchError(f"the mirror devices have {len(gates)} gate nets, expected one")
    return f"{INSTANCE_PATH['whirl_vco_tail']}.{gates.pop()}"


def bypass_gates(cells):
    """Paths of the internal gate nets of the switches across the mirror's gate filter.

    The mirror's .noise runs with vco_en low, which closes the standby
    bypass and would put the diode's noise on the mirror unfiltered, so
    these gates are held there at their running levels."""
    tail = INSTANCE_PATH["whirl_vco_tail"]
    gate = mirror_gate(cells)[len(tail) + 1:]
    ports = [port.lower() for port in cells["whirl_vco_tail"][0]]
    nets = {pins[1] for _, model, pins in cell_devices(cells, "whirl_vco_tail")
            if is_transistor(model) and gate in (pins[0], pins[2]) and pins[1] not in ports}
    return [f"{tail}.{net}" for net in sorted(nets)]


def terminals(model, pins):
    """Nets a device joins, a resistor's body left out."""
    return pins[:2] if is_resistor(model) else pins


def resistor_chain(devices, ports, start):
    """Resistors with an end on one of the start nets, and on through nets
    that join exactly two resistors and nothing else, as a resistor drawn
    in strips extracts."""
    joined = {}
    for inst, model, pins in devices:
        for net in terminals(model, pins):
            joined.setdefault(net, []).append((inst, model, pins))
    chosen, seen, nets = [], set(start), list(start)
    while nets:
        net = nets.pop()
        for inst, model, pins in joined.get(net, []):
            if not is_resistor(model) or inst in chosen:
                continue
            chosen.append(inst)
            for end in pins[:2]:
                inner = (end not in seen and end not in ports
                         and len(joined[end]) == 2
                         and all(is_resistor(other) for _, other, _ in joined[end]))
                if inner:
                    seen.add(end)
                    nets.append(end)
    order = [inst for inst, _, _ in devices]
    return sorted(chosen, key=order.index)


def top_net(cells, cell, net):
    """Deck path of a net of one of whirl_vco's children."""
    calls = [(inst, pins) for inst, model, pins in cell_devices(cells, "whirl_vco")
             if model == cell]
    if len(calls) != 1:
        raise BenchError(f"whirl_vco holds {len(calls)} calls of {cell}, expected one")
    inst, pins = calls[0]
    ports = [port.lower() for port in cells[cell][0]]
    if net not in ports:
        return f"xvco.{inst}.{net}"
    outer = pins[ports.index(net)]
    parent = [port.lower() for port in cells["whirl_vco"][0]]
    if outer not in parent:
        return f"xvco.{outer}"
    return VCO_NETS[parent.index(outer)]


def line_nodes(cells):
    """Device nodes of the bias lines and the resistors that feed each.

    Returns {line: (node paths, feed paths)} for every varactor channel, the
    varactor gates (common mode), the core gate and the tail pair's gates
    (common mode)."""
    varactor, core = child_path(cells, "whirl_varactor"), child_path(cells, "whirl_vco_core")
    devices = cell_devices(cells, "whirl_varactor")
    capacitors = [pins for _, model, pins in devices if is_transistor(model) and pins[0] == pins[2]]
    channels = sorted({pins[0] for pins in capacitors})
    gates = sorted({pins[1] for pins in capacitors})
    if not channels or len(gates) != 2:
        raise BenchError(f"whirl_varactor holds {len(channels)} channel and {len(gates)} gate "
                         f"nodes of MOS varactors, expected at least one and two")
    varactor_ports = [port.lower() for port in cells["whirl_varactor"][0]]
    lines = {}
    for channel in channels:
        feed = [f"{varactor}.{inst}" for inst in resistor_chain(devices, varactor_ports, [channel])]
        lines[channel] = ([f"{varactor}.{channel}"], feed)
    feed = [f"{varactor}.{inst}" for inst in resistor_chain(devices, varactor_ports, gates)]
    lines["gate"] = ([f"{varactor}.{gate}" for gate in gates], feed)
    # the core pair's channels end on the first two ports (outp, outn)
    core_ports = [port.lower() for port in cells["whirl_vco_core"][0]]
    core_devices = cell_devices(cells, "whirl_vco_core")
    gate_nets = {pins[1] for _, model, pins in core_devices
                 if is_transistor(model) and {pins[0], pins[2]} & set(core_ports[:2])}
    if len(gate_nets) != 1:
        raise BenchError(f"whirl_vco_core's pair has {len(gate_nets)} gate nets, expected one")
    gate = gate_nets.pop()
    feed = [f"{core}.{inst}" for inst in resistor_chain(core_devices, core_ports, [gate])]
    feed += [f"{core}.{inst}" for inst, model, pins in core_devices
             if is_transistor(model) and gate in (pins[0], pins[2])]
    lines["vg"] = ([f"{core}.{gate}"], feed)
    nodes, feed, _ = pair_line(cells)
    lines["pair"] = (nodes, feed)
    for line, (_, feed) in lines.items():
        if not feed:
            raise BenchError(f"no resistor feeds the {line} line")
    return lines


def pair_line(cells):
    """(gate paths, feed paths, bias node path) of the tail pair's gate line.

    Each pair gate is fed from one bias node through its own resistor. The
    feed holds those resistors, the bias node's other resistors and the
    diode at their far end; whirl_bias is added where the noise is read."""
    _, gates, _ = tail_pair(cells)
    devices = cell_devices(cells, "whirl_vco_tail")
    ports = [port.lower() for port in cells["whirl_vco_tail"][0]]
    pins_of = {inst: pins for inst, _, pins in devices}
    feeds = resistor_chain(devices, ports, gates)
    bias = {end for inst in feeds for end in pins_of[inst][:2]} - set(gates)
    joins = {}
    for inst, model, pins in devices:
        for net in terminals(model, pins):
            joins[net] = joins.get(net, 0) + 1
    bias = {net for net in bias if net in ports or joins[net] != 2}
    if len(bias) != 1:
        raise BenchError(f"the tail pair's gates are fed from {len(bias)} bias nets, "
                         f"expected one")
    bias = bias.pop()
    network = [inst for inst in resistor_chain(devices, ports, [bias]) if inst not in feeds]
    ends = {end for inst in network for end in pins_of[inst][:2]} - {bias}
    diodes = [inst for inst, model, pins in devices
              if is_transistor(model) and pins[1] in (pins[0], pins[2]) and pins[1] in ends]
    tail = INSTANCE_PATH["whirl_vco_tail"]
    feed = [f"{tail}.{inst}" for inst in feeds + network + diodes]
    return [f"{tail}.{gate}" for gate in gates], feed, top_net(cells, "whirl_vco_tail", bias)


def line_voltage(table, nodes):
    """Mean of the line's node voltages at each row (the gates' common mode)."""
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise BenchError(f"no waveform of {', '.join(missing)}")
    return sum(table[f"v({node})"] for node in nodes) / len(nodes)


# ----------------------------------------------------------------------
# Frequency sensitivity of each line
# ----------------------------------------------------------------------

def step_times(count):
    """Step instants; step k sits at the start of segment k + 1."""
    return [LINE_FIRST_STEP + k * LINE_SEGMENT for k in range(count)]


def step_frequencies(time, diff, starts):
    """Mean frequency over the read window of each segment (Hz)."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    values = []
    for start in starts:
        inside = rises[(rises >= start + LINE_SETTLE) & (rises <= start + LINE_SEGMENT)]
        if inside.size < 10:
            raise BenchError(f"only {inside.size} rising crossings in the window after "
                             f"{start * 1e9:.1f} ns")
        values.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(values)


def window_means(time, values, starts):
    means = []
    for start in starts:
        inside = (time >= start + LINE_SETTLE) & (time <= start + LINE_SEGMENT)
        if inside.sum() < 10:
            raise BenchError(f"too few points in the window after {start * 1e9:.1f} ns")
        means.append(float(np.mean(values[inside])))
    return np.array(means)


def sensitivities(stepped, still, lines):
    """df/dV (Hz/V) of each line from a stepped run and its unstepped twin.

    Line k is stepped at the start of segment k + 1. Each step's change of
    frequency and line voltage is taken against the segment before, less
    the same change in the twin, so the oscillator's own slow drift drops out."""
    names = list(lines)
    starts = [LINE_FIRST_STEP - LINE_SEGMENT] + step_times(len(names))
    figures = {}
    for table in (stepped, still):
        if table["time"][-1] < starts[-1] + LINE_SEGMENT * 0.999:
            raise BenchError(f"the step run ends at {table['time'][-1] * 1e9:.1f} ns, before "
                             f"its last window")
    deltas = []
    for table in (stepped, still):
        time = table["time"]
        diff = table["v(outp)"] - table["v(outn)"]
        frequency = np.diff(step_frequencies(time, diff, starts))
        volts = {name: np.diff(window_means(time, line_voltage(table, lines[name][0]), starts))
                 for name in names}
        deltas.append((frequency, volts))
    for k, name in enumerate(names):
        dv = deltas[0][1][name][k] - deltas[1][1][name][k]
        if abs(dv) < 0.5 * LINE_STEP:
            raise BenchError(f"the {name} line moved {dv * 1e3:.2f} mV at its step, "
                             f"expected {LINE_STEP * 1e3:.1f} mV")
        figures[name] = (deltas[0][0][k] - deltas[1][0][k]) / dv
    return figures


def offset_sensitivity(offset, still, nodes, name):
    """df/dV (Hz/V) of a line from a run started with it offset and the still run.

    Both runs are read over the window of the segment before the first step."""
    starts = [LINE_FIRST_STEP - LINE_SEGMENT]
    frequencies, volts = [], []
    for table in (offset, still):
        if table["time"][-1] < LINE_FIRST_STEP * 0.999:
            raise BenchError(f"the offset run ends at {table['time'][-1] * 1e9:.1f} ns, before "
                             f"its window")
        diff = table["v(outp)"] - table["v(outn)"]
        frequencies.append(step_frequencies(table["time"], diff, starts)[0])
        volts.append(window_means(table["time"], line_voltage(table, nodes), starts)[0])
    dv = volts[0] - volts[1]
    if abs(dv) < 0.5 * LINE_STEP:
        raise BenchError(f"the {name} line moved {dv * 1e3:.2f} mV at its offset, "
                         f"expected {LINE_STEP * 1e3:.1f} mV")
    return (frequencies[0] - frequencies[1]) / dv


def step_run(header, netlist, vdd, workdir, name, band, vtune, levels, lines, size,
             forces=None, stop=None, injections=None):
    """VCO transient with each line forced at its level and stepped in turn.

    The channels and the core gate are AC grounds, so each is forced by a
    source at the level it takes in the unkicked run. The varactor gates
    carry the swing, so that line is stepped through vtune instead. The
    lines of OFFSET_LINES are only watched; forces holds further nodes at
    fixed levels, and injections drives a constant current (A) into each
    of its nodes, for the runs that offset one of them."""
    step = 1.0 / (LINE_STEPS_PER_CYCLE * TARGET_HZ)
    stepped = [line for line in lines if line not in OFFSET_LINES]
    times = step_times(len(stepped))
    if stop is None:
        stop = times[-1] + LINE_SEGMENT
    body = [line for line in vco.sources(vdd, True) if not line.startswith("Vtune ")]
    saves = ["v(outp)", "v(outn)"]
    for line, (nodes, _) in lines.items():
        saves += [f"v({node})" for node in nodes]
    for k, line in enumerate(stepped):
        nodes, _ = lines[line]
        at = times[k]
        if line == "gate":
            body.append(f"Vtune   tunesrc 0 pwl(0 {vtune:.6f} {at:.6e} {vtune:.6f} "
                        f"{at + LINE_EDGE:.6e} {vtune + size:.6f})")
            continue
        for index, node in enumerate(nodes):
            level = levels[node]
            body.append(f"Vforce{k}_{index} {node} 0 pwl(0 {level:.6f} {at:.6e} {level:.6f} "
                        f"{at + LINE_EDGE:.6e} {level + size:.6f})")
    if "gate" not in stepped:
        body.append(f"Vtune   tunesrc 0 {vtune:.6f}")
    for index, (node, level) in enumerate((forces or {}).items()):
        body.append(f"Vhold{index} {node} 0 {level:.6f}")
    for index, (node, amps) in enumerate((injections or {}).items()):
        body.append(f"Iinject{index} 0 {node} {amps:.6e}")
    body += [*vco.VCO, "Ikick   outn   outp   pulse(0 0.5m 0.1n 20p 20p 60p 1)"]
    control = [*vco.control_levels(band, vdd), f"save {' '.join(saves)}",
               f"tran {step:.5e} {stop:.5e} 0 {step:.5e}", f"wrdata {name}.dat {' '.join(saves)}"]
    run(vco.deck(header, netlist, body, control), workdir, name)
    return read_table(Path(workdir) / f"{name}.dat")


def line_sensitivities(header, netlist, vdd, workdir, band, vtune, levels, lines, offsets):
    """df/dV of every line; offsets gives, for each line of OFFSET_LINES, the
    nodes its offset run injects and their currents (A)."""
    tables = [step_run(header, netlist, vdd, workdir, name, band, vtune, levels, lines, size)
              for name, size in (("line_steps", LINE_STEP), ("line_still", 0.0))]
    stepped = {line: value for line, value in lines.items() if line not in OFFSET_LINES}
    figures = sensitivities(*tables, stepped)
    for line in lines:
        if line not in OFFSET_LINES:
            continue
        if line not in offsets:
            raise BenchError(f"no offset given for the {line} line")
        table = step_run(header, netlist, vdd, workdir, f"line_offset_{line}", band, vtune,
                         levels, lines, 0.0, stop=LINE_FIRST_STEP,
                         injections=offsets[line])
        figures[line] = offset_sensitivity(table, tables[1], lines[line][0], line)
    return figures


def pinned_sensitivity(header, netlist, vdd, workdir, band, vtune, levels, lines, pin, held):
    """df/dV (Hz/V) of the tail pair's gate line by a second method, a check
    on the injected reading: two runs that differ by the step alone, the
    bias node forced LINE_STEP/2 below and above its level and the mirror
    gate held at its level in both."""
    tables = [step_run(header, netlist, vdd, workdir, f"line_pinned_{label}", band, vtune,
                       levels, lines, 0.0,
                       forces={pin: levels[pin] + sign * LINE_STEP / 2, held: levels[held]},
                       stop=LINE_FIRST_STEP)
              for label, sign in (("low", -1), ("high", 1))]
    return offset_sensitivity(tables[1], tables[0], lines["pair"][0], "pair")


# ----------------------------------------------------------------------
# Noise of the tail source network and of the lines
# ----------------------------------------------------------------------

def noise_contributions(path):
    """(frequency, total, {element: density}) of a noise plot written by 'wrdata all'.

    Densities are squared (V^2/Hz). An element's own vector is the one whose
    name no shorter vector name starts, followed by a separator; the parts
    (flicker, thermal, each noise source of a device) are left out. The
    elements must add up to the total within 2 %."""
    table = noise_columns(path)
    names = [name for name in table if name.startswith("onoise")
             and name not in ("onoise_spectrum", "onoise_total")]
    known = set(names)

    def is_part(name):
        return any(name[index] in "._" and name[:index] in known
                   for index in range(len("onoise") + 2, len(name)))

    elements = {}
    for name in sorted(name for name in names if not is_part(name)):
        element = name[len("onoise") + 1:]
        kind, dot, rest = element.partition(".")
        elements[rest if dot and len(kind) == 1 else element] = table[name] ** 2
    total = table["onoise_spectrum"] ** 2
    summed = sum(elements.values()) if elements else np.zeros_like(total)
    if np.any(np.abs(summed - total) > 0.02 * total):
        worst = float(np.max(np.abs(summed / np.maximum(total, 1e-300) - 1)))
        raise BenchError(f"{path}: element contributions miss the total by up to "
                         f"{100 * worst:.1f} %")
    return table["frequency"], total, elements


def part(elements, prefixes, exclude=()):
    """Sum of the elements under any of the instance paths, less the excluded ones."""
    def under(element, paths):
        return any(element == path or element.startswith(path + ".") for path in paths)
    chosen = [value for element, value in elements.items()
              if under(element, prefixes) and not under(element, exclude)]
    if not chosen:
        raise BenchError(f"no noise element under {', '.join(prefixes)}")
    return sum(chosen)


def network_deck(header, netlist, vdd, cells, band, vtune, mirror, mirror_level, lines, weights,
                 held=None):
    """.noise of the whole VCO deck with the pump open and the mirror node held.

    held gives further nodes and the levels at which sources hold them."""
    ports = [port.lower() for port in cells.get("whirl_lpf", ([], []))[0]]
    known = {"vtune": "vtune", "gear": "0", "vdd": "vdd", "vss": "0"}
    if set(ports) != set(known):
        raise BenchError(f"whirl_lpf has ports {ports}, expected {sorted(known)}")
    body = [line for line in vco.sources(vdd, True)
            if not line.split()[0] in ("Vtune", "Rtune", "Ctune")]
    expressions = {}
    for line, (nodes, _) in lines.items():
        volts = " + ".join(f"v({node})" for node in nodes)
        expressions[line] = f"{weights[line] / len(nodes):.6e}*({volts})"
    groups = {"channels": [line for line in lines if line not in ("gate", "vg", "pair")],
              "gate": ["gate"], "vg": ["vg"], "pair": ["pair"], "lines": list(lines)}
    for group, members in groups.items():
        body.append(f"Bf{group} f{group} 0 v = {' + '.join(expressions[m] for m in members)}")
    body += [
        "* the pump is open, so vtune takes its level through a resistor too large to load it",
        f"Vlock   lock   0      {vtune:.6f}",
        "Rlock   lock   vtune  1e12 noisy=0",
        f"Xlpf    {' '.join(known[port] for port in ports)} whirl_lpf",
        *vco.VCO,
        f"Vmirror {mirror} 0 {mirror_level:.6f}",
        "Hmirror fmirror 0 Vmirror 1",
        *(f"Vheld{index} {node} 0 {level:.6f}"
          for index, (node, level) in enumerate((held or {}).items())),
        "Vin     in     0      dc 0 ac 1",
        "Rin     in     0      1k",
    ]
    sweep = f"Vin dec {LINE_POINTS} {LINE_NOISE[0]:g} {LINE_NOISE[1]:g} 1"
    control = [*vco.control_levels(band, vdd)]
    for group in groups:
        control += [f"noise v(f{group}) {sweep}", "setplot previous",
                    f"wrdata noise_{group}.dat all"]
    control += ["alter Vvco_en dc = 0", f"noise v(fmirror) {sweep}", "setplot previous",
                "wrdata noise_mirror.dat all"]
    text = vco.deck(header, netlist, body, control)
    return text.replace(".options method=trap reltol=1e-4",
                        "* KLU breaks .noise\n.options method=trap reltol=1e-4 sparse"), groups


def network_noise(header, netlist, vdd, workdir, cells, band, vtune, mirror, mirror_level,
                  lines, weights, held=None):
    """Mirror network current noise (A^2/Hz) and each line's frequency noise (Hz^2/Hz).

    The mirror's own devices are left out of the network, because their
    cyclostationary copies carry them. With the enable switch off, the
    elements outside whirl_bias and whirl_vco_tail must stay under 1 % of
    the sensed total."""
    workdir = Path(workdir)
    text, groups = network_deck(header, netlist, vdd, cells, band, vtune, mirror, mirror_level,
                                lines, weights, held)
    run(text, workdir, "network_noise")
    read = {name: noise_contributions(workdir / f"noise_{name}.dat")
            for name in [*groups, "mirror"]}
    f = read["mirror"][0]
    expected = np.logspace(math.log10(LINE_NOISE[0]), math.log10(LINE_NOISE[1]),
                           int(round(LINE_POINTS * math.log10(LINE_NOISE[1] / LINE_NOISE[0]))) + 1)
    for name, (frequency, _, _) in read.items():
        if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-6):
            raise BenchError(f"noise of {name} ran at {frequency.size} points, "
                             f"expected {expected.size}")

    tail = INSTANCE_PATH["whirl_vco_tail"]
    own = [f"{tail}.{device}" for device in sorted(mirror_devices(cells))]
    _, total, elements = read["mirror"]
    network = part(elements, ["xbias", tail], exclude=own)
    stray = total - network - part(elements, own)
    if np.any(stray > 0.01 * total):
        raise BenchError("noise from outside the tail source reaches the held mirror node "
                         "with the enable switch off")

    resistors = {line: feed for line, (_, feed) in lines.items()}
    every = [path for feed in resistors.values() for path in feed]
    densities = {"vbvar": part(read["channels"][2], ["xbias"])}
    for line in groups["channels"]:
        densities[line] = part(read["channels"][2], resistors[line])
    densities["gate"] = part(read["gate"][2], resistors["gate"])
    densities["vg"] = part(read["vg"][2], ["xbias", *resistors["vg"]])
    densities["pair"] = part(read["pair"][2], ["xbias", *resistors["pair"]])
    densities["lines"] = part(read["lines"][2], ["xbias", *every])
    return f, network, densities


# ----------------------------------------------------------------------
# Oscillator phase noise
# ----------------------------------------------------------------------

def oscillator(header, netlist, vdd, workdir, band, vtune, temperature, share=KICK_SHARE,
               names=tuple(SOURCES), second_share=None, extra=()):
    """ISF, NMF and free-running phase-noise terms of every oscillator source.

    With second_share, every source is kicked again at that size, and the
    second ISF is returned under "second" for the linearity check."""
    workdir = Path(workdir)
    cells = vco.subcircuits(Path(netlist).read_text() + vco.PARENT.read_text())
    devices = device_lines(cells)
    flat = vco.thin_oxide_devices(netlist)
    nets = sorted({net for group in devices.values() for _, _, _, pins in group for net in pins}
                  - {"0"})
    probes = [*vco.buffer_probes(flat),
              *vco.terminal_probes(flat, *vco.TAIL_DIODE), "i(Vdd)"]
    step = period_step(TARGET_HZ)
    stop = FIRST_KICK + KICKS * SPACING
    saves = [f"v({net})" for net in sorted(set(nets) | set(extra)) if net not in ("outp", "outn")]
    saves += probes
    unkicked = vco_run(header, netlist, vdd, workdir, "unkicked", band, vtune, step, stop,
                       saves=saves)
    frequency, amplitude, power = steady_figures(unkicked, vdd, flat, FIRST_KICK - 0.5e-9)
    if abs(frequency - TARGET_HZ) > 0.01 * TARGET_HZ:
        raise BenchError(f"lock setting runs at {frequency / 1e9:.4f} GHz, not near "
                         f"{TARGET_HZ / 1e9} GHz")

    # qmax is the differential tank charge C_diff * V_diff at the peak
    inductance = 2 * vco.coil_inductance(cells)
    c_diff = 1.0 / ((2 * np.pi * frequency) ** 2 * inductance)
    qmax = c_diff * 2 * amplitude
    time = unkicked["time"]
    diff = unkicked["v(outp)"] - unkicked["v(outn)"]
    rises = measure.crossings(time, diff, 0.0, "rise")
    period = 1.0 / frequency
    kicks = isf_math.kick_times(rises, period, KICKS, FIRST_KICK, SPACING)

    isfs, second = {}, {}
    sizes = [("", share, isfs)] + ([("_second", second_share, second)] if second_share else [])
    for name in names:
        into, out_of, _, _ = SOURCES[name]
        for suffix, size, store in sizes:
            points = isf_math.kick_pwl(kicks, size * qmax, KICK_WIDTH, KICK_EDGE)
            kicked = vco_run(header, netlist, vdd, workdir, f"kicked_{name}{suffix}", band,
                             vtune, step, stop, kick=(into, out_of, points))
            store[name] = isf_math.isf_from_runs(time, diff, kicked["time"],
                                                 kicked["v(outp)"] - kicked["v(outn)"],
                                                 kicks, size * qmax, qmax, WINDOW)

    tau, voltages = bias_points(unkicked, kicks[0], nets)
    noisy = {name: group for name, group in devices.items() if group and name in names}
    densities = device_densities(header, netlist, noisy, voltages, tau, workdir) if noisy else {}
    if "tank" in names:
        conductance = tank_conductance(header, netlist, vdd, band, vtune, frequency, workdir)
        densities["tank"] = 4 * pn.BOLTZMANN * (273.15 + temperature) * conductance
    return {"frequency": frequency, "amplitude": amplitude, "power": power, "qmax": qmax,
            "charge": share * qmax, "isf": isfs, "second": second, "density": densities,
            "kicks": kicks, "unkicked": unkicked}


def oscillator_noise(f, found):
    """Free-running L(f) of each oscillator source (linear, 1/Hz)."""
    terms = {}
    for name, source_isf in found["isf"].items():
        count = SOURCES[name][3]
        density = found["density"][name]
        if isinstance(density, isf_math.Density):
            terms[name] = (isf_math.thermal_noise(f, source_isf, density, count)
                           + isf_math.flicker_noise(f, source_isf, density, count))
        else:
            terms[name] = isf_math.stationary_noise(f, source_isf, density, count)
    return terms


# ----------------------------------------------------------------------
# Pump, PFD and dividers
# ----------------------------------------------------------------------

def pump_density(header, netlist, vdd, vtune, workdir):
    """Pump output-current noise with both switches steered to vtune, and Icp.

    Returns (frequencies, thermal and flicker densities in A^2/Hz, Icp in A)
    at icp code 01."""
    levels = {"up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "en": vdd, "preset": 0,
              "gear": 0, "icp1": 0, "icp0": vdd}
    deck = pump.deck_head("WHIRL pump output noise at lock, icp code 01", header, netlist)
    deck = deck.replace(".options method=trap", "* KLU breaks .noise\n.options method=trap sparse")
    deck += pump.bias_text(True)
    deck += "\n".join([
        "Vcp vdd vdd_cp 0",
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vhold vt vdd_cp 0 whirl_cp",
        f"Vvt vt 0 {vtune:.5f}",
        *(f"V{pin} {pin} 0 {level}" for pin, level in levels.items()),
        "Hout out 0 Vvt 1",
        "Vin in 0 dc 0 ac 1",
        "Rin in 0 1k",
        "",
    ])
    deck += pump.control([
        "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}", "op",
        "let up_only = i(Vvt)", "print up_only",
        f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0",
        "alter Vup dc = 0", f"alter Vupb dc = {vdd}", "op",
        "let dn_only = i(Vvt)", "print dn_only",
        f"alter Vup dc = {vdd}", "alter Vupb dc = 0",
        f"noise v(out) Vin dec 10 {BAND[0] / 10:g} {BAND[1] * 10:g} 1",
        "setplot previous",
        "wrdata pump_noise.dat all",
    ])
    log = run(deck, workdir, "pump_noise")
    found = measures(log, ["up_only", "dn_only"])
    # i(Vvt) is the current into vt's source from vt, so up reads positive
    icp = 0.5 * (found["up_only"] - found["dn_only"])
    if not (found["up_only"] > 0 > found["dn_only"]):
        raise BenchError(f"pump gives no current (up {found['up_only']:.3g} A, "
                         f"dn {found['dn_only']:.3g} A)")
    table = noise_columns(Path(workdir) / "pump_noise.dat")
    flicker = sum(values ** 2 for name, values in table.items()
                  if name.endswith("1overf") and name.startswith("onoise"))
    thermal = table["onoise_spectrum"] ** 2 - flicker
    if np.any(thermal < -1e-6 * table["onoise_spectrum"] ** 2):
        raise BenchError("pump flicker parts add up to more than the total noise")
    return table["frequency"], np.maximum(thermal, 0.0), flicker, icp


def noise_columns(path):
    """Every vector of a noise plot written by 'wrdata all' (frequency repeats)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such noise table")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: garbled noise table of shape {data.shape}")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    if "onoise_spectrum" not in table:
        raise BenchError(f"{path}: no onoise_spectrum")
    return table


def on_time(header, netlist, vdd, workdir):
    """PFD up and dn pulse width at zero error, pump attached (s)."""
    period = pump.REF_PERIOD
    rises = [20e-9 + k * period for k in range(5)]
    stop = rises[-1] + period
    deck = pump.deck_head("WHIRL PFD on-time at zero error", header, netlist)
    # vt is forced and preset stays low: whirl_vtdac's stand-in, as in the pump bench
    deck += pump.bias_text(True, use_hold=False)
    deck += "\n".join([
        f"Vrefs refs 0 {pump.clock_pwl(rises, vdd, stop)}",
        f"Vdivs divs 0 {pump.clock_pwl(rises, vdd, stop)}",
        "* kit buffers as source impedance",
        "XBref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "XBdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "Xpfd ref div 0 up upb dn dnb wide vdd 0 whirl_pfd",
        "Xcp up upb dn dnb vdd 0 0 0 vdd iref vhold vt vdd 0 whirl_cp",
        "Vvt vt 0 0.85",
        f".tran 5p {stop:.6e} 0 10p",
        "",
    ])
    deck += pump.control(["run", "wrdata pfd.dat v(up) v(dn)"])
    run(deck, workdir, "pfd")
    table = read_table(Path(workdir) / "pfd.dat")
    widths = []
    for node in ("v(up)", "v(dn)"):
        high, _ = measure.pulse_widths(table["time"], table[node], vdd / 2)
        if high.size < 4:
            raise BenchError(f"only {high.size} {node} pulses in 5 reference cycles")
        widths += list(high[-3:])
    return float(np.mean(widths))


def stage_jitter(header, vdd, workdir):
    """Edge jitter of a kit inverter at fan-out 4 (s rms), with its slope and current.

    White drain noise S_i, taken from .noise at the switching point with the
    output held at vdd/2, adds a charge of variance S_i t / 2 while the
    edge lasts t = vdd / slope, so an edge driven by a current I moves by
    sqrt(S_i t / 2) / I. The slope and I are read where a real edge of the
    same stage crosses vdd/2."""
    cells = pump.std_cells()
    loads = [f"Xl{k} y 0 0 vdd vdd o{k} sky130_fd_sc_hd__inv_1" for k in range(4)]

    def deck(lines, control):
        return "\n".join([
            "* WHIRL gate stage at fan-out 4",
            f".include {header}",
            f".include {cells}",
            "* KLU breaks .noise",
            ".options method=trap sparse",
            f"Vdd vdd 0 {vdd}",
            "Vdut vdd vdut 0",
            "Vgnd gdut 0 0",
            "Xdut a gdut 0 vdd vdut y sky130_fd_sc_hd__inv_1",
            *lines,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ])

    edge = deck([f"Vin in 0 pulse(0 {vdd} 100p 30p 30p 400p 1n)",
                 "Xdrv in 0 0 vdd vdd a sky130_fd_sc_hd__inv_1", *loads],
                ["tran 0.5p 1.2n 0 0.5p", "wrdata edge.dat v(y) i(Vdut) i(Vgnd)"])
    run(edge, workdir, "stage_edge")
    table = read_table(Path(workdir) / "edge.dat")
    time, out = table["time"], table["v(y)"]
    edges = []
    for direction, current in (("rise", table["i(Vdut)"]), ("fall", table["i(Vgnd)"])):
        for crossing in measure.crossings(time, out, vdd / 2, direction):
            span = np.abs(time - crossing) < 2e-12
            slope = abs(np.polyfit(time[span], out[span], 1)[0])
            edges.append((slope, abs(float(np.interp(crossing, time, current)))))
    if len(edges) < 2 or min(current for _, current in edges) <= 0:
        raise BenchError("the gate stage made no full edge")

    run(deck([f"Vin a 0 dc {vdd / 2}", *loads], [f"dc Vin 0 {vdd} 1m", "wrdata sweep.dat v(y)"]),
        workdir, "stage_sweep")
    sweep = read_table(Path(workdir) / "sweep.dat")
    scale = next(iter(sweep))
    trip = float(measure.crossings(sweep[scale], sweep["v(y)"], vdd / 2, "fall")[0])
    noise = deck([f"Vin a 0 dc {trip:.6f} ac 1", f"Vy y 0 {vdd / 2}", "Hout out 0 Vy 1"],
                 ["noise v(out) Vin dec 1 1e8 1e9", "setplot previous",
                  "let thermal = onoise_spectrum[1]", "print thermal"])
    density = measures(run(noise, workdir, "stage_noise"), ["thermal"])["thermal"] ** 2
    variances = [density * (vdd / slope) / 2 / current ** 2 for slope, current in edges]
    return (math.sqrt(float(np.mean(variances))), float(np.mean([e[0] for e in edges])),
            float(np.mean([e[1] for e in edges])))


# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------

def estimate(header, netlist, vdd, workdir, loop, band=None, vtune=None, on_time_s=None):
    """Random jitter and phase noise of the loop at one corner.

    on_time_s is the PFD on-time at zero error where the caller has measured
    it (the model bench's fit); otherwise it is measured here.

    An estimate from simulated sensitivities and device noise: ngspice has
    no periodic noise analysis and its devices are silent in transient."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    temperature = vco.temperature(header)
    if band is None or vtune is None:
        band, vtune, kvco = lock_setting(header, netlist, vdd, workdir, band)
    else:
        kvco = None

    cells = vco.subcircuits(netlist.read_text() + vco.PARENT.read_text())
    mirror = mirror_node(cells)
    lines = line_nodes(cells)
    _, _, pair_bias = pair_line(cells)
    held = mirror_gate(cells)
    bypass = bypass_gates(cells)
    forced = [node for line, (nodes, _) in lines.items()
              if line not in ("gate", *OFFSET_LINES) for node in nodes] + [pair_bias, held, *bypass]
    found = oscillator(header, netlist, vdd, workdir / "vco", band, vtune, temperature,
                       extra=forced)
    f = np.logspace(3, 9, 601)
    free = oscillator_noise(f, found)

    # tail source network and bias lines, at the levels of the unkicked run
    unkicked = found["unkicked"]
    before = (unkicked["time"] >= FIRST_KICK - 5e-9) & (unkicked["time"] < FIRST_KICK)
    levels = {node: float(np.mean(unkicked[f"v({node})"][before])) for node in [*forced, mirror]}
    pair_gates = lines["pair"][0]
    offsets = {"pair": {**{gate: PAIR_INJECT_A for gate in pair_gates},
                        pair_bias: -PAIR_INJECT_A * len(pair_gates)}}
    weights = line_sensitivities(header, netlist, vdd, workdir / "lines", band, vtune, levels,
                                 lines, offsets)
    pinned = pinned_sensitivity(header, netlist, vdd, workdir / "lines", band, vtune, levels,
                                lines, pair_bias, held)
    noise_f, network, line_density = network_noise(header, netlist, vdd, workdir / "lines",
                                                   cells, band, vtune, mirror, levels[mirror],
                                                   lines, weights,
                                                   {node: levels[node] for node in bypass})
    parts = {"mirror_devices": free["mirror"],
             "mirror_network": isf_math.network_noise(f, found["isf"]["mirror"], noise_f,
                                                      network)}
    free["mirror"] = parts["mirror_devices"] + parts["mirror_network"]
    line_noise = {name: pn.frequency_noise(f, noise_f, density)
                  for name, density in line_density.items()}
    parts["bias_lines"] = line_noise.pop("lines")
    vco_free = sum(free.values()) + parts["bias_lines"]

    pump_f, pump_thermal, pump_flicker, icp = pump_density(header, netlist, vdd, vtune,
                                                           workdir / "pump")
    if on_time_s is None:
        on_time_s = on_time(header, netlist, vdd, workdir / "pump")
    duty = on_time_s * loop.fref
    thermal_at, flicker_at = (np.exp(np.interp(np.log(f), np.log(pump_f),
                                               np.log(np.maximum(density, 1e-300))))
                              for density in (pump_thermal, pump_flicker))
    sigma_stage, _, _ = stage_jitter(header, vdd, workdir / "stage")
    sigma_edge = sigma_stage * math.sqrt(STAGES)

    vco_gain = pn.vco_gain(loop, f)
    sources = {
        "vco": sum(free.values()) * vco_gain,
        "bias_lines": parts["bias_lines"] * vco_gain,
        "pump": pn.pump_noise(loop, f, thermal_at, duty, flicker_at),
        "r1": pn.resistor_noise(loop, f, 273.15 + temperature),
        "divider": pn.edge_noise(loop, f, sigma_edge),
        "reference": pn.reference_noise(loop, f, REFERENCE_FLOOR),
    }
    total = sum(sources.values())
    f0 = found["frequency"]

    def at(level, offset):
        return float(pn.dbc(np.exp(np.interp(math.log(offset), np.log(f), np.log(level)))))

    result = {"jitter_ps": pn.rms_jitter(f, total, f0, *BAND) * 1e12}
    for label in ("1mhz", "3mhz"):
        level = at(vco_free, OFFSETS[label])
        result[f"vco_pn_{label}_dbc"] = level
        fom = "fom_dbc_hz" if label == "3mhz" else f"fom_{label}_dbc_hz"
        result[fom] = pn.figure_of_merit(level, OFFSETS[label], f0, found["power"])
    for name, level in sources.items():
        result[f"jitter_{name}_ps"] = pn.rms_jitter(f, level, f0, *BAND) * 1e12
    for name, level in {**free, **parts}.items():
        if name != "bias_lines":
            result[f"jitter_vco_{name}_ps"] = pn.rms_jitter(f, level * vco_gain, f0,
                                                            *BAND) * 1e12
        for label, offset in OFFSETS.items():
            result[f"vco_pn_{label}_{name}_dbc"] = at(level, offset)
    for name, level in line_noise.items():
        result[f"jitter_line_{name}_ps"] = pn.rms_jitter(f, level * vco_gain, f0, *BAND) * 1e12
        for label in ("1mhz", "3mhz"):
            result[f"vco_pn_{label}_line_{name}_dbc"] = at(level, OFFSETS[label])
    for name, value in weights.items():
        result[f"dfdv_{name}_mhz_per_v"] = value / 1e6
    result["dfdv_pair_pinned_mhz_per_v"] = pinned / 1e6
    result["pair_line_agreement_pct"] = 100.0 * (weights["pair"] / pinned - 1.0)
    for label in ("100khz", "1mhz"):
        result[f"mirror_network_{label}_a2_hz"] = float(
            np.exp(np.interp(math.log(OFFSETS[label]), np.log(noise_f), np.log(network))))
    for name, source_isf in found["isf"].items():
        result[f"isf_rms_{name}"] = source_isf.rms()
        result[f"isf_dc_{name}"] = source_isf.dc()
        density = found["density"][name]
        if isinstance(density, isf_math.Density):
            _, gamma_eff = isf_math.effective(source_isf, density)
            result[f"isf_eff_rms_{name}"] = float(np.sqrt(np.mean(gamma_eff ** 2)))
            result[f"isf_eff_dc_{name}"] = float(np.mean(gamma_eff))
    result.update({
        "vco_frequency_ghz": f0 / 1e9,
        "vco_power_mw": found["power"] * 1e3,
        "amplitude_v": found["amplitude"],
        "qmax_pc": found["qmax"] * 1e12,
        "lock_band": band,
        "lock_vtune_v": vtune,
        "pump_icp_ua": icp * 1e6,
        "pfd_duty_pct": duty * 100,
        "stage_jitter_fs": sigma_stage * 1e15,
        "edge_jitter_fs": sigma_edge * 1e15,
        "loop_bandwidth_mhz": loop.bandwidth_hz() / 1e6,
    })
    if kvco is not None:
        result["kvco_mhz_per_v"] = kvco / 1e6
    result["frequency"] = f
    result["phase_noise"] = sources
    result["vco_free"] = {**free, "bias_lines": parts["bias_lines"]}
    result["isf"] = found["isf"]
    result["density"] = found["density"]
    return result


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def plot(result, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = result["frequency"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for name, level in result["phase_noise"].items():
        axes.semilogx(f, pn.dbc(level), label=f"{name} ({result[f'jitter_{name}_ps']:.3f} ps)")
    axes.semilogx(f, pn.dbc(sum(result["phase_noise"].values())), "k",
                  label=f"total ({result['jitter_ps']:.3f} ps)")
    axes.semilogx(f, pn.dbc(sum(result["vco_free"].values())), "k:", label="VCO free-running")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset from 2.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"WHIRL phase noise by source at {corner}: estimate from simulated\n"
                   f"sensitivities and device noise (benches/jitter.py, schematic)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def hand_loop(header, netlist, vdd, workdir):
    """Loop of a hand run: measured Kvco and Icp (code 01), nominal filter."""
    band, vtune, kvco = lock_setting(header, netlist, vdd, workdir)
    _, _, _, icp = pump_density(header, netlist, vdd, vtune, Path(workdir) / "pump")
    return Loop(icp=icp, kvco=kvco, **HAND_FILTER), band, vtune


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir")
    parser.add_argument("--plot")
    parser.add_argument("--linearity", action="store_true",
                        help="kick every source at two sizes and compare, no estimate")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        raise BenchError("give a run folder with --dir (or SIGNOFF_DIR)")
    workdir = Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, _ = setup(corner, workdir)

    if args.linearity:
        linearity(header, netlist, vdd, workdir)
        return
    loop, band, vtune = hand_loop(header, netlist, vdd, workdir)
    result = estimate(header, netlist, vdd, workdir, loop, band=band, vtune=vtune)
    result["kvco_mhz_per_v"] = loop.kvco / 1e6
    print("# estimate from simulated sensitivities and device noise, not a noise "
          "simulation", file=sys.stderr)
    for name, value in result.items():
        if isinstance(value, (int, float, np.floating, np.integer)):
            if not np.isfinite(value):
                raise BenchError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    write_isf(result, workdir / "isf.txt")
    if args.plot:
        plot(result, corner, args.plot)


def linearity(header, netlist, vdd, workdir):
    """ISF of every source at KICK_SHARE and at twice that, printed side by side."""
    band, vtune, _ = lock_setting(header, netlist, vdd, workdir)
    found = oscillator(header, netlist, vdd, workdir / "vco", band, vtune,
                       vco.temperature(header), second_share=2 * KICK_SHARE)
    for name, first in found["isf"].items():
        other = found["second"][name]
        spread = np.max(np.abs(other.gamma - first.gamma)) / np.max(np.abs(first.gamma))
        print(f"linearity_{name}_pct = {100 * spread:.4g}")
        print(f"isf_rms_{name} = {first.rms():.5g}")
        print(f"isf_rms_{name}_double = {other.rms():.5g}")
        print(f"isf_dc_{name} = {first.dc():.5g}")
        print(f"isf_dc_{name}_double = {other.dc():.5g}")


def write_isf(result, path):
    """ISF, NMF and effective ISF of each source, one row an instant."""
    lines = ["source tau gamma alpha gamma_eff thermal_a2_hz flicker_a2_hz_at_1khz"]
    for name, source_isf in result["isf"].items():
        density = result["density"][name]
        if isinstance(density, isf_math.Density):
            alpha, gamma_eff = isf_math.effective(source_isf, density)
            for k, tau in enumerate(density.tau):
                gamma = source_isf.over_charge(tau) * source_isf.qmax
                lines.append(f"{name} {tau:.5f} {gamma:.5f} {alpha[k]:.5f} {gamma_eff[k]:.5f} "
                             f"{density.thermal[k]:.4e} {density.flicker[k]:.4e}")
        else:
            for tau, gamma in zip(source_isf.tau, source_isf.gamma):
                lines.append(f"{name} {tau:.5f} {gamma:.5f} 1 {gamma:.5f} {density:.4e} 0")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError, isf_math.IsfError,
            pn.PhaseNoiseError) as exc:
        print(f"jitter bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
