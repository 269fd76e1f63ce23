# ======================================================================
# test_core_ratio.py  Divider ratio of the drawn core from its capacitors
# ======================================================================
import subprocess
import sys

import pytest

from tests.bench_loader import ROOT, load_bench

vco = load_bench("vco")
core_ratio = load_bench("core_ratio")

UNIT = 2e-15 * (12.1 + 0.15) ** 2
FF = 1e-15

EXTRACTED = """
.subckt whirl_vco_core outp outn sp sn vg tail_fast vdd vss
X0 outp gate sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X1 outp sp sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X2 outn sn sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X3 sp sn sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X4 sn sp sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
C0 outp sp 50f
C1 outn sn 5e-14
C2 sn sp 25f
C3 sp vss 20f
C4 gate sp 10f
C5 sn vss 30f
C6 outn sp 5f
C7 outp vss 7f
.ends
"""


@pytest.fixture
def header(tmp_path):
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    return f".include {parameters}\n"


@pytest.mark.parametrize("text, value", [("50f", 50e-15), ("5e-14", 5e-14), ("1.2pF", 1.2e-12),
                                         ("3meg", 3e6), ("-2m", -2e-3)])
def test_spice_number(text, value):
    assert vco.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["fifty", "", "1.2.3f", "f5"])
def test_spice_number_garbled_raises(text):
    with pytest.raises(vco.BenchError):
        vco.spice_number(text)


def test_divider_counts_mim_and_wiring(header):
    halves = vco.divider(*vco.capacitances(vco.subcircuits(EXTRACTED), header)[:2])
    c1p, c2p, ratio_p = halves["p"]
    assert c1p == pytest.approx(UNIT + 50 * FF)
    # twice sp to sn, plus sp to vss and gate; sp to outn is a tank net
    assert c2p == pytest.approx(2 * (2 * UNIT + 25 * FF) + 30 * FF)
    assert ratio_p == pytest.approx(c2p / c1p)
    c1n, c2n, _ = halves["n"]
    assert c1n == pytest.approx(c1p)
    assert c2n == pytest.approx(c2p)


def test_worst_half_and_bench_figures(header):
    cells = vco.subcircuits(EXTRACTED.replace("C5 sn vss 30f", "C5 sn vss 400f"))
    ratio, c1 = vco.c2_over_c1(cells, header)
    expected = (2 * (2 * UNIT + 25 * FF) + 400 * FF) / (UNIT + 50 * FF)
    assert ratio == pytest.approx(expected)
    figures = dict(core_ratio.figures(cells, header))
    assert figures["c2_over_c1"] == pytest.approx(expected)
    assert figures["c2_over_c1_p"] < expected
    assert figures["wiring_sp_ff"] == pytest.approx(50 + 25 + 20 + 10 + 5)


def test_garbled_or_missing_capacitors_raise(header):
    with pytest.raises(vco.BenchError, match="SPICE number"):
        vco.c2_over_c1(vco.subcircuits(EXTRACTED.replace("50f", "fifty")), header)
    with pytest.raises(vco.BenchError, match="too short"):
        vco.c2_over_c1(vco.subcircuits(EXTRACTED.replace("C3 sp vss 20f", "C3 sp vss")), header)
    no_bridge = "\n".join(line for line in EXTRACTED.splitlines()
                          if not line.startswith(("X3", "X4", "C2")))
    with pytest.raises(vco.BenchError, match="holds no C2"):
        vco.c2_over_c1(vco.subcircuits(no_bridge), header)


def test_bench_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "core_ratio.py")],
                            capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
