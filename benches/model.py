#!/usr/bin/env python3
# ======================================================================
# model.py  Block fit and loop figures of the edge-by-edge model
# ======================================================================
import argparse
import concurrent.futures
import dataclasses
import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import control                                           # noqa: E402
import divider                                           # noqa: E402
import hold                                              # noqa: E402
import powerup                                           # noqa: E402
import pump                                              # noqa: E402
import vco                                               # noqa: E402
from whirl.spice import report_cpu  # noqa: E402
from whirl import measure                                # noqa: E402
from whirl.corners import moved_header, setup             # noqa: E402
from whirl.model import (BANDS, PRESET_BAND_V, PRESET_CODE, TAPS, Params, Pll,  # noqa: E402
                         committed_tap, held_spans, preset_ohm_for, raised_icp, step_icp,
                         window_points, window_taps, worst_bandwidth, worst_peaking)
from whirl.spice import read_table, run                  # noqa: E402

COARSE_VTUNES  = (0.4, 0.85, 1.3)
FINE_VTUNES    = (0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2, 1.3)
DRIFT_STEP_C   = 50.0
REALIGN_PHASES = 12
VCO_START_S    = 7.2e-9     # vco bench kick start, 7.2 ns at every corner
FORCED_CURRENT = pump.FORCED_CURRENT

# controller runs
ICP_CODE       = 1
ICP_CODES      = (1,)          # whirl_ctrl runs code 01 whatever CTRL.icp holds
HOLD_ERROR_V   = 0.025      # one tap step and the comparator offset
LOCK_PS        = 5.0
COLD_TIMEOUT_S = 60e-6
COLD_START_V   = 0.0        # vtune and C1 at reset release
SETTLE_S       = 4e-6
STANDBY_S      = 1e-6
RELOCK_RUN_S   = 5e-6
RETRACK_S      = 3e-6

# varactor load on vtune
LOAD_FIT_HZ    = 20e6


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------

def oscillator(header, netlist, vdd, use_bias, workdir, temp):
    """Band table on a common vtune grid, with the lock band measured on the fine grid.

    Every band is measured at the preset vtune, where the band search counts,
    and the lock band's two neighbours, where the vtune check can step, also
    at both ends of the pump's range. Every other band takes the lock band's
    curve shape scaled to its own centre."""
    middle = COARSE_VTUNES[1]
    mids = vco.band_table(header, netlist, vdd, use_bias, workdir / "bands",
                          codes=range(BANDS), vtunes=(middle,))
    centres = [mids[(code, middle)][0] for code in range(BANDS)]
    band = min(range(BANDS), key=lambda code: abs(centres[code] - 24 * 100e6))
    extra = tuple(v for v in FINE_VTUNES if v != middle)
    fine = vco.band_table(header, netlist, vdd, use_bias, workdir / "lock_band",
                          codes=(band,), vtunes=extra)
    curve = np.array([centres[band] if v == middle else fine[(band, v)][0]
                      for v in FINE_VTUNES])
    ends = tuple(v for v in COARSE_VTUNES if v != middle)
    neighbours = tuple(code for code in (band - 1, band + 1) if 0 <= code < BANDS)
    sides = vco.band_table(header, netlist, vdd, use_bias, workdir / "neighbours",
                           codes=neighbours, vtunes=ends)

    table = []
    for code in range(BANDS):
        if code == band:
            table.append([float(f) for f in curve])
        elif code in neighbours:
            points = {middle: centres[code], **{v: sides[(code, v)][0] for v in ends}}
            table.append([float(f) for f in np.interp(
                FINE_VTUNES, COARSE_VTUNES, [points[v] for v in COARSE_VTUNES])])
        else:
            table.append([float(f) for f in curve * centres[code] / centres[band]])
    coarse = {(band, middle): mids[(band, middle)]}

    other = temp + DRIFT_STEP_C if temp < 75 else temp - DRIFT_STEP_C
    (workdir / "drift").mkdir(parents=True, exist_ok=True)
    try:
        shifted = moved_header(header, workdir / "drift", other)
    except ValueError as error:
        raise BenchError(str(error)) from error
    moved = vco.band_table(shifted, netlist, vdd, use_bias, workdir / "drift",
                           codes=(band,), vtunes=(0.85,))
    drift = (moved[(band, 0.85)][0] / coarse[(band, 0.85)][0] - 1) / (other - temp) * 1e6
    return {"band_hz": table, "drift_ppm_per_c": drift}


def filter_caps(workdir):
    """C1 and C2 from the forced-current run of the pump bench.

    C2 takes the first 200 ps of the step, the total the late slope."""
    table = read_table(Path(workdir) / "lpf.txt")
    time, vtune = table["time"], table["v(vt0)"]
    early = (time > 5e-9 + pump.EDGE + 20e-12) & (time < 5e-9 + 220e-12)
    late = (time > 1.5e-6) & (time < 2.5e-6)
    if early.sum() < 3 or late.sum() < 3:
        raise BenchError("too few points in the filter run to read C1 and C2")
    c2 = FORCED_CURRENT / np.polyfit(time[early], vtune[early], 1)[0]
    total = FORCED_CURRENT / np.polyfit(time[late], vtune[late], 1)[0]
    if not 0 < c2 < total:
        raise BenchError(f"filter run gives C2 {c2:.3g} F against a total of {total:.3g} F")
    return total - c2, c2


def control_load(header, netlist, vdd, workdir, vtune):
    """whirl_varactor's series branch on vtune, and how far the model's control
    transfer (the voltage on the branch's C3) is from each varactor group's
    gate-to-channel voltage at 2 and 5 MHz, from one .ac run at vtune."""
    table = control.control_transfer(header, netlist, vdd, workdir, vtune)
    load = series_branch(table["frequency"], table["admittance"])
    lag_deg, gain_pct = control.lag_figures(table["frequency"], table["groups"],
                                            load["vtune_load_ohm"], load["vtune_load_f"])
    return load, {"control_lag_deg": lag_deg, "control_gain_error_pct": gain_pct}


