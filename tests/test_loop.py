# ======================================================================
# test_loop.py  Linear loop and gear count checks
# ======================================================================
import numpy as np
import pytest

from whirl.loop import Loop, gear_cycles, gear_departure, gear_response

PS = 1e-12


@pytest.fixture
def loop():
    return Loop(icp=150e-6, kvco=100e6)


# ---- Gear response ---------------------------------------------------

def test_zero_start_stays_at_zero(loop):
    _, offsets = gear_response(loop, 0.0, 0.0, 50, 1e-6)
    assert np.all(offsets == 0.0)


def test_first_step_follows_the_held_vtune_error(loop):
    # 10 mV above the lock point runs the VCO fast, so the divided edge moves earlier
    dt = 50e-12
    _, offsets = gear_response(loop, 0.0, 0.01, 50, 2 * dt, dt=dt)
    expected = -dt * loop.kvco * 0.01 / (loop.n * loop.fref)
    assert offsets[1] == pytest.approx(expected, rel=1e-9)


def test_gear_settles_a_late_divider(loop):
    times, offsets = gear_response(loop, 300 * PS, 0.0, 160, 2e-6)
    assert offsets[0] == pytest.approx(300 * PS)
    assert abs(offsets[-1]) < 1 * PS
    assert np.min(offsets) > -300 * PS


def test_gear_is_faster_than_the_nominal_loop(loop):
    geared = gear_departure(loop, -500 * PS, 0.0, 100)
    nominal = gear_departure(loop, -500 * PS, 0.0, 0)
    assert geared < nominal / 2


def test_longer_gear_leaves_less(loop):
    short = gear_departure(loop, -500 * PS, -0.025, 100)
    long = gear_departure(loop, -500 * PS, -0.025, 200)
    assert long < short / 3


# ---- Gear count ------------------------------------------------------

def test_design_gear_count():
    loops = [Loop(icp=150e-6, kvco=kvco) for kvco in (93e6, 100e6)]
    starts = [(offset, error) for offset in (-500 * PS, 300 * PS) for error in (-0.025, 0.025)]
    assert gear_cycles(loops, starts, 2 * PS) == 160


def test_design_gear_count_of_the_four_times_pump():
    # code 01 (650 uA), R1 4.75 k, C1 200 pF, C2 with the shunt loads,
    # the varactor branch, and gear at three times the current into R1 / 2.87
    loops = [Loop(icp=650e-6, r1=4.75e3, c1=200e-12, c2=3.3e-12, kvco=kvco, r3=1021,
                  c3=5.0e-12, gear_icp=3.0, gear_r1=0.348) for kvco in (85e6, 105e6)]
    starts = [(offset, error) for offset in (-500 * PS, 300 * PS) for error in (-0.025, 0.025)]
    assert gear_cycles(loops, starts, 2 * PS) == 130


def test_gear_count_takes_the_worst_start_in_either_order(loop):
    # -25 mV leaves 1.75 ps at 160 cycles and +25 mV only 0.32 ps
    easy, hard = (-500 * PS, 0.025), (-500 * PS, -0.025)
    assert gear_cycles([loop], [easy, hard], 1 * PS) == gear_cycles([loop], [hard, easy], 1 * PS)
    assert gear_cycles([loop], [hard], 1 * PS) > gear_cycles([loop], [easy], 1 * PS)


def test_loose_tolerance_gives_the_first_step(loop):
    assert gear_cycles([loop], [(-500 * PS, 0.0)], 1e-9) == 10


def test_unreachable_tolerance_raises(loop):
    with pytest.raises(ValueError, match="no gear count"):
        gear_cycles([loop], [(-500 * PS, 0.0)], 1e-18, limit=40)


# ---- Varactor load on vtune ------------------------------------------

def test_load_free_impedance_is_the_two_pole_form():
    loop = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6)
    s = 2j * np.pi * np.array([1e5, 1e6, 1e7])
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    expected = (1 + s * loop.r1 * loop.c1) / (
        s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * series))
    assert loop.impedance(s) == pytest.approx(expected, rel=1e-12)


def test_load_moves_the_c2_pole():
    loop = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6, r3=1.15e3, c3=5.16e-12)
    shunt = 1.33e-12 + 5.16e-12
    expected = 1 / (2 * np.pi * 19e3 * 40e-12 * shunt / (40e-12 + shunt))
    assert loop.pole_hz() == pytest.approx(expected, rel=1e-9)
    assert loop.pole_hz() == pytest.approx(1.500e6, rel=1e-3)


def test_load_raises_the_peaking():
    # 0.83 dB alone; 3.38 dB with the load and the oscillator on C3 (2.95 dB
    # when it read vtune), 3.12 dB without its R, 5.72 dB with twice its C
    bare = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6)
    loaded = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6, r3=1.15e3, c3=5.16e-12)
    assert bare.peaking_db() == pytest.approx(0.832, abs=0.02)
    assert loaded.peaking_db() == pytest.approx(3.376, abs=0.05)
    assert loaded.bandwidth_hz() == pytest.approx(1.979e6, rel=0.01)


def test_oscillator_follows_the_varactor_branch():
    loaded = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6, r3=1.15e3, c3=5.16e-12)
    f = np.array([1e5, 2e6, 5e6, 2e7])
    s = 2j * np.pi * f
    expected = (loaded.icp * loaded.kvco * loaded.impedance(s)
                / (1 + s * 1.15e3 * 5.16e-12) / (s * loaded.n))
    assert loaded.open_loop(f) == pytest.approx(expected, rel=1e-12)

    # 4.25 degrees of lag at 2 MHz, and none without the branch's R
    lag = np.degrees(np.angle(loaded.control(2j * np.pi * 2e6)))
    assert lag == pytest.approx(-4.25, abs=0.02)
    bare_r = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6, r3=0.0, c3=5.16e-12)
    assert bare_r.control(s) == pytest.approx(np.ones(4))


def test_load_is_kept_in_gear():
    loaded = Loop(icp=200e-6, r1=19e3, c1=40e-12, c2=1.33e-12, kvco=70e6, r3=1.15e3, c3=5.16e-12)
    geared = loaded.geared()
    assert (geared.r3, geared.c3) == (loaded.r3, loaded.c3)
