#!/usr/bin/env python3
# ======================================================================
# core_ratio.py  C2 over C1 of the drawn VCO core
# ======================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from vco import (BenchError, c2_over_c1, capacitances, divider,  # noqa: E402
                 mim_capacitance, subcircuits)
from whirl.spice import report_cpu                                # noqa: E402


def net_wiring(wiring, net):
    return sum(value for pair, value in wiring.items() if net in pair)


def figures(cells, header):
    """Figures of the core's divider from its extracted capacitors."""
    ratio, _ = c2_over_c1(cells, header)
    ports, total, wiring = capacitances(cells, header)
    halves = divider(ports, total)
    found = [
        ("c2_over_c1", ratio),
        ("c2_over_c1_p", halves["p"][2]),
        ("c2_over_c1_n", halves["n"][2]),
        ("c1_ff", halves["p"][0] * 1e15),
        ("c2_ff", halves["p"][1] * 1e15),
    ]
    found += [(f"wiring_{net}_ff", net_wiring(wiring, net) * 1e15) for net in ports[:4]]
    return found


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("run under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    header = Path(header).read_text()
    cells = subcircuits(Path(netlist).read_text())
    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}, 12.1 um MIM unit "
          f"{mim_capacitance(12.1, 12.1, header) * 1e15:.2f} fF", file=sys.stderr)
    for name, value in figures(cells, header):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as exc:
        print(f"core ratio bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("core")