def series_branch(frequency, admittance, top=LOAD_FIT_HZ):
    """Least-squares series R and C of an admittance, over the points up to top."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.ndim != 1:
        raise BenchError("vtune load table is garbled")
    band = (frequency > 0) & (frequency <= top)
    if band.sum() < 5 or not np.all(np.isfinite(admittance[band])):
        raise BenchError(f"vtune load table has {band.sum()} usable points up to {top:g} Hz")
    omega, impedance = 2 * np.pi * frequency[band], 1 / admittance[band]

    # Z = R + 1 / (j w C), so Re Z = R and -1 / (w Im Z) = C
    capacitance = -1 / (omega * impedance.imag)
    c, r = float(np.median(capacitance)), float(np.mean(impedance.real))
    if not (0 < c < 1e-9 and 0 <= r < 1e6):
        raise BenchError(f"vtune load fits to {r:.3g} ohm and {c:.3g} F")
    model = 1j * omega * c / (1 + 1j * omega * r * c)
    error = float(np.max(np.abs(model / admittance[band] - 1)))
    return {"vtune_load_ohm": r, "vtune_load_f": c, "fit_error": error}


def vtune_shunt(header, netlist, vdd, use_bias, workdir, vtune):
    """Capacitance on vtune of the hold comparator alone, and of the hold, the
    monitor and the idle pump together, from an .ac run at the reference rate.

    The hold sits at the tap nearest vtune, as it does in lock; the filter's
    own C2 and the varactor are measured apart (filter_caps, control_load)."""
    tap = hold_tap(vtune, vdd)
    codes = " ".join("vdd" if (tap >> bit) & 1 else "0" for bit in range(5, -1, -1))
    deck = "\n".join([
        "* WHIRL shunt loads on vtune besides the filter and the varactor",
        f".include {header}",
        f".include {pump.std_cells()}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        pump.bias_text(use_bias, use_hold=False),
        f"Vhold_a vt_a 0 dc {vtune:.4f} ac 1",
        f"Xhold_a vt_a {codes} vhold_a above_a vdd 0 whirl_vtdac",
        f"Vshunt vt_b 0 dc {vtune:.4f} ac 1",
        f"Xhold_b vt_b {codes} vhold_b above_b vdd 0 whirl_vtdac",
        "Xmon vt_b vt_lo vt_hi vdd 0 whirl_vtmon",
        "* pump enabled at the loop's code, both sources off, out of gear",
        f"Xcp 0 vdd 0 vdd vdd 0 0 {'vdd' if ICP_CODE & 2 else '0'} {'vdd' if ICP_CODE & 1 else '0'}"
        " iref vhold vt_b vdd 0 whirl_cp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 100e6 100e6",
        "wrdata vtune_shunt.txt i(Vhold_a) i(Vshunt)",
        ".endc",
        ".end",
        "",
    ])
    run(deck, workdir, "vtune_shunt")
    return shunt_caps(Path(workdir) / "vtune_shunt.txt")


def shunt_caps(path):
    """hold_f and shunt_f from the one-point .ac table of the shunt run."""
    table = vco.read_complex(path)
    if len(table["frequency"]) != 1 or "i(Vhold_a)" not in table or "i(Vshunt)" not in table:
        raise BenchError(f"{path}: expected one frequency with i(Vhold_a) and i(Vshunt)")
    omega = 2 * np.pi * table["frequency"][0]
    # The source current flows into its plus node, so a capacitor draws -j w C v
    found = {"hold_f": float(-np.imag(table["i(Vhold_a)"][0]) / omega),
             "shunt_f": float(-np.imag(table["i(Vshunt)"][0]) / omega)}
    if not 0 < found["hold_f"] <= found["shunt_f"] < 5e-12:
        raise BenchError(f"{path}: shunt capacitances out of range: {found}")
    return found


def pfd_on_time(header, netlist, vdd, use_bias, workdir):
    """PFD on-time at zero error, on the pump bench's PFD deck cut to its zero-error cycles."""
    rises = [20e-9 + k * pump.REF_PERIOD for k in range(pump.ZERO_CYCLES + 1)]
    stop = rises[-1] + pump.REF_PERIOD
    deck = pump.deck_head("PFD and pump at zero error", header, netlist)
    # vt is forced and preset stays low: whirl_vtdac's stand-in, as in the pump bench
    deck += pump.bias_text(use_bias, use_hold=False)
    deck += "\n".join([
        f"Vrefs refs 0 {pump.clock_pwl(rises, vdd, stop)}",
        f"Vdivs divs 0 {pump.clock_pwl(rises, vdd, stop)}",
        "* kit buffers as source impedance",
        "XBref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "XBdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "Xpfd ref div 0 up upb dn dnb wide vdd 0 whirl_pfd",
        "* controller input register clocked by div",
        "XFs div wide vdd 0 0 vdd vdd wide_q sky130_fd_sc_hd__dfrtp_1",
        "Xcp up upb dn dnb vdd 0 0 0 0 iref vhold vt vdd 0 whirl_cp",
        "Vvt vt 0 0.85",
        f".tran 5p {stop:.6e} 0 10p",
        "",
    ])
    deck += pump.control(["run", "wrdata pfd_zero.txt v(ref) v(up) v(dn)"])
    run(deck, workdir, "pfd_zero")
    table = read_table(Path(workdir) / "pfd_zero.txt")
    time, half = pump.column(table, "time"), vdd / 2
    ref_edges = pump.crossings(time, pump.column(table, "v(ref)"), half)
    if len(ref_edges) != len(rises):
        raise BenchError(f"found {len(ref_edges)} reference edges, expected {len(rises)}")
    return pump.on_time(time, pump.column(table, "v(up)"), pump.column(table, "v(dn)"),
                        ref_edges, half)


def pump_and_filter(header, netlist, vdd, use_bias, workdir, with_on_time=True):
    currents = pump.dc_currents(header, netlist, vdd, use_bias, True, workdir)
    figures = pump.pump_currents(currents)
    lpf = pump.lpf_run(header, netlist, vdd, workdir)
    c1, c2 = filter_caps(workdir)
    monitor = pump.vtmon_run(header, netlist, vdd, workdir)
    up, down = figures["icp"], figures["idn"]
    code01 = currents["code01"][1] / up
    code10 = currents["code10"][1] / up
    return {
        "icp_up_a": up, "icp_dn_a": down,
        "icp_scale": (1.0, code01, code10, code01 + code10 - 1.0),
        "gear_ratio": figures["gear_up"] / up,
        "r1_ohm": lpf["r1"], "r1_gear_ratio": lpf["r1_gear"] / lpf["r1"],
        "c1_f": c1, "c2_f": c2,
        "vt_lo_v": monitor["vt_lo"], "vt_lo_hyst_v": monitor["vt_lo_hyst"],
        "vt_hi_v": monitor["vt_hi"], "vt_hi_hyst_v": monitor["vt_hi_hyst"],
        **({"pfd_on_s": pfd_on_time(header, netlist, vdd, use_bias, workdir)}
           if with_on_time else {}),
    }


def dividers(corner, workdir, temp=None, vdd=None):
    bench = divider.Bench(corner, workdir, temp, vdd)
    residuals, _ = divider.realignment(bench, REALIGN_PHASES)
    timeouts, restarts = divider.timeout(bench)
    _, latest = divider.timeout_figures(timeouts, restarts)
    return {"realign_low_s": float(np.min(residuals)), "realign_high_s": float(np.max(residuals)),
            "timeout_restart_s": latest}


