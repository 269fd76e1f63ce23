# ======================================================================
# test_powerup.py  Figures of the power-up run
# ======================================================================
import numpy as np
import pytest

from bench_loader import load_bench

bench = load_bench("powerup")

VDD = 1.8
PERIOD = 10e-9


def synthetic(first=1.2e-6, fall_edges=66, tail_final=7e-3, tau=0.1e-6, stop=3.2e-6,
              glitch=None):
    """A run whose clk_div starts at first, tail_fast falls at the counted edge,
    and whose tail rises as 1 - exp(-(t - 1 us) / tau) with a 2.4 GHz ripple."""
    time = np.arange(0.0, stop, 5e-12)
    clk = np.where((time >= first) & (((time - first) % PERIOD) < PERIOD / 2), VDD, 0.0)
    if glitch is not None:
        clk = np.where((time > glitch) & (time < glitch + 2e-9), VDD, clk)
    release = bench.RELEASE_S
    counted = first + PERIOD * np.arange(400)
    counted = counted[counted > release]
    fall = counted[fall_edges - 1]
    fast = np.where(time < fall, VDD, 0.0)
    rise = np.clip(time - 1e-6, 0, None)
    tail = tail_final * (1 - np.exp(-rise / tau)) * (1 + 0.1 * np.sin(2 * np.pi * 4.8e9 * time))
    share = [0.4, 0.4, 0.2]
    table = {"time": time, "v(clk_div)": clk, "v(tail_fast)": fast,
             "v(xvco.xtail.mgate)": np.full(time.shape, 0.7601),
             "v(xvco.xtail.diode)": np.full(time.shape, 0.7600)}
    for probe, part in zip(bench.PROBES, share):
        table[probe] = part * tail
    return table, fall


def test_window_mean_removes_the_ripple():
    time = np.arange(0.0, 200e-9, 2e-12)
    value = 5e-3 + 1e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    grid, mean = bench.window_mean(time, value, 10e-9)
    assert np.allclose(mean, 5e-3, rtol=2e-3)
    assert grid[0] == pytest.approx(10e-9)


def test_known_answer():
    table, fall = synthetic()
    found = bench.figures(table, VDD)
    assert found["powerup_first_edge_us"] == pytest.approx(1.2, abs=1e-3)
    assert found["powerup_fast_fall_us"] == pytest.approx(fall * 1e6, abs=1e-3)
    # 1 % of the final is reached ln(100) tau after 1 us, plus the 10 ns window
    assert found["powerup_tail_settle_us"] == pytest.approx(1 + 0.1 * np.log(100) + 0.01,
                                                            abs=0.01)
    assert found["powerup_tail_ma"] == pytest.approx(7.0, rel=2e-3)
    assert found["powerup_after_fall_ok"] == 1
    assert found["powerup_gate_offset_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["powerup_clk_period_ns"] == pytest.approx(10, rel=1e-3)


def test_ramp_glitch_is_not_the_first_edge():
    table, _ = synthetic(glitch=0.5e-6)
    found = bench.figures(table, VDD)
    assert found["powerup_first_edge_us"] == pytest.approx(1.2, abs=1e-3)


def test_slow_tail_after_the_fall_is_flagged():
    table, _ = synthetic(tau=0.5e-6, stop=3.2e-6)
    found = bench.figures(table, VDD)
    assert found["powerup_after_fall_ok"] == 0
    assert found["powerup_after_fall_pct"] > 1


def test_no_clock_or_no_fall_fails():
    table, _ = synthetic()
    silent = dict(table, **{"v(clk_div)": np.zeros_like(table["time"])})
    with pytest.raises(bench.BenchError, match="never ran"):
        bench.figures(silent, VDD)
    held = dict(table, **{"v(tail_fast)": np.full_like(table["time"], VDD)})
    with pytest.raises(bench.BenchError, match="never fell"):
        bench.figures(held, VDD)
    short = table["time"] < 2.1e-6
    with pytest.raises(bench.BenchError, match="after tail_fast falls"):
        bench.figures({name: values[short] for name, values in table.items()}, VDD)


def test_unrecorded_tail_fails():
    table, _ = synthetic()
    flat = dict(table, **{probe: np.full_like(table["time"], 2e-3) for probe in bench.PROBES})
    with pytest.raises(bench.BenchError, match="not recorded"):
        bench.figures(flat, VDD)


def test_counter_falls_at_the_counted_edge():
    text = bench.deck("h.spice", "n.spice", VDD)
    edges = bench.SYNC_EDGES + bench.AMPLITUDE_EDGES
    assert f"i_count={1000 - edges + 1}" in text
    assert "Xvco vtune band3 band2 band1 band0 itail1 itail0 vco_en tail_fast ibias" in text
