# ======================================================================
# test_bias_noise.py  Tail network and bias-line noise measurement
# ======================================================================
import importlib.util
import math

import numpy as np
import pytest

from whirl import isf
from whirl import phase_noise as pn
from whirl.isf import Isf, IsfError
from whirl.phase_noise import PhaseNoiseError

F0 = 2.4e9
QMAX = 2.8e-12
GRID = np.logspace(3, 9, 61)


def jitter_bench():
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("bench_jitter", ROOT / "benches" / "jitter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist_cells(bench, replace=None):
    from conftest import ROOT
    text = "".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                   for cell in ("whirl_vco", "whirl_vco_core", "whirl_vco_tail", "whirl_varactor"))
    if replace:
        text = text.replace(*replace)
    return bench.vco.subcircuits(text)


# ---- Network noise through the ISF ------------------------------------

def square_isf(dc, swing):
    """An ISF of dc + swing over the first half cycle and dc - swing over the second."""
    tau = np.arange(32) / 32
    return Isf(tau, np.where(tau < 0.5, dc + swing, dc - swing), QMAX)


def test_network_slow_part_takes_the_dc_isf():
    source = square_isf(0.1, 0.5)
    density = 1e-17 * (1e3 / GRID) ** 2 + 1e-22
    level = isf.network_noise(np.array([1e5]), source, GRID, density)[0]
    slow = 1e-17 * (1e3 / 1e5) ** 2
    expected = ((0.1 / QMAX) ** 2 * slow + (source.rms() / QMAX) ** 2 * 1e-22) / (
        2 * (2 * math.pi * 1e5) ** 2)
    assert level == pytest.approx(expected, rel=1e-3)


