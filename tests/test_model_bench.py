# ======================================================================
# test_model_bench.py  Known-answer tests of the model bench's readers
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl.model import Params
from whirl.spice import SimulationError



bench = load_bench("model")


def write_lpf(path, c1, c2, r1=19e3, rows=True):
    current = bench.FORCED_CURRENT
    total, tau = c1 + c2, r1 * c1 * c2 / (c1 + c2)
    time = np.concatenate([np.linspace(0, 5e-9, 20), 5e-9 + np.geomspace(1e-12, 3e-6, 6000)])
    after = np.clip(time - 5e-9, 0, None)
    vtune = current * after / total + current * r1 * (c1 / total) ** 2 * (1 - np.exp(-after / tau))
    with open(path, "w") as handle:
        handle.write("time v(vt0) v(xl0.rc) v(vt1) v(xl1.rc)\n")
        if rows:
            for t, v in zip(time, vtune):
                handle.write(f"{t:.9e} {v:.9e} {v:.9e} {v:.9e} {v:.9e}\n")


def test_filter_caps_known_answer(tmp_path):
    write_lpf(tmp_path / "lpf.txt", 40e-12, 1.33e-12)
    c1, c2 = bench.filter_caps(tmp_path)
    assert c1 == pytest.approx(40e-12, rel=0.02)
    assert c2 == pytest.approx(1.33e-12, rel=0.05)


def test_filter_caps_garbled(tmp_path):
    write_lpf(tmp_path / "lpf.txt", 40e-12, 1.33e-12, rows=False)
    with pytest.raises((SimulationError, bench.BenchError)):
        bench.filter_caps(tmp_path)


def test_filter_caps_missing(tmp_path):
    with pytest.raises((SimulationError, bench.BenchError)):
        bench.filter_caps(tmp_path)


def write_shunt(path, hold, shunt, frequency=100e6):
    """One-point .ac table as wrdata writes it: each current as a real and an imaginary column."""
    omega = 2 * np.pi * frequency
    with open(path, "w") as handle:
        handle.write("frequency i(Vhold_a) i(Vhold_a) i(Vshunt) i(Vshunt)\n")
        handle.write(f"{frequency:.6e} 1e-9 {-omega * hold:.6e} 2e-9 {-omega * shunt:.6e}\n")


def test_shunt_caps_known_answer(tmp_path):
    write_shunt(tmp_path / "shunt.txt", 0.22e-12, 0.40e-12)
    found = bench.shunt_caps(tmp_path / "shunt.txt")
    assert found["hold_f"] == pytest.approx(0.22e-12, rel=1e-3)
    assert found["shunt_f"] == pytest.approx(0.40e-12, rel=1e-3)


def test_shunt_caps_swapped_sign(tmp_path):
    write_shunt(tmp_path / "shunt.txt", -0.22e-12, -0.40e-12)
    with pytest.raises(bench.BenchError):
        bench.shunt_caps(tmp_path / "shunt.txt")


def test_shunt_caps_missing(tmp_path):
    with pytest.raises((SimulationError, bench.BenchError)):
        bench.shunt_caps(tmp_path / "shunt.txt")


def settling_errors(start, settle_at, size=400):
    """Phase comparisons every 10 ns that stay 20 ps off until settle_at."""
    times = start + 10e-9 * np.arange(1, size + 1)
    return [(t, 20e-12 if t < settle_at else 1e-12) for t in times]


def test_settle_after_known_answer():
    value = bench.settle_after(settling_errors(1e-6, 2.5e-6), 1e-6, "case")
    assert 1.49e-6 < value < 1.51e-6


def test_settle_after_never_settles():
    errors = [(1e-6 + 10e-9 * k, 20e-12 * (-1) ** k) for k in range(1, 400)]
    with pytest.raises(bench.BenchError):
        bench.settle_after(errors, 1e-6, "case")


def result(cold_locked=True, relocks=(1.0e-6, 1.8e-6)):
    cases = []
    exit_at = 100e-6
    for index, settle in enumerate(relocks):
        cases.append({"error_v": (-1) ** index * 0.025, "residual_s": 1e-10 * index,
                      "entered": True, "exit_s": exit_at,
                      "errors": settling_errors(exit_at, exit_at + settle)})
    return {"cold_locked": cold_locked, "release_s": 0.0,
            "cold_errors": settling_errors(0.0, 12e-6, 2000), "cases": cases}


