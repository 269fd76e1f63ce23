#!/usr/bin/env python3
# ======================================================================
# divider.py  Clock buffer, divider and reference buffer bench
# ======================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whirl.spice import report_cpu  # noqa: E402
from whirl import measure, stepping  # noqa: E402
from whirl.corners import PROCESSES, RESCAPS, setup  # noqa: E402
from whirl.spice import SimulationError, read_table, run  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"}

TANK_PEAK = 0.4           # V, sine around vdd on each tank node
TANK_SOURCE = 100         # ohm, tank output impedance
REF_SOURCE = 50           # ohm
REF_PERIOD = 10e-9        # s
LOCK_GHZ = 2.4
RATIO = 24
PERIODS_AFTER_RESET = 4
PERIOD_TOLERANCE = 0.25   # input periods a divided period may differ by
REF_WINDOW = (0.3e-9, 2.0e-9)  # fine steps from the start of a reference ramp

# ---- Loads -------------------------------------------------------------
# stated equivalents for the blocks outside this bench
GATE_CLOCK_LOAD = 12e-15  # whirl_gate clk input, one 3/6 um inverter
DIV_LOAD = 15e-15         # PFD div input and the controller
REF_LOAD = 20e-15         # PFD ref input and the controller
RST2_LOAD = 3e-15         # whirl_div2 reset gate, for the /12 alone


# ---- Deck pieces -------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def pulse_train(rises, width, edge, high):
    """PWL points of rising edges at the given times, each held for width."""
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        hold = width
        if index + 1 < len(rises):
            hold = min(width, (rises[index + 1] - rise) / 2 - edge)
        points += [(rise, 0.0), (rise + edge, high),
                   (rise + edge + hold, high), (rise + 2 * edge + hold, 0.0)]
    return points


def kit_library():
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set, so the kit cells cannot be found")
    return Path(os.environ["PDK_ROOT"]) / KIT_CELLS


