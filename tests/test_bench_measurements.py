# ======================================================================
# test_bench_measurements.py  Known answers for the benches' own readers
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl import measure
from whirl.measure import MeasureError
from whirl.spice import SimulationError


PS = 1e-12
NS = 1e-9
US = 1e-6
VDD = 1.8
T_VCO = 1 / 2.4e9


load = load_bench


vco = load("vco")
divider = load("divider")
pump = load("pump")
bias = load("bias")
gatecell = load("gatecell")


def logic(rises, highs, rise_edge=30 * PS, fall_edge=None, stop=None, high=VDD):
    """Breakpoints of a 0 to high logic wave with linear edges centred on each event."""
    fall_edge = rise_edge if fall_edge is None else fall_edge
    times, values = [0.0], [0.0]
    for rise, width in zip(rises, highs):
        times += [rise - rise_edge / 2, rise + rise_edge / 2,
                  rise + width - fall_edge / 2, rise + width + fall_edge / 2]
        values += [0.0, high, high, 0.0]
    if stop is not None:
        times.append(stop)
        values.append(0.0)
    return np.array(times), np.array(values)


def garbled(values, index=3):
    values = np.array(values, dtype=float)
    values[index] = np.nan
    return values


# ======================================================================
# Divider bench
# ======================================================================

# ---- Crossings -------------------------------------------------------

def test_divider_crossings_by_direction():
    time = np.array([0.0, 1, 2, 3, 4]) * NS
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert divider.crossings(time, wave, 0.9) == pytest.approx([0.5 * NS])
    assert divider.crossings(time, wave, 0.9, rising=False) == pytest.approx([2.5 * NS])
    assert divider.crossings(time, wave, 0.45) == pytest.approx([0.25 * NS])


def test_divider_crossings_none_is_empty_garbled_raises():
    time = np.array([0.0, 1, 2, 3]) * NS
    assert divider.crossings(time, np.zeros(4), 0.9).size == 0
    with pytest.raises(MeasureError):
        divider.crossings(time, garbled([0.0, 1.8, 0.0, 1.8], 1), 0.9)
    with pytest.raises(MeasureError):
        divider.crossings(time, np.array([0.0, 1.8]), 0.9)


def test_release_time_missing_raises():
    time = np.array([0.0, 1, 2]) * NS
    with pytest.raises(SimulationError, match="never released"):
        divider.release_time(time, np.zeros(3), VDD)


# ---- Exact division --------------------------------------------------
# rst2 is asserted from 1 to 3 ns. Before the release div toggles every
# nanosecond, after it every 24 input periods (10 ns at 2.4 GHz).

def division_case(periods=(24,) * 6, stop=80 * NS):
    rst_time, rst = logic([1 * NS], [2 * NS], stop=stop)
    rises = [1.2 * NS, 2.2 * NS]
    edge = 3.5 * NS
    for count in periods:
        rises.append(edge)
        edge += count * T_VCO
    highs = [0.3 * NS, 0.3 * NS] + [2 * NS] * (len(rises) - 2)
    div_time, div = logic(rises, highs, stop=stop)
    time = np.union1d(rst_time, div_time)
    return time, np.interp(time, div_time, div), np.interp(time, rst_time, rst)


def test_divides_exactly_by_24():
    time, div, rst2 = division_case()
    ok, edges = divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24)
    assert ok
    assert edges[0] == pytest.approx(3.5 * NS)
    assert len(edges) == 6


@pytest.mark.parametrize("periods", [(24, 12, 24, 24, 24), (24, 24, 48, 24, 24),
                                     (24, 24, 24, 24.3, 24), (24, 23.7, 24, 24, 24)])
def test_divides_exactly_rejects_a_wrong_period(periods):
    time, div, rst2 = division_case(periods)
    assert not divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24)[0]


def test_divides_exactly_within_tolerance():
    time, div, rst2 = division_case((24, 24.2, 23.8, 24, 24))
    assert divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24)[0]


def test_divides_exactly_skip_and_too_few_edges():
    time, div, rst2 = division_case((12, 24, 24, 24, 24, 24))
    assert not divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24)[0]
    assert divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24, skip=1)[0]
    time, div, rst2 = division_case((24, 24, 24))
    assert not divider.divides_exactly(time, div, rst2, VDD, T_VCO, 24)[0]


def test_divides_exactly_without_release_or_with_garbage():
    time, div, _ = division_case()
    assert not divider.divides_exactly(time, div, np.zeros_like(time), VDD, T_VCO, 24)[0]
    _, _, rst2 = division_case()
    with pytest.raises(MeasureError):
        divider.divides_exactly(time, garbled(div, 20), rst2, VDD, T_VCO, 24)


# ---- Kit cells -------------------------------------------------------

KIT = """* library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
"""