def test_controller_figures_worst_relock_both_orders():
    for relocks in ((1.0e-6, 1.8e-6), (1.8e-6, 1.0e-6)):
        cold, relock, _ = bench.controller_figures(result(relocks=relocks))
        assert cold == pytest.approx(12e-6, abs=20e-9)
        assert relock == pytest.approx(1.8e-6, abs=20e-9)


def test_controller_figures_without_lock_fail():
    with pytest.raises(bench.BenchError):
        bench.controller_figures(result(cold_locked=False))


def test_count_start_known_answer():
    found = bench.count_start({"release_s": 1e-6, "count_s": 8.7e-6,
                               "count_vtune_error_v": -1.2e-3})
    assert found == (pytest.approx(-1.2e-3), pytest.approx(7.7e-6))


@pytest.mark.parametrize("given", [
    {"release_s": 1e-6},
    {"release_s": 1e-6, "count_s": 8.7e-6, "count_vtune_error_v": float("nan")},
    {"release_s": 1e-6, "count_s": 0.5e-6, "count_vtune_error_v": 0.0},
    {"release_s": 1e-6, "count_s": "x", "count_vtune_error_v": 0.0},
])
def test_count_start_missing_or_garbled_fails(given):
    with pytest.raises(bench.BenchError):
        bench.count_start(given)


def test_relock_cases_cover_both_signs_and_the_range():
    params = Params.nominal()
    cases = bench.relock_cases(params)
    assert len(cases) == 2 * bench.REALIGN_PHASES
    assert {error for error, _ in cases} == {-bench.HOLD_ERROR_V, bench.HOLD_ERROR_V}
    residuals = [residual for _, residual in cases]
    assert min(residuals) == pytest.approx(params.realign_low_s)
    assert max(residuals) == pytest.approx(params.realign_high_s)


def test_loop_figures_pick_the_worst_point_of_every_code():
    params = Params.nominal()
    figures = bench.loop_figures(params, codes=(0, 1, 2, 3))
    points = [name for name in figures if name.startswith("bandwidth_") and name != "bandwidth_mhz"]
    assert {"bandwidth_low_mhz", "bandwidth_high_mhz", "bandwidth_low_code00_mhz",
            "bandwidth_high_code10_mhz"} <= set(points)
    assert figures["bandwidth_mhz"] in [figures[name] for name in points]
    peaks = [figures[name] for name in figures
             if name.startswith("peaking_") and name != "peaking_db"]
    assert figures["peaking_db"] == max(peaks)
    assert figures["kvco_low_mhz_per_v"] != figures["kvco_high_mhz_per_v"]


def test_loop_figures_judge_only_the_codes_given():
    params = Params.nominal()
    one = bench.loop_figures(params, codes=(1,))
    every = bench.loop_figures(params, codes=(0, 1, 2, 3))
    assert not any("_code" in name for name in one)
    assert every["peaking_db"] >= one["peaking_db"]


def test_loop_figures_raise_the_pump_at_the_top():
    params = Params.nominal()
    figures = bench.loop_figures(params)
    up, _ = params.pump_currents(0, False)
    base, _ = params.pump_currents(1, False)
    assert figures["icp_low_ua"] == pytest.approx(0.5e6 * sum(params.pump_currents(1, False)))
    assert figures["icp_high_ua"] / figures["icp_low_ua"] == pytest.approx(up / base)
    band, _ = params.lock_point()
    unstepped = params.loop(band, params.vt_hi_v, 1).bandwidth_hz() / 1e6
    assert figures["bandwidth_high_mhz"] > 1.2 * unstepped


# ---- Phase step against the transistor loop ---------------------------

SETTLING = {"step_s": 200e-12, "release_s": 60e-9, "tolerance_s": 5e-12, "settled_count": 5,
            "gear_cycles": 160, "record_end_s": 1.96e-6}


def test_step_band_table_takes_the_loop_curve():
    vtunes = np.round(np.arange(0.40, 1.301, 0.05), 3)
    curve = 2.3e9 + 90e6 * (vtunes - 0.4)
    centres = [2.0e9 + 40e6 * code for code in range(16)]
    grid, table = bench.step_band_table(7, centres, vtunes, curve)
    assert grid == tuple(vtunes)
    assert table[7] == pytest.approx(curve)
    assert table[3] == (centres[3],) * vtunes.size
    params = Params(band_vtunes_v=grid, band_hz=table)
    assert params.frequency(7, 0.825) == pytest.approx(2.3e9 + 90e6 * 0.425)


