#!/usr/bin/env python3
# ======================================================================
# pfd_clear.py  PFD clear across the divider's realignment
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import divider                                   # noqa: E402
from whirl.spice import report_cpu  # noqa: E402
from whirl import stepping                       # noqa: E402
from whirl.spice import SimulationError          # noqa: E402

TANK_PHASES = 12
STANDARD_LEADS = (0.6e-9, 3.1e-9, 5.6e-9, 8.1e-9)
SHORT_LEADS = (0.3e-9, 0.2e-9, 0.1e-9, 0.05e-9)
EVENT = 3 * divider.REF_PERIOD          # a late sync may be released one edge later
EARLY_EVENT = 2 * divider.REF_PERIOD
START = 10e-9
CLEARING_EDGE = 0.5e-9                   # clears the retimer state of the operating point
SYNC_WINDOW = (-0.3e-9, 0.8e-9)          # fine steps around each sync
SWITCH_LOAD = 10e-15      # one pump switch gate and its route, stated equivalent
PAIR_SLACK = 1e-9         # longest on-time after the later output rises
QUIET = 50e-12            # the PFD must be idle this long before the first pair
LATE_BRACKET = (-1.5e-9, 0.0)   # sync leads that miss and meet the releasing edge
LATE_STEPS = 10                 # bisections, 1.5 ps between the last two leads
LATE_MARGINS = (0.0, 5e-12, 20e-12, 60e-12)
LATE_PHASES = (0, 4, 8)
MISSED = ((0, 0.0), (6, 0.0), (3, -20e-12))  # (tank phase, lead below the last one missed)
MOVED = 20e-12            # a first comparison moved this far took another tank edge
STEPS = {"exact": lambda cases, rises: None, "coarse": lambda cases, rises: (),
         "windowed": lambda cases, rises: fine_windows(cases, rises)}
VECTORS = "v(refo) v(sync) v(div) v(rst2) v(up) v(dn) v(xpfd.rstb)"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def windows(phases=TANK_PHASES, late=()):
    """(releasing edge, sync lead) of every realignment.

    The early realignments are two reference edges apart and the late ones
    three, since a late sync may be released on the edge after its own."""
    period = 1 / (divider.LOCK_GHZ * 1e9)
    early = [(index, STANDARD_LEADS[index % len(STANDARD_LEADS)]) for index in range(phases)]
    early += [(3 * index, lead) for index, lead in enumerate(SHORT_LEADS)]
    cases, start = [], START
    for number, (phase, lead) in enumerate(early + list(late)):
        cases.append((start + phase * period / phases, lead))
        start += EARLY_EVENT if number < len(early) else EVENT
    return cases


def reference_edges(cases, stop):
    """Reference ramps of every realignment, up to the next one or the stop time."""
    rises = []
    for index, (release, _) in enumerate(cases):
        end = cases[index + 1][0] if index + 1 < len(cases) else stop
        rises.append([release + k * divider.REF_PERIOD
                      for k in range(3) if release + k * divider.REF_PERIOD < end - 1e-9])
    return rises


def fine_windows(cases, rises):
    """Fine steps around the clearing edge, every sync and every reference ramp."""
    spans = stepping.around([CLEARING_EDGE], *divider.REF_WINDOW)
    spans += stepping.around([release - lead for release, lead in cases], *SYNC_WINDOW)
    spans += stepping.around([edge for edges in rises for edge in edges], *divider.REF_WINDOW)
    return spans


