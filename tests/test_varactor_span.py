# ======================================================================
# test_varactor_span.py  Known answers for the varactor span reader
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl.spice import SimulationError

span_bench = load_bench("varactor_span")

FREQUENCY = 2.4e9


def write_table(path, capacitance, conductance=1e-4):
    """wrdata of one AC point: a pair of C and G in parallel driven by 1 A into outp."""
    admittance = conductance + 1j * 2 * math.pi * FREQUENCY * capacitance
    outp = 0.5 / admittance
    outn = -0.5 / admittance
    path.write_text("frequency v(outp) v(outp) v(outn) v(outn)\n"
                    f"{FREQUENCY:.10e} {outp.real:.10e} {outp.imag:.10e} "
                    f"{outn.real:.10e} {outn.imag:.10e}\n")


def test_span_known_answer(tmp_path):
    write_table(tmp_path / "span_low.txt", 280e-15)
    write_table(tmp_path / "span_high.txt", 140e-15)
    low, high, difference = span_bench.span(tmp_path)
    assert low == pytest.approx(280.0, rel=1e-6)
    assert high == pytest.approx(140.0, rel=1e-6)
    assert difference == pytest.approx(140.0, rel=1e-6)


def test_span_sign_follows_the_runs(tmp_path):
    write_table(tmp_path / "span_low.txt", 100e-15)
    write_table(tmp_path / "span_high.txt", 150e-15)
    assert span_bench.span(tmp_path)[2] == pytest.approx(-50.0, rel=1e-6)


def test_span_missing_run_fails(tmp_path):
    write_table(tmp_path / "span_low.txt", 280e-15)
    with pytest.raises(SimulationError):
        span_bench.span(tmp_path)


def test_span_garbled_table_fails(tmp_path):
    write_table(tmp_path / "span_low.txt", 280e-15)
    (tmp_path / "span_high.txt").write_text("frequency v(outp) v(outp)\n2.4e9 nan\n")
    with pytest.raises((SimulationError, ValueError)):
        span_bench.span(tmp_path)


def test_inductive_pair_fails():
    table = {"frequency": np.array([FREQUENCY]),
             "v(outp)": np.array([0.5j]), "v(outn)": np.array([-0.5j])}
    with pytest.raises(span_bench.SpanError):
        span_bench.differential_capacitance(table)


def test_wrong_frequency_fails():
    table = {"frequency": np.array([1.0e9]),
             "v(outp)": np.array([-0.5j]), "v(outn)": np.array([0.5j])}
    with pytest.raises(span_bench.SpanError):
        span_bench.differential_capacitance(table)
