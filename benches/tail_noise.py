#!/usr/bin/env python3
# ======================================================================
# tail_noise.py  Noise current of the tail source and its bias network
# ======================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.corners import setup                          # noqa: E402
from whirl.spice import SimulationError, measures, report_cpu, run   # noqa: E402

FREQUENCIES = (1e4, 1e5, 1e6, 3e6)
MIRROR = ("xmsa", "xmsb", "xms0", "xms1")

# Pins of the tail source in the noise deck: the pair and its enable are
# off, the trim at the nominal code 01, and the mirror node is brought out
# so that a source can hold it.
PINS = {
    "sp": "vdd", "sn": "vdd", "outp": "vdd", "outn": "vdd", "ibias": "ibias",
    "vco_en": "0", "tail_fast": "0", "itail1": "0", "itail0": "vdd",
    "vdd": "vdd", "vss": "0", "mirror": "mirror",
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def probe_cell(netlist_text):
    """whirl_vco_tail as whirl_vco_tail_probe, with its mirror node as a pin."""
    found = re.search(r"^\.subckt\s+whirl_vco_tail\s+(.*?)$(.*?)^\.ends\s+whirl_vco_tail\b",
                      netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no whirl_vco_tail")
    ports = found.group(1).split()
    body = found.group(2)
    if not re.search(r"^\s*X\S+\s+mirror\s", body, re.M | re.I):
        raise BenchError("whirl_vco_tail has no node named mirror")
    unknown = [port for port in ports if port not in PINS]
    if unknown:
        raise BenchError(f"no level for the tail pins {', '.join(unknown)}")
    ports.append("mirror")
    text = (f".subckt whirl_vco_tail_probe {' '.join(ports)}\n{body.strip()}\n"
            ".ends whirl_vco_tail_probe\n")
    return text, ports


def instance(ports):
    return f"Xtail {' '.join(PINS[port] for port in ports)} whirl_vco_tail_probe"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def op_deck(header, netlist, vdd):
    """whirl_vco at band 7 and vtune 0.85 V, for the mirror node's level."""
    return "\n".join([
        "* tail mirror operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'whirl_vco.spice'}",
        f"Vdd vdd 0 {vdd}",
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2",
        "Vtune vtune 0 0.85",
        *vco_instance(netlist),
        ".control",
        "op",
        "print v(xvco.xtail.mirror)",
        ".endc",
        ".end",
        "",
    ])


def vco_instance(netlist):
    """whirl_vco with band 0111, itail 01 and the VCO enabled."""
    text = (ROOT / "circuits" / "whirl_vco.spice").read_text()
    head = re.search(r"^\.subckt\s+whirl_vco\s+(.*?)(?=^[^+])", text, re.M | re.S)
    if not head:
        raise BenchError("circuits/whirl_vco.spice holds no whirl_vco")
    ports = head.group(1).replace("\n+", " ").split()
    levels = {"band3": "0", "band2": "vdd", "band1": "vdd", "band0": "vdd",
              "itail1": "0", "itail0": "vdd", "vco_en": "vdd", "tail_fast": "0",
              "vss": "0"}
    nets = [levels.get(port, port) for port in ports]
    return [f"Xvco {' '.join(nets)} whirl_vco"]


def noise_deck(header, netlist, vdd, mirror_v, probe, ports):
    return "\n".join([
        "* tail source and bias network, noise current at the mirror node",
        f".include {header}",
        f".include {netlist}",
        probe,
        "* KLU breaks .noise",
        ".options sparse",
        f"Vdd vdd 0 dc {vdd} ac 1",
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "XMiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2",
        instance(ports),
        f"Vmirror mirror 0 {mirror_v:.4f}",
        "Hsense sense 0 Vmirror 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print i(Vmirror)",
        "noise v(sense) Vdd dec 20 1k 10meg 1",
        "setplot previous",
        "wrdata tail_noise.dat all",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_noise(path):
    """Frequency and every vector of a noise plot written by 'wrdata all'."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such noise table")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise BenchError(f"{path}: unreadable noise table ({exc})") from exc
    if not names or data.size == 0 or data.shape[1] != len(names) or names[0] != "frequency":
        raise BenchError(f"{path}: garbled noise table")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: noise table holds NaN or infinity")
    table = {name: data[:, index] for index, name in enumerate(names) if name != "frequency"}
    table["frequency"] = data[:, 0]
    if "onoise_spectrum" not in table:
        raise BenchError(f"{path}: no onoise_spectrum")
    return table


PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
         "rd", "rg", "rs")


def contributions(table):
    """Each noise generator's own total (A^2/Hz), keyed by its element name.

    ngspice writes a MOSFET's total as onoise.m.PATH.MODEL beside its parts
    (.id, .1overf and so on), and a kit resistor's as onoise_r.PATH.rbody
    beside rbody_thermal and rbody_1overf, so only the totals are kept."""
    found = {}
    for name, values in table.items():
        if name.startswith("onoise.m."):
            if name.rsplit(".", 1)[-1] in PARTS:
                continue
        elif name.startswith("onoise_r."):
            if name.endswith(("_1overf", "_thermal")):
                continue
        else:
            continue
        found[name] = values ** 2
    if not found:
        raise BenchError("the noise table holds no device contributions")
    return found


def group_of(name):
    parts = name.split(".")
    if "xtail" not in parts:
        return "bias"
    device = parts[parts.index("xtail") + 1]
    # the filter resistor is drawn as ten strips, xrf0 to xrf9
    if device.startswith("xrf"):
        return "filter"
    return {"xmd": "diode", "xrb": "diode"}.get(
        device, "mirror" if device in MIRROR else "other")


def densities(table, frequencies=FREQUENCIES):
    """Total noise current density and its groups (A^2/Hz) at each frequency."""
    frequency = table["frequency"]
    if frequency[0] > min(frequencies) or frequency[-1] < max(frequencies):
        raise BenchError("noise sweep does not span the frequencies asked for")
    total = table["onoise_spectrum"] ** 2
    groups = {"total": total}
    for name, values in contributions(table).items():
        group = group_of(name)
        groups[group] = groups.get(group, 0.0) + values
    parts = sum(values for group, values in groups.items() if group != "total")
    if np.any(np.abs(parts - total) > 0.01 * total):
        raise BenchError("the contributions do not add up to the total noise")
    out = {}
    for f in frequencies:
        out[f] = {group: float(np.exp(np.interp(np.log(f), np.log(frequency),
                                               np.log(np.maximum(values, 1e-60)))))
                  for group, values in groups.items()}
    return out


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    header, netlist, vdd, _ = setup(args.corner, workdir)

    log = run(op_deck(header, netlist, vdd), workdir, "tail_op")
    mirror_v = measures(log, ["v(xvco.xtail.mirror)"])["v(xvco.xtail.mirror)"]
    probe, ports = probe_cell(Path(netlist).read_text())
    log = run(noise_deck(header, netlist, vdd, mirror_v, probe, ports), workdir, "tail_noise")
    current = -measures(log, ["i(vmirror)"])["i(vmirror)"]
    print(f"mirror_v = {mirror_v:.4f}")
    print(f"tail_ma = {current * 1e3:.4f}")
    for f, groups in densities(read_noise(workdir / "tail_noise.dat")).items():
        for group, value in groups.items():
            print(f"{group}_{f / 1e3:g}k_a2hz = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError) as exc:
        print(f"tail noise failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("tail_noise")
