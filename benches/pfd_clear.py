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
from whirl.spice import SimulationError          # noqa: E402

TANK_PHASES = 12
STANDARD_LEADS = (0.6e-9, 3.1e-9, 5.6e-9, 8.1e-9)
SHORT_LEADS = (0.3e-9, 0.2e-9, 0.1e-9, 0.05e-9)
EVENT = 3 * divider.REF_PERIOD
START = 10e-9
SWITCH_LOAD = 10e-15      # one pump switch gate and its route, stated equivalent
PAIR_SLACK = 1e-9         # longest on-time after the later output rises
QUIET = 50e-12            # the PFD must be idle this long before the first pair
VECTORS = "v(refo) v(sync) v(div) v(rst2) v(up) v(dn) v(xpfd.rstb)"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def windows(phases=TANK_PHASES):
    """(releasing edge, sync lead) of every realignment, three reference edges apart."""
    period = 1 / (divider.LOCK_GHZ * 1e9)
    cases = [(index, STANDARD_LEADS[index % len(STANDARD_LEADS)]) for index in range(phases)]
    cases += [(3 * index, lead) for index, lead in enumerate(SHORT_LEADS)]
    return [(START + number * EVENT + phase * period / phases, lead)
            for number, (phase, lead) in enumerate(cases)]


def clear_deck(bench, cases):
    """The divider bench's chain with whirl_pfd on its ref, div and rst2."""
    ref_rises, sync_rises = [0.5e-9], []
    for release, lead in cases:
        ref_rises += [release + k * divider.REF_PERIOD for k in range(3)]
        sync_rises.append(release - lead)
    stop = cases[-1][0] + EVENT
    deck = divider.chain_deck(bench.paths, bench.vdd, divider.LOCK_GHZ * 1e9,
                              divider.reference_wave(ref_rises, 1e-9, bench.vdd),
                              sync_rises, stop, "clear.txt")
    anchor = f"Cref refo 0 {divider.REF_LOAD:.3e}\n"
    wrdata = "wrdata clear.txt v(refin) v(refo) v(sync) v(div) v(rst2) v(clkp) " \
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
    return deck.replace(wrdata, f"wrdata clear.txt {VECTORS}")


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def judge(table, cases, vdd):
    """One record a realignment: release edge, clear margin, first pair and faults."""
    time, half = table["time"], vdd / 2
    refs = divider.crossings(time, table["v(refo)"], half)
    divs = divider.crossings(time, table["v(div)"], half)
    releases = divider.crossings(time, table["v(rst2)"], half, rising=False)
    clear_ends = divider.crossings(time, table["v(xpfd.rstb)"], half)
    up, dn = table["v(up)"], table["v(dn)"]
    up_rises = divider.crossings(time, up, half)
    up_falls = divider.crossings(time, up, half, rising=False)
    dn_rises = divider.crossings(time, dn, half)
    dn_falls = divider.crossings(time, dn, half, rising=False)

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
        began = {}
        for name, rises, edge in (("UP", up_rises, paired), ("DN", dn_rises, first)):
            found = rises[(rises > start) & (rises < end + PAIR_SLACK)]
            if len(found) != 1 or not found[0] > edge:
                faults.append(f"{name} of the first pair missing")
            else:
                began[name] = found[0]
        if len(began) == 2:
            later = max(began.values())
            for name, falls in (("UP", up_falls), ("DN", dn_falls)):
                ended = falls[falls > began[name]]
                if len(ended) == 0 or ended[0] > later + PAIR_SLACK:
                    faults.append(f"{name} of the first pair not reset")
        spurious = [edge for edge in np.concatenate([up_rises, dn_rises])
                    if fall < edge < fall + 1e-9]
        if spurious:
            faults.append("pulse at the clear's release")
        late = up_rises[(up_rises > taken - 0.1e-9) & (up_rises < taken + 1.5e-9)]
        records.append({"lead_s": lead, "taken_s": taken, "release_s": fall - taken,
                        "asserted": asserted, "margin_s": margin, "late_up": len(late),
                        "residual_s": first - paired, "faults": faults})
    return records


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
    cases = windows()
    table = bench.simulate(clear_deck(bench, cases), "clear")
    records = judge(table, cases, bench.vdd)

    for record in records:
        print(f"# lead {record['lead_s'] * 1e9:4.2f} ns  edge {record['taken_s'] * 1e9:7.3f} ns  "
              f"rst2 fall +{record['release_s'] * 1e12:4.0f} ps  "
              f"rstb rise +{record['margin_s'] * 1e12:4.0f} ps  "
              f"late UP {record['late_up']}  residual {record['residual_s'] * 1e12:+5.0f} ps  "
              f"{'; '.join(record['faults']) or 'ok'}", file=sys.stderr)

    standard = records[:TANK_PHASES]
    margins = [r["margin_s"] for r in standard]
    if not all(r["asserted"] for r in standard) or not np.all(np.isfinite(margins)):
        raise SimulationError("the clear was not asserted at a releasing edge")
    residuals = np.array([r["residual_s"] for r in standard])
    faults = sum(len(r["faults"]) for r in records)
    print(f"pfd_clear_margin_ps = {min(margins) * 1e12:.1f}")
    print(f"pfd_clear_faults = {faults}")
    print(f"pfd_clear_late_up = {sum(r['late_up'] for r in records)}")
    print(f"realign_low_ps = {residuals.min() * 1e12:.1f}")
    print(f"realign_high_ps = {residuals.max() * 1e12:.1f}")
    if faults:
        raise SimulationError(f"{faults} faults in the first pairs, see the lines above")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError, IndexError) as error:
        print(f"pfd_clear: {error}", file=sys.stderr)
        sys.exit(1)