def kit_subset(library_text, names):
    """The .subckt blocks of the named kit cells, in library order."""
    kept, keep, found = [], False, set()
    for line in library_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            keep = words[1] in names
            if keep:
                found.add(words[1])
        if keep:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = sorted(set(names) - found)
    if missing:
        raise SimulationError(f"kit cells not in the library: {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def header_lines(paths, title):
    """Corner, cells and kit cells: paths is (header, netlist) or (header, netlist, kit)."""
    header, netlist, *kit = paths
    kit = kit[0] if kit else kit_library()
    return [f"* {title}", f".include {header}", f".include {netlist}",
            f".include {kit}", ".options method=trap"]


def reference_wave(rises, edge, vdd):
    """A clock of rising edges at the given times, high for half a period."""
    return pulse_train(rises, REF_PERIOD / 2 - edge, edge, vdd)


def chain_deck(paths, vdd, freq, ref_points, sync_rises, tstop, table, fine=None):
    """Both tank buffers, the /2, the /12 and the reference buffer.

    fine=None steps the run exactly, else it is coarse outside the given windows."""
    lines = header_lines(paths, f"divider chain at {freq / 1e9:.3f} GHz")
    lines += [
        "Vbuf vbuf 0 {vdd}",
        "Vd2 vd2 0 {vdd}",
        "Vd12 vd12 0 {vdd}",
        "Vrb vrb 0 {vdd}",
        "Vaux vaux 0 {vdd}",
        "",
        "* ---- Tank ----",
        f"Vtp srcp 0 sin({{vdd}} {TANK_PEAK} {freq:.6e} 0 0 0)",
        f"Vtn srcn 0 sin({{vdd}} {TANK_PEAK} {freq:.6e} 0 0 180)",
        f"Rtp srcp tankp {TANK_SOURCE}",
        f"Rtn srcn tankn {TANK_SOURCE}",
        "Xbufp tankp clkp vbuf 0 whirl_vco_buf",
        "Xbufn tankn clkn vbuf 0 whirl_vco_buf",
        f"Cgate clkn 0 {GATE_CLOCK_LOAD:.3e}",
        "",
        "* ---- Dividers ----",
        "Xdiv2 clkp rst2 half vd2 0 whirl_div2",
        "Xdiv12 half clkp clkn refo sync rst2 div vd12 0 whirl_div12",
        f"Cdiv div 0 {DIV_LOAD:.3e}",
        "",
        "* ---- Reference ----",
        f"Vref refsrc 0 {pwl(ref_points)}",
        f"Rref refsrc refin {REF_SOURCE}",
        "Xrefbuf refin refo vrb 0 whirl_refbuf",
        f"Cref refo 0 {REF_LOAD:.3e}",
        "",
        "* ---- Controller sync through a kit inverter ----",
        f"Vsync syncb 0 {pwl([(t, vdd - v) for t, v in pulse_train(sync_rises, 2e-9, 50e-12, vdd)])}",
        "Xsync syncb 0 0 vaux vaux sync sky130_fd_sc_hd__inv_2",
        "",
        stepping.tran_line(freq, tstop, fine),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *stepping.run_lines(tstop, fine),
        f"wrdata {table} v(refin) v(refo) v(sync) v(div) v(rst2) v(clkp) "
        "vbuf#branch vd2#branch vd12#branch",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def div12_deck(paths, vdd, freq, tstop, table, fine=None):
    """The /12 alone, clocked from a kit inverter."""
    period = 1 / freq
    edge = 30e-12
    high = period / 2 - edge
    lines = header_lines(paths, f"divide-by-12 alone at {freq / 1e9:.3f} GHz")
    lines += [
        "Vd12 vd12 0 {vdd}",
        "Vaux vaux 0 {vdd}",
        f"Vck ckb 0 pulse({vdd} 0 0 {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})",
        f"Vckn ck 0 pulse(0 {vdd} 0 {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})",
        "Xclk ckb 0 0 vaux vaux clk sky130_fd_sc_hd__inv_4",
        "Xclkn ck 0 0 vaux vaux clkn sky130_fd_sc_hd__inv_2",
        "Xdiv12 clk clk clkn refo sync rst2 div vd12 0 whirl_div12",
        f"Crst2 rst2 0 {RST2_LOAD:.3e}",
        f"Cdiv div 0 {DIV_LOAD:.3e}",
        f"Vref refs 0 {pwl(pulse_train([0.2e-9, 2e-9], 3e-9, 100e-12, vdd))}",
        "Xref refs 0 0 vaux vaux refb sky130_fd_sc_hd__inv_2",
        "Xrefo refb 0 0 vaux vaux refo sky130_fd_sc_hd__inv_2",
        f"Vsync syncb 0 {pwl([(t, vdd - v) for t, v in pulse_train([1.2e-9], 0.6e-9, 50e-12, vdd)])}",
        "Xsync syncb 0 0 vaux vaux sync sky130_fd_sc_hd__inv_2",
        stepping.tran_line(freq, tstop, fine),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *stepping.run_lines(tstop, fine),
        f"wrdata {table} v(div) v(rst2) v(clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- Measurement -------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in one direction."""
    direction = "rise" if rising else "fall"
    try:
        return measure.crossings(time, wave, level, direction)
    except measure.NoCrossingError:
        return np.array([])


def release_time(time, rst2, vdd):
    falls = crossings(time, rst2, vdd / 2, rising=False)
    if len(falls) == 0:
        raise SimulationError("rst2 never released")
    return falls


def divides_exactly(time, div, rst2, vdd, in_period, ratio, skip=0):
    """True when every divided period after the release is ratio inputs."""
    falls = crossings(time, rst2, vdd / 2, rising=False)
    edges = crossings(time, div, vdd / 2)
    if len(falls) == 0:
        return False, edges[:0]
    release = falls[-1]
    edges = edges[edges > release][skip:]
    if len(edges) < PERIODS_AFTER_RESET + 1:
        return False, edges
    periods = np.diff(edges) / in_period
    ok = bool(np.all(np.abs(periods - ratio) < PERIOD_TOLERANCE))
    return ok, edges


# ---- Runs --------------------------------------------------------------

class Bench:
    def __init__(self, corner, workdir, temp=None, vdd=None, process=None, rescap=None):
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        header, netlist, self.vdd, _ = setup(corner, self.workdir, temp, vdd,
                                             process, rescap)
        # Only the kit cells in use are included, since parsing the whole
        # library costs about 0.3 s a run.
        names = set(re.findall(r"sky130_fd_sc_hd__\w+", Path(netlist).read_text())) | BENCH_CELLS
        kit = self.workdir / "kit_cells.spice"
        kit.write_text(kit_subset(kit_library().read_text(), names))
        self.paths = (header, netlist, kit)
        self.runs = 0

    def simulate(self, deck, name, stop=None):
        self.runs += 1
        run(deck, self.workdir, name)
        table = read_table(self.workdir / f"{name}.txt")
        if stop is not None:
            stepping.check_end(table, stop, name)
        return table

    def chain(self, freq, name, fine=None):
        """Realign at 4 ns, then run long enough for the divided periods."""
        # The first reference edge clears whatever retimer state the operating
        # point left. The tank buffers need a few nanoseconds to settle from
        # the operating point before the samplers clear, so the sync waits
        # until 3.2 ns.
        ref_rises = [0.2e-9] + [4e-9 + k * REF_PERIOD for k in range(12)]
        tstop = 4.5e-9 + (PERIODS_AFTER_RESET + 1.2) * RATIO / freq
        deck = chain_deck(self.paths, self.vdd, freq,
                          reference_wave(ref_rises, 200e-12, self.vdd),
                          [3.2e-9], tstop, f"{name}.txt", fine)
        table = self.simulate(deck, name, tstop)
        ok, edges = divides_exactly(table["time"], table["v(div)"], table["v(rst2)"],
                                    self.vdd, 1 / freq, RATIO)
        return ok, edges, table

    def div12(self, freq, name, fine=None):
        tstop = 2.5e-9 + (PERIODS_AFTER_RESET + 2.4) * 12 / freq
        deck = div12_deck(self.paths, self.vdd, freq, tstop, f"{name}.txt", fine)
        table = self.simulate(deck, name, tstop)
        # The clock runs through the release here, so the first period is
        # left out and only the steady division is judged.
        ok, _ = divides_exactly(table["time"], table["v(div)"], table["v(rst2)"],
                                self.vdd, 1 / freq, 12, skip=1)
        return ok


def highest_passing(check, start, coarse, fine, top):
    """Coarse sweep up from start until a failure, then bisect on the fine grid."""
    if not check(start):
        raise SimulationError(f"fails already at the lowest frequency, {start / 1e9:.2f} GHz")
    good = start
    freq = start + coarse
    while True:
        if freq > top + 1e-3:
            raise SimulationError(f"still dividing at the top of the sweep, {top / 1e9:.2f} GHz")
        if not check(freq):
            bad = freq
            break
        good = freq
        freq += coarse
    while bad - good > fine * 1.5:
        middle = good + round((bad - good) / 2 / fine) * fine
        if check(middle):
            good = middle
        else:
            bad = middle
    return good


def confirmed_highest(estimate, check, start, coarse, fine, top):
    """The limit on the fine grid, bracketed by estimates and settled by exact checks.

    The estimates bisect to twice the fine step and take start as passing.
    The exact checks then walk from the middle of that bracket until a pass
    lies next to a failure, so the answer is the one that exact checks alone
    would give wherever the estimate erred."""
    verdicts = {}

    def grid(freq):
        return start + round((freq - start) / fine) * fine

    def exact(freq):
        key = round((freq - start) / fine)
        if key not in verdicts:
            verdicts[key] = check(freq)
        return verdicts[key]

    low = highest_passing(lambda freq: freq <= start + fine / 2 or estimate(freq),
                          start, coarse, 2 * fine, top)
    good = grid(low + fine)
    while not exact(good):
        if good <= start + fine / 2:
            raise SimulationError(f"fails already at the lowest frequency, {start / 1e9:.2f} GHz")
        good = grid(good - fine)
    while True:
        higher = grid(good + fine)
        if higher > top + 1e-3:
            raise SimulationError(f"still dividing at the top of the sweep, {top / 1e9:.2f} GHz")
        if not exact(higher):
            return good
        good = higher


def realignment(bench, phases=12):
    """Residual of the first divided edge after release, over tank phases."""
    freq = LOCK_GHZ * 1e9
    period = 1 / freq
    sync_leads = [0.6e-9, 3.1e-9, 5.6e-9, 8.1e-9]
    event = 2 * REF_PERIOD
    # one early reference edge clears the retimer state left by the operating point
    ref_rises, sync_rises, windows = [0.5e-9], [], []
    start = 10e-9
    for index in range(phases):
        release = start + index * event + index * period / phases
        ref_rises += [release, release + REF_PERIOD]
        sync_rises.append(release - sync_leads[index % len(sync_leads)])
        windows.append((release - 1e-9, release + REF_PERIOD - 1e-9))
    tstop = start + phases * event + period
    deck = chain_deck(bench.paths, bench.vdd, freq,
                      reference_wave(ref_rises, 1e-9, bench.vdd),
                      sync_rises, tstop, "realign.txt",
                      stepping.around(ref_rises, *REF_WINDOW))
    table = bench.simulate(deck, "realign", tstop)
    time, vdd = table["time"], bench.vdd
    ref_edges = crossings(time, table["v(refo)"], vdd / 2)
    in_edges = crossings(time, table["v(refin)"], vdd / 2)
    releases = release_time(time, table["v(rst2)"], vdd)
    div_edges = crossings(time, table["v(div)"], vdd / 2)
    residuals = realign_residuals(windows, releases, div_edges, ref_edges)
    return residuals, buffer_delay(in_edges, ref_edges)


def realign_residuals(windows, releases, div_edges, ref_edges):
    """First divided edge after each release less the nearest reference edge."""
    if len(ref_edges) == 0:
        raise SimulationError("no reference buffer output edge")
    residuals = []
    for low, high in windows:
        release = releases[(releases > low) & (releases < high)]
        if len(release) != 1:
            raise SimulationError(f"expected one release in {low * 1e9:.1f} to {high * 1e9:.1f} ns, "
                                  f"found {len(release)}")
        first = div_edges[div_edges > release[0]]
        if len(first) == 0:
            raise SimulationError("no divided edge after a release")
        nearest = ref_edges[np.argmin(np.abs(ref_edges - first[0]))]
        residuals.append(first[0] - nearest)
    return np.array(residuals)


def buffer_delay(in_edges, out_edges):
    """Mean delay from each input edge to the next output edge within 5 ns."""
    delays = []
    for edge in in_edges:
        later = out_edges[(out_edges > edge) & (out_edges < edge + 5e-9)]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise SimulationError("no reference buffer output edge")
    return float(np.mean(delays))


def timeout(bench):
    """Syncs that find no reference edge, first with ref stopped low, then high."""
    freq = LOCK_GHZ * 1e9
    vdd, edge = bench.vdd, 200e-12
    first_sync, ref_back, second_sync = 8e-9, 80e-9, 83e-9
    # one early edge clears the retimer state left by the operating point
    ref_points = [(0.0, 0.0), (0.5e-9, 0.0), (0.5e-9 + edge, vdd),
                  (5.5e-9, vdd), (5.5e-9 + edge, 0.0),
                  (ref_back, 0.0), (ref_back + edge, vdd)]
    tstop = second_sync + 72e-9
    # Coarse throughout: the figures are read to 0.1 ns, and the coarse step
    # moves them by about 12 ps.
    deck = chain_deck(bench.paths, vdd, freq, ref_points, [first_sync, second_sync],
                      tstop, "timeout.txt", fine=())
    table = bench.simulate(deck, "timeout", tstop)
    return timeout_releases(table["time"], table["v(sync)"], table["v(rst2)"],
                            table["v(div)"], vdd, 1 / freq, RATIO, [ref_back, tstop])


def timeout_releases(time, sync, rst2, div, vdd, in_period, ratio, ends):
    """Time-out and restart of clk_div after each sync, each case ending at ends.

    Returns the delays from each rising sync to the release of rst2 and to
    the first rising edge of div after it. The divided period that follows
    must be ratio input periods, so that div is known to run again."""
    syncs = crossings(time, sync, vdd / 2)
    if len(syncs) != len(ends):
        raise SimulationError(f"expected {len(ends)} rising syncs, found {len(syncs)}")
    releases = crossings(time, rst2, vdd / 2, rising=False)
    div_edges = crossings(time, div, vdd / 2)
    timeouts, restarts = [], []
    for start, end in zip(syncs, ends):
        release = releases[(releases > start) & (releases < end)]
        if len(release) != 1:
            raise SimulationError(f"expected one time-out release in {start * 1e9:.1f} to "
                                  f"{end * 1e9:.1f} ns, found {len(release)}")
        after = div_edges[(div_edges > release[0]) & (div_edges < end)]
        if len(after) < 2:
            raise SimulationError(f"div does not run after the time-out release at "
                                  f"{release[0] * 1e9:.1f} ns")
        period = (after[1] - after[0]) / in_period
        if abs(period - ratio) > PERIOD_TOLERANCE:
            raise SimulationError(f"first divided period after the time-out is {period:.2f} "
                                  f"input periods")
        timeouts.append(release[0] - start)
        restarts.append(after[0] - start)
    return np.array(timeouts), np.array(restarts)


def timeout_figures(timeouts, restarts):
    """The shortest time-out and the latest restart of div."""
    timeouts = np.asarray(timeouts, dtype=float)
    restarts = np.asarray(restarts, dtype=float)
    if timeouts.size == 0 or timeouts.size != restarts.size \
            or not np.all(np.isfinite(timeouts)) or not np.all(np.isfinite(restarts)):
        raise SimulationError("no usable time-out measurement")
    return float(np.min(timeouts)), float(np.max(restarts))


def worst_residual(residuals):
    """The residual of largest magnitude, with its sign."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise SimulationError("no usable realignment residual")
    return float(residuals[np.argmax(np.abs(residuals))])


def power_mw(table, vdd, edges, periods):
    time = table["time"]
    low, high = edges[0], edges[periods]
    total = -(table["vbuf#branch"] + table["vd2#branch"] + table["vd12#branch"])
    keep = (time >= low) & (time <= high)
    energy = np.trapezoid(total[keep], time[keep]) * vdd
    return energy / (high - low) * 1e3


# ---- Main --------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--phases", type=int, default=12)
    parser.add_argument("--process", choices=PROCESSES, help="process section of a hand run")
    parser.add_argument("--rescap", choices=RESCAPS, help="res/cap section of a hand run")
    parser.add_argument("--temp", type=float, help="temperature of a hand run off its corner")
    parser.add_argument("--vdd", type=float, help="supply of a hand run off its corner")
    args = parser.parse_args()
    if not args.dir:
        raise SimulationError("no run folder, give --dir or set SIGNOFF_DIR")
    bench = Bench(args.corner, args.dir, args.temp, args.vdd, args.process, args.rescap)

    # power at the lock frequency
    ok, edges, table = bench.chain(LOCK_GHZ * 1e9, "chain_lock")
    if not ok:
        raise SimulationError(f"the chain does not divide by {RATIO} at {LOCK_GHZ} GHz")
    power = power_mw(table, bench.vdd, edges, PERIODS_AFTER_RESET)

    # chain speed, estimated by coarse runs and confirmed by exact ones
    exact = {round(LOCK_GHZ * 1e2): True}

    def chain_exact(freq):
        key = round(freq / 1e7)
        if key not in exact:
            exact[key] = bench.chain(freq, f"chain_{freq / 1e9:.2f}")[0]
        return exact[key]

    def chain_estimate(freq):
        key = round(freq / 1e7)
        if key in exact:
            return exact[key]
        return bench.chain(freq, f"chain_coarse_{freq / 1e9:.2f}", fine=())[0]

    max_chain = confirmed_highest(chain_estimate, chain_exact, LOCK_GHZ * 1e9,
                                  1.6e9, 0.1e9, 10e9)

    # /12 alone
    def div12_exact(freq):
        return bench.div12(freq, f"div12_{freq / 1e9:.2f}")

    def div12_estimate(freq):
        return bench.div12(freq, f"div12_coarse_{freq / 1e9:.2f}", fine=())

    max_div12 = confirmed_highest(div12_estimate, div12_exact, 1.2e9, 0.8e9, 0.1e9, 6e9)

    residuals, ref_delay = realignment(bench, args.phases)
    worst = worst_residual(residuals)

    timeouts, restarts = timeout(bench)
    shortest, latest = timeout_figures(timeouts, restarts)

    print(f"max_input_ghz = {max_chain / 1e9:.2f}")
    print(f"max_div12_input_ghz = {max_div12 / 1e9:.2f}")
    print(f"realign_residual_ps = {worst * 1e12:.1f}")
    print(f"refbuf_delay_ps = {ref_delay * 1e12:.1f}")
    print(f"divider_power_mw = {power:.3f}")
    print(f"timeout_ns = {shortest * 1e9:.1f}")
    print(f"timeout_release_ns = {latest * 1e9:.1f}")
    print("# residuals_ps " + " ".join(f"{value * 1e12:.0f}" for value in residuals),
          file=sys.stderr)
    print("# timeout_ns ref low, high " + " ".join(f"{value * 1e9:.1f}" for value in timeouts)
          + ", release " + " ".join(f"{value * 1e9:.1f}" for value in restarts), file=sys.stderr)
    print(f"# ngspice runs {bench.runs}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("divider")
