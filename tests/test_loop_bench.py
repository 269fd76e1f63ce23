# ======================================================================
# test_loop_bench.py  Stage order and lock point of the loop bench
# ======================================================================
import threading

import numpy as np
import pytest

from tests.bench_loader import load_bench



bench = load_bench("loop")


def recorder():
    calls = []
    work = {name: (lambda name=name: calls.append(name) or name.upper())
            for name in ("settling run", "ten-cycle run", "model fit")}
    return calls, work


def test_one_job_runs_each_stage_once_when_taken():
    calls, work = recorder()
    take, pool = bench.stages(1, 0.0, work)
    assert pool is None and calls == []
    assert take("settling run") == "SETTLING RUN"
    assert take("ten-cycle run") == "TEN-CYCLE RUN"
    assert take("settling run") == "SETTLING RUN"
    assert calls == ["settling run", "ten-cycle run"]


def test_three_jobs_start_every_stage_at_once():
    barrier = threading.Barrier(3, timeout=10)
    work = {name: (lambda name=name: barrier.wait() is not None and name)
            for name in ("settling run", "ten-cycle run", "model fit")}
    take, pool = bench.stages(3, 0.0, work)
    try:
        assert [take(name) for name in work] == list(work)
    finally:
        pool.shutdown()


def test_stage_failure_reaches_the_taker():
    def broken():
        raise bench.BenchError("no crossing")

    take, pool = bench.stages(2, 0.0, {"settling run": broken})
    try:
        with pytest.raises(bench.BenchError):
            take("settling run")
    finally:
        pool.shutdown()


def test_model_band_table_from_the_lock_point():
    model = load_bench("model")
    curve = 2.3e9 + 200e6 * (bench.LOCK_VTUNES - 0.4)
    vlock = bench.crossing_vtune(bench.LOCK_VTUNES, curve, bench.TARGET_HZ)
    point = bench.LockPoint(7, tuple(2.1e9 + 40e6 * code for code in range(16)),
                            bench.LOCK_VTUNES, curve, vlock, bench.tap_code(vlock, 1.8))
    vtunes, table = model.step_band_table(point.band, point.centres, point.vtunes, point.curve)
    assert vtunes == tuple(bench.LOCK_VTUNES)
    assert np.interp(vlock, vtunes, table[7]) == pytest.approx(bench.TARGET_HZ)
    assert table[0] == (point.centres[0],) * len(vtunes)


def test_ten_cycle_run_holds_tail_fast_through_the_operating_point():
    short = [line for line in bench.controls(3, 30, 1.89, bench.short_stimulus())
             if line.startswith("Vtail_fast ")]
    assert short == ["Vtail_fast tail_fast_src 0 pwl(0 1.89 4.0000e-11 1.89 5.0000e-11 0)"]
    whole = [line for line in bench.controls(3, 30, 1.89) if line.startswith("Vtail_fast ")]
    assert whole == ["Vtail_fast tail_fast_src 0 dc 0"]


# ---- Gear count against the controller --------------------------------

def test_gear_count_is_whirl_ctrl_s():
    from tests.test_icp_step import CTRL, sv_parameter
    assert bench.GEAR_CYCLES == sv_parameter(CTRL.read_text(), "GEAR_CYCLES")