def fit(corner, workdir, temp_override=None, vdd_override=None):
    header, netlist, vdd, temp = setup(corner, workdir, temp_override, vdd_override)
    use_bias = "whirl_bias" in Path(netlist).read_text()
    if not use_bias:
        raise BenchError("whirl_bias is not in the netlist")
    started = time.time()
    osc = oscillator(header, netlist, vdd, use_bias, workdir / "vco", temp)
    _, lock_vtune = Params(band_vtunes_v=FINE_VTUNES, band_hz=osc["band_hz"]).lock_point()
    load, lag = control_load(header, netlist, vdd, workdir / "vco" / "control", lock_vtune)
    stamp("oscillator", started)
    blocks = pump_and_filter(header, netlist, vdd, use_bias, workdir / "pump")
    shunt = vtune_shunt(header, netlist, vdd, use_bias, workdir / "pump", lock_vtune)
    blocks["c2_f"] += shunt["shunt_f"]
    blocks["static_charge_c"], blocks["gear_static_charge_c"] = static_charges(
        header, netlist, vdd, workdir / "static", ICP_CODE, lock_vtune, shunt["hold_f"])
    blocks["step_static_charge_c"] = static_free(
        header, netlist, vdd, workdir / "static_step", raised_icp(ICP_CODE), lock_vtune,
        shunt["hold_f"])["charge_c"]
    stamp("pump", started)
    divs = dividers(corner, workdir / "divider", temp_override, vdd_override)
    stamp("divider", started)
    params = Params(
        vdd=vdd, band_vtunes_v=FINE_VTUNES, band_hz=tuple(tuple(row) for row in osc["band_hz"]),
        table_temp_c=temp, drift_ppm_per_c=osc["drift_ppm_per_c"], vco_start_s=VCO_START_S,
        vtune_load_ohm=load["vtune_load_ohm"], vtune_load_f=load["vtune_load_f"],
        **blocks, **divs)
    return params, (header, netlist, vdd, temp), lag