def clear_deck(bench, cases, stop=None, name="clear", step="exact"):
    """The divider bench's chain with whirl_pfd on its ref, div and rst2.

    step is exact, coarse, or windowed (coarse between the windows of
    fine_windows)."""
    if step not in STEPS:
        raise SimulationError(f"unknown step {step!r}")
    stop = stop or cases[-1][0] + EVENT
    rises = reference_edges(cases, stop)
    ref_rises = [CLEARING_EDGE] + [edge for edges in rises for edge in edges]
    sync_rises = [release - lead for release, lead in cases]
    deck = divider.chain_deck(bench.paths, bench.vdd, divider.LOCK_GHZ * 1e9,
                              divider.reference_wave(ref_rises, 1e-9, bench.vdd),
                              sync_rises, stop, f"{name}.txt",
                              STEPS[step](cases, rises))
    anchor = f"Cref refo 0 {divider.REF_LOAD:.3e}\n"
    wrdata = f"wrdata {name}.txt v(refin) v(refo) v(sync) v(div) v(rst2) v(clkp) " \
             "vbuf#branch vd2#branch vd12#branch"
    if anchor not in deck or wrdata not in deck:
        raise SimulationError("the divider chain deck has changed, the PFD cannot be placed")
    pfd = "\n".join([
        "",
        "* ---- PFD, wired as in whirl_pll ----",
        "Vpfd vpfd 0 {vdd}",
        "Xpfd refo div rst2 up upb dn dnb wide vpfd 0 whirl_pfd",
        f"Cup up 0 {SWITCH_LOAD:.3e}",
        f"Cupb upb 0 {SWITCH_LOAD:.3e}",
        f"Cdn dn 0 {SWITCH_LOAD:.3e}",
        f"Cdnb dnb 0 {SWITCH_LOAD:.3e}",
        "",
    ])
    deck = deck.replace(anchor, anchor + pfd)
    return deck.replace(wrdata, f"wrdata {name}.txt {VECTORS}")


def late_cases(taken, missed):
    """(tank phase, sync lead) around the latest sync that the releasing edge takes."""
    cases = [(phase, taken + margin) for margin in LATE_MARGINS for phase in LATE_PHASES]
    return cases + [(phase, missed + shift) for phase, shift in MISSED]


# ----------------------------------------------------------------------
# Latest sync
# ----------------------------------------------------------------------

def edge_takes(bench, lead, name, step="exact"):
    """True when the reference edge at START releases a sync of this lead."""
    stop = START + divider.REF_PERIOD / 2
    table = bench.simulate(clear_deck(bench, [(START, lead)], stop, name, step), name, stop)
    time, half = table["time"], bench.vdd / 2
    refs = divider.crossings(time, table["v(refo)"], half)
    edge = refs[refs > START]
    if len(edge) == 0:
        raise SimulationError(f"{name}: no reference edge after {START * 1e9:.0f} ns")
    falls = divider.crossings(time, table["v(rst2)"], half, rising=False)
    return bool(np.any(falls > edge[0]))


def latest_sync(takes, bracket_takes=None):
    """Bisect the sync lead: (least lead taken, greatest lead missed).

    bracket_takes, if given, checks the two ends of the bracket, which lie
    hundreds of picoseconds from the edge and need no exact step."""
    bracket_takes = bracket_takes or takes
    missed, taken = LATE_BRACKET
    if bracket_takes(missed, "lead_missed") or not bracket_takes(taken, "lead_taken"):
        raise SimulationError("the releasing edge is not inside the bracket of sync leads")
    for step in range(LATE_STEPS):
        middle = (missed + taken) / 2
        if takes(middle, f"lead{step}"):
            taken = middle
        else:
            missed = middle
    return taken, missed


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def pair_faults(first, paired, rises, falls):
    """Faults of the pair of a reference edge with a divided edge."""
    start, end = min(first, paired), max(first, paired)
    faults, began = [], {}
    for name, edge in (("UP", paired), ("DN", first)):
        found = rises[name][(rises[name] > start) & (rises[name] < end + PAIR_SLACK)]
        if len(found) != 1 or not found[0] > edge:
            faults.append(f"{name} of the first pair missing")
        else:
            began[name] = found[0]
    if len(began) == 2:
        later = max(began.values())
        for name in ("UP", "DN"):
            ended = falls[name][falls[name] > began[name]]
            if len(ended) == 0 or ended[0] > later + PAIR_SLACK:
                faults.append(f"{name} of the first pair not reset")
    return faults


