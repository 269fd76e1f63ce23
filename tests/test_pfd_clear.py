# ======================================================================
# test_pfd_clear.py  Known-answer tests of the PFD clear check
# ======================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from whirl.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
CASES = [(10e-9, 0.6e-9)]


def load():
    spec = importlib.util.spec_from_file_location("bench_pfd_clear",
                                                  ROOT / "benches" / "pfd_clear.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load()


def pulses(time, spans):
    wave = np.zeros_like(time)
    for start, stop in spans:
        wave[(time >= start) & (time < stop)] = VDD
    return wave


def table(up, dn, rstb_low, rst2=((9.5e-9, 10.3e-9),),
          div=((19.8e-9, 24.8e-9), (29.8e-9, 34.8e-9))):
    """One realignment: releasing edge at 10 ns, first divided edge at 19.8 ns."""
    time = np.arange(0, 40e-9, 5e-12)
    return {
        "time": time,
        "v(refo)": pulses(time, [(t, t + 5e-9) for t in (10e-9, 20e-9, 30e-9)]),
        "v(sync)": pulses(time, [(9.4e-9, 11.4e-9)]),
        "v(div)": pulses(time, div),
        "v(rst2)": pulses(time, rst2),
        "v(up)": pulses(time, up),
        "v(dn)": pulses(time, dn),
        "v(xpfd.rstb)": VDD - pulses(time, rstb_low),
    }


def test_releasing_edge_ignored():
    run = table(up=[(20.3e-9, 20.65e-9)], dn=[(20.1e-9, 20.65e-9)],
                rstb_low=[(9.6e-9, 10.45e-9), (20.5e-9, 20.6e-9)])
    [record] = bench.judge(run, CASES, VDD)
    assert record["faults"] == []
    assert record["asserted"]
    assert record["margin_s"] == pytest.approx(0.45e-9, abs=10e-12)
    assert record["release_s"] == pytest.approx(0.3e-9, abs=10e-12)
    assert record["residual_s"] == pytest.approx(-0.2e-9, abs=10e-12)


def test_releasing_edge_taken_is_a_fault():
    # UP set by the releasing edge and paired with the first divided edge
    run = table(up=[(10.3e-9, 20.45e-9)], dn=[(20.1e-9, 20.45e-9)],
                rstb_low=[(9.6e-9, 9.9e-9), (20.35e-9, 20.4e-9)])
    [record] = bench.judge(run, CASES, VDD)
    assert "PFD not idle before the first pair" in record["faults"]
    assert record["late_up"] == 1


def test_pulse_at_the_clear_release_is_a_fault():
    run = table(up=[(10.5e-9, 10.7e-9), (20.3e-9, 20.65e-9)], dn=[(20.1e-9, 20.65e-9)],
                rstb_low=[(9.6e-9, 10.45e-9), (20.5e-9, 20.6e-9)])
    [record] = bench.judge(run, CASES, VDD)
    assert "pulse at the clear's release" in record["faults"]


def test_missing_release_fails():
    run = table(up=[(20.3e-9, 20.65e-9)], dn=[(20.1e-9, 20.65e-9)],
                rstb_low=[(9.6e-9, 10.45e-9)], rst2=())
    with pytest.raises(SimulationError):
        bench.judge(run, CASES, VDD)


def test_late_clear_catches_the_edge_up():
    # clear at the flip-flops only after the releasing edge has set UP
    run = table(up=[(10.3e-9, 10.5e-9), (20.3e-9, 20.65e-9)], dn=[(20.1e-9, 20.65e-9)],
                rstb_low=[(10.45e-9, 10.8e-9), (20.5e-9, 20.6e-9)],
                rst2=((9.95e-9, 10.25e-9),))
    [record] = bench.judge(run, CASES, VDD)
    assert not record["asserted"]
    assert record["period_faults"] == []
    assert record["clear_start_s"] == pytest.approx(0.45e-9, abs=10e-12)
    assert record["clear_end_s"] == pytest.approx(0.8e-9, abs=10e-12)
    assert record["edge_up_s"] == pytest.approx(0.2e-9, abs=10e-12)
    assert record["aligned_s"] == pytest.approx(-0.2e-9, abs=10e-12)


def test_divided_edge_in_the_releasing_period_is_a_fault():
    # a short first divided period sets DN until the next reference edge
    run = table(up=[(20.3e-9, 20.65e-9)], dn=[(11.2e-9, 20.65e-9)],
                rstb_low=[(9.6e-9, 10.45e-9), (20.5e-9, 20.6e-9)],
                div=((11.0e-9, 11.5e-9), (20.1e-9, 25.1e-9)))
    [record] = bench.judge(run, CASES, VDD)
    assert "divided edge in the releasing period" in record["period_faults"]
    assert "UP or DN on in the releasing period" in record["period_faults"]
    assert "DN of the first pair missing" in record["period_faults"]


def test_latest_sync_bisects_to_the_edge():
    boundary = -0.627e-9
    taken, missed = bench.latest_sync(lambda lead, name: lead >= boundary)
    assert missed < boundary <= taken
    assert taken - missed < 2e-12


def test_latest_sync_needs_the_edge_inside_its_bracket():
    with pytest.raises(SimulationError):
        bench.latest_sync(lambda lead, name: True)


def test_latest_sync_checks_the_bracket_with_its_own_runs():
    bracket, steps = [], []
    taken, missed = bench.latest_sync(lambda lead, name: steps.append(name) or lead >= -0.627e-9,
                                      lambda lead, name: bracket.append(name) or lead >= -0.627e-9)
    assert bracket == ["lead_missed", "lead_taken"]
    assert len(steps) == bench.LATE_STEPS
    assert missed < -0.627e-9 <= taken


def test_clear_deck_refuses_an_unknown_step():
    with pytest.raises(SimulationError):
        bench.clear_deck(None, CASES, step="fast")


def test_layout_keeps_the_tank_phase():
    period = 1 / 2.4e9
    late = [(0, -0.6e-9), (4, -0.6e-9), (8, -0.6e-9)]
    cases = bench.windows(late=late)
    early = len(cases) - len(late)
    starts = [bench.START + min(number, early) * bench.EARLY_EVENT
              + max(number - early, 0) * bench.EVENT for number in range(len(cases))]
    offsets = [(release - start) / period for (release, _), start in zip(cases, starts)]
    assert all(-1e-6 < offset < 1 for offset in offsets)
    assert offsets[early + 1] == pytest.approx(4 / 12)
    for spacing in (bench.EARLY_EVENT, bench.EVENT):
        assert abs(spacing / period - round(spacing / period)) < 1e-6


def test_reference_edges_stop_before_the_next_realignment():
    cases = [(10e-9, 0.6e-9), (30e-9, 0.6e-9)]
    rises = bench.reference_edges(cases, 60e-9)
    assert rises[0] == pytest.approx([10e-9, 20e-9])
    assert rises[1] == pytest.approx([30e-9, 40e-9, 50e-9])