@pytest.mark.parametrize("band, count, points", [(16, 16, 19), (7, 15, 19), (7, 16, 18)])
def test_step_band_table_garbled(band, count, points):
    vtunes = np.round(np.arange(0.40, 1.301, 0.05), 3)
    with pytest.raises(bench.BenchError):
        bench.step_band_table(band, [2.4e9] * count, vtunes, np.full(points, 2.4e9))


def test_settle_error_pct_known_values_and_sign():
    assert bench.settle_error_pct(1.5, 1.0) == pytest.approx(50.0)
    assert bench.settle_error_pct(1.0, 1.5) == pytest.approx(-100.0 / 3)
    assert bench.settle_error_pct(0.9e-6, 1.2e-6) == pytest.approx(-25.0)


@pytest.mark.parametrize("transistor", [0.0, None, "", float("nan"), -1.0])
def test_settle_error_pct_without_transistor_figure(transistor):
    with pytest.raises(bench.BenchError):
        bench.settle_error_pct(1.0, transistor)


def test_settle_error_pct_without_model_figure():
    with pytest.raises(bench.BenchError):
        bench.settle_error_pct(None, 1.0)


def test_settle_from_known_answer():
    times = 65e-9 + 10e-9 * np.arange(190)
    offsets = np.where(times < 0.5e-6, 30e-12, 2e-12)
    settle = bench.settle_from(times, offsets, SETTLING)
    assert settle == pytest.approx(0.5e-6 - 60e-9, abs=10e-9)


def test_settle_from_never_settles():
    times = 65e-9 + 10e-9 * np.arange(190)
    offsets = 20e-12 * (-1.0) ** np.arange(190)
    with pytest.raises(bench.BenchError):
        bench.settle_from(times, offsets, SETTLING)


def test_step_settling_matches_first_comparison():
    params = Params.nominal()
    band, _ = params.lock_point()
    start = {"band": band, "vt_code": 32, "first_offset_s": -350e-12}
    result = bench.step_settling(params, start, SETTLING)
    times, offsets = result["time_s"], result["offset_s"]

    # first comparison on the stepped reference edge after release
    assert times[0] == pytest.approx(65.2e-9, abs=1e-12)
    assert offsets[0] == pytest.approx(-350e-12, abs=0.1e-12)
    assert np.all(np.diff(times) == pytest.approx(10e-9, abs=1e-12))
    assert times[-1] <= SETTLING["record_end_s"]
    assert 0 < result["settle_s"] < SETTLING["record_end_s"] - SETTLING["release_s"]

    # an error beyond the PFD on-time is compared on the same edges, without a slip
    wider = bench.step_settling(params, dict(start, first_offset_s=-700e-12), SETTLING)
    assert wider["time_s"][0] == pytest.approx(times[0], abs=1e-12)
    assert wider["offset_s"][0] == pytest.approx(-700e-12, abs=0.1e-12)

    # The start at tap 32 runs the oscillator fast, and the first pulse reaches
    # it only through the varactor branch's R3 C3, so the error grows by 13 ps
    # over the first cycle (1 ps when the oscillator read vtune). A slip
    # would add a whole VCO period.
    assert np.max(np.abs(wider["offset_s"])) < 720e-12


def test_step_settling_garbled_definition():
    params = Params.nominal()
    start = {"band": 7, "vt_code": 32, "first_offset_s": -350e-12}
    definition = {key: value for key, value in SETTLING.items() if key != "gear_cycles"}
    with pytest.raises(bench.BenchError):
        bench.step_settling(params, start, definition)


def test_step_start_without_trace():
    transistor = {"figures": {"lock_band": 7, "vt_code": 27},
                  "trace": {"time_s": np.array([]), "offset_s": np.array([])}}
    with pytest.raises(bench.BenchError):
        bench.step_start(transistor)


# ---- Static charge -----------------------------------------------------

