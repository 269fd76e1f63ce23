# ======================================================================
# test_cap_bank.py  Known answers for the bank bench's figures
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench

bank = load_bench("cap_bank")

FREQUENCY = 2.4e9


def capacitor_table(capacitance, frequency=FREQUENCY):
    """AC table of a unit current into a capacitor between outp and outn."""
    voltage = 1.0 / (1j * 2 * math.pi * frequency * capacitance)
    return {"frequency": np.array([frequency + 0j]),
            "v(outp)": np.array([0.9 + voltage / 2]),
            "v(outn)": np.array([0.9 - voltage / 2])}


def test_capacitance_known_answer():
    assert bank.differential_capacitance(capacitor_table(1.2e-12)) == pytest.approx(1.2e-12, rel=1e-9)


def test_inductive_table_raises():
    table = capacitor_table(1e-12)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(bank.BenchError):
        bank.differential_capacitance(table)


def test_table_at_another_frequency_raises():
    with pytest.raises(bank.BenchError):
        bank.differential_capacitance(capacitor_table(1e-12, frequency=1e9))


def test_garbled_table_raises():
    table = capacitor_table(1e-12)
    table["v(outp)"] = np.array([np.nan + 0j])
    with pytest.raises(bank.BenchError):
        bank.differential_capacitance(table)


def test_step_dnl_known_answer():
    # every step 10 fF but one of 20 fF: mean step 160/15, departure 20 - 160/15
    steps = [10e-15] * 15
    steps[7] = 20e-15
    caps = np.concatenate([[1e-12], 1e-12 + np.cumsum(steps)])
    dnl, mean = bank.step_dnl(caps)
    assert mean == pytest.approx(160e-15 / 15)
    assert dnl == pytest.approx((20 - 160 / 15) / (160 / 15))


def test_step_dnl_falling_bank():
    caps = 2e-12 - 50e-15 * np.arange(16)
    caps[5] -= 10e-15
    dnl, _ = bank.step_dnl(caps)
    # the moved code makes one step 60 fF and the next 40 fF against a mean of 50 fF
    assert dnl == pytest.approx(0.2, rel=1e-6)


def test_step_dnl_flat_or_short_raises():
    with pytest.raises(bank.BenchError):
        bank.step_dnl(np.full(16, 1e-12))
    with pytest.raises(bank.BenchError):
        bank.step_dnl([1e-12, 2e-12])
    with pytest.raises(bank.BenchError):
        bank.step_dnl([1e-12, np.nan, 3e-12, 4e-12])


def levels_for(code, vdd=1.8):
    levels = {}
    for position in range(4):
        level = vdd * ((code >> (3 - position)) & 1)
        levels[bank.BANDS[position]] = np.array([level])
        levels[bank.GATES[position]] = np.array([level])
    return levels


def test_code_levels_pass_and_fail():
    bank.check_code(levels_for(9), 9, 1.8)
    with pytest.raises(bank.BenchError):
        bank.check_code(levels_for(9), 8, 1.8)
    stuck = levels_for(6)
    stuck["v(xbank.on1)"] = np.array([0.0])
    with pytest.raises(bank.BenchError):
        bank.check_code(stuck, 6, 1.8)
