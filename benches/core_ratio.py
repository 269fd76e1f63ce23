#!/usr/bin/env python3
# ======================================================================
# core_ratio.py  C2 over C1 of the drawn VCO core
# ======================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from vco import BenchError, mim_capacitance, parameters, subcircuits  # noqa: E402
from whirl.spice import report_cpu                                    # noqa: E402

CELL = "whirl_vco_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------
# Capacitance between every pair of nets
# ----------------------------------------------------------------------

def capacitances(cells, header, cell=CELL):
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
    """C1, C2 and their ratio for each half of the core.

    C1 is drain to source, C2 twice the source-to-source capacitance plus
    the source's capacitance to every net other than the four tank nets."""
    outp, outn, sp, sn = ports[:4]
    tank = {outp, outn, sp, sn}
    bridge = total.get(frozenset((sp, sn)), 0.0)
    if bridge <= 0.0:
        raise BenchError(f"no capacitance between {sp} and {sn}")
    halves = {}
    for name, drain, source in (("p", outp, sp), ("n", outn, sn)):
        c1 = total.get(frozenset((drain, source)), 0.0)
        if c1 <= 0.0:
            raise BenchError(f"no capacitance between {drain} and {source}")
        ground = sum(value for pair, value in total.items()
                     if source in pair and not pair <= tank)
        c2 = 2.0 * bridge + ground
        halves[name] = (c1, c2, c2 / c1)
    return halves


def net_wiring(wiring, net):
    return sum(value for pair, value in wiring.items() if net in pair)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("run under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    cells = subcircuits(Path(netlist).read_text())
    ports, total, wiring = capacitances(cells, Path(header).read_text())
    halves = divider(ports, total)
    unit = mim_capacitance(12.1, 12.1, Path(header).read_text())
    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"12.1 um MIM unit {unit * 1e15:.2f} fF", file=sys.stderr)

    # The row takes the half further from 4.
    worst = max(halves.values(), key=lambda half: abs(half[2] - 4.0))
    figures = [
        ("c2_over_c1", worst[2]),
        ("c2_over_c1_p", halves["p"][2]),
        ("c2_over_c1_n", halves["n"][2]),
        ("c1_ff", halves["p"][0] * 1e15),
        ("c2_ff", halves["p"][1] * 1e15),
    ]
    figures += [(f"wiring_{net}_ff", net_wiring(wiring, net) * 1e15) for net in ports[:4]]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as exc:
        print(f"core ratio bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("core")