def static_table(cycles, charges, slope=600e-6, delay=25e-12, vdd=1.8):
    """Edges and pump current of a known charge per cycle: charge + slope * skew."""
    step, period, edge = 1e-12, 10e-9, 40e-12
    stop = bench.STATIC_START_S + (len(cycles) + 0.5) * period
    time = np.arange(0.0, stop, step)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, (name, _, _, skew, _) in enumerate(cycles):
        rise = bench.STATIC_START_S + index * period
        for wave, at in ((ref, rise), (div, rise + skew - delay)):
            wave += vdd * (np.clip((time - at) / edge, 0, 1)
                           - np.clip((time - at - period / 2) / edge, 0, 1))
        window = (time >= rise) & (time < rise + 500e-12)
        current[window] += (charges[name] + slope * (skew - delay)) / 500e-12
    return {"time": time, "v(ref)": ref, "v(clk_div)": div, "i(vcharge)": current}


def test_static_figures_known_answer():
    cycles = bench.static_schedule(list(bench.GEAR_STATES.items()))
    charges = {"gear": -7e-15, "free": 0.5e-15}
    found = bench.static_figures(static_table(cycles, charges), cycles, 1.8)
    for name, charge in charges.items():
        assert found[name]["charge_c"] == pytest.approx(charge, abs=0.05e-15)
        assert found[name]["slope_a"] == pytest.approx(600e-6, rel=0.01)
        assert found[name]["offset_s"] == pytest.approx(-charge / 600e-6, abs=0.1e-12)


def test_static_figures_missing_and_garbled():
    cycles = bench.static_schedule(list(bench.GEAR_STATES.items()))
    table = static_table(cycles, {"gear": -7e-15, "free": 0.5e-15})
    missing = {key: value for key, value in table.items() if key != "i(vcharge)"}
    with pytest.raises(bench.pump.MeasureError):
        bench.static_figures(missing, cycles, 1.8)
    garbled = dict(table, **{"i(vcharge)": np.where(table["time"] > 100e-9, np.nan, 0.0)})
    with pytest.raises(bench.BenchError):
        bench.static_figures(garbled, cycles, 1.8)
    short = {key: value[: value.size // 2] for key, value in table.items()}
    with pytest.raises(bench.BenchError):
        bench.static_figures(short, cycles, 1.8)


def test_static_figures_start_away_from_the_tap():
    cycles = bench.static_schedule(list(bench.GEAR_STATES.items()))
    table = static_table(cycles, {"gear": -7e-15, "free": 0.5e-15})
    start = bench.static_start(0.85, 1.8)
    held = dict(table, **{"v(vtune)": np.full_like(table["time"], start)})
    assert bench.static_figures(held, cycles, 1.8, start)["free"]["charge_c"] == \
        pytest.approx(0.5e-15, abs=0.05e-15)
    dropped = dict(table, **{"v(vtune)": np.full_like(table["time"], 0.135)})
    with pytest.raises(bench.BenchError):
        bench.static_figures(dropped, cycles, 1.8, start)


# ---- Varactor load on vtune ------------------------------------------

def branch_admittance(frequency, r, c):
    omega = 2 * np.pi * frequency
    return 1j * omega * c / (1 + 1j * omega * r * c)


def test_series_branch_known_answer():
    frequency = np.geomspace(100e3, 100e6, 61)
    found = bench.series_branch(frequency, branch_admittance(frequency, 1.15e3, 5.16e-12))
    assert found["vtune_load_ohm"] == pytest.approx(1.15e3, rel=1e-6)
    assert found["vtune_load_f"] == pytest.approx(5.16e-12, rel=1e-6)
    assert found["fit_error"] < 1e-9


def test_series_branch_of_a_plain_capacitor():
    frequency = np.geomspace(100e3, 100e6, 61)
    found = bench.series_branch(frequency, 2j * np.pi * frequency * 2.5e-12)
    assert found["vtune_load_ohm"] == pytest.approx(0.0, abs=1e-3)
    assert found["vtune_load_f"] == pytest.approx(2.5e-12, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "inductive", "shape"])
def test_series_branch_garbled_raises(garble):
    frequency = np.geomspace(100e3, 100e6, 61)
    admittance = branch_admittance(frequency, 1.15e3, 5.16e-12)
    if garble == "short":
        frequency, admittance = frequency[-12:], admittance[-12:]
    elif garble == "nan":
        admittance[3] = np.nan
    elif garble == "inductive":
        admittance = np.conj(admittance)
    else:
        admittance = admittance[:-1]
    with pytest.raises(bench.BenchError):
        bench.series_branch(frequency, admittance)
