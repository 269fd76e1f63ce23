# ======================================================================
# test_circuits.py  Netlist rules of the hand-written blocks
# ======================================================================
import re
from pathlib import Path

import pytest

CIRCUITS = sorted((Path(__file__).resolve().parent.parent / "circuits").glob("whirl_*.spice"))
FET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?\b", re.I)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.stem)
def test_ends_close_their_own_subcircuit(path):
    stack = []
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            stack.append(words[1])
        elif words[0].lower() == ".ends":
            assert stack, f"{path.name}: .ends without .subckt"
            name = stack.pop()
            if len(words) > 1:
                assert words[1] == name, f"{path.name}: .ends {words[1]} closes {name}"
    assert not stack, f"{path.name}: {stack} never closed"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.stem)
def test_file_holds_its_block(path):
    tops = [line.split()[1] for line in logical_lines(path) if line.lower().startswith(".subckt")]
    assert tops and tops[0] == path.stem


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.stem)
def test_transistors_have_junction_areas(path):
    for line in logical_lines(path):
        if line.split()[0].lower().startswith("x") and FET.search(line):
            params = {word.split("=")[0].lower() for word in line.split() if "=" in word}
            missing = {"ad", "as", "pd", "ps"} - params
            assert not missing, f"{path.name}: {line.split()[0]} lacks {sorted(missing)}"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.stem)
def test_no_multiplier_on_own_subcircuits(path):
    own = set()
    for other in CIRCUITS:
        own |= {line.split()[1].lower() for line in logical_lines(other)
                if line.lower().startswith(".subckt")}
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower().startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            if cell in own:
                params = {word.split("=")[0].lower() for word in words if "=" in word}
                assert not params & {"m", "mult"}, f"{path.name}: {words[0]} has a multiplier"
