# pfd: clear and realignment with a sync that only just meets the releasing edge

## 1 Observation

The PFD clear bench now finds, at each corner, the latest sync that the releasing reference edge still takes, and adds 15 realignments around it. A bisection of ten steps over sync leads from -1.5 to 0 ns (one realignment a run, tank phase 0) gives the least lead taken and the greatest lead missed, 1.5 ps apart. The lead is counted at the sources, from the sync source to the start of the reference source's 1 ns ramp, so a negative lead still puts the sync ahead of refo at the divider. The late realignments are that lead plus 0, 5, 20 and 60 ps at tank phases 0, 4 and 8, and the missed lead at phases 0 and 6 and 20 ps below it at phase 3. Each late realignment is compared with the early sync of the same tank phase. The bench's figures at tt are listed in the following table.

| Figure | tt | Meaning |
|---|---|---|
| pfd_late_lead_ps | -627.0 | least sync lead that the releasing edge still takes |
| pfd_late_clear_after | 12 | late realignments whose clear reached the PFD after the releasing edge |
| pfd_late_up_ps | 301.4 | longest UP set by the releasing edge before the clear caught it |
| pfd_late_faults | 3 | late realignments with a fault (row pfd_late_faults, max 0) |
| realign_late_low_ps | -107.7 | earliest first comparison of the late realignments |
| realign_late_high_ps | 2252.2 | latest first comparison of the late realignments |

The existing figures were unchanged (pfd_clear_margin_ps 452.6, pfd_clear_faults 0, pfd_clear_late_up 0, realign_low_ps -211.9, realign_high_ps 169.9).

Every sync that met the edge brought the clear to the flip-flops 335 to 403 ps after the releasing edge, so that edge set UP for 220 to 301 ps before the clear reset it. After that the PFD stayed idle until the first pair at leads of 5 ps and more above the least lead taken. The three syncs at the least lead taken were released 2.27 to 2.59 ns after the edge instead of 0.27 to 0.45 ns, and their first divided edge came 2082 ps late at all three tank phases, which is five tank periods. The syncs that missed the edge were released on the next one, with the clear in place 9.6 ns before it and the same first comparison as an early sync.

A scratch run (run folder /work/runs/pfdlate/explore/s3) showed a third outcome 5 ps above the least lead taken, at tank phase 0 only. There the release came at the usual time, but div rose 1.0 ns after the releasing edge, after the clear had ended. That edge set DN, which stayed on for 9 ns until the next reference edge, so the first comparison was a whole period of DN followed by the correct alignment one period later. The same lead in the bench's run gave no fault, so this outcome lies within about a picosecond of its neighbours.

## 2 Cause

The reference sampler of the retimer (Xffg, a TSPC stage) has no regeneration. When pend rises just at the reference edge, its internal nodes evaluate only part of the way and gob rests near 0.85 V for as long as the tank samplers (also TSPC) take to decide, up to 2.6 ns. rst2 ends only when one of them does, so the /2 is released whole tank periods late and the first comparison moves with it.

The /12 counter is held by pend and gob together, so its reset lasts from the rise of pend to the fall of gob. For a sync that meets the edge by a few picoseconds this is about 150 ps, or a level between the rails while gob rests mid-supply. The counter and the div retiming flip-flop are then only partly preloaded, and in the scratch run div was forced high only after the clear had ended.

The late clear itself is harmless. cp_en falls on the clk_div edge that raises div_sync, so the pump is already off when the releasing edge sets UP, and 301 ps is far below the 1.2 ns of the long-pulse detector.

## 3 Fix

No fix was made, because both would change the retimer and its residual, and the divider bench would have to be rerun at every corner. The first fix feeds the reference sampler a copy of pend delayed by more than the clear's path and the counter's reset, about 0.6 ns at tt. A sync late enough to race that copy has then already cleared the PFD and held the counter for the delay, and one later still is released on the next edge. This also removes the late clear. The second fix is a regenerative reference sampler, or a second stage that releases on the following reference edge, which keeps gob from resting mid-supply. The first alone leaves a window of a few picoseconds in which the divided edge comes late. The delay of a static sampler, or a whole reference period of latency, moves the realignment residual and the relock model.

The faulty window is less than 6.4 ps wide at tt, between the lead last missed (-628.4 ps) and the least lead without a fault in the bench (-622.0 ps). With div_sync launched from clk_div at any phase to the reference, that is about one realignment in 1600. The relock with a first error of 2.1 ns or with a whole period of DN was not run through the model.

## 4 Runs

`PYTHONPATH=. python3 benches/pfd_clear.py --corner tt --dir /work/runs/pfdlate/tt` (schematic netlists, one run at tt) took 12 min 35 s of wall time with the load average between 4 and 7 on eight cores, about 3 minutes of it for the twelve bisection runs. ss and ff were not run. The scratch runs in /work/runs/pfdlate/explore used the same deck with more vectors written out.

## 5 A late sync after a realignment one tank period off

A run of the same fifteen late realignments with every lead 1.5 ps lower (least lead taken -628.4 ps, one step of the bisection below the bench's -627.0 ps) showed a fault that the bench's own leads miss. The sync 5 ps above the least lead taken at tank phase 8 was released one tank period late (first comparison moved +416 ps). Every late sync after it, 20 and 60 ps above the least lead taken and at all three phases, then gave a divided edge 0.6 ns after the release, DN left on into the first pair, and a first comparison moved +833 ps and +1666 ps. The same sync 60 ps above the least lead taken, run after five early realignments and without the shifted one before it, was released normally.

At ss the bench itself shows the same failure with its own leads (run folder /work/runs/blocks2/before/pfd_clear_ss, the bench before its cost was cut). The least lead taken is -646.0 ps, and the syncs 20 and 60 ps above it fail at all three phases, 12 of the 15 late realignments in all (pfd_late_faults 12, pfd_late_up_ps 1639.4).

So the counter's partial preload under a late sync depends on the state that the previous realignment left, and a sync 20 to 60 ps after the edge, far outside the few picoseconds of section 3, can still give a wrong first period. The fix of section 3 (a delayed copy of pend into the reference sampler, so that the counter is held for the whole delay) covers this case as well, since it removes the short reset of the counter. No fix was made.

The runs were made on the schematic netlists at tt, with the exact step (scratch script /work/runs/blocks2/tools/probe_late_exact.py, run folder /work/runs/blocks2/probe/late_exact595) and with an earlier windowed version of the bench whose bisection gave the lower lead (/work/runs/blocks2/after2/pfd_clear_tt). The two agreed within 1 ps on every first comparison. The short run after five early realignments, exact, is /work/runs/blocks2/probe/late_exact.
