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

No fix was made in whirl_div12, because both would change the retimer and its residual, and the divider bench would have to be rerun at every corner. Section 6 gives three what-ifs. The first fix feeds the reference sampler a copy of pend delayed by more than the clear's path and the counter's reset, about 0.6 ns at tt. A sync late enough to race that copy has then already cleared the PFD and held the counter for the delay, and one later still is released on the next edge. This also removes the late clear. The second fix is a regenerative reference sampler, or a second stage that releases on the following reference edge, which keeps gob from resting mid-supply. The first alone leaves a window of a few picoseconds in which the divided edge comes late. The delay of a static sampler, or a whole reference period of latency, moves the realignment residual and the relock model.

The faulty window is less than 6.4 ps wide at tt, between the lead last missed (-628.4 ps) and the least lead without a fault in the bench (-622.0 ps). With div_sync launched from clk_div at any phase to the reference, that is about one realignment in 1600. The relock with a first error of 2.1 ns or with a whole period of DN was not run through the model.

## 4 Runs

`PYTHONPATH=. python3 benches/pfd_clear.py --corner tt --dir /work/runs/pfdlate/tt` (schematic netlists, one run at tt) took 12 min 35 s of wall time with the load average between 4 and 7 on eight cores, about 3 minutes of it for the twelve bisection runs. ss and ff were not run. The scratch runs in /work/runs/pfdlate/explore used the same deck with more vectors written out.

## 5 A late sync after a realignment one tank period off