def test_kit_subset_keeps_only_the_named_cells():
    text = divider.kit_subset(KIT, {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1"})
    assert text.count(".subckt") == 2 and text.count(".ends") == 2
    assert "inv_1" not in text
    assert "X1 Y A VPWR VPB" in text


def test_kit_subset_missing_cell_raises():
    with pytest.raises(SimulationError, match="inv_4"):
        divider.kit_subset(KIT, {"sky130_fd_sc_hd__inv_4"})


# ---- Frequency search ------------------------------------------------

def test_highest_passing_finds_the_limit_on_the_fine_grid():
    assert divider.highest_passing(lambda f: f <= 5.93e9, 2.4e9, 1.6e9, 0.1e9, 10e9) \
        == pytest.approx(5.9e9, abs=1e6)
    assert divider.highest_passing(lambda f: f <= 2.75e9, 1.2e9, 0.8e9, 0.1e9, 6e9) \
        == pytest.approx(2.7e9, abs=1e6)
    assert divider.highest_passing(lambda f: f < 2.5e9, 2.4e9, 1.6e9, 0.1e9, 10e9) \
        == pytest.approx(2.4e9, abs=1e6)


def test_highest_passing_refuses_an_open_search():
    with pytest.raises(SimulationError, match="lowest"):
        divider.highest_passing(lambda f: False, 2.4e9, 1.6e9, 0.1e9, 10e9)
    with pytest.raises(SimulationError, match="top"):
        divider.highest_passing(lambda f: True, 2.4e9, 1.6e9, 0.1e9, 10e9)


def test_confirmed_highest_corrects_a_biased_estimate():
    for limit in (6.25e9, 5.65e9, 5.95e9):
        calls = []

        def exact(freq):
            calls.append(freq)
            return freq <= 5.93e9

        found = divider.confirmed_highest(lambda f: f <= limit, exact, 2.4e9, 1.6e9, 0.1e9, 10e9)
        assert found == pytest.approx(5.9e9, abs=1e6)
        assert min(abs(f - 5.9e9) for f in calls) < 1e6
        assert min(abs(f - 6.0e9) for f in calls) < 1e6
        assert len({round(f / 1e6) for f in calls}) == len(calls)
    calls = []
    divider.confirmed_highest(lambda f: f <= 5.95e9, lambda f: calls.append(f) or f <= 5.93e9,
                              2.4e9, 1.6e9, 0.1e9, 10e9)
    assert len(calls) == 2


def test_confirmed_highest_refuses_an_open_search():
    with pytest.raises(SimulationError, match="lowest"):
        divider.confirmed_highest(lambda f: f <= 3e9, lambda f: False, 2.4e9, 1.6e9, 0.1e9, 10e9)
    with pytest.raises(SimulationError, match="top"):
        divider.confirmed_highest(lambda f: f <= 9.95e9, lambda f: True, 2.4e9, 1.6e9, 0.1e9, 10e9)


# ---- Realignment and reference buffer --------------------------------

def test_realign_residuals_sign_and_nearest_edge():
    windows = [(9 * NS, 19 * NS), (29 * NS, 39 * NS)]
    releases = np.array([10 * NS, 30 * NS])
    div_edges = np.array([5 * NS, 10.3 * NS, 20.3 * NS, 39.8 * NS, 49.8 * NS])
    ref_edges = np.array([0.0, 10, 20, 30, 40, 50]) * NS
    residuals = divider.realign_residuals(windows, releases, div_edges, ref_edges)
    assert residuals == pytest.approx([0.3 * NS, -0.2 * NS])


def test_realign_residuals_faults_raise():
    ref_edges = np.array([0.0, 10]) * NS
    with pytest.raises(SimulationError, match="one release"):
        divider.realign_residuals([(0.0, 5 * NS)], np.array([1 * NS, 2 * NS]),
                                  np.array([3 * NS]), ref_edges)
    with pytest.raises(SimulationError, match="after a release"):
        divider.realign_residuals([(0.0, 5 * NS)], np.array([1 * NS]),
                                  np.array([0.5 * NS]), ref_edges)
    with pytest.raises(SimulationError):
        divider.realign_residuals([(0.0, 5 * NS)], np.array([1 * NS]),
                                  np.array([3 * NS]), np.array([]))


@pytest.mark.parametrize("residuals, worst", [([-211.6e-12, 100e-12, 5e-12], -211.6e-12),
                                              ([211.6e-12, -100e-12, 5e-12], 211.6e-12),
                                              ([5e-12, -100e-12, 211.6e-12], 211.6e-12),
                                              ([5e-12, 100e-12, -211.6e-12], -211.6e-12)])
def test_worst_residual_keeps_its_sign(residuals, worst):
    assert divider.worst_residual(residuals) == pytest.approx(worst)


@pytest.mark.parametrize("residuals", [[], [1e-12, np.nan]])
def test_worst_residual_empty_or_garbled_raises(residuals):
    with pytest.raises(SimulationError):
        divider.worst_residual(residuals)


# ---- Reference time-out ----------------------------------------------
# Syncs at 8 and 83 ns, rst2 held until 35 and 112 ns. div is forced high
# just after each sync, then runs from 45 and 121 ns.

def timeout_case(first_period=24, second_release=112 * NS):
    sync_time, sync = logic([8 * NS, 83 * NS], [2 * NS, 2 * NS], stop=160 * NS)
    rst_time, rst = logic([8.2 * NS, 83.2 * NS], [26.8 * NS, second_release - 83.2 * NS],
                          stop=160 * NS)
    rises = [8.3 * NS, 45 * NS, 45 * NS + first_period * T_VCO, 83.3 * NS, 121 * NS,
             121 * NS + 24 * T_VCO]
    div_time, div = logic(rises, [2 * NS] * len(rises), stop=160 * NS)
    time = np.union1d(np.union1d(sync_time, rst_time), div_time)
    return (time, np.interp(time, sync_time, sync), np.interp(time, rst_time, rst),
            np.interp(time, div_time, div))


def test_timeout_releases_known_answer():
    time, sync, rst2, div = timeout_case()
    timeouts, restarts = divider.timeout_releases(time, sync, rst2, div, VDD, T_VCO, 24,
                                                  [80 * NS, 160 * NS])
    assert timeouts == pytest.approx([27 * NS, 29 * NS])
    assert restarts == pytest.approx([37 * NS, 38 * NS])


def test_timeout_releases_faults_raise():
    time, sync, rst2, div = timeout_case()
    ends = [80 * NS, 160 * NS]
    with pytest.raises(SimulationError, match="rising syncs"):
        divider.timeout_releases(time, sync, rst2, div, VDD, T_VCO, 24, ends[:1])
    with pytest.raises(SimulationError, match="one time-out release"):
        divider.timeout_releases(time, sync, np.ones_like(rst2) * VDD, div, VDD, T_VCO, 24, ends)
    with pytest.raises(SimulationError, match="does not run"):
        divider.timeout_releases(time, sync, rst2, div, VDD, T_VCO, 24, [44 * NS, 160 * NS])
    time, sync, rst2, div = timeout_case(first_period=12)
    with pytest.raises(SimulationError, match="input periods"):
        divider.timeout_releases(time, sync, rst2, div, VDD, T_VCO, 24, ends)
    time, sync, rst2, div = timeout_case()
    with pytest.raises(MeasureError):
        divider.timeout_releases(time, sync, garbled(rst2, 5), div, VDD, T_VCO, 24, ends)


@pytest.mark.parametrize("timeouts, restarts", [([27e-9, 29e-9], [37e-9, 38e-9]),
                                                ([29e-9, 27e-9], [38e-9, 37e-9])])
def test_timeout_figures_pick_shortest_and_latest(timeouts, restarts):
    assert divider.timeout_figures(timeouts, restarts) == pytest.approx((27e-9, 38e-9))


@pytest.mark.parametrize("timeouts, restarts", [([], []), ([27e-9], [np.nan]),
                                                ([27e-9, 29e-9], [37e-9])])
def test_timeout_figures_empty_or_garbled_raise(timeouts, restarts):
    with pytest.raises(SimulationError):
        divider.timeout_figures(timeouts, restarts)


def test_buffer_delay_takes_the_next_output_edge():
    in_edges = np.array([0.0, 10, 20]) * NS
    out_edges = np.array([-0.1, 0.3, 10.3, 20.3, 20.9]) * NS
    assert divider.buffer_delay(in_edges, out_edges) == pytest.approx(0.3 * NS)
    with pytest.raises(SimulationError):
        divider.buffer_delay(in_edges, np.array([40 * NS]))


def test_divider_power_from_branch_currents():
    time = np.linspace(0, 20 * NS, 2001)
    table = {"time": time,
             "vbuf#branch": np.full_like(time, -1e-3),
             "vd2#branch": np.full_like(time, -0.5e-3),
             "vd12#branch": np.full_like(time, -0.25e-3)}
    edges = np.array([2, 12, 22]) * NS / 2
    assert divider.power_mw(table, VDD, edges, 2) == pytest.approx(1.8 * 1.75, rel=1e-9)
    del table["vd12#branch"]
    with pytest.raises(KeyError):
        divider.power_mw(table, VDD, edges, 2)


# ======================================================================
# Pump bench
# ======================================================================

def test_pump_crossings_by_direction_and_faults():
    time = np.array([0.0, 1, 2, 3, 4]) * NS
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert pump.crossings(time, wave, 0.9) == pytest.approx([0.5 * NS])
    assert pump.crossings(time, wave, 0.9, rising=False) == pytest.approx([2.5 * NS])
    assert pump.crossings(time, np.zeros(5), 0.9).size == 0
    with pytest.raises(pump.MeasureError):
        pump.crossings(time, garbled(wave, 2), 0.9)


def test_value_at_and_column():
    time = np.array([0.0, 1.0, 2.0])
    assert pump.value_at(time, np.array([0.0, 2.0, 4.0]), 1.5) == pytest.approx(3.0)
    with pytest.raises(pump.MeasureError):
        pump.value_at(time, np.zeros(3), 2.5)
    assert pump.column({"V(VT)": time}, "v(vt)") is time
    with pytest.raises(pump.MeasureError, match="missing"):
        pump.column({"v(vt)": time}, "v(up)")


# ---- PFD transient ---------------------------------------------------

REF_EDGES = 20 * NS + 10 * NS * np.arange(8)


def pulse_pair(up_width=350 * PS, dn_width=352 * PS, skip_dn=None):
    up_time, up = logic(REF_EDGES + 50 * PS, [up_width] * 8, stop=110 * NS)
    dn_rises = [edge + 60 * PS for k, edge in enumerate(REF_EDGES) if k != skip_dn]
    dn_time, dn = logic(dn_rises, [dn_width] * len(dn_rises), stop=110 * NS)
    time = np.union1d(up_time, dn_time)
    return time, np.interp(time, up_time, up), np.interp(time, dn_time, dn)


def test_on_time_is_the_mean_of_up_and_dn():
    time, up, dn = pulse_pair()
    assert pump.on_time(time, up, dn, REF_EDGES, VDD / 2) == pytest.approx(351 * PS, rel=1e-6)
    time, up, dn = pulse_pair(700 * PS, 700 * PS)
    assert pump.on_time(time, up, dn, REF_EDGES, VDD / 2) == pytest.approx(700 * PS, rel=1e-6)


def test_on_time_missing_pulse_raises():
    time, up, dn = pulse_pair(skip_dn=3)
    with pytest.raises(pump.MeasureError, match="v\\(dn\\)"):
        pump.on_time(time, up, dn, REF_EDGES, VDD / 2)


@pytest.mark.parametrize("current", [1e-6, -2e-6])
def test_zero_error_charge_per_cycle_and_power(current):
    time = np.linspace(0, 100 * NS, 10001)
    ivt = np.full_like(time, current)
    charge, power = pump.zero_error_charge(time, ivt, np.full_like(time, 50e-6),
                                           np.full_like(time, 200e-6), REF_EDGES, VDD)
    assert charge == pytest.approx(current * 10 * NS, rel=1e-3)
    assert power["i(vpfd)"] == pytest.approx(VDD * 50e-6, rel=1e-3)
    assert power["i(vcp)"] == pytest.approx(VDD * 200e-6, rel=1e-3)


def test_wide_reads_sample_after_the_next_div_edge():
    time = np.linspace(0, 60 * NS, 601)
    sampled = np.where((time > 31 * NS) & (time < 32 * NS), VDD, 0.0)
    div_edges = np.arange(6) * 10 * NS
    reads = pump.wide_reads(time, sampled, [0.0, 0.0, 0.0, 1.0, 0.0], div_edges, VDD / 2)
    assert reads == [(0.0, True), (1.0, False), (0.0, False)]
    with pytest.raises(pump.MeasureError, match="outside"):
        pump.wide_reads(time[:500], sampled[:500], [0.0] * 5, div_edges, VDD / 2)


def test_zero_error_charge_without_samples_raises():
    time = np.linspace(0, 30 * NS, 301)
    with pytest.raises(pump.MeasureError):
        pump.zero_error_charge(time, time, time, time, REF_EDGES, VDD)


def test_table_values_needs_data_columns():
    assert len(pump.table_values({"v-sweep": [0.4], "i(vvt)": [1e-6]})) == 2
    with pytest.raises(pump.MeasureError):
        pump.table_values({"v-sweep": [0.4]})


def wide_case(flip=()):
    """Reads with wide high exactly from 1.5 ns of error, flipped where listed."""
    reads = []
    for error in pump.error_schedule()[2:]:
        high = abs(error) >= 1.5
        reads.append((error, not high if error in flip else high))
    return reads


def test_wide_figures_clean_schedule():
    assert pump.wide_figures(wide_case()) == (0, {"pos": 0.0, "neg": 0.0}, 0)


def test_wide_figures_count_each_wrong_step_once():
    misses, between, zero = pump.wide_figures(wide_case(flip=(-0.5, 9.0, -9.0)))
    assert misses == 3
    assert between == {"pos": 0.0, "neg": 0.0}
    assert zero == 0


def test_wide_figures_between_and_zero_by_sign():
    reads = wide_case(flip=(1.0,))
    assert pump.wide_figures(reads)[1] == {"pos": 100.0, "neg": 0.0}
    first = next(k for k, (error, _) in enumerate(reads) if error == -1.0)
    reads[first] = (-1.0, True)
    assert pump.wide_figures(reads)[1] == {"pos": 100.0, "neg": 50.0}
    reads = wide_case(flip=(0.0,))
    assert pump.wide_figures(reads)[2] == sum(1 for error, _ in reads if error == 0.0)


@pytest.mark.parametrize("drop", [3.0, 1.0, 0.0])
def test_wide_figures_missing_step_raises(drop):
    reads = [read for read in wide_case() if read[0] != drop]
    with pytest.raises(pump.MeasureError):
        pump.wide_figures(reads)


# ---- Filter resistor -------------------------------------------------

def filter_response(r1, c1=200e-12, c2=1.33e-12, step_at=5 * NS):
    """vtune and the C1 node after a forced current step into R1-C1 parallel with C2."""
    time = np.concatenate((np.arange(0, step_at + 400 * PS, 2 * PS),
                           np.arange(step_at + 400 * PS, 3 * US, 2 * NS)))
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    after = np.clip(time - step_at - pump.EDGE / 2, 0, None)
    current = pump.FORCED_CURRENT
    vt = current * after / total + current * r1 * (c1 / total) ** 2 * (1 - np.exp(-after / tau))
    rc = (current * after - c2 * vt) / c1
    return time, vt, rc, step_at


@pytest.mark.parametrize("r1", [4.75e3, 1.58e3])
def test_forced_resistance(r1):
    assert pump.forced_resistance(*filter_response(r1)) == pytest.approx(r1, rel=2e-3)


def test_forced_resistance_swapped_nodes_or_short_run_raise():
    time, vt, rc, step_at = filter_response(4.75e3)
    with pytest.raises(pump.MeasureError):
        pump.forced_resistance(time, rc, vt, step_at)
    short = time < 1 * US
    with pytest.raises(pump.MeasureError):
        pump.forced_resistance(time[short], vt[short], rc[short], step_at)


# ---- Preset and window comparators -----------------------------------

def test_preset_figures():
    time = np.linspace(0, 4 * US, 4001)
    vt = 0.85 * (1 - np.exp(-time / (0.3 * US)))
    result = pump.preset_figures(time, vt, np.full_like(time, 0.849))
    assert result["preset_v"] == pytest.approx(0.85, abs=1e-5)
    assert result["preset_error"] == pytest.approx(1e-3, abs=1e-5)
    assert result["preset_settle"] == pytest.approx(0.3 * US * math.log(85), abs=2 * NS)


def test_preset_figures_faults_raise():
    time = np.linspace(0, 4 * US, 4001)
    with pytest.raises(pump.MeasureError, match="settle"):
        ringing = 0.85 + 0.05 * np.sin(2 * np.pi * time / (50 * NS))
        pump.preset_figures(time, ringing, np.zeros_like(time))
    with pytest.raises(pump.MeasureError):
        pump.preset_figures(time, garbled(time / (4 * US)), np.zeros_like(time))
    with pytest.raises(pump.MeasureError):
        pump.preset_figures(time[:0], time[:0], time[:0])


def triangle(rise_trip, fall_trip, extra=None):
    time = np.linspace(0, 45 * US, 4501)
    vt = np.interp(time, [0, 5 * US, 25 * US, 45 * US], [0.4, 0.4, 1.3, 0.4])
    going_up = time <= 25 * US
    high = np.where(going_up, vt > rise_trip, vt > fall_trip)
    if extra is not None:
        high = high ^ ((time > extra) & (time < extra + 0.5 * US))
    return time, vt, np.where(high, VDD, 0.0)


@pytest.mark.parametrize("rise_trip, fall_trip", [(0.61, 0.59), (1.09, 1.11)])
def test_trip_point_mean_and_hysteresis(rise_trip, fall_trip):
    time, vt, wave = triangle(rise_trip, fall_trip)
    trip, hysteresis = pump.trip_point(time, vt, wave, VDD, 5 * US, "vt_lo")
    assert trip == pytest.approx((rise_trip + fall_trip) / 2, abs=1e-3)
    assert hysteresis == pytest.approx(0.02, abs=1e-3)


def test_trip_point_chatter_or_no_switch_raises():
    time, vt, wave = triangle(0.61, 0.59, extra=15 * US)
    with pytest.raises(pump.MeasureError, match="changed"):
        pump.trip_point(time, vt, wave, VDD, 5 * US, "vt_lo")
    with pytest.raises(pump.MeasureError, match="changed 0"):
        pump.trip_point(time, vt, np.zeros_like(time), VDD, 5 * US, "vt_lo")


# ---- Forced-switch currents ------------------------------------------

def dc_case(both=(1e-6, -0.5e-6, -3e-6)):
    return {
        "up": np.array([201e-6, 200e-6, 199e-6]),
        "dn": -np.array([199e-6, 200e-6, 202e-6]),
        "both": np.array(both),
        "off": np.array([1e-12, -3e-12, 2e-12]),
        "gear_up": np.array([0.0, 800e-6, 0.0]),
        "gear_dn": np.array([0.0, -796e-6, 0.0]),
        "gear_both": np.array([0.0, 4e-6, 0.0]),
    }


def test_pump_currents_known_answer():
    result = pump.pump_currents(dc_case())
    assert result["mismatch"] == pytest.approx([0.5, -0.25, -3 / 2.005])
    assert result["mismatch_max"] == pytest.approx(3 / 2.005)
    assert result["icp"] == pytest.approx(199.75e-6)
    assert result["idn"] == pytest.approx(200.25e-6)
    assert result["leak"] == pytest.approx(3e-12)
    assert result["gear_mismatch"] == pytest.approx(100 * 4 / 798)
    assert result["gear_up"] == pytest.approx(800e-6)


@pytest.mark.parametrize("both, worst", [((4e-6, -0.5e-6, -3e-6), 2.0),
                                         ((-4e-6, -0.5e-6, 3e-6), 2.0),
                                         ((0.1e-6, -0.5e-6, 3e-6), 3 / 2.005),
                                         ((0.1e-6, 0.5e-6, -3e-6), 3 / 2.005)])
def test_pump_currents_worst_mismatch_in_either_order(both, worst):
    assert pump.pump_currents(dc_case(both))["mismatch_max"] == pytest.approx(worst)


def test_pump_currents_faults_raise():
    case = dc_case()
    del case["gear_both"]
    with pytest.raises(pump.MeasureError, match="gear_both"):
        pump.pump_currents(case)
    case = dc_case()
    case["dn"] = -case["dn"]
    with pytest.raises(pump.MeasureError, match="no current"):
        pump.pump_currents(case)
    case = dc_case()
    case["both"] = np.array([1e-6, np.nan, 0.0])
    with pytest.raises(pump.MeasureError):
        pump.pump_currents(case)
    case = dc_case()
    case["up"] = case["up"][:2]
    with pytest.raises(pump.MeasureError):
        pump.pump_currents(case)


# ======================================================================
# Bias bench
# ======================================================================

def test_printed_reads_ngspice_print_lines():
    log = "Circuit: bias\ni(vib) = 4.996400e-05\nv(vg) = 1.304900e+00\n"
    assert bias.printed(log, "i(vib)") == pytest.approx(4.9964e-5)
    assert bias.printed(log, "v(vg)") == pytest.approx(1.3049)


@pytest.mark.parametrize("log", ["", "v(vg) = 1.3\n", "i(vib) = nan\n", "i(vib) = \n",
                                 "i(vib) = inf\n", "i(vib) = garbage\n"])
def test_printed_missing_or_garbled_raises(log):
    with pytest.raises(SimulationError):
        bias.printed(log, "i(vib)")


def r1_log(conductances):
    return "".join(f"real(y{k}) = {value:.6e}\nimag(y{k}) = 0.000000e+00\n"
                   for k, value in enumerate(conductances))


def series_rc(r1, c1):
    omega = 2 * np.pi * np.array(bias.R1_FREQUENCIES)
    return r1 / (r1 ** 2 + 1 / (omega * c1) ** 2)


@pytest.mark.parametrize("r1", [19e3, 9.5e3, 38e3])
def test_r1_from_series_rc(r1):
    assert bias.r1_ohm(r1_log(series_rc(r1, 40e-12))) == pytest.approx(r1, rel=1e-4)


@pytest.mark.parametrize("conductances", [[1e-5, 5e-5, 1e-5, 5e-5],
                                          [1e-5, -1e-5, 1e-5, 1e-5],
                                          [1e-5, 2e-5, 3e-5]])
def test_r1_garbled_admittance_raises(conductances):
    with pytest.raises(SimulationError):
        bias.r1_ohm(r1_log(conductances))


def ramp_currents(ibias_end=50e-6, iref_end=50e-6, stop=5 * US):
    time = np.linspace(0, stop, 501)
    shape = 1 - np.exp(-time / (0.2 * US))
    return time, ibias_end * shape, iref_end * shape


def test_currents_settled_within_tolerance():
    assert bias.currents_settled(*ramp_currents(), 1.0, 50e-6, 50e-6)
    assert bias.currents_settled(*ramp_currents(48e-6, 52e-6), 1.0, 50e-6, 50e-6)


@pytest.mark.parametrize("ibias_end, iref_end", [(47e-6, 50e-6), (50e-6, 47e-6),
                                                 (0.0, 50e-6), (50e-6, 100e-6)])
def test_currents_settled_off_target(ibias_end, iref_end):
    assert not bias.currents_settled(*ramp_currents(ibias_end, iref_end), 1.0, 50e-6, 50e-6)


def test_currents_settled_short_or_empty_raises():
    with pytest.raises(SimulationError, match="stopped"):
        bias.currents_settled(*ramp_currents(stop=3 * US), 1.0, 50e-6, 50e-6)
    empty = np.array([])
    with pytest.raises(SimulationError):
        bias.currents_settled(empty, empty, empty, 1.0, 50e-6, 50e-6)


# ======================================================================
# Output gate bench
# ======================================================================

def test_flagged_crossings_in_time_order_with_direction():
    time = np.array([0.0, 1, 2, 3, 4, 5]) * NS
    wave = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    times, rising = measure.flagged_crossings(time, wave, 0.9)
    assert times == pytest.approx([0.5 * NS, 1.5 * NS, 3.5 * NS])
    assert list(rising) == [True, False, True]
    times, rising = measure.flagged_crossings(time, np.zeros(6), 0.9)
    assert times.size == 0
    with pytest.raises(MeasureError):
        measure.flagged_crossings(time, garbled(wave, 2), 0.9)


def test_gate_deck_step_is_period_over_fifty_unless_freed():
    def tran(**options):
        text = gatecell.deck("h.spice", "c.spice", VDD, "dc 0", "dc 0", "dc 0", 100 * NS,
                             T_VCO, "out.txt", **options)
        return [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran() == ["tran 8.3333e-12 1.0000e-07 0 8.3333e-12"]
    assert tran(tmax=gatecell.STANDBY_TMAX) == ["tran 8.3333e-12 1.0000e-07 0 1.0000e-09"]


def bursts_with_runt():
    rises = [1 * NS + k * T_VCO for k in range(5)] + [10 * NS + k * T_VCO for k in range(5)]
    time, wave = logic(rises, [T_VCO / 2] * 10, stop=15 * NS)
    runt = np.array([7.0, 7.1, 7.2]) * NS, np.array([0.0, 0.4 * VDD, 0.0])
    joined = np.union1d(time, runt[0])
    return joined, np.interp(joined, time, wave) + np.interp(joined, *runt, left=0, right=0)


def test_pulses_whole_phases_gaps_and_runts():
    found = gatecell.pulses(*bursts_with_runt(), VDD, T_VCO)
    widths = sorted(width for _, width in found)
    assert len(found) == 10 + 8 + 1
    assert widths[0] == pytest.approx(100 * PS, rel=1e-6)
    assert widths[1:] == pytest.approx([T_VCO / 2] * 18, rel=1e-6)
    runt = [start for start, width in found if width < 0.3 * T_VCO]
    assert runt == pytest.approx([7.05 * NS])


def test_pulses_low_runt_measured_at_80_percent():
    time, wave = logic([1 * NS], [4 * NS], stop=8 * NS)
    dip = np.array([2.0, 2.1, 2.2]) * NS, np.array([0.0, -0.4 * VDD, 0.0])
    joined = np.union1d(time, dip[0])
    wave = np.interp(joined, time, wave) + np.interp(joined, *dip, left=0, right=0)
    found = gatecell.pulses(joined, wave, VDD, T_VCO)
    assert [start for start, _ in found] == pytest.approx([1 * NS, 2.05 * NS])
    assert found[1][1] == pytest.approx(100 * PS, rel=1e-6)


def test_pulses_garbled_raises():
    time, wave = bursts_with_runt()
    with pytest.raises(MeasureError):
        gatecell.pulses(time, garbled(wave, 10), VDD, T_VCO)


def test_false_pulses_after_the_retiming_delay():
    found = [(1 * NS, T_VCO / 2), (5 * NS, T_VCO / 2), (11 * NS, T_VCO / 2),
             (20 * NS, T_VCO / 2), (31 * NS, T_VCO / 2)]
    lows = [(0.0, 2 * NS), (10 * NS, 30 * NS)]
    assert gatecell.false_pulses(found, lows, T_VCO) == 1
    assert gatecell.false_pulses([], lows, T_VCO) == 0


def test_edges_rise_and_fall_not_swapped():
    rises = [1 * NS + k * 2 * NS for k in range(6)]
    time, wave = logic(rises, [1 * NS] * 6, rise_edge=50 * PS, fall_edge=30 * PS, stop=14 * NS)
    rise, fall = gatecell.edges(time, wave, VDD)
    assert rise == pytest.approx(40 * PS, rel=1e-6)
    assert fall == pytest.approx(24 * PS, rel=1e-6)


def test_edges_without_full_swing_raises():
    rises = [1 * NS + k * 2 * NS for k in range(6)]
    time, wave = logic(rises, [1 * NS] * 6, stop=14 * NS, high=0.8 * VDD)
    with pytest.raises(SimulationError):
        gatecell.edges(time, wave, VDD)


def gate_output(narrow=None, late=False):
    rise = 3 * NS
    fall = rise + 24 * T_VCO
    rises = [rise + (3.25 + k) * T_VCO for k in range(24)]
    highs = [0.3 * T_VCO if k == narrow else 0.5 * T_VCO for k in range(24)]
    if late:
        rises.append(fall + 7 * T_VCO)
        highs.append(0.5 * T_VCO)
    time, wave = logic(rises, highs, stop=fall + 10 * T_VCO)
    return time, wave, rise, fall


def test_passes_whole():
    time, wave, rise, fall = gate_output()
    assert gatecell.passes_whole(time, wave, VDD, T_VCO, rise, fall)


@pytest.mark.parametrize("narrow, late", [(10, False), (None, True)])
def test_passes_whole_rejects_a_narrow_or_late_pulse(narrow, late):
    time, wave, rise, fall = gate_output(narrow, late)
    assert not gatecell.passes_whole(time, wave, VDD, T_VCO, rise, fall)


def test_passes_whole_rejects_a_stuck_output():
    time, wave, rise, fall = gate_output()
    assert not gatecell.passes_whole(time, np.full_like(time, VDD), VDD, T_VCO, rise, fall)
    early = time < rise + 5 * T_VCO
    with pytest.raises(SimulationError):
        gatecell.passes_whole(time[early], wave[early], VDD, T_VCO, rise, fall)


def test_average_power_of_gate_and_buffer():
    time = np.linspace(0, 20 * NS, 2001)
    data = {"time": time, "i(vddg)": np.full_like(time, -2e-3),
            "i(vddo)": np.full_like(time, -1e-3)}
    gate, buffer = gatecell.average_power(data, VDD, 5 * NS, 10 * NS)
    assert gate == pytest.approx(3.6e-3, rel=1e-6)
    assert buffer == pytest.approx(1.8e-3, rel=1e-6)
    with pytest.raises(SimulationError):
        gatecell.average_power(data, VDD, 5 * NS, 0.5 * NS)


# ======================================================================
# VCO bench
# ======================================================================

# ---- Netlist reading -------------------------------------------------

CORE = """
.subckt whirl_vco_core outp outn sp sn vg vss
XM1 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40
+ ad=1 as=1 pd=1 ps=1
* C1 from each drain to its source
XC1p outp sp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC1n outn sn sky130_fd_pr__cap_mim_m3_1 $ other half
+ w=12.1 l=12.1
XC2a sp sn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC2b sp sn sky130_fd_pr__cap_mim_m3_1 w={c2b_w} l=12.1
.ends whirl_vco_core
.subckt whirl_coil a b ct vss
Ra a ct 1
La a a_mid {coil}
.ends
"""

UNIT = 2e-15 * (12.1 + 0.15) ** 2


@pytest.fixture
def mim_header(tmp_path):
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x*GAUSS(0,1,1)\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    return f".lib something\n.include {parameters}\n"


def core(c2b_w=12.1, coil="1.1n", drop=None):
    text = CORE.format(c2b_w=c2b_w, coil=coil)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    return vco.subcircuits(text)


def test_subcircuits_joins_continuations_and_drops_comments():
    cells = core()
    ports, body = cells["whirl_vco_core"]
    assert ports == ["outp", "outn", "sp", "sn", "vg", "vss"]
    assert ["XC1n", "outn", "sn", "sky130_fd_pr__cap_mim_m3_1", "w=12.1", "l=12.1"] in body
    assert len(body) == 5


def test_mim_capacitance_uses_area_and_edge_bias(mim_header):
    assert vco.mim_capacitance(12.1, 12.1, mim_header) == pytest.approx(UNIT)
    assert vco.mim_capacitance(20, 10, mim_header) == pytest.approx(2e-15 * 20.15 * 10.15)
    with pytest.raises(vco.BenchError):
        vco.mim_capacitance(12.1, 12.1, ".lib something\n")


def test_c2_over_c1(mim_header):
    ratio, c1 = vco.c2_over_c1(core(), mim_header)
    assert ratio == pytest.approx(4.0)
    assert c1 == pytest.approx(UNIT)
    ratio, _ = vco.c2_over_c1(core(c2b_w=24.35), mim_header)
    assert ratio == pytest.approx(2 + 2 * 24.5 / 12.25)


def test_c2_over_c1_faults_raise(mim_header):
    with pytest.raises(vco.BenchError, match="holds no"):
        vco.c2_over_c1(core(drop="XC1n"), mim_header)
    with pytest.raises(vco.BenchError, match="holds no"):
        vco.c2_over_c1(core(drop="XC2"), mim_header)
    with pytest.raises(vco.BenchError, match="not in the netlist"):
        vco.c2_over_c1({}, mim_header)
    cells = core()
    body = cells["whirl_vco_core"][1]
    body[[words[0] for words in body].index("XC1p")][-1] = "l=14"
    with pytest.raises(vco.BenchError, match="differs"):
        vco.c2_over_c1(cells, mim_header)


@pytest.mark.parametrize("value, henry", [("1.1n", 1.1e-9), ("1100p", 1.1e-9), ("2.2e-9", 2.2e-9)])
def test_coil_inductance(value, henry):
    assert vco.coil_inductance(core(coil=value)) == pytest.approx(henry)


def test_coil_inductance_missing_raises():
    with pytest.raises(vco.BenchError):
        vco.coil_inductance(core(drop="La"))


def test_flatten_maps_nets_through_the_hierarchy():
    cells = vco.subcircuits("""
.subckt whirl_vco_buf in out vdd vss
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XR1 in out vss sky130_fd_pr__res_high_po_0p35 l=10
.ends
.subckt whirl_vco outp clkp vdd vss
Xbufp outp clkp vdd vss whirl_vco_buf
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
""")
    found = []
    vco.flatten(cells, "whirl_vco", ["outp", "clkp", "vdd", "0"], "xvco", found)
    assert found == [("xvco.xbufp.xp1", "sky130_fd_pr__pfet_01v8", ["clkp", "outp", "vdd", "vdd"]),
                     ("xvco.xbufp.xn1", "sky130_fd_pr__nfet_01v8_lvt", ["clkp", "outp", "0", "0"])]


def test_temperature_and_buffer_probes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x tt\n.temp 27\n")
    assert vco.temperature(header) == 27.0
    header.write_text(".lib x tt\n")
    with pytest.raises(vco.BenchError):
        vco.temperature(header)
    devices = [("xvco.xbufp.xp1", "sky130_fd_pr__pfet_01v8", ["clkp", "in", "vdd", "vdd"]),
               ("xvco.xbufp.xn1", "sky130_fd_pr__nfet_01v8", ["clkp", "in", "0", "0"]),
               ("xvco.xvar.xp1", "sky130_fd_pr__pfet_01v8", ["vdd", "vtune", "vdd", "vdd"])]
    assert vco.buffer_probes(devices) == ["@m.xvco.xbufp.xp1.msky130_fd_pr__pfet_01v8[id]"]
    with pytest.raises(vco.BenchError):
        vco.buffer_probes(devices[1:])


# ---- Start-up gain ---------------------------------------------------

def admittances(conductance_active=-5e-3, conductance_tank=1e-3, f0=2.4e9):
    frequency = np.linspace(1.6e9, 3.0e9, 1401)
    omega = 2 * np.pi * frequency
    c_active, c_tank = 0.5e-12, 3e-12
    inductance = 1 / ((2 * np.pi * f0) ** 2 * (c_active + c_tank))
    # The active conductance changes with frequency, so the reading must be taken at f0
    active = conductance_active * frequency / f0 + 1j * omega * c_active
    tank = conductance_tank + 1j * (omega * c_tank - 1 / (omega * inductance))
    return frequency, active, tank


@pytest.mark.parametrize("conductance_active, f0, gain", [(-5e-3, 2.4e9, 5.0), (-5e-3, 2.0e9, 5.0),
                                                          (-2.5e-3, 2.4e9, 2.5),
                                                          (2e-3, 2.4e9, -2.0)])
def test_loop_gain_at_resonance(conductance_active, f0, gain):
    frequency, active, tank = admittances(conductance_active, f0=f0)
    assert vco.loop_gain(frequency, active, tank, 0) == pytest.approx(gain, rel=1e-5)


def test_loop_gain_faults_raise():
    frequency, active, tank = admittances(f0=4e9)
    with pytest.raises(vco.BenchError, match="resonance"):
        vco.loop_gain(frequency, active, tank, 0)
    frequency, active, tank = admittances(conductance_tank=-1e-3)
    with pytest.raises(vco.BenchError, match="not a loss"):
        vco.loop_gain(frequency, active, tank, 0)
    frequency, active, tank = admittances()
    active[5] = np.nan
    with pytest.raises(vco.BenchError):
        vco.loop_gain(frequency, active, tank, 0)
    with pytest.raises(vco.BenchError):
        vco.loop_gain(frequency[:0], active[:0], tank[:0], 0)


def test_read_complex(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(" frequency v(ap) v(ap) v(an) v(an)\n"
                    " 1.6e9 1.0 -2.0 3.0 4.0\n"
                    " 1.7e9 5.0 6.0 -7.0 8.0\n")
    table = vco.read_complex(path)
    assert table["frequency"] == pytest.approx([1.6e9, 1.7e9])
    assert table["v(ap)"] == pytest.approx([1 - 2j, 5 + 6j])
    assert table["v(an)"] == pytest.approx([3 + 4j, -7 + 8j])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [" frequency v(ap) v(an) v(tp) v(tn)\n 1.6e9 1 2 3 4\n",
                                  " frequency v(ap) v(ap)\n 1.6e9 1 2\n 1.7e9 1\n",
                                  " frequency v(ap) v(ap)\n 1.6e9 1 nan\n",
                                  " frequency v(ap) v(ap)\n"])
def test_read_complex_garbled_raises(tmp_path, text):
    path = tmp_path / "startup.dat"
    path.write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        vco.read_complex(path)


def test_read_complex_missing_raises(tmp_path):
    with pytest.raises(SimulationError):
        vco.read_complex(tmp_path / "absent.dat")


# ---- Frequency and amplitude -----------------------------------------

def oscillation(frequency=2.4e9, single=0.35, growth=None):
    time = np.arange(0, vco.SETTLE + vco.WINDOW, vco.TMAX)
    envelope = single if growth is None else single * (1 + growth * time / time[-1])
    wave = envelope * np.sin(2 * np.pi * frequency * time + 0.3)
    return {"time": time, "v(outp)": VDD + wave, "v(outn)": VDD - wave}


@pytest.mark.parametrize("frequency", [2.4e9, 2.0e9, 2.7e9])
def test_vco_frequency_and_amplitude(frequency):
    measured, amplitude = vco.frequency(oscillation(frequency), "case")
    assert measured == pytest.approx(frequency, rel=1e-5)
    assert amplitude == pytest.approx(0.35, rel=2e-3)


def test_vco_frequency_faults_raise():
    with pytest.raises(vco.BenchError, match="no oscillation"):
        vco.frequency(oscillation(single=0.01), "case")
    with pytest.raises(vco.BenchError, match="not settled"):
        vco.frequency(oscillation(growth=1.0), "case")
    table = oscillation()
    table["v(outn)"] = garbled(table["v(outn)"], 3000)
    with pytest.raises(vco.BenchError):
        vco.frequency(table, "case")
    with pytest.raises(vco.BenchError, match="too few"):
        vco.amplitude(table["time"], table["v(outp)"], 0.0, 50 * PS)


# ---- Band table ------------------------------------------------------

def band_table(kvco=100e6, steps=None, span=None, shift=0.0):
    steps = [30e6] * 15 if steps is None else steps
    centre = 2.62e9 + shift - np.concatenate(([0.0], np.cumsum(steps)))
    table = {}
    for code in vco.CODES:
        slope = kvco if span is None else span / (vco.VTUNE_HIGH - vco.VTUNE_LOW)
        for vtune in vco.VTUNES:
            table[(code, vtune)] = (centre[code] + slope * (vtune - vco.VTUNE_MID), 0.7)
    return table


@pytest.mark.parametrize("kvco, vtune", [(100e6, 0.75), (-100e6, 0.95), (50e6, 0.65)])
def test_lock_point(kvco, vtune):
    band, found = vco.lock_point(band_table(kvco))
    assert band == 7
    assert found == pytest.approx(vtune, abs=1e-9)


@pytest.mark.parametrize("shift, band, vtune", [(-8e6, 7, 0.83), (3e6, 7, 0.72),
                                                (15e6, 8, 0.90), (25e6, 8, 0.80)])
def test_lock_point_picks_the_nearest_band_either_side(shift, band, vtune):
    found_band, found = vco.lock_point(band_table(shift=shift))
    assert found_band == band
    assert found == pytest.approx(vtune, abs=1e-9)


def test_nearest_band_reads_the_middle_vtune_only():
    table = {key: value for key, value in band_table(shift=15e6).items()
             if key[1] in vco.ROW_VTUNES}
    assert vco.nearest_band(table) == 8
    assert vco.nearest_band(band_table(shift=-8e6)) == 7


def test_lock_point_needs_the_lock_band_at_every_vtune():
    table = {key: value for key, value in band_table().items()
             if key[1] in vco.ROW_VTUNES or key[0] != 7}
    with pytest.raises(vco.BenchError, match="band 7 was not run at vtune 0.625, 1.075"):
        vco.lock_point(table)
    table.update({(7, vtune): band_table()[(7, vtune)] for vtune in (0.625, 1.075)})
    assert vco.lock_point(table) == (7, pytest.approx(0.75, abs=1e-9))


@pytest.mark.parametrize("full, runs, points", [
    (False, [(16, vco.ROW_VTUNES), (1, (0.625, 1.075))], 50),
    (True, [(16, vco.VTUNES)], 80)])
def test_bench_table_runs_the_lock_band_at_every_vtune(monkeypatch, tmp_path, full, runs, points):
    model = band_table(shift=-8e6)
    calls = []

    def measured(header, netlist, vdd, use_bias, workdir, codes=vco.CODES, vtunes=vco.VTUNES):
        calls.append((len(codes), tuple(vtunes)))
        return {(code, vtune): model[(code, vtune)] for code in codes for vtune in vtunes}

    monkeypatch.setattr(vco, "band_table", measured)
    table = vco.bench_table("h", "n", 1.8, True, tmp_path, full)
    assert calls == runs
    assert vco.lock_point(table) == (7, pytest.approx(0.83, abs=1e-9))
    assert len(table) == points


def test_lock_point_without_crossing_raises():
    with pytest.raises(vco.BenchError, match="0 times"):
        vco.lock_point(band_table(1e6))


def test_band_steps_fine_range_against_the_larger_step():
    steps = [30e6] * 15
    steps[3] = 45e6
    found, ranges = vco.band_steps(band_table(steps=steps, span=60e6))
    assert found.min() == pytest.approx(30.0)
    assert found.max() == pytest.approx(45.0)
    assert ranges[3] == pytest.approx(60 / 45)
    assert ranges[4] == pytest.approx(60 / 45)
    assert ranges[2] == pytest.approx(2.0)


@pytest.mark.parametrize("big, narrow", [(0, 0), (14, 15)])
def test_band_steps_at_either_end(big, narrow):
    steps = [30e6] * 15
    steps[big] = 45e6
    _, ranges = vco.band_steps(band_table(steps=steps, span=60e6))
    assert min(ranges) == pytest.approx(60 / 45)
    assert ranges[narrow] == pytest.approx(60 / 45)
    assert ranges[15 - narrow] == pytest.approx(2.0)


def test_band_steps_equal_centres_raise():
    steps = [30e6] * 15
    steps[6] = 0.0
    with pytest.raises(vco.BenchError):
        vco.band_steps(band_table(steps=steps))


# ---- Kick start, stress and steering ---------------------------------

def test_envelope_half_peak_to_peak_per_period():
    time = np.arange(0, 5 * NS, 2 * PS)
    centres, peaks = vco.envelope(time, 0.5 * np.sin(2 * np.pi * 2.4e9 * time), T_VCO)
    assert peaks == pytest.approx(np.full(peaks.size, 0.5), rel=1e-3)
    assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, T_VCO))


@pytest.mark.parametrize("step", [3.1 * NS, 6.1 * NS])
def test_kick_start_time(step):
    time = np.arange(0, 10 * NS, 2 * PS)
    envelope = np.where(time < step, 1e-3, 1.4)
    diff = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    start = vco.kick_start_ns(time, diff, 0.7, T_VCO)
    # The reading is the centre of the first whole period at full swing
    assert start == pytest.approx((step - 0.1 * NS) / NS, abs=1.5 * T_VCO / NS)


def test_kick_start_never_reached_raises():
    time = np.arange(0, 10 * NS, 2 * PS)
    with pytest.raises(vco.BenchError):
        vco.kick_start_ns(time, 0.5 * np.sin(2 * np.pi * 2.4e9 * time), 0.7, T_VCO)


def stress_case(order):
    time = np.linspace(0, 1 * NS, 101)
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    kick = {"v(g1)": 0.9 + 1.0 * wave, "v(d1)": np.full_like(time, 0.9),
            "v(s1)": np.full_like(time, 0.9),
            "v(g2)": 1.7 + 0.0 * wave, "v(d2)": 0.9 + 0.3 * wave}
    devices = [("xvco.xcore.xm1", "sky130_fd_pr__nfet_01v8_lvt", ["d1", "g1", "s1", "0"]),
               ("xvco.xtail.xm3", "sky130_fd_pr__nfet_01v8", ["d2", "g2", "0", "0"])]
    return kick, devices[::order], np.ones_like(time, dtype=bool)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_stress_picks_the_largest(order):
    worst, where = vco.gate_stress(*stress_case(order))
    assert where == "xvco.xcore.xm1"
    assert worst == pytest.approx(1.9, rel=1e-3)


def test_gate_stress_without_devices_raises():
    kick, _, steady = stress_case(1)
    with pytest.raises(vco.BenchError):
        vco.gate_stress(kick, [], steady)


def test_steer_share_at_outp_minima():
    time = np.arange(0, 20 * NS, 1 * PS)
    phase = 2 * np.pi * 2.4e9 * time
    outp = VDD + 0.6 * np.cos(phase)
    tail = np.full_like(time, 7e-3)
    m3 = tail * (0.5 - 0.3 * np.cos(phase))
    share = vco.steer_share(time, outp, m3, tail, time[-1], T_VCO)
    assert share == pytest.approx(80.0, abs=0.05)
    with pytest.raises(vco.BenchError):
        vco.steer_share(time, outp, m3, tail, time[-1], 6 * NS)


def test_mean_current():
    time = np.linspace(2 * NS, 7 * NS, 501)
    assert vco.mean_current(np.full_like(time, 3e-3), time) == pytest.approx(3e-3)
    assert vco.mean_current(np.where(time < 4.5 * NS, 2e-3, 4e-3), time) \
        == pytest.approx(3e-3, rel=1e-2)


# ======================================================================
# Loop bench
# ======================================================================

loop = load("loop")


def test_tap_code_nearest_tap():
    assert loop.tap_code(0.86, 1.8) == 32
    assert loop.tap_code(0.4, 1.8) == 0
    # ratiometric: the same code sits 5 % higher at 1.89 V
    assert loop.tap_code(0.86 * 1.05, 1.89) == 32
    assert loop.tap_voltage(32, 1.8) == pytest.approx(60 / 126 * 1.8)
    assert loop.tap_voltage(33, 1.8) - loop.tap_voltage(32, 1.8) == pytest.approx(14.29e-3, rel=1e-3)


def test_tap_code_outside_the_ladder_raises():
    with pytest.raises(loop.BenchError, match="outside"):
        loop.tap_code(1.6, 1.8)
    with pytest.raises(loop.BenchError, match="outside"):
        loop.tap_code(0.2, 1.8)


def test_crossing_vtune_interpolates():
    vtunes = np.array([0.7, 0.75, 0.8, 0.85])
    frequencies = 2.35e9 + (vtunes - 0.7) * 1e9
    assert loop.crossing_vtune(vtunes, frequencies, 2.40e9) == pytest.approx(0.75)
    assert loop.crossing_vtune(vtunes, frequencies, 2.43e9) == pytest.approx(0.78)


def test_crossing_vtune_needs_exactly_one_crossing():
    vtunes = np.array([0.7, 0.75, 0.8, 0.85])
    with pytest.raises(loop.BenchError, match="does not reach"):
        loop.crossing_vtune(vtunes, np.full(4, 2.3e9), 2.40e9)
    with pytest.raises(loop.BenchError, match="2 times"):
        loop.crossing_vtune(vtunes, np.array([2.3e9, 2.5e9, 2.3e9, 2.3e9]), 2.40e9)
    with pytest.raises(MeasureError):
        loop.crossing_vtune(vtunes, garbled([2.3e9, 2.35e9, 2.45e9, 2.5e9], 1), 2.40e9)


def test_run_ends_after_gear_and_window():
    assert loop.gear_end() == pytest.approx(loop.T_RELEASE + 1.3 * US)
    assert loop.run_stop() - loop.gear_end() >= loop.WINDOW / loop.FREF


def test_settling_run_steps_again_after_gear():
    stimulus = loop.settling_stimulus()
    assert stimulus.gear_off == pytest.approx(loop.gear_end())
    assert stimulus.second_at - stimulus.gear_off == pytest.approx(loop.DROP_CYCLES / loop.FREF)
    assert stimulus.stop - stimulus.second_at >= loop.WINDOW / loop.FREF
    edges = loop.reference_pwl(1.8, stimulus.stop, stimulus.release, 200e-12,
                               second_at=stimulus.second_at, second_step=100e-12).split()
    rises = [float(t) for t, level in zip(edges[0::2], edges[1::2]) if float(level) == 0.0][1::2]
    late = [rise for rise in rises if rise > stimulus.second_at + 1e-9]
    assert (late[0] - 5e-9) % 10e-9 == pytest.approx(300e-12, abs=1e-15)


# ======================================================================
# Offset bench
# ======================================================================

offset = load("offset")


def test_zero_charge_known_line():
    # 150 uA: 0.15 fC a ps, balanced with the divided edge 12 ps early
    skews = np.array([-60, -30, 0, 30, 60]) * PS
    charges = 150e-6 * (skews + 12 * PS)
    found, slope = offset.zero_charge(skews, charges)
    assert found == pytest.approx(-12 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(150e-6, rel=1e-6)


def test_zero_charge_sign_of_the_slope():
    skews = np.array([-60, -30, 0, 30, 60]) * PS
    with pytest.raises(MeasureError, match="does not rise"):
        offset.zero_charge(skews, -150e-6 * skews)


def test_zero_charge_bad_input_raises():
    with pytest.raises(MeasureError):
        offset.zero_charge([1 * PS], [1e-15])
    with pytest.raises(MeasureError):
        offset.zero_charge([1 * PS, 1 * PS], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        offset.zero_charge([0, 1 * PS, 2 * PS, 3 * PS], garbled([0, 1e-15, 2e-15, 3e-15], 2))


def test_first_rise_inside_the_window():
    edges = np.array([1.0, 2.0, 3.0]) * NS
    assert offset.first_rise(edges, 1.5 * NS, 3.5 * NS) == pytest.approx(2 * NS)
    with pytest.raises(MeasureError, match="no rising edge"):
        offset.first_rise(edges, 3.5 * NS, 4.0 * NS)


def loop_table(path, offsets, supply_ma=10.0):
    """wrdata table of a loop run whose divided edges sit at given offsets."""
    rises = loop.T_RELEASE + 5 * NS + np.arange(len(offsets)) * 10 * NS
    stop = rises[-1] + 10 * NS
    ref_t, ref_v = logic(rises, [5 * NS] * len(rises), stop=stop)
    div_t, div_v = logic(rises + np.asarray(offsets), [5 * NS] * len(rises), stop=stop)
    time = np.union1d(np.union1d(ref_t, div_t), np.linspace(0, stop, 2001))
    columns = [time, np.interp(time, ref_t, ref_v), np.interp(time, div_t, div_v),
               np.full(time.size, 0.8), np.full(time.size, supply_ma * 1e-3)]
    names = "time v(xpll.ref) v(clk_div) v(vtune) i(vsense)"
    np.savetxt(path, np.column_stack(columns), header=names, comments="")
    return stop


def test_loop_figures_known_offsets(tmp_path):
    # a tail from -100 ps settling to -4 ps, the last 20 cycles within 1 ps
    offsets = list(-4 * PS - 96 * PS * np.exp(-np.arange(40) / 3.0))
    offsets[-20:] = [-4 * PS + (0.5 * PS if index % 2 else -0.5 * PS) for index in range(20)]
    stop = loop_table(tmp_path / "loop.txt", offsets)
    found, trace = loop.figures(tmp_path / "loop.txt", VDD, stop)
    assert found["static_offset_ps"] == pytest.approx(-4.0 + 0.1, abs=0.2)
    assert found["lock_error_ps"] == pytest.approx(0.6, abs=0.1)
    assert found["power_mw"] == pytest.approx(18.0, rel=1e-6)
    assert 0.0 < found["settle_us"] < 0.2
    assert len(trace[0]) == 40


def test_loop_figures_late_divider_is_positive(tmp_path):
    stop = loop_table(tmp_path / "loop.txt", [30 * PS] * 25)
    found, _ = loop.figures(tmp_path / "loop.txt", VDD, stop)
    assert found["static_offset_ps"] == pytest.approx(30.0, abs=0.1)


def test_loop_figures_short_record_raises(tmp_path):
    stop = loop_table(tmp_path / "loop.txt", [0.0] * 10)
    with pytest.raises(MeasureError):
        loop.figures(tmp_path / "loop.txt", VDD, stop)


def test_drift_figures_known_frequency(tmp_path):
    time = np.arange(0, 400 * NS, 8 * PS)
    phase = 2 * np.pi * 2.4e9 * time
    table = np.column_stack([time, 1.8 + 0.7 * np.sin(phase), 1.8 - 0.7 * np.sin(phase)])
    np.savetxt(tmp_path / "drift.txt", table, header="time v(outp) v(outn)", comments="")
    rows = offset.drift_figures(tmp_path / "drift.txt")
    assert rows.shape == (3, 2)
    assert rows[:, 1] == pytest.approx(2.4e9, rel=1e-6)
    assert rows[0, 0] == pytest.approx(100 * NS)


def test_drift_figures_without_oscillation_raises(tmp_path):
    time = np.arange(0, 400 * NS, 8 * PS)
    table = np.column_stack([time, np.full(time.size, 1.8), np.full(time.size, 1.8)])
    np.savetxt(tmp_path / "drift.txt", table, header="time v(outp) v(outn)", comments="")
    with pytest.raises(MeasureError):
        offset.drift_figures(tmp_path / "drift.txt")


def short_table(path, offset, vtune_slope, ratio=24, supply_ma=11.0):
    """wrdata table of a ten-cycle run: reference, divided clock, VCO clock, vtune."""
    stimulus = loop.short_stimulus()
    rises = 5 * NS + np.arange(13) * 10 * NS
    rises = rises[rises < stimulus.stop - 3 * NS]
    ref_t, ref_v = logic(rises, [5 * NS] * len(rises), stop=stimulus.stop)
    div_t, div_v = logic(rises + offset, [5 * NS] * len(rises), stop=stimulus.stop)
    vco_period = 10 * NS / ratio
    vco_rises = np.arange(1 * NS, stimulus.stop - NS, vco_period)
    vco_t, vco_v = logic(vco_rises + offset, [vco_period / 2] * len(vco_rises), stop=stimulus.stop)
    time = np.union1d(np.union1d(np.union1d(ref_t, div_t), vco_t),
                      np.linspace(0, stimulus.stop, 2001))
    vtune = 0.8 + vtune_slope * np.clip(time - stimulus.release, 0, None)
    columns = [time, np.interp(time, ref_t, ref_v), np.interp(time, div_t, div_v),
               np.interp(time, vco_t, vco_v), vtune, np.full(time.size, supply_ma * 1e-3)]
    names = "time v(xpll.ref) v(clk_div) v(xpll.clkp) v(vtune) i(vsense)"
    np.savetxt(path, np.column_stack(columns), header=names, comments="")
    return stimulus


def test_short_figures_late_divider_pulls_up(tmp_path):
    stimulus = short_table(tmp_path / "loop.txt", 40 * PS, 1e5)
    found = loop.short_figures(tmp_path / "loop.txt", VDD, 1, stimulus)
    assert found["count_ok"] == 1
    assert found["correction_ok"] == 1
    assert found["short_offset_ps"] == pytest.approx(40.0, abs=0.5)
    assert found["power_mw"] == pytest.approx(19.8, rel=1e-6)
    assert found["short_vtune_move_mv"] > 0


def test_short_figures_wrong_sign_and_count_read_zero(tmp_path):
    stimulus = short_table(tmp_path / "loop.txt", 40 * PS, -1e5, ratio=23)
    found = loop.short_figures(tmp_path / "loop.txt", VDD, 1, stimulus)
    assert found["count_ok"] == 0
    assert found["correction_ok"] == 0


def test_short_figures_missing_clock_raises(tmp_path):
    loop_table(tmp_path / "loop.txt", [0.0] * 12)
    with pytest.raises(MeasureError):
        loop.short_figures(tmp_path / "loop.txt", VDD, 1, loop.short_stimulus())