def judge(table, cases, vdd):
    """One record a realignment: release edge, clear margin, first pair and faults."""
    time, half = table["time"], vdd / 2
    refs = divider.crossings(time, table["v(refo)"], half)
    divs = divider.crossings(time, table["v(div)"], half)
    releases = divider.crossings(time, table["v(rst2)"], half, rising=False)
    clear_ends = divider.crossings(time, table["v(xpfd.rstb)"], half)
    clear_starts = divider.crossings(time, table["v(xpfd.rstb)"], half, rising=False)
    up, dn = table["v(up)"], table["v(dn)"]
    up_rises = divider.crossings(time, up, half)
    up_falls = divider.crossings(time, up, half, rising=False)
    dn_rises = divider.crossings(time, dn, half)
    dn_falls = divider.crossings(time, dn, half, rising=False)
    rises = {"UP": up_rises, "DN": dn_rises}
    falls = {"UP": up_falls, "DN": dn_falls}

    syncs = [release_ref - lead for release_ref, lead in cases] + [time[-1]]
    records = []
    for (release_ref, lead), low, high in zip(cases, syncs, syncs[1:]):
        fall = releases[(releases > low) & (releases < high)]
        if len(fall) != 1:
            raise SimulationError(f"expected one release after {low * 1e9:.1f} ns, "
                                  f"found {len(fall)}")
        fall = fall[0]
        taken = refs[refs < fall][-1]
        first = divs[divs > fall]
        if len(first) == 0:
            raise SimulationError(f"no divided edge after the release at {fall * 1e9:.2f} ns")
        first = first[0]
        paired = refs[np.argmin(np.abs(refs - first))]
        start, end = min(first, paired), max(first, paired)

        # clear at the releasing edge and its release
        asserted = level_at(time, table["v(xpfd.rstb)"], taken) < half
        after = clear_ends[clear_ends > taken]
        margin = after[0] - taken if asserted and len(after) else float("nan")

        # UP held from the releasing edge is the slip of the old PFD
        faults = []
        span = (time > taken + 1.5e-9) & (time < start - QUIET)
        if np.any(up[span] > half) or np.any(dn[span] > half):
            faults.append("PFD not idle before the first pair")
        faults += pair_faults(first, paired, rises, falls)
        spurious = [edge for edge in np.concatenate([up_rises, dn_rises])
                    if fall < edge < fall + 1e-9]
        if spurious:
            faults.append("pulse at the clear's release")
        late = up_rises[(up_rises > taken - 0.1e-9) & (up_rises < taken + 1.5e-9)]
        record = {"lead_s": lead, "taken_s": taken, "release_s": fall - taken,
                  "asserted": asserted, "margin_s": margin, "late_up": len(late),
                  "residual_s": first - paired, "faults": faults}
        record.update(releasing_period(time, table, half, taken, fall, refs, divs,
                                       clear_starts, clear_ends, rises, falls))
        records.append(record)
    return records