A run of the same fifteen late realignments with every lead 1.5 ps lower (least lead taken -628.4 ps, one step of the bisection below the bench's -627.0 ps) showed a fault that the bench's own leads miss. The sync 5 ps above the least lead taken at tank phase 8 was released one tank period late (first comparison moved +416 ps). Every late sync after it, 20 and 60 ps above the least lead taken and at all three phases, then gave a divided edge 0.6 ns after the release, DN left on into the first pair, and a first comparison moved +833 ps and +1666 ps. The same sync 60 ps above the least lead taken, run after five early realignments and without the shifted one before it, was released normally.

At ss the bench itself shows the same failure with its own leads (run folder /work/runs/blocks2/before/pfd_clear_ss, the bench before its cost was cut). The least lead taken is -646.0 ps, and the syncs 20 and 60 ps above it fail at all three phases, 12 of the 15 late realignments in all (pfd_late_faults 12, pfd_late_up_ps 1639.4).

So the counter's partial preload under a late sync depends on the state that the previous realignment left, and a sync 20 to 60 ps after the edge, far outside the few picoseconds of section 3, can still give a wrong first period. The fix of section 3 (a delayed copy of pend into the reference sampler, so that the counter is held for the whole delay) covers this case as well, since it removes the short reset of the counter. No fix was made.

The runs were made on the schematic netlists at tt, with the exact step (scratch script /work/runs/blocks2/tools/probe_late_exact.py, run folder /work/runs/blocks2/probe/late_exact595) and with an earlier windowed version of the bench whose bisection gave the lower lead (/work/runs/blocks2/after2/pfd_clear_tt). The two agreed within 1 ps on every first comparison. The short run after five early realignments, exact, is /work/runs/blocks2/probe/late_exact.

## 6 Attempts

Three retimer changes were simulated at ss, each on a copy of the netlist and of the benches in its run folder, so whirl_div12 itself is unchanged. Each copy of the bench keeps the bisection of ten or eleven exact steps (1.5 ps between the last two leads), the four late margins at three tank phases and the three missed syncs, and judges them exactly as the bench does. The attempts are listed in the following table.

| Attempt | Change | Run folder | pfd_late_faults at ss |
|---|---|---|---|
| 1 | delayed copy of pend into Xffg (inverter, 10 kΩ res_high_po_0p35 into a 5 by 5 µm MIM, three inverters, 0.95 ns at ss) | /work/runs/pfd/a1/ss | 4 |
| 2 | pend taken on the falling reference edge by a static flip-flop (ffr on refo through one inverter), whose output Xffg samples on the releasing edge | /work/runs/pfd/a2/ss | 0 |
| 3 | attempt 1 with the kit's static flip-flop sky130_fd_sc_hd__dfsbp_1 in place of the TSPC sampler Xffg | /work/runs/pfd/a3/ss | 1 |

The best figure is 0 of 15 at tt, ss and ff, from the schematic with attempt 2, which is a what-if and is not in whirl_div12.

### 6.1 Delayed pend (attempt 1)

The delay moves the least lead taken from -646 to +300 ps at ss, so the copy of the bench bisects from -1.5 to +1.5 ns in eleven steps and places its four short leads 0.65 to 0.95 ns above the least lead taken, as the bench's fixed leads were before. The clear is now in place 440 to 510 ps before every late releasing edge, and no UP rises on that edge (pfd_late_clear_after 0, pfd_late_up_ps 0). The syncs 20 and 60 ps above the least lead taken now give the first comparison of an early sync at all three phases, as section 5 expected. The three syncs at the least lead taken still leave the sampler between the rails, and their first comparisons move by +832, +1256 and +1679 ps (two to four tank periods). The sync 5 ps above it at phase 8 moves by one tank period (+417 ps). These are the window of section 3, which a sampler without regeneration keeps however long the delay.

A first sizing of 20 kΩ delayed pend by 1.48 ns at ss, which put the least lead taken at +0.83 ns. The bench's sync with a 0.6 ns lead then missed its edge and was released a period late, and the next sync came while clr was still asserted, which holds Xffp in reset, so that sync was lost and the bench stopped with no release found (/work/runs/pfd/a1/ss_r20k). The delay was halved. A sync lost this way is not reached in the product, because div_sync is registered on clk_div and can rise again only on the second clk_div edge after a release, about 20 ns later, while clr ends about 10.5 ns after it.

### 6.2 Falling-edge sampler (attempt 2)

In attempt 2, pend is first taken on the falling edge of refo by a static master-slave flip-flop (ffr, clocked through one minimum inverter and cleared by clr as Xffp is), and Xffg samples that flip-flop's output on the next rising edge. A sync that meets the falling edge leaves the flip-flop half a reference period to resolve, so the releasing edge always samples a settled level with Xffg's own setup, and the release and the first comparison do not depend on how closely the sync met the edge. The counter and the PFD are held from the rise of pend, at least 4.3 ns before the releasing edge, so the late clear and the short counter reset of sections 2 and 5 cannot occur.

A sync must now be in place before the falling edge that precedes the releasing edge, so the copies of the benches move their standard leads to 5.1, 6.1, 7.1 and 8.1 ns (divider and PFD clear), bisect from 3.5 to 5.0 ns, begin the bisection deck with a whole reference pulse before the releasing edge, and move each late sync by the offset of the falling edge before its releasing edge in the long run (up to 208 ps, since the tank phase shifts the reference edges). The figures of the copy of the PFD clear bench are listed in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| pfd_late_lead_ps | 4355.5 | 4395.0 | 4340.8 |
| pfd_late_faults | 0 | 0 | 0 |
| pfd_late_clear_after | 0 | 0 | 0 |
| pfd_late_up_ps | 0.0 | 0.0 | 0.0 |
| pfd_clear_margin_ps | 460.9 | 599.1 | 361.6 |
| realign_low_ps | -206.8 | -74.4 | -290.0 |
| realign_high_ps | 175.6 | 307.8 | 90.8 |

Every late realignment gave the first comparison of the early sync at its phase, within the 1 ps to which the bench prints it. In the exact bisection runs every taken sync, including the one 1.5 ps from the last missed, released rst2 at the same instant to 0.1 ps (21279.2 ps at tt, 21329.2 ps at ss, 21037.5 ps at ff). At tt the two syncs 1.5 ps below the least lead taken were still taken in the long run, so there the tie lay between 1.5 and 21.5 ps below the bisected lead, and the syncs at the least lead taken were a few picoseconds from it. The inverter on refo moves every early residual by about -3 ps against the product's bench in the CI run of fe750c3 (realign_low_ps -203.9 / -71.0 / -287.3 and realign_high_ps 178.6 / 311.3 / 93.5 at tt / ss / ff).

The copy's realignment and time-out runs of the divider bench (its realignment and timeout functions called by a short script, /work/runs/pfd/realign_only.py, run folders /work/runs/pfd/a2/div_tt, div_ss and div_ff) gave the figures in the following table, beside the product's from the CI run of fe750c3.

| Figure | tt | ss | ff |
|---|---|---|---|
| realign_residual_ps, attempt 2 | -206.7 | 308.1 | -290.0 |
| realign_residual_ps, product | -203.7 | 311.6 | -287.3 |
| refbuf_delay_ps, attempt 2 | 330.3 | 400.4 | 269.9 |
| refbuf_delay_ps, product | 327.2 | 396.8 | 267.2 |
| timeout_ns, attempt 2 and product | 27.4 | 39.3 | 19.4 |
| timeout_release_ns, attempt 2 | 37.1 | 49.3 | 29.1 |
| timeout_release_ns, product | 37.1 | 48.9 | 29.1 |

The inverter adds about 3 ps to the reference buffer's delay, so realign_residual (whirl:spec:realign_residual) improves by 3.5 ps at ss and worsens by 3.0 ps at tt, where it stays 3.3 ps inside its 210 ps budget, and by 2.7 ps at ff. The speed searches and the power of the divider bench were not run with attempt 2.

At ff the operating point of the copy's ten bisection decks is not found by gmin or source stepping and falls back to the transient op, about 90 s a run against 10 s for the product's, so the bench took 22.1 core-minutes there against 5.3 at tt and 5.4 at ss. The product's bench took 4.9 / 4.3 / 5.6 core-minutes at tt / ss / ff in the CI run of fe750c3. The same deck with the product's netlist finds its operating point by true gmin stepping in 2.2 s, and with the copy's it takes 89.8 s by the transient op, so the added stage causes it (/work/runs/pfd/optest). A node set of the stage's output to 0 V did not help (76.9 s), while the bench's two coarse bracket decks, which differ from the exact ones only in their step and options, find it by true gmin stepping in about 5 s. The kit's negative-edge flip-flop sky130_fd_sc_hd__dfrtn_1 on ref, reset by clrb, in place of ffr and its inverter (/work/runs/pfd/a4) gives the same late figures at ss and ff (pfd_late_faults 0 at both, realign_low_ps -73.1 and -289.0, realign_high_ps 309.2 and 91.7) with the same fallback at ff (19.8 core-minutes, 4.5 at ss), and loads refo less, moving the residuals by about -2 ps instead of -3 ps. At ss with this flip-flop the sync 1.5 ps below the least lead taken at phase 6 was still taken, as two were at tt with ffr.

Attempt 2 is not adopted, because the loop bench times its realignment and ten-cycle runs from a release on the first reference edge after the sync (T_SYNC, ALIGN_EDGE and SHORT_SYNC of benches/loop.py), and the model releases on the first reference edge 0.5 ns after div_sync (sync_setup_s). Adoption needs those moved by half a reference period, the two bench leads above, the time-out rechecked against a sync-to-release time of up to 1.5 reference periods (19 ns at ff against about 15.5 ns), and the model, loop and logic benches rerun at every corner. The limit of the time-out row (14.3 ns) stands for one period plus the release, so it would no longer cover the longest sync-to-release time.

### 6.3 Static kit sampler (attempt 3)

The kit's static flip-flop, set by the time-out through timeoutb and giving gob from Q_N, regenerates where the TSPC stage rests between the rails. With the delayed pend of attempt 1 it leaves one fault at ss, the sync at the least lead taken at phase 4, which is released one tank period late (+415 ps). The syncs 5, 20 and 60 ps above it and the three missed syncs give the first comparison of an early sync. Its clock-to-output delay is about 430 ps longer than the TSPC stage's, so the early residuals at ss move to 390.5 to 772.5 ps (against -71.0 to 311.3 ps) and the retimer would have to be centred again.

A sampler on the releasing edge keeps a window in which its decision comes late, however strong its regeneration, because the tank samplers take gob within half a tank period of that edge. Attempt 2 removes the window by giving the decision half a reference period, which is why it alone meets the row.

The copies of the PFD clear bench took 3.8, 5.4 and 4.4 core-minutes at ss for attempts 1, 2 and 3 (user time, with the load average between 12 and 18 on eight cores), and attempt 2 took 5.3 at tt and 22.1 at ff.