def test_network_white_floor_takes_the_rms_isf():
    source = square_isf(-0.05, 0.5)
    level = isf.network_noise(np.array([3e6]), source, GRID, np.full(GRID.shape, 4e-22))[0]
    expected = (math.sqrt(0.05 ** 2 + 0.5 ** 2) / QMAX) ** 2 * 4e-22 / (2 * (2 * math.pi * 3e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-6)


def test_network_outside_its_run_raises():
    with pytest.raises(IsfError, match="outside"):
        isf.network_noise(np.array([2e9]), square_isf(0.1, 0.5), GRID, np.full(GRID.shape, 1e-22))


def test_network_negative_density_raises():
    density = np.full(GRID.shape, 1e-22)
    density[5] = -1e-22
    with pytest.raises(IsfError, match="negative"):
        isf.network_noise(np.array([1e6]), square_isf(0.1, 0.5), GRID, density)


# ---- Frequency noise -------------------------------------------------

def test_white_frequency_noise():
    # 100 Hz^2/Hz of frequency noise gives 100 / (2 1e12) at 1 MHz
    level = pn.frequency_noise(np.array([1e6, 1e7]), GRID, np.full(GRID.shape, 100.0))
    assert level[0] == pytest.approx(5e-11, rel=1e-9)
    assert level[1] == pytest.approx(5e-13, rel=1e-9)


def test_frequency_noise_garbled_raises():
    density = np.full(GRID.shape, 100.0)
    density[3] = np.nan
    with pytest.raises(PhaseNoiseError, match="finite"):
        pn.frequency_noise(np.array([1e6]), GRID, density)
    with pytest.raises(PhaseNoiseError, match="densities"):
        pn.frequency_noise(np.array([1e6]), GRID, density[:10])


# ---- Noise contributions ---------------------------------------------

TABLE = ("frequency frequency onoise_spectrum "
         "onoise.m.xbias.xmp3.msky130_fd_pr__pfet_01v8 "
         "onoise.m.xbias.xmp3.msky130_fd_pr__pfet_01v8.1overf "
         "onoise_r.xvco.xtail.xrf.x0.rbody onoise_r.xvco.xtail.xrf.x0.rbody_thermal "
         "onoise_rin onoise_rin_1overf\n")


def test_contributions_keep_devices_and_drop_parts(tmp_path):
    bench = jitter_bench()
    path = tmp_path / "noise.dat"
    path.write_text(TABLE + " 1e3 1e3 5e-9 3e-9 2.9e-9 4e-9 4e-9 0 0\n"
                            " 1e4 1e4 5e-10 4e-10 1e-10 3e-10 3e-10 0 0\n")
    f, total, elements = bench.noise_contributions(path)
    assert sorted(elements) == ["rin", "xbias.xmp3.msky130_fd_pr__pfet_01v8",
                                "xvco.xtail.xrf.x0.rbody"]
    assert np.allclose(total, [25e-18, 25e-20])
    assert bench.part(elements, ["xvco.xtail"])[0] == pytest.approx(16e-18)
    assert bench.part(elements, ["xbias", "xvco"], exclude=["xvco.xtail.xrf"])[1] == \
        pytest.approx(16e-20)


def test_contributions_that_miss_the_total_raise(tmp_path):
    bench = jitter_bench()
    path = tmp_path / "noise.dat"
    path.write_text(TABLE + " 1e3 1e3 5e-9 3e-9 2.9e-9 2e-9 2e-9 0 0\n"
                            " 1e4 1e4 5e-10 4e-10 1e-10 3e-10 3e-10 0 0\n")
    with pytest.raises(bench.BenchError, match="miss the total"):
        bench.noise_contributions(path)


def test_missing_contributions_raise(tmp_path):
    bench = jitter_bench()
    with pytest.raises(bench.BenchError, match="no such"):
        bench.noise_contributions(tmp_path / "absent.dat")


def test_part_of_nothing_raises():
    bench = jitter_bench()
    with pytest.raises(bench.BenchError, match="no noise element"):
        bench.part({"xbias.xmp3": np.ones(2)}, ["xvco.xvar"])


# ---- Netlist reading -------------------------------------------------

def test_nodes_are_read_from_the_netlist():
    bench = jitter_bench()
    cells = netlist_cells(bench)
    assert bench.mirror_node(cells) == "xvco.xtail.mirror"
    lines = bench.line_nodes(cells)
    assert lines["gate"][0] == ["xvco.xvar.gaten", "xvco.xvar.gatep"]
    assert lines["vg"] == (["xvco.xcore.gate"],
                           ["xvco.xcore.xrg", "xvco.xcore.xmgn", "xvco.xcore.xmgp"])
    assert "xvco.xvar.xrcha" in lines["chana"][1]
    assert lines["pair"] == (["xvco.xtail.gate3", "xvco.xtail.gate4"],
                             ["xvco.xtail.xrg3", "xvco.xtail.xrg4", "xvco.xtail.xrb",
                              "xvco.xtail.xmd"])
    assert bench.pair_line(cells)[2] == "ibias"
    assert bench.mirror_gate(cells) == "xvco.xtail.mgate"
    assert bench.bypass_gates(cells) == ["xvco.xtail.hold"]


def test_enable_switch_is_told_from_the_standby_bypass():
    bench = jitter_bench()
    cells = netlist_cells(bench)
    gated = [inst for inst, model, pins in bench.cell_devices(cells, "whirl_vco_tail")
             if pins[1] == "vco_en"]
    assert len(gated) == 3
    assert bench.mirror_node(cells) == "xvco.xtail.mirror"


@pytest.mark.parametrize("replace", [
    ("XMen    tail   vco_en mirror", "XMen    tail   vdd    mirror"),
    ("XMen    tail   vco_en mirror", "XMen    tail   vco_en tail"),
    ("XMen    tail   vco_en mirror", "XMen    tail   vco_en diode"),
])
def test_netlist_without_an_enable_switch_raises(replace):
    bench = jitter_bench()
    cells = netlist_cells(bench, replace)
    with pytest.raises(bench.BenchError, match="enable switch"):
        bench.mirror_node(cells)


def test_pair_gates_from_two_bias_nets_raise():
    bench = jitter_bench()
    cells = netlist_cells(bench, ("XRg4    ibias  gate4", "XRg4    diode  gate4"))
    with pytest.raises(bench.BenchError, match="bias nets"):
        bench.pair_line(cells)


def test_netlist_without_a_varactor_raises():
    bench = jitter_bench()
    cells = netlist_cells(bench, ("whirl_varactor", "whirl_other"))
    with pytest.raises(bench.BenchError, match="whirl_varactor"):
        bench.line_nodes(cells)


# ---- Step sensitivities ----------------------------------------------

def step_tables(bench, gains, drift=2e12, noisy_line=None):
    """A stepped run and its twin whose frequency follows known gains (Hz/V).

    Both drift by drift Hz/s, so only the steps tell the gains."""
    names = list(gains)
    times = bench.step_times(len(names))
    stop = times[-1] + bench.LINE_SEGMENT
    time = np.arange(0.0, stop, 1 / (50 * F0))
    tables = []
    for size in (bench.LINE_STEP, 0.0):
        frequency = F0 + drift * time
        table = {"time": time}
        for k, name in enumerate(names):
            moved = size * (time >= times[k]) if name != noisy_line else 0 * time
            frequency = frequency + gains[name] * moved
            table[f"v(n{k})"] = 1.0 + moved
        phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(
            0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
        table["v(outp)"], table["v(outn)"] = 0.5 * np.sin(phase), -0.5 * np.sin(phase)
        tables.append(table)
    lines = {name: ([f"n{k}"], []) for k, name in enumerate(names)}
    return tables, lines


def test_step_sensitivities_are_recovered_with_their_signs():
    bench = jitter_bench()
    gains = {"chana": -25e6, "chanb": -100e6, "gate": 90e6, "vg": 170e6}
    (stepped, still), lines = step_tables(bench, gains)
    found = bench.sensitivities(stepped, still, lines)
    for name, gain in gains.items():
        assert found[name] == pytest.approx(gain, rel=0.01)


def test_a_line_that_does_not_move_raises():
    bench = jitter_bench()
    (stepped, still), lines = step_tables(bench, {"chana": -25e6, "vg": 170e6}, noisy_line="vg")
    with pytest.raises(bench.BenchError, match="vg line moved"):
        bench.sensitivities(stepped, still, lines)


def test_a_short_step_run_raises():
    bench = jitter_bench()
    (stepped, still), lines = step_tables(bench, {"chana": -25e6, "vg": 170e6})
    short = {name: values[: values.size // 2] for name, values in stepped.items()}
    with pytest.raises(bench.BenchError, match="before its last window"):
        bench.sensitivities(short, still, lines)


def offset_tables(bench, gain, offset, drift=2e12):
    """A run started with its line offset and the still run, both drifting alike."""
    time = np.arange(0.0, bench.LINE_FIRST_STEP, 1 / (50 * F0))
    tables = []
    for size in (offset, 0.0):
        frequency = F0 + drift * time + gain * size
        phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(
            0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
        tables.append({"time": time, "v(g3)": 1.1 + size + 0.6 * np.sin(phase),
                       "v(g4)": 1.1 + size - 0.6 * np.sin(phase),
                       "v(outp)": 0.5 * np.sin(phase), "v(outn)": -0.5 * np.sin(phase)})
    return tables


@pytest.mark.parametrize("gain", [-30e6, 12e6])
def test_offset_sensitivity_is_recovered_with_its_sign(gain):
    bench = jitter_bench()
    offset, still = offset_tables(bench, gain, bench.LINE_STEP)
    found = bench.offset_sensitivity(offset, still, ["g3", "g4"], "pair")
    assert found == pytest.approx(gain, rel=0.01)


def test_an_offset_that_did_not_reach_the_line_raises():
    bench = jitter_bench()
    offset, still = offset_tables(bench, 12e6, 0.2 * bench.LINE_STEP)
    with pytest.raises(bench.BenchError, match="pair line moved"):
        bench.offset_sensitivity(offset, still, ["g3", "g4"], "pair")


def test_an_offset_run_without_its_line_raises():
    bench = jitter_bench()
    offset, still = offset_tables(bench, 12e6, bench.LINE_STEP)
    del offset["v(g4)"]
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.offset_sensitivity(offset, still, ["g3", "g4"], "pair")


def test_resistor_strips_are_followed_to_the_far_end():
    bench = jitter_bench()
    res = "sky130_fd_pr__res_high_po_0p35"
    devices = [("x1", res, ["gate", "n1", "vss"]),
               ("x2", res, ["n1", "n2", "vss"]),
               ("x3", res, ["n2", "vg", "vss"]),
               ("x4", "sky130_fd_pr__cap_mim_m3_1", ["gate", "vss"]),
               ("x5", res, ["vg", "other", "vss"]),
               ("x6", "sky130_fd_pr__nfet_01v8", ["n9", "gate", "n8", "vss"])]
    assert bench.resistor_chain(devices, ["vg", "vss"], ["gate"]) == ["x1", "x2", "x3"]
    # a strip node that a third device joins ends the walk there
    devices.append(("x7", "sky130_fd_pr__cap_mim_m3_1", ["n1", "vss"]))
    assert bench.resistor_chain(devices, ["vg", "vss"], ["gate"]) == ["x1"]