def fit_linear(corner, workdir):
    """The short run: only what the linear loop reads (band table at the preset
    vtune, the lock band's tuning curve, pump currents by code and gear, the
    filter and every shunt load on vtune, the varactor branch)."""
    header, netlist, vdd, temp = setup(corner, workdir)
    use_bias = "whirl_bias" in Path(netlist).read_text()
    if not use_bias:
        raise BenchError("whirl_bias is not in the netlist")
    middle = FINE_VTUNES[len(FINE_VTUNES) // 2]
    mids = vco.band_table(header, netlist, vdd, use_bias, workdir / "vco" / "bands",
                          codes=range(BANDS), vtunes=(middle,))
    centres = [mids[(code, middle)][0] for code in range(BANDS)]
    band = min(range(BANDS), key=lambda code: abs(centres[code] - 24 * 100e6))
    extra = tuple(v for v in FINE_VTUNES if v != middle)
    fine = vco.band_table(header, netlist, vdd, use_bias, workdir / "vco" / "lock_band",
                          codes=(band,), vtunes=extra)
    curve = [mids[(band, v)][0] if v == middle else fine[(band, v)][0] for v in FINE_VTUNES]
    vtunes, table = step_band_table(band, centres, FINE_VTUNES, curve)
    _, lock_vtune = Params(band_vtunes_v=vtunes, band_hz=table).lock_point()
    load, lag = control_load(header, netlist, vdd, workdir / "vco" / "control", lock_vtune)
    blocks = pump_and_filter(header, netlist, vdd, use_bias, workdir / "pump", with_on_time=False)
    shunt = vtune_shunt(header, netlist, vdd, use_bias, workdir / "pump", lock_vtune)
    blocks["c2_f"] += shunt["shunt_f"]
    params = Params(vdd=vdd, band_vtunes_v=vtunes, band_hz=table, table_temp_c=temp,
                    vtune_load_ohm=load["vtune_load_ohm"], vtune_load_f=load["vtune_load_f"],
                    **blocks)
    return params, lag


def stamp(step, started):
    print(f"# {step} measured at {time.time() - started:.0f} s", file=sys.stderr)


# ----------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------

def loop_figures(params, codes=None):
    """Bandwidth and peaking over the vtune window, for every icp code that
    CTRL.icp can set, each point at every code that the pump step can hold
    there, PUMP.step off included.

    The worst over all codes and every tap of the window is printed as
    bandwidth_mhz and peaking_db; the named points of the default code keep
    their plain names, others carry _codeNN, and the taps between them are
    judged without being printed."""
    band, _ = params.lock_point()
    codes = ICP_CODES if codes is None else codes
    bandwidth, peaking, figures, loops, where = {}, {}, {}, {}, {}
    for base in codes:
        suffix = "" if base == ICP_CODE else f"_code{base:02b}"
        named = window_points(params, base)
        for name, vtune, code in named + window_taps(params, base):
            key = name + suffix
            loop = params.loop(band, vtune, code)
            loops[key] = loop
            where[key] = (vtune, code, loop.kvco)
            bandwidth[key], peaking[key] = loop.bandwidth_hz(), loop.peaking_db()
        for name, vtune, code in named:
            key = name + suffix
            figures.update({
                f"bandwidth_{key}_mhz": bandwidth[key] / 1e6,
                f"peaking_{key}_db": peaking[key],
                f"kvco_{key}_mhz_per_v": loops[key].kvco / 1e6,
                f"icp_{key}_ua": loops[key].icp * 1e6,
                f"vtune_{key}_v": vtune,
            })
    bw_key, worst_bw = worst_bandwidth(bandwidth)
    pk_key, worst_pk = worst_peaking(peaking)
    for label, key in (("bandwidth", bw_key), ("peaking", pk_key)):
        vtune, code, kvco = where[key]
        print(f"# worst {label} at {key}: vtune {vtune:.3f} V, icp code {code:02b}, "
              f"Kvco {kvco / 1e6:.1f} MHz/V", file=sys.stderr)
    figures = {"bandwidth_mhz": worst_bw / 1e6, "peaking_db": worst_pk,
               "worst_bandwidth_vtune_v": where[bw_key][0],
               "worst_peaking_vtune_v": where[pk_key][0], **figures}
    figures["phase_margin_deg"] = min(loop.phase_margin_deg() for loop in loops.values())
    return figures


def lock_icp(params, lock_vtune):
    """icp code at the lock point after a cold start, which begins unstepped."""
    stepped = step_icp(False, committed_tap(params, lock_vtune))
    return raised_icp(ICP_CODE) if stepped else ICP_CODE


# ----------------------------------------------------------------------
# Controller around the model
# ----------------------------------------------------------------------
# whirl_ctrl runs in Icarus through cocotb (model_cases.py): a cold start
# from reset, then standby exits with the held vtune off by the hold error
# of either sign and the realignment residual swept over a VCO period.

def relock_cases(params):
    residuals = np.linspace(params.realign_low_s, params.realign_high_s, REALIGN_PHASES)
    return [(error, float(residual)) for error in (-HOLD_ERROR_V, HOLD_ERROR_V)
            for residual in residuals]


def preset_resistance(params, header, netlist, vdd, workdir):
    """The hold bench's preset of the middle tap from 0 V at this corner, and the
    preset resistance that gives the model's R1, C1 and C2 the same time."""
    workdir = Path(workdir)
    name = f"preset_{PRESET_CODE}"
    run(hold.preset_deck(header, netlist, vdd, PRESET_CODE, name), workdir, name)
    table = read_table(workdir / f"{name}.txt")
    if abs(np.interp(hold.PRESET_AT, table["time"], table["v(xlpf.rc)"])) > 1e-3:
        raise BenchError(f"{name}: C1 does not start from 0 V")
    found = hold.preset_figures(table["time"], table["v(vtune)"], table["v(vhold)"],
                                -table["i(Vholdsup)"], hold.PRESET_AT)
    return found["settle"], preset_ohm_for(params, found["settle"])


def controller_runs(params, workdir, start=None):
    """Cold start and relock around whirl_ctrl. start, from the power-up run,
    holds the VCO off until just before its first clk_div edge and releases
    reset at the run's release, both counted from the start of the ramp."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "whirl_ctrl.sv" for path in sources):
        raise BenchError("rtl/whirl_ctrl.sv is missing")
    setup = {
        "params": dataclasses.asdict(params),
        "cases": relock_cases(params),
        "run_s": 1.0,
        "cold_timeout_s": COLD_TIMEOUT_S,
        "cold_start_v": COLD_START_V,
        "settle_s": SETTLE_S,
        "standby_s": STANDBY_S,
        "relock_run_s": RELOCK_RUN_S,
        "retrack_s": RETRACK_S,
        "powerup": start,
    }
    given, taken = workdir / "cases_in.json", workdir / "cases_out.json"
    given.write_text(json.dumps(setup))
    taken.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="whirl_ctrl", build_dir=workdir / "build",
                 timescale=("1ns", "1ps"), log_file=workdir / "build.log")
    xml = runner.test(hdl_toplevel="whirl_ctrl", test_module="model_cases",
                      build_dir=workdir / "build", test_dir=workdir,
                      extra_env={"MODEL_CASES_IN": str(given), "MODEL_CASES_OUT": str(taken)},
                      log_file=workdir / "cocotb.log")
    from cocotb_tools.check_results import get_results
    tests, failures = get_results(xml)
    if tests != 1 or failures or not taken.exists():
        raise BenchError(f"controller run failed, see {workdir / 'cocotb.log'}")
    return json.loads(taken.read_text())


def settle_after(errors, start, what):
    """Time from start until the phase error stays within 5 ps of its settled value."""
    if len(errors) < 20:
        raise BenchError(f"{what}: only {len(errors)} phase comparisons")
    times = np.array([t for t, _ in errors])
    values = np.array([e for _, e in errors])
    settled, _ = measure.lock_error(values, window=20, settle=5)
    try:
        return measure.settling_time(times, values, LOCK_PS * 1e-12, settled) - start
    except measure.MeasureError as exc:
        raise BenchError(f"{what}: {exc}") from exc


def count_start(result):
    """(vtune minus the held tap, time after reset) when the first band count began."""
    try:
        error = float(result["count_vtune_error_v"])
        at = float(result["count_s"]) - float(result["release_s"])
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"the band search never counted ({exc})") from exc
    if not (math.isfinite(error) and math.isfinite(at)) or at <= 0:
        raise BenchError(f"first band count garbled: {error!r} V at {at!r} s")
    return error, at


def controller_figures(result):
    if not result["cold_locked"]:
        raise BenchError(f"lock never asserted within {COLD_TIMEOUT_S * 1e6:.0f} us of reset")
    cold = settle_after(result["cold_errors"], result["release_s"], "cold start")
    relocks = {}
    for case in result["cases"]:
        key = (case["error_v"], case["residual_s"])
        if not case["entered"]:
            raise BenchError(f"standby was never entered in case {key}")
        relocks[key] = settle_after(case["errors"], case["exit_s"], f"relock {key}")
    worst = max(relocks, key=relocks.get)
    return cold, relocks[worst], worst


# ----------------------------------------------------------------------
# Phase step against the transistor loop
# ----------------------------------------------------------------------

STEP_ICP_CODE = 1           # loop bench's ICP_NOMINAL
STEP_REF_START_S = 5e-9
STEP_SYNC_S = 30e-9
STEP_SYNC_WIDTH_S = 5e-9
STEP_PASSES = 3


def step_currents(header, netlist, vdd, use_bias, workdir, icp_code=STEP_ICP_CODE):
    """Up and down currents at one icp code, with gear low and high, at vtune 0.85 V."""
    icp1, icp0 = (vdd if icp_code & 2 else 0.0), (vdd if icp_code & 1 else 0.0)
    states = {}
    for gear in (0.0, vdd):
        prefix = "gear_" if gear else ""
        states[prefix + "up"] = (vdd, 0.0, 0.0, vdd, gear)
        states[prefix + "dn"] = (0.0, vdd, vdd, 0.0, gear)
        states[prefix + "both"] = (vdd, 0.0, vdd, 0.0, gear)
    # hold at tap 0, away from the forced vtune, as in the pump bench's DC deck
    deck = pump.deck_head("pump currents at the loop's icp code", header, netlist)
    deck += pump.bias_text(use_bias, hold_code=0)
    deck += "\n".join([
        "Vcp vdd vdd_cp 0",
        "Xcp up upb dn dnb en preset gear icp1 icp0 iref vpre vt vdd_cp 0 whirl_cp",
        "Xlpf vt gear vdd 0 whirl_lpf",
        "Xmon vt vt_lo vt_hi vdd 0 whirl_vtmon",
        "Vvt vt 0 0.85",
        "Vup up 0 0", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0", f"Ven en 0 {vdd}",
        "Vpreset preset 0 0", "Vgear gear 0 0", f"Vicp1 icp1 0 {icp1}", f"Vicp0 icp0 0 {icp0}",
        "",
    ])
    lines = []
    for name, (up, upb, dn, dnb, gear) in states.items():
        lines += [f"alter Vup dc = {up}", f"alter Vupb dc = {upb}",
                  f"alter Vdn dc = {dn}", f"alter Vdnb dc = {dnb}",
                  f"alter Vgear dc = {gear}", "op", f"wrdata step_{name}.txt i(Vvt)"]
    deck += pump.control(lines)
    run(deck, workdir, "step_currents")

    currents = {}
    for name in states:
        values = np.ravel(pump.column(read_table(Path(workdir) / f"step_{name}.txt"), "i(Vvt)"))
        if values.size != 1 or not np.isfinite(values[0]):
            raise BenchError(f"pump current {name} is missing or garbled")
        currents[name] = float(values[0])

    # Same reading as the pump bench: the single-switch sums and the both-on difference
    found = {}
    for prefix in ("", "gear_"):
        mean = 0.5 * (currents[prefix + "up"] - currents[prefix + "dn"])
        both = currents[prefix + "both"]
        if mean <= 0:
            raise BenchError(f"pump gave no current at icp code {icp_code}"
                             f"{' in gear' if prefix else ''}")
        found[prefix + "up"] = mean + both / 2
        found[prefix + "dn"] = mean - both / 2
    return found


# ----------------------------------------------------------------------
# Static charge of the PFD and pump
# ----------------------------------------------------------------------
# The reference comes through whirl_refbuf from a 50 ohm source and clk_div
# from a kit buf_4, as in the loop bench's settling run. Each gear state
# sweeps the divided edge around the reference, and the charge of every
# cycle is read through a 0 V source between the pump and the filter.

STATIC_SKEWS_S = (-16e-12, 0.0, 16e-12)   # div source after ref source
STATIC_HOLD    = 2          # cycles a skew is held, the first not read
STATIC_LEAD    = 6          # cycles after a gear change, not read
STATIC_START_S = 5e-9
STATIC_ENABLE  = 2          # pump enabled after this many reference cycles
STATIC_EDGE_S  = 100e-12
# At a 50 ps step the charge of a cycle is off by several fC and does not
# rise monotonically with the skew, so the fit runs at 5 ps.
STATIC_TMAX_S  = 5e-12
LADDER_UNITS   = 126
STATIC_START_TOLERANCE_V = 2e-3   # vtune at the first edge against the tap
TAP_OFFSET     = 28
GEAR_STATES    = {"gear": (1, 1), "free": (0, 0)}


def hold_tap(vtune, vdd):
    """whirl_vtdac code of the tap nearest vtune."""
    tap = int(round(vtune / vdd * LADDER_UNITS - TAP_OFFSET))
    if not 0 <= tap < TAPS:
        raise BenchError(f"vtune {vtune:.3f} V lies outside the tap range")
    return tap


def static_schedule(states):
    """Per reference cycle: (state name, pump gear, filter gear, skew, read)."""
    cycles = [(states[0][0], *states[0][1], 0.0, False)] * STATIC_ENABLE
    for name, (pump_gear, filter_gear) in states:
        cycles += [(name, pump_gear, filter_gear, 0.0, False)] * STATIC_LEAD
        for skew in STATIC_SKEWS_S:
            cycles += [(name, pump_gear, filter_gear, skew, index > 0)
                       for index in range(STATIC_HOLD)]
    return cycles


def static_deck(header, netlist, vdd, icp_code, vtune, cycles, hold_f, tmax=STATIC_TMAX_S,
                saves=()):
    period = 1 / 100e6
    stop = STATIC_START_S + (len(cycles) + 0.5) * period
    tap = hold_tap(vtune, vdd)
    tap_level = static_start(vtune, vdd)

    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, (_, _, _, skew, _) in enumerate(cycles):
        rise = STATIC_START_S + index * period
        for points, at in ((ref, rise), (div, rise + skew)):
            points += [(at, 0.0), (at + STATIC_EDGE_S, vdd),
                       (at + period / 2, vdd), (at + period / 2 + STATIC_EDGE_S, 0.0)]

    # Gear levels change 2 ns before the edge of their first cycle, inside
    # that cycle's charge window, so the switching charge is not read.
    gears = {"gear_cp": [], "gear_lpf": []}
    for index, (_, pump_gear, filter_gear, _, _) in enumerate(cycles):
        at = STATIC_START_S + index * period - 2e-9
        for node, level in (("gear_cp", pump_gear), ("gear_lpf", filter_gear)):
            level *= vdd
            if not gears[node]:
                gears[node] = [(0.0, level)]
            elif gears[node][-1][1] != level:
                gears[node] += [(at, gears[node][-1][1]), (at + STATIC_EDGE_S, level)]
    enable = STATIC_START_S + (STATIC_ENABLE - 0.5) * period

    levels = {"icp1": (icp_code >> 1) & 1, "icp0": icp_code & 1, "itail1": 0, "itail0": 1}
    lines = [
        "* PFD and pump charge per cycle around zero error",
        f".include {header}",
        f".include {pump.std_cells()}",
        f".include {netlist}",
        ".options method=trap klu gmin=1e-15 abstol=1e-11",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_src 0 {pump.pwl(ref)}",
        "Rref ref_src ref_in 50",
        f"Vdivs div_src 0 {pump.pwl(div)}",
        "Xdivbuf div_src 0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_4",
        "Cload_div clk_div 0 10f",
    ]
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {vdd * level:.4f}", f"R{pin} {pin}_src {pin} 1k"]
    for node, points in gears.items():
        lines += [f"V{node} {node}_src 0 {pump.pwl(points)}", f"R{node} {node}_src {node} 1k"]
    # The preset holds vtune on the tap until the pump is enabled, as in the
    # loop. With the preset open from the start, the operating point at ff
    # (1.89 V, -40 C) dropped the initial condition and vtune began at
    # 0.135 V (doc/notes/model-static-deck-start.md).
    lines += [
        f"Vcp_en cp_en_src 0 {pump.pwl([(0, 0), (enable, 0), (enable + STATIC_EDGE_S, vdd)])}",
        "Rcp_en cp_en_src cp_en 1k",
        f"Vpreset preset_src 0 {pump.pwl([(0, vdd), (enable, vdd), (enable + STATIC_EDGE_S, 0)])}",
        "Rpreset preset_src preset 1k",
        "Xbias ibias iref vg vpre vbvar vdd 0 whirl_bias",
        "Xref ref_in ref vdd 0 whirl_refbuf",
        "Xpfd ref clk_div 0 up upb dn dnb wide vdd 0 whirl_pfd",
        "Xcp up upb dn dnb cp_en preset gear_cp icp1 icp0 iref vhold pump vdd 0 whirl_cp",
        "Vcharge pump vtune 0",
        "Xlpf vtune gear_lpf vdd 0 whirl_lpf",
        "Xmon vtune vt_lo vt_hi vdd 0 whirl_vtmon",
        # The preset opens before the first read cycle, so whirl_vtdac reaches
        # the loop only through the open preset switch and its comparator's
        # gates on vtune: a source at the tap's level and the measured input
        # capacitance stand in for it, where its MOSFETs would double the run
        # time (the hold bench measures whirl_vtdac itself).
        f"Vhold vhold 0 {tap_level:.4f}",
        f"Chold_in vtune 0 {hold_f:.4e}",
        "Xtail vdd vdd vdd vdd ibias 0 0 itail1 itail0 vdd 0 whirl_vco_tail",
        "Xretime ref vdd 0 0 vdd vdd retimed sky130_fd_sc_hd__dfxtp_1",
        f".ic v(vtune)={tap_level:.4f} v(xlpf.rc)={tap_level:.4f}",
    ]
    vectors = " ".join(["v(ref)", "v(clk_div)", "i(vcharge)", "v(vtune)", "v(xlpf.rc)", *saves])
    lines += [f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e}", f"wrdata static.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def static_start(vtune, vdd):
    """vtune at the start of the static deck: the level of the tap nearest vtune."""
    return (hold_tap(vtune, vdd) + TAP_OFFSET) / LADDER_UNITS * vdd


def static_figures(table, cycles, vdd, start_vtune=None):
    """Charge per cycle at zero error and its slope against the edge skew, per state.

    The skew is clk_div after ref at their vdd/2 crossings, as the loop bench
    measures its offset. With start_vtune, vtune at the first reference edge
    must lie within STATIC_START_TOLERANCE_V of it."""
    time = pump.column(table, "time")
    current = pump.column(table, "i(vcharge)")
    refs = pump.crossings(time, pump.column(table, "v(ref)"), vdd / 2)
    divs = pump.crossings(time, pump.column(table, "v(clk_div)"), vdd / 2)
    if len(refs) < len(cycles):
        raise BenchError(f"found {len(refs)} reference edges, expected {len(cycles)}")
    if start_vtune is not None:
        began = float(np.interp(refs[0], time, pump.column(table, "v(vtune)")))
        if abs(began - start_vtune) > STATIC_START_TOLERANCE_V:
            raise BenchError(f"vtune began at {began:.4f} V, not at its initial "
                             f"{start_vtune:.4f} V")
    rows = {}
    for index, (name, _, _, _, read) in enumerate(cycles):
        if not read:
            continue
        begin = refs[index] - 3e-9
        end = refs[index + 1] - 3e-9 if index + 1 < len(refs) else refs[index] + 7e-9
        paired = divs[(divs > refs[index] - 2e-9) & (divs < refs[index] + 3e-9)]
        span = (time >= begin) & (time <= end)
        if paired.size != 1 or span.sum() < 3 or end > time[-1]:
            raise BenchError(f"cycle {index} has no single divided edge or no charge record")
        charge = np.trapezoid(current[span], time[span])
        rows.setdefault(name, []).append((paired[0] - refs[index], charge))
    found = {}
    for name, pairs in rows.items():
        skews, charges = np.array(pairs).T
        if np.ptp(skews) < 20e-12 or not np.all(np.isfinite(charges)):
            raise BenchError(f"state {name}: skews too close or charges garbled")
        slope, intercept = np.polyfit(skews, charges, 1)
        if slope <= 0:
            raise BenchError(f"state {name}: charge does not rise as the divided edge lags")
        found[name] = {"charge_c": float(intercept), "slope_a": float(slope),
                       "offset_s": float(-intercept / slope)}
    return found


def static_charges(header, netlist, vdd, workdir, icp_code, vtune, hold_f, tmax=STATIC_TMAX_S):
    """Charge per cycle at zero error, out of gear and in gear, at vtune."""
    states = list(GEAR_STATES.items())
    cycles = static_schedule(states)
    run(static_deck(header, netlist, vdd, icp_code, vtune, cycles, hold_f, tmax), workdir,
        "static")
    found = static_figures(read_table(Path(workdir) / "static.txt"), cycles, vdd,
                           static_start(vtune, vdd))
    return found["free"]["charge_c"], found["gear"]["charge_c"]


def static_free(header, netlist, vdd, workdir, icp_code, vtune, hold_f, tmax=STATIC_TMAX_S):
    """Charge per cycle at zero error and its slope against the edge skew, out of gear."""
    states = [("free", GEAR_STATES["free"])]
    cycles = static_schedule(states)
    run(static_deck(header, netlist, vdd, icp_code, vtune, cycles, hold_f, tmax), workdir,
        "static")
    found = static_figures(read_table(Path(workdir) / "static.txt"), cycles, vdd,
                           static_start(vtune, vdd))
    return found["free"]


def static_slope(header, netlist, vdd, workdir, icp_code, vtune, hold_f, tmax=STATIC_TMAX_S):
    """Charge per cycle against the edge skew (A), out of gear, at vtune."""
    return static_free(header, netlist, vdd, workdir, icp_code, vtune, hold_f, tmax)["slope_a"]


def step_band_table(band, centres, vtunes, curve):
    """Band table for the phase step: the lock band's tuning curve, the rest flat.

    Other bands are never selected during the step, so each is held at its
    centre frequency over the lock band's vtune points."""
    vtunes = tuple(float(v) for v in vtunes)
    curve = [float(f) for f in curve]
    if len(centres) != BANDS:
        raise BenchError(f"{len(centres)} band centres given, expected {BANDS}")
    if not 0 <= band < BANDS:
        raise BenchError(f"lock band {band} is outside 0 to {BANDS - 1}")
    if len(curve) != len(vtunes) or len(vtunes) < 2 or np.any(np.diff(vtunes) <= 0):
        raise BenchError("lock band's tuning curve is garbled")
    table = [(float(centres[code]),) * len(vtunes) for code in range(BANDS)]
    table[band] = tuple(curve)
    return vtunes, tuple(table)


def fit_for_step(header, netlist, vdd, workdir, corner, lock):
    """Parameters for the phase step only: lock band curve, pump at its code, PFD, filter.

    The static charges are left at zero here and set from the settling run's
    own settled offsets (charges_from_offsets), so the model meets the same
    charge as the transistors do.

    lock is the loop bench's own lock point from the same run, so the band
    decks are not simulated twice: band, centres (every band at the preset
    vtune), vtunes and curve (the band's tuning curve) and vtune (where it
    crosses the target)."""
    workdir = Path(workdir)
    started = time.time()
    use_bias = "whirl_bias" in Path(netlist).read_text()
    if not use_bias:
        raise BenchError("whirl_bias is not in the netlist")
    temp = vco.temperature(header)

    vtunes, table = step_band_table(lock.band, lock.centres, lock.vtunes, lock.curve)
    lock_vtune = float(lock.vtune)
    load, _ = control_load(header, netlist, vdd, workdir / "control", lock_vtune)
    stamp("varactor load", started)

    currents = step_currents(header, netlist, vdd, use_bias, workdir / "pump")
    on_time = pfd_on_time(header, netlist, vdd, use_bias, workdir / "pump")
    lpf = pump.lpf_run(header, netlist, vdd, workdir / "pump")
    c1, c2 = filter_caps(workdir / "pump")
    shunt = vtune_shunt(header, netlist, vdd, use_bias, workdir / "pump", lock_vtune)
    c2 += shunt["shunt_f"]
    stamp("pump, PFD and filter", started)

    # Near zero error the charge a comparison delivers grows faster with the
    # edge skew than the DC currents say, so both currents are scaled to the
    # slope read with the settling run's edges and filter (out of gear).
    slope = static_slope(header, netlist, vdd, workdir / "static", STEP_ICP_CODE, lock_vtune,
                         shunt["hold_f"])
    gain = slope / (0.5 * (currents["up"] + currents["dn"]))
    stamp("pump gain at zero error", started)

    # Only the loop's icp code is measured, so it is given a scale of 1
    params = Params(
        vdd=vdd, band_vtunes_v=vtunes, band_hz=table,
        table_temp_c=temp, vco_start_s=VCO_START_S,
        icp_up_a=currents["up"] * gain, icp_dn_a=currents["dn"] * gain, icp_scale=(1.0,) * 4,
        gear_ratio=(currents["gear_up"] + currents["gear_dn"]) / (currents["up"] + currents["dn"]),
        static_charge_c=0.0, gear_static_charge_c=0.0,
        pfd_on_s=float(on_time), r1_ohm=float(lpf["r1"]),
        r1_gear_ratio=float(lpf["r1_gear"] / lpf["r1"]), c1_f=float(c1), c2_f=float(c2),
        vtune_load_ohm=load["vtune_load_ohm"], vtune_load_f=load["vtune_load_f"])
    minutes = (time.time() - started) / 60
    return params, {"corner": corner, "lock_band": lock.band, "lock_vtune_v": lock_vtune,
                    "fit_minutes": minutes, "pump_gain": gain}


def charges_from_offsets(params, gear_offset_s, free_offset_s, icp_code=STEP_ICP_CODE):
    """Static charges (free, gear) that put the model's offsets where the settling run's are.

    Inverts Params.static_offset_s: an offset e leaves excess = e * up (lag) or
    e * down (lead), and Q = on (down - up) - excess."""
    charges = []
    for offset, gear in ((free_offset_s, False), (gear_offset_s, True)):
        offset = float(offset)
        if not np.isfinite(offset):
            raise BenchError(f"settled offset {'in' if gear else 'out of'} gear is not a number")
        up, down = params.pump_currents(icp_code, gear)
        excess = offset * (up if offset >= 0 else down)
        charges.append(params.pfd_on_s * (down - up) - excess)
    return tuple(charges)


def step_events(settling):
    """Control changes of the loop bench's stimulus, as (time, name, value)."""
    release = settling["release_s"]
    gear_end = release + settling["gear_cycles"] / 100e6
    return [
        (STEP_SYNC_S, "div_sync", True),
        (STEP_SYNC_S + STEP_SYNC_WIDTH_S, "div_sync", False),
        (release, "preset", False),
        (release, "cp_en", True),
        (gear_end, "gear", False),
    ]


def model_step(params, band, vt_code, residual, settling):
    """Model comparisons (reference edge, offset) after the loop bench's stimulus."""
    pll = Pll(params)
    pll.band, pll.vt_code, pll.icp = band, vt_code, STEP_ICP_CODE
    pll.gear, pll.preset, pll.cp_en = True, True, False
    pll.v1 = pll.v2 = pll.v3 = params.tap_v(vt_code)
    pll.ref_phase_s = STEP_REF_START_S
    pll.realign_residual_s = residual

    period = 1.0 / params.fref_hz
    release, stop = settling["release_s"], settling["record_end_s"]
    second_at = settling.get("second_at_s", math.inf)
    events = sorted(step_events(settling), key=lambda event: event[0])
    stepped = second = False
    last = 0.0
    while last <= stop:
        last, name = pll.next_edge()
        if name == "ref" and not stepped and last + period > release:
            pll.ref_phase_s = STEP_REF_START_S + settling["step_s"]
            stepped = True
        if name == "ref" and not second and last + period > second_at:
            pll.ref_phase_s += settling["second_step_s"]
            second = True

        # The divider releases on the first reference edge after its request,
        # so the model takes div_sync up to half a period early. Other controls
        # change at the first edge after their time.
        while events:
            when, control, value = events[0]
            early = 0.5 * period if (control == "div_sync" and value) else 0.0
            if last < when - early:
                break
            setattr(pll, control, value)
            events.pop(0)

    times, offsets = [], []
    for t, error in pll.errors:
        reference = t - max(error, 0.0)
        if release < reference <= stop:
            times.append(reference)
            offsets.append(error)
    if not times:
        raise BenchError("the model made no phase comparison after release")
    return np.array(times), np.array(offsets)


def settle_from(times, offsets, settling):
    """Settling time (s) by the loop bench's definition: integrated after the
    second step where there is one, otherwise the last exit from the band
    after release."""
    settled = float(np.mean(offsets[-settling["settled_count"]:]))
    try:
        if "second_at_s" in settling:
            return measure.integrated_settling(times, offsets, settling["second_at_s"],
                                               settling["second_step_s"], settled)
        return measure.settling_time(times, offsets, settling["tolerance_s"], settled) \
            - settling["release_s"]
    except measure.MeasureError as exc:
        raise BenchError(f"model loop does not settle: {exc}") from exc


def step_start(transistor):
    """Band, tap and first phase error after release of a transistor loop result."""
    figures = transistor["figures"]
    offsets = np.asarray(transistor["trace"]["offset_s"], dtype=float)
    if offsets.size == 0:
        raise BenchError("transistor trace holds no phase comparison")
    return {"band": int(figures["lock_band"]), "vt_code": int(figures["vt_code"]),
            "first_offset_s": float(offsets[0])}


def step_settling(params, start, settling):
    """Model phase-error trace and settling time after the loop bench's phase step.

    The realignment residual is set so that the model's first comparison
    after release matches the transistor loop's."""
    for key in ("step_s", "release_s", "tolerance_s", "settled_count", "gear_cycles",
                "record_end_s"):
        if key not in settling:
            raise BenchError(f"settling definition has no {key}")
    target = start["first_offset_s"]
    residual = target + settling["step_s"]
    for _ in range(STEP_PASSES):
        times, offsets = model_step(params, start["band"], start["vt_code"], residual, settling)
        miss = target - offsets[0]
        if abs(miss) < 0.1e-12:
            break
        residual += miss
    return {"time_s": times, "offset_s": offsets, "residual_s": residual,
            "settle_s": settle_from(times, offsets, settling)}


def settle_error_pct(model_settle, transistor_settle):
    """Model settling time against the transistor loop's, in percent (signed)."""
    values = []
    for name, value in (("model", model_settle), ("transistor", transistor_settle)):
        try:
            value = float(value)
        except (TypeError, ValueError) as exc:
            raise BenchError(f"{name} settling time is not a number ({value!r})") from exc
        if not np.isfinite(value) or value < 0:
            raise BenchError(f"{name} settling time is negative ({value})")
        values.append(value)
    model, transistor = values
    if transistor == 0:
        raise BenchError("transistor settling time is zero")
    return 100.0 * (model - transistor) / transistor


# ----------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------

JITTER_FIGURES = ("vco_pn_1mhz_dbc", "vco_pn_3mhz_dbc", "fom_1mhz_dbc_hz", "fom_dbc_hz",
                  "dfdv_pair_mhz_per_v", "dfdv_pair_pinned_mhz_per_v", "pair_line_agreement_pct")


def jitter_module():
    path = BENCHES / "jitter.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location("jitter", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=("tt", "ss", "ff"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    parser.add_argument("--linear", action="store_true",
                        help="the short run: bandwidth and peaking of the linear loop only")
    args = parser.parse_args()
    if not args.dir:
        raise BenchError("give a run folder with --dir (or SIGNOFF_DIR)")
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()

    if args.linear:
        params, lag = fit_linear(args.corner, workdir)
        (workdir / "params.txt").write_text(repr(params) + "\n")
        report({**loop_figures(params), **lag})
        stamp("linear loop done", started)
        return

    # The power-up run is the bench's longest single simulation and needs
    # nothing of the fit, so it runs on a second thread beside it, from its
    # own copy of the corner's header.
    rise_header, rise_netlist, rise_vdd, _ = setup(args.corner, workdir / "powerup",
                                                   args.temp, args.vdd)
    beside = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    rising = beside.submit(powerup.simulate, rise_header, rise_netlist, rise_vdd,
                           workdir / "powerup")

    params, (header, netlist, vdd, _), lag = fit(args.corner, workdir, args.temp, args.vdd)
    preset_s, preset_ohm = preset_resistance(params, header, netlist, vdd, workdir / "preset")
    params = dataclasses.replace(params, preset_ohm=preset_ohm)
    stamp("preset", started)
    (workdir / "params.txt").write_text(repr(params) + "\n")

    figures = loop_figures(params)
    band, lock_vtune = params.lock_point()
    lock_code = lock_icp(params, lock_vtune)
    figures.update({
        "lock_band": band,
        "lock_vtune_v": lock_vtune,
        "lock_icp_code": lock_code,
        "icp_ua": params.pump_currents(ICP_CODE, False)[0] * 1e6,
        "static_offset_ps": params.static_offset_s(ICP_CODE) * 1e12,
        "gear_static_offset_ps": params.static_offset_s(ICP_CODE, True) * 1e12,
        "gear_step_ps": (params.static_offset_s(ICP_CODE) - params.static_offset_s(ICP_CODE, True))
        * 1e12,
        "pump_step_offset_ps": (params.static_offset_s(raised_icp(ICP_CODE))
                                - params.static_offset_s(ICP_CODE)) * 1e12,
        "static_charge_fc": params.static_charge_c * 1e15,
        "step_static_charge_fc": params.step_static_charge_c * 1e15,
        "gear_static_charge_fc": params.gear_static_charge_c * 1e15,
        "vtune_load_pf": params.vtune_load_f * 1e12,
        "vtune_load_ohm": params.vtune_load_ohm,
        "drift_ppm_per_c": params.drift_ppm_per_c,
        "realign_low_ps": params.realign_low_s * 1e12,
        "realign_high_ps": params.realign_high_s * 1e12,
        "preset_us": preset_s * 1e6,
        "preset_ohm": preset_ohm,
        **held_spans(params),
        **lag,
    })
    report(figures)

    # The cold start begins at the supply ramp: the VCO runs from one divided
    # period before the measured first clk_div edge, and reset is released
    # where the power-up run releases it.
    rise = rising.result()
    beside.shutdown()
    stamp("power-up", started)
    report({name: rise[name] for name in ("powerup_first_edge_us", "powerup_tail_settle_us",
                                          "powerup_after_fall_pct", "powerup_fast_fall_us")})
    start = {"release_s": powerup.RELEASE_S,
             "vco_on_s": (rise["powerup_first_edge_us"] * 1e-6
                          - rise["powerup_clk_period_ns"] * 1e-9)}

    # A controller that never locks leaves both rows without a figure, so they fail
    result = controller_runs(params, workdir / "controller", start)
    stamp("controller runs", started)
    if result["cold_locked"]:
        cold_s, relock_s, (error, residual) = controller_figures(result)
        count_v, count_s = count_start(result)
        report({"count_start_us": count_s * 1e6, "count_vtune_error_mv": count_v * 1e3})
        # A search that counted before the preset settled read the wrong band table
        if abs(count_v) <= PRESET_BAND_V:
            report({"cold_start_us": cold_s * 1e6,
                    "cold_start_ramp_us": (result["release_s"] + cold_s) * 1e6})
        else:
            print(f"# cold_start_us not printed: the first band count began with vtune "
                  f"{count_v * 1e3:+.1f} mV from the tap", file=sys.stderr)
        report({"relock_us": relock_s * 1e6})
        print(f"# worst relock with the hold {error * 1e3:+.0f} mV off and a residual of "
              f"{residual * 1e12:+.0f} ps", file=sys.stderr)
    else:
        print(f"# cold_start_us and relock_us not printed: whirl_ctrl never asserted lock "
              f"within {COLD_TIMEOUT_S * 1e6:.0f} us of reset (band {result['band']})",
              file=sys.stderr)

    jitter = jitter_module()
    if jitter is not None:
        result = jitter.estimate(header, netlist, vdd, workdir / "jitter",
                                 params.loop(band, lock_vtune, lock_code),
                                 band=band, vtune=lock_vtune, on_time_s=params.pfd_on_s)
        report({name: value for name, value in result.items()
                if name in JITTER_FIGURES or (name.startswith("jitter_") and name.endswith("_ps")
                                              and np.isscalar(value))})
    else:
        print("# jitter_ps not printed: benches/jitter.py is not in this tree", file=sys.stderr)

    stamp("model bench done", started)


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("model")
