# ======================================================================
# test_control.py  Known-answer tests of the varactor control transfer
# ======================================================================
import math

import numpy as np
import pytest

from tests.bench_loader import load_bench

bench = load_bench("control")

R3, C3 = 1.15e3, 5.16e-12
GRID = np.logspace(5, 8, 121)


def branch(frequency, r3=R3, c3=C3, sign=1):
    return 1 / (1 + sign * 2j * np.pi * frequency * r3 * c3)


def write_table(path, frequency, columns):
    """wrdata layout of an .ac run: a real and an imaginary column per name."""
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, f in enumerate(frequency):
            values = [f]
            for column in columns.values():
                values += [column[index].real, column[index].imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def varactor_columns(frequency, follow_a=0.0, follow_b=0.0):
    """Gate behind the branch, channels following it by the given shares."""
    gate = branch(frequency)
    current = -2j * np.pi * frequency * C3 * gate
    return {"v(vtune)": np.ones_like(gate), "i(Vtune)": current,
            "v(xvar.gatep)": gate, "v(xvar.gaten)": gate,
            "v(xvar.chana)": follow_a * gate, "v(xvar.chanb)": follow_b * gate}


# ---- Lag against the model's branch -----------------------------------

def test_first_order_branch_gives_no_error():
    exact = np.unique(np.concatenate([GRID, bench.LAG_HZ]))
    phase, gain = bench.lag_figures(exact, {"a": branch(exact), "b": branch(exact)}, R3, C3)
    assert phase == pytest.approx(0.0, abs=1e-9) and gain == pytest.approx(0.0, abs=1e-9)

    # off the grid points the interpolation adds almost nothing
    phase, gain = bench.lag_figures(GRID, {"a": branch(GRID)}, R3, C3)
    assert phase < 0.01 and gain < 0.01


def test_swapped_sign_is_caught():
    # 2 atan(w R3 C3) at 5 MHz, the magnitude unchanged
    phase, gain = bench.lag_figures(GRID, {"a": branch(GRID), "b": branch(GRID, sign=-1)}, R3, C3)
    x = 2 * math.pi * 5e6 * R3 * C3
    assert phase == pytest.approx(math.degrees(2 * math.atan(x)), abs=0.05)
    assert gain < 0.01


def test_doubled_r3_is_caught():
    phase, gain = bench.lag_figures(GRID, {"a": branch(GRID)}, 2 * R3, C3)
    x = 2 * math.pi * 5e6 * R3 * C3
    assert phase == pytest.approx(math.degrees(math.atan(2 * x) - math.atan(x)), abs=0.05)
    assert gain == pytest.approx((math.sqrt((1 + 4 * x * x) / (1 + x * x)) - 1) * 100, abs=0.05)


def test_lag_takes_the_worse_group():
    # group b lags by a further 0.1 rad at every frequency
    late = branch(GRID) * np.exp(-0.1j)
    phase, _ = bench.lag_figures(GRID, {"a": branch(GRID), "b": late}, R3, C3)
    assert phase == pytest.approx(math.degrees(0.1), abs=0.01)


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "below", "branch"])
def test_lag_garbled_raises(garble):
    frequency, measured, r3 = GRID, {"a": branch(GRID)}, R3
    if garble == "nan":
        measured["a"][10] = np.nan
    elif garble == "short":
        measured["a"] = measured["a"][:-1]
    elif garble == "empty":
        measured = {}
    elif garble == "below":
        frequency = GRID[GRID < 4e6]
        measured = {"a": branch(frequency)}
    else:
        r3 = float("nan")
    with pytest.raises(bench.ControlError):
        bench.lag_figures(frequency, measured, r3, C3)


# ---- Flatness against the gate -----------------------------------------

def test_flatness_of_a_following_channel():
    # R into Cch, with Cv = Cch / 3 from the gate: (1 + s R Cch) / (1 + s R (Cch + Cv))
    r, cch, cv = 50e3, 1e-12, 1e-12 / 3
    s = 2j * np.pi * GRID
    gate = branch(GRID)
    channel = gate * (1 + s * r * cch) / (1 + s * r * (cch + cv))
    figures = bench.flatness(GRID, {"a": channel, "b": gate}, gate)
    phase, gain = figures["a"]
    assert phase == pytest.approx(math.degrees(math.asin(1 / 7)), abs=0.1)
    top = abs((1 + 2j * np.pi * 25e6 * r * cch) / (1 + 2j * np.pi * 25e6 * r * (cch + cv)))
    assert gain == pytest.approx((1 - top) * 100, abs=0.2)
    assert figures["b"] == pytest.approx((0.0, 0.0), abs=1e-9)


# ---- Table reading -------------------------------------------------------

def test_table_known_answer(tmp_path):
    columns = varactor_columns(GRID, follow_a=0.02, follow_b=0.1)
    write_table(tmp_path / "control0.txt", GRID, columns)
    table = bench.transfer_table(tmp_path / "control0.txt")
    assert table["frequency"] == pytest.approx(GRID, rel=1e-9)
    assert table["gate"] == pytest.approx(branch(GRID), rel=1e-9)
    assert table["groups"]["a"] == pytest.approx(0.98 * branch(GRID), rel=1e-9)
    assert table["groups"]["b"] == pytest.approx(0.90 * branch(GRID), rel=1e-9)
    assert table["admittance"] == pytest.approx(2j * np.pi * GRID * C3 * branch(GRID), rel=1e-9)


def test_table_missing_raises(tmp_path):
    with pytest.raises(bench.ControlError):
        bench.transfer_table(tmp_path / "control0.txt")


def test_table_garbled_raises(tmp_path):
    write_table(tmp_path / "control0.txt", GRID, varactor_columns(GRID))
    lines = (tmp_path / "control0.txt").read_text().splitlines()
    lines[20] = lines[20][:40] + " garbled"
    (tmp_path / "control0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.ControlError):
        bench.transfer_table(tmp_path / "control0.txt")


def test_table_without_a_channel_raises(tmp_path):
    columns = varactor_columns(GRID)
    del columns["v(xvar.chanb)"]
    write_table(tmp_path / "control0.txt", GRID, columns)
    with pytest.raises(bench.ControlError):
        bench.transfer_table(tmp_path / "control0.txt")


# ---- Power-up settling ---------------------------------------------------

def test_settling_of_an_exponential():
    # 1 mV of 1.45 V is left after tau ln(1450)
    tau = 0.4e-6
    time = np.linspace(0, 30e-6, 30001)
    values = 1.45 * (1 - np.exp(-time / tau))
    assert bench.settling_time(time, values) == pytest.approx(tau * math.log(1450), abs=2e-9)
    assert bench.settling_time(time, 1.45 + 0 * time) == 0.0


@pytest.mark.parametrize("garble", ["nan", "moving", "short", "backward"])
def test_settling_garbled_raises(garble):
    time = np.linspace(0, 30e-6, 3001)
    values = 1.45 * (1 - np.exp(-time / 0.4e-6))
    if garble == "nan":
        values[100] = np.nan
    elif garble == "moving":
        values = 1.45 * (1 - np.exp(-time / 20e-6))
    elif garble == "short":
        values = values[:-1]
    else:
        time = time[::-1]
    with pytest.raises(bench.ControlError):
        bench.settling_time(time, values)
