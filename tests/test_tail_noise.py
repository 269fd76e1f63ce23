# ======================================================================
# test_tail_noise.py  Reading of the tail source's noise deck
# ======================================================================
import numpy as np
import pytest

from bench_loader import load_bench

bench = load_bench("tail_noise")

MOSFET = "onoise.m.xtail.{}.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xtail.{}.x0.rbody"


def write_table(path, columns):
    names = ["frequency", *columns]
    rows = np.column_stack([columns_frequency(columns)] + list(columns.values()))
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def columns_frequency(columns):
    return np.logspace(3, 7, len(next(iter(columns.values()))))


def flat_table(mirror, filter_r, diode):
    """A noise table whose three generators are flat in frequency (A/sqrt(Hz))."""
    size = 41
    columns = {
        MOSFET.format("xmsa"): np.full(size, mirror),
        MOSFET.format("xmsa") + ".id": np.full(size, mirror),
        MOSFET.format("xmsa") + ".1overf": np.full(size, 0.0),
        RESISTOR.format("xrf"): np.full(size, filter_r),
        RESISTOR.format("xrf") + "_thermal": np.full(size, filter_r),
        MOSFET.format("xmd"): np.full(size, diode),
    }
    total = np.sqrt(mirror ** 2 + filter_r ** 2 + diode ** 2)
    columns["onoise_spectrum"] = np.full(size, total)
    return columns


def test_groups_known_answer(tmp_path):
    path = tmp_path / "tail_noise.dat"
    write_table(path, flat_table(1e-10, 2e-10, 3e-10))
    found = bench.densities(bench.read_noise(path))
    at = found[1e6]
    # each generator counted once, by its total, not again by its parts
    assert at["mirror"] == pytest.approx(1e-20, rel=1e-4)
    assert at["filter"] == pytest.approx(4e-20, rel=1e-4)
    assert at["diode"] == pytest.approx(9e-20, rel=1e-4)
    assert at["total"] == pytest.approx(14e-20, rel=1e-4)


def test_parts_that_miss_the_total_fail(tmp_path):
    columns = flat_table(1e-10, 2e-10, 3e-10)
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 2
    path = tmp_path / "tail_noise.dat"
    write_table(path, columns)
    with pytest.raises(bench.BenchError, match="do not add up"):
        bench.densities(bench.read_noise(path))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="no such"):
        bench.read_noise(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("frequency onoise_spectrum\n1e3 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(path)


def test_probe_brings_out_the_mirror():
    netlist = (".subckt whirl_vco_tail sp sn outp outn ibias vco_en tail_fast itail1 itail0 vdd vss\n"
               "XMsa mirror mgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
               ".ends whirl_vco_tail\n")
    text, ports = bench.probe_cell(netlist)
    assert ports[-1] == "mirror"
    assert text.startswith(".subckt whirl_vco_tail_probe ")
    assert bench.instance(ports).split()[-2:] == ["mirror", "whirl_vco_tail_probe"]
    with pytest.raises(bench.BenchError, match="no node named mirror"):
        bench.probe_cell(netlist.replace("XMsa mirror", "XMsa drain"))
