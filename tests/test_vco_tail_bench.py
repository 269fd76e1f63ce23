# ======================================================================
# test_vco_tail_bench.py  Known answers for the tail bench's reader
# ======================================================================
import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl.spice import SimulationError, read_table


tail = load_bench("vco_tail")

TANK_HZ = 2.4e9
TAIL_A = 3.5e-3


def waves(share=0.95, stop=20e-9, swap=False):
    """Drain currents that put share of the tail in M3 at each minimum of outp."""
    time = np.linspace(0.0, stop, 24001)
    phase = np.sin(2 * np.pi * TANK_HZ * time)
    m3 = TAIL_A * (0.5 - (share - 0.5) * phase)
    m4 = TAIL_A - m3
    if swap:
        m3, m4 = m4, m3
    return {"time": time, "v(outp)": 1.8 + 0.666 * phase,
            "i(Vmeterp)": m3, "i(Vmetern)": m4}


def test_known_share_and_current():
    share, tail_ma = tail.figures(waves(0.95))
    assert share == pytest.approx(95.0, abs=0.05)
    assert tail_ma == pytest.approx(3.5, rel=1e-3)


def test_swapped_meters_read_the_other_half():
    share, _ = tail.figures(waves(0.95, swap=True))
    assert share == pytest.approx(5.0, abs=0.05)


def test_missing_meter_fails():
    table = waves()
    del table["i(Vmetern)"]
    with pytest.raises(tail.BenchError, match="i\\(vmetern\\)"):
        tail.figures(table)


def test_short_run_fails():
    with pytest.raises(tail.BenchError, match="too short"):
        tail.figures(waves(stop=3e-9))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tail_steer.dat"
    path.write_text("1.0 2.0 3.0\n4.0 5.0 6.0\n")
    with pytest.raises(SimulationError):
        read_table(path)


vco = load_bench("vco")

FINGERS = [
    ("xvco.xtail.x0", "sky130_fd_pr__nfet_01v8", ["xvco.sp", "xvco.xtail.gate3", "xvco.xtail.tail", "0"]),
    ("xvco.xtail.x1", "sky130_fd_pr__nfet_01v8", ["xvco.xtail.tail", "xvco.xtail.gate3", "xvco.sp", "0"]),
    ("xvco.xtail.x2", "sky130_fd_pr__nfet_01v8", ["xvco.sn", "xvco.xtail.gate4", "xvco.xtail.tail", "0"]),
]


def test_fingers_of_both_orientations_add():
    probes = vco.terminal_probes(FINGERS, *vco.TAIL_M3)
    assert probes == ["@m.xvco.xtail.x0.msky130_fd_pr__nfet_01v8[id]",
                      "@m.xvco.xtail.x1.msky130_fd_pr__nfet_01v8[id]"]
    # ngspice reads 1 mA in each, the reversed finger included
    table = {probe: np.array([1e-3]) for probe in probes}
    assert vco.summed(table, probes)[0] == pytest.approx(2e-3)


def test_no_device_on_the_gate_fails():
    with pytest.raises(vco.BenchError, match="no device"):
        vco.terminal_probes(FINGERS, "xvco.xtail.diode", "xvco.xtail.diode")