def releasing_period(time, table, half, taken, fall, refs, divs, clear_starts, clear_ends,
                     rises, falls):
    """The clear and the first pair judged from the releasing edge, for a sync of any timing."""
    pair_ref = refs[refs > taken + divider.REF_PERIOD / 2]
    aligned = divs[divs > taken + divider.REF_PERIOD / 2]
    if len(pair_ref) == 0 or len(aligned) == 0:
        raise SimulationError(f"no first pair after the edge at {taken * 1e9:.2f} ns")
    pair_ref, aligned = pair_ref[0], aligned[0]

    # start and end of the clear at the flip-flops
    early = level_at(time, table["v(xpfd.rstb)"], taken) < half
    began = clear_starts[clear_starts < taken][-1:] if early else clear_starts[clear_starts > taken][:1]
    ended = clear_ends[clear_ends > taken]
    if len(began) == 0 or len(ended) == 0:
        raise SimulationError(f"no clear around the edge at {taken * 1e9:.2f} ns")

    # UP set by the releasing edge before the clear caught it
    edge_up = 0.0
    for rise in rises["UP"][(rises["UP"] > taken - 0.1e-9) & (rises["UP"] < taken + 1.5e-9)]:
        reset = falls["UP"][falls["UP"] > rise]
        edge_up = max(edge_up, (reset[0] if len(reset) else time[-1]) - rise)

    faults = []
    quiet = (time > taken + 1.5e-9) & (time < pair_ref - 0.5e-9)
    if np.any(table["v(up)"][quiet] > half) or np.any(table["v(dn)"][quiet] > half):
        faults.append("UP or DN on in the releasing period")
    if np.any((divs > fall) & (divs < taken + divider.REF_PERIOD / 2)):
        faults.append("divided edge in the releasing period")
    near = np.concatenate([rises["UP"], rises["DN"]])
    if np.any((near > ended[0]) & (near < ended[0] + 1e-9)):
        faults.append("pulse at the end of the clear")
    faults += pair_faults(aligned, pair_ref, rises, falls)
    return {"clear_start_s": began[0] - taken, "clear_end_s": ended[0] - taken,
            "edge_up_s": edge_up, "aligned_s": aligned - pair_ref, "period_faults": faults}


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        raise SimulationError("no run folder, give --dir or set SIGNOFF_DIR")
    bench = divider.Bench(args.corner, args.dir)

    # The bisection keeps the exact step: windowed runs put the least lead
    # taken 1.5 ps lower, and the late figures follow that lead.
    taken, missed = latest_sync(lambda lead, name: edge_takes(bench, lead, name),
                                lambda lead, name: edge_takes(bench, lead, name, "coarse"))
    late = late_cases(taken, missed)
    cases = windows(late=late)
    stop = cases[-1][0] + EVENT
    table = bench.simulate(clear_deck(bench, cases, stop, step="windowed"), "clear", stop)
    records = judge(table, cases, bench.vdd)
    count = len(cases) - len(late)
    early, late_records = records[:count], records[count:]

    for record in early:
        print(f"# lead {record['lead_s'] * 1e9:4.2f} ns  edge {record['taken_s'] * 1e9:7.3f} ns  "
              f"rst2 fall +{record['release_s'] * 1e12:4.0f} ps  "
              f"rstb rise +{record['margin_s'] * 1e12:4.0f} ps  "
              f"late UP {record['late_up']}  residual {record['residual_s'] * 1e12:+5.0f} ps  "
              f"{'; '.join(record['faults']) or 'ok'}", file=sys.stderr)

    # late syncs against the early sync at the same tank phase
    standard = records[:TANK_PHASES]
    for (phase, lead), (release, _), record in zip(late, cases[count:], late_records):
        moved = record["aligned_s"] - standard[phase]["aligned_s"]
        record["late_faults"] = list(record["period_faults"])
        if abs(moved) > MOVED:
            record["late_faults"].append(f"first comparison moved {moved * 1e12:+.0f} ps")
        met = "met " if record["taken_s"] < release + divider.REF_PERIOD / 2 else "next"
        print(f"# late lead {lead * 1e12:+7.1f} ps  phase {phase:2d}  "
              f"edge {record['taken_s'] * 1e9:7.3f} ns {met}  "
              f"rstb fall {record['clear_start_s'] * 1e12:+5.0f} ps  "
              f"rise +{record['clear_end_s'] * 1e12:4.0f} ps  "
              f"UP at edge {record['edge_up_s'] * 1e12:4.0f} ps  "
              f"residual {record['aligned_s'] * 1e12:+5.0f} ps  "
              f"{'; '.join(record['late_faults']) or 'ok'}", file=sys.stderr)

    margins = [r["margin_s"] for r in standard]
    if not all(r["asserted"] for r in standard) or not np.all(np.isfinite(margins)):
        raise SimulationError("the clear was not asserted at a releasing edge")
    residuals = np.array([r["residual_s"] for r in standard])
    faults = sum(len(r["faults"]) for r in early)
    print(f"pfd_clear_margin_ps = {min(margins) * 1e12:.1f}")
    print(f"pfd_clear_faults = {faults}")
    print(f"pfd_clear_late_up = {sum(r['late_up'] for r in early)}")
    print(f"realign_low_ps = {residuals.min() * 1e12:.1f}")
    print(f"realign_high_ps = {residuals.max() * 1e12:.1f}")

    aligned = np.array([r["aligned_s"] for r in late_records])
    print(f"pfd_late_lead_ps = {taken * 1e12:.1f}")
    print(f"pfd_late_clear_after = {sum(r['clear_start_s'] > 0 for r in late_records)}")
    print(f"pfd_late_up_ps = {max(r['edge_up_s'] for r in late_records) * 1e12:.1f}")
    print(f"pfd_late_faults = {sum(bool(r['late_faults']) for r in late_records)}")
    print(f"realign_late_low_ps = {aligned.min() * 1e12:.1f}")
    print(f"realign_late_high_ps = {aligned.max() * 1e12:.1f}")
    if faults:
        raise SimulationError(f"{faults} faults in the first pairs, see the lines above")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError, IndexError) as error:
        print(f"pfd_clear: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        report_cpu("pfd_clear")
