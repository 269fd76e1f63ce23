#!/usr/bin/env python3
# ======================================================================
# merge_fingers.py  Merge extracted transistor fingers into nf devices
# ======================================================================
import os
import re
import sys
import tempfile
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*$", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ELEMENTS = "BCDEFGHIKLMQRSTVWXYZ"

# The kit's subcircuit takes w as the total width of all nf fingers, as
# in the schematics (w=400 nf=80). A device carrying any other parameter
# (mult, nrd, sa) is left alone, since those are not simply summed.
MERGEABLE = {"w", "l", "nf", "ad", "as", "pd", "ps"}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def statements(text):
    """Logical lines with continuations joined: (line number, words, raw lines)."""
    result = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not result or not result[-1][1] or result[-1][1][0].startswith("*"):
                raise NetlistError(f"line {index}: continuation follows no element")
            result[-1][1].extend(raw[1:].split())
            result[-1][2].append(raw)
        else:
            result.append((index, raw.split(), [raw]))
    return result


def transistor(words, where):
    """Nodes, model and parameters of a kit MOSFET instance, or None for another subcircuit."""
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    names, settings = words[:split], words[split:]
    if len(names) < 3:
        raise NetlistError(f"{where}: instance without nodes and a subcircuit name")
    parameters = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value or key.lower() in parameters:
            raise NetlistError(f"{where}: parameter '{setting}' not understood")
        parameters[key.lower()] = value
    nodes, model = names[1:-1], names[-1]
    if not MOSFET.match(model):
        return None
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {model} with {len(nodes)} nodes, not 4")
    values = {key: number(value, where) for key, value in parameters.items()
              if key in MERGEABLE}
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: {model} without w and l")
    return {"name": names[0], "nodes": nodes, "model": model, "order": list(parameters),
            "values": values, "mergeable": set(parameters) <= MERGEABLE}


def check_element(words, where):
    if words[0][0].upper() not in ELEMENTS or len(words) < 3:
        raise NetlistError(f"{where}: line not understood: {' '.join(words)}")
    if words[0][0].upper() == "C":
        if len(words) < 4 or "=" in words[3]:
            raise NetlistError(f"{where}: capacitor without a value")
        number(words[3], where)


def merged_line(group):
    first = group[0]
    drain, gate, source, bulk = first["nodes"]
    total = {key: 0.0 for key in ("w", "nf", "ad", "as", "pd", "ps")}
    for finger in group:
        values = finger["values"]
        swapped = finger["nodes"][0] != drain
        for key in ("w", "ad", "as", "pd", "ps"):
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            total[side] += values.get(key, 0.0)
        total["nf"] += values.get("nf", 1.0)

    order = first["order"] + [key for key in ("nf", "ad", "as", "pd", "ps")
                              if key not in first["order"] and total[key]]
    settings = []
    for key in order:
        if key == "l":
            settings.append(f"l={first['values']['l']:.8g}")
        elif key == "nf":
            settings.append(f"nf={int(round(total['nf']))}")
        else:
            settings.append(f"{key}={total[key]:.8g}")
    return " ".join([first["name"], drain, gate, source, bulk, first["model"]] + settings)


def merge(text):
    """The netlist with fingers merged, and the count of fingers and devices merged."""
    if not text.strip():
        raise NetlistError("the netlist is empty")

    # Parse
    entries, groups, inside, subcircuits = [], {}, False, 0
    for index, words, raw in statements(text):
        where = f"line {index}"
        if not words or words[0].startswith("*"):
            entries.append(("kept", raw))
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"{where}: .subckt not understood")
            inside, subcircuits = True, subcircuits + 1
            entries.append(("kept", raw))
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
            entries.append(("kept", raw))
            continue
        if keyword == ".end" and not inside:
            entries.append(("kept", raw))
            continue
        if keyword.startswith("."):
            raise NetlistError(f"{where}: control line not understood: {words[0]}")
        if not inside:
            raise NetlistError(f"{where}: element outside a subcircuit")

        device = transistor(words, where) if keyword.startswith("x") else None
        if device is None or not device["mergeable"]:
            check_element(words, where)
            entries.append(("kept", raw))
            continue
        values = device["values"]
        drain, gate, source, bulk = device["nodes"]
        key = (subcircuits, device["model"].lower(), f"{values['l']:.6g}", gate, bulk,
               frozenset((drain, source)), f"{values['w'] / values.get('nf', 1.0):.6g}")
        if key not in groups:
            groups[key] = []
            entries.append(("group", key))
        device["raw"] = raw
        groups[key].append(device)

    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if subcircuits == 0:
        raise NetlistError("the netlist holds no subcircuit")

    # Write
    lines = []
    for kind, entry in entries:
        if kind == "kept":
            lines.extend(entry)
        elif len(groups[entry]) == 1:
            lines.extend(groups[entry][0]["raw"])
        else:
            lines.append(merged_line(groups[entry]))
    merged = [group for group in groups.values() if len(group) > 1]
    return "\n".join(lines) + "\n", sum(len(group) for group in merged), len(merged)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise NetlistError("usage: merge_fingers.py CELL.spice [CELL_merged.spice]")
    source = Path(arguments[0])
    target = Path(arguments[1]) if len(arguments) == 2 else source.with_name(f"{source.stem}_merged.spice")
    if not source.is_file():
        raise NetlistError(f"{source} does not exist")

    text, fingers, devices = merge(source.read_text())

    # Whole file or nothing
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    print(f"{target}: {fingers} transistor instances merged into {devices}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
