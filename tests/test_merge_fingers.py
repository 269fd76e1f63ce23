# ======================================================================
# test_merge_fingers.py  Known answers for the finger merge
# ======================================================================
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"

NETLIST = """\
* cell, extracted by Magic
.subckt cell out gate vdd vss
X0 out gate tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.2 ps=9 w=2 l=0.15
X1 tail gate out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.58 ps=4.58 w=2 l=0.15
X2 out gate tail vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.15
X3 out gate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 out gate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X5 tail vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 1.5e-15
C1 gate out 2.5f
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source)],
                            capture_output=True, text=True)
    return result, tmp_path / "cell_merged.spice"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = (words[1:], dict(word.split("=") for word in words if "=" in word))
    return found


def test_three_fingers_become_one_device(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    nodes, values = found["X0"]
    assert nodes[:4] == ["out", "gate", "tail", "vss"]
    assert float(values["w"]) == pytest.approx(6.0)
    assert values["nf"] == "3"
    assert float(values["l"]) == pytest.approx(0.15)

    # X1 has drain and source the other way round
    assert float(values["ad"]) == pytest.approx(0.58 + 0.58 + 0.0)
    assert float(values["as"]) == pytest.approx(1.2 + 0.6 + 0.0)
    assert float(values["pd"]) == pytest.approx(4.58 + 4.58)
    assert float(values["ps"]) == pytest.approx(9 + 4.6)
    assert "X1" not in found and "X2" not in found


def test_other_length_stays_apart(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert found["X3"][1]["l"] == "0.15" and found["X4"][1]["l"] == "0.3"
    assert "nf" not in found["X3"][1] and "nf" not in found["X4"][1]


def test_other_elements_kept(tmp_path):
    result, target = run(tmp_path, NETLIST)
    text = target.read_text()
    for line in ("X5 tail vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                 "C0 out vss 1.5e-15", "C1 gate out 2.5f", ".ends cell"):
        assert line in text.splitlines()


@pytest.mark.parametrize("garbled", [
    "X6 out gate sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    "X6 out gate tail vss sky130_fd_pr__nfet_01v8 w=2x l=0.15",
    "C2 out vss",
    "%% 1 2 3",
])
def test_garbled_line_fails(tmp_path, garbled):
    text = NETLIST.replace(".ends cell", garbled + "\n.ends cell")
    result, target = run(tmp_path, text)
    assert result.returncode != 0
    assert "merge_fingers:" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("text", ["", "* cell\n", NETLIST.replace(".ends cell\n", "")])
def test_empty_or_truncated_netlist_fails(tmp_path, text):
    result, target = run(tmp_path, text)
    assert result.returncode != 0
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
