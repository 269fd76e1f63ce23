# model: relock from standby misses 2 µs at ss and ff

## 1 Observation

The model bench with whirl_ctrl in Icarus gave relock_us = 2.51 µs at ss and 3.72 µs at ff against the specification's 2 µs, with cp_en raised in the same clk_div cycle as div_sync. At ss every exit with the hold 25 mV above the lock point took 2.2 to 2.5 µs, and the exits with the hold 25 mV below took 0.5 to 1.3 µs. At ff only the two exits with the most negative residual (-296 ps) were slow (3.72 and 3.50 µs), and the other 22 took at most 1.11 µs.

## 2 Cause

The divider's preload puts the first divided edge one reference period after the reference edge that releases the dividers. That releasing edge has already set UP in the PFD, so the first divided edge completes its pair. With the pump enabled together with div_sync, gear delivers an UP pulse one reference period plus the residual long. At ss this is 477 µA for about 10 ns, about 4.9 pC, which moves the settled vtune by about 110 mV (about 9 MHz). A hold error above the lock point adds to this kick, and one below partly cancels it, hence the asymmetry.

At ff a second effect appears. When the residual is more negative than the PFD on-time (264 ps at ff), the reset after that first pair has ended before the next reference edge arrives. That edge starts another UP pulse, which pairs with the next divided edge almost a whole period later, and the PFD stays in this pairing on every following cycle. The loop then pulls the phase through nearly a whole reference period, which is a cycle slip. With residuals inside the ±210 ps budget this cannot happen, because the on-time is at least 264 ps at every corner.

## 3 Fix

whirl_seq now holds cp_en low for the realignment's cycle and one more clk_div cycle, so the pump is enabled on the second divided edge after the release. By then the first pair has been reset, and the rise of cp_en never races that reset. The preset opens and gear starts with div_sync as before, so GEAR_CYCLES is still counted from the realignment. The same timing applies to every realignment (the vtune check, the standby exit and the return of the reference). The model gates the pump current with cp_en from the clk_div edge that registers it, and its PFD runs whether or not the pump is enabled, as whirl_cp gates only its switches with cp_en.

This removes the 10 ns pulse, but not the slip at ff. The wrong pairing is set by the PFD alone and persists while the pump is off, so no later enable can clear it. At ff relock still misses 2 µs by 1.70 µs, at the measured residual of -296 ps only. At ss it misses by 0.04 µs, at the measured residual of +304 ps (section 4). It stays open until the PFD ignores the releasing edge (for example held cleared until the retimer releases the dividers) or the residual is brought within the on-time. The model with the releasing edge ignored, run through the exit sequence in Python, relocked in at most 1.46 µs at ss and 0.88 µs at ff.

## 4 Runs

The results of `python3 benches/model.py --corner C --dir build/runs/model/C` with the delayed enable are listed in the following table.

| Corner | Run folder | relock_us | cold_start_us | bandwidth_mhz | peaking_db |
|---|---|---|---|---|---|
| ff | build/runs/model/ff | 3.70 | 9.47 | 1.33 | 1.60 |
| ss | build/runs/model/ss | 2.04 | 8.95 | 1.82 | 0.84 |

At ff the 22 exits with residuals from -262 to +85 ps relocked in 0.26 to 0.89 µs. The two exits at -296 ps slipped and took 3.70 µs (hold 25 mV below) and 3.47 µs (hold 25 mV above). At ss the exits took 0.29 to 1.25 µs with the hold 25 mV below the lock point and 1.23 to 2.04 µs with it 25 mV above. Only the two largest residuals (+269 and +304 ps, beyond the ±210 ps budget) with the hold above missed, at 1.99 and 2.04 µs, and every exit within the budget relocked in at most 1.47 µs. There the starting phase error and the hold error have the same sign, and the cause of the extra 0.5 µs was not traced further. The worst exit is printed on stderr, and each exit's phase errors are in controller/cases_out.json of the run folder.

## 5 PFD clear

whirl_pfd now has a clear input (clr), which whirl_pll drives from rst2 of whirl_div12. rst2 rises with pend shortly after div_sync and falls when a sampler takes the released gob, so it is high over the reference edge that releases the dividers. clr is the third input of the reset gate, an AND-NOR (sky130_fd_sc_hd__a21oi_1) in place of the NAND, and holds both flip-flops reset through the two reset buffers. The releasing edge therefore sets nothing, and the first pair is the next reference edge with the first divided edge, at the realignment residual. clr adds one gate input and an estimated 4 fF of route to rst2. The block benches tie clr to vss.

The model clears its PFD at the rising div_sync and ignores every reference edge up to and including the releasing one. After a time-out the clear ends one reference period before the first divided edge.

The clear was checked at transistor level with `python3 benches/pfd_clear.py --corner C --dir RUNDIR`, which adds whirl_pfd (clr on rst2, 10 fF on each output) to the divider bench's chain at 2.4 GHz. One run holds 16 realignments: the 12 tank phases and 4 sync leads of the divider bench, and 4 more with sync leads of 0.3, 0.2, 0.1 and 0.05 ns. Each releasing edge is followed by two more reference edges. The results are listed in the following table, where the margin is the least delay from the releasing edge at the PFD to the rise of rstb.

| Corner | Run folder | Margin (ps) | Faults | Residual (ps) |
|---|---|---|---|---|
| tt | build/runs/pfdclr/clear/tt | 453 | 0 | -212 to +170 |
| ff | build/runs/pfdclr/clear/ff2 | 357 | 0 | -296 to +85 |
| ss | build/runs/pfdclr/clear/ss2 | 592 | 0 | -78 to +304 |

In every realignment rstb was still low when the releasing edge crossed mid-supply at the PFD, UP did not rise on that edge, and neither output rose when the clear was released. The first UP and DN pulses were the pair of the next reference edge with the first divided edge, and both were reset within 1 ns of the later one. Every short lead was still taken on the same reference edge as the standard leads, so the case of a sync that only just meets the edge, where the clear could arrive after it, was not reached. The bench now adds those syncs, and their results are in the note "pfd: clear and realignment with a sync that only just meets the releasing edge". The residuals with the PFD on rst2 agree with the divider bench's within 0.4 ps (section 6), so the added load does not move the release.

The same check was run once at ff on a scratch copy of the tree in which the reset gate was put back to the NAND with clr left unconnected (run folder build/runs/pfdclr/clear/ff_unclear). It failed, as it should. UP rose on the releasing edge in all 16 realignments. In the three with a sync lead of 8.1 ns UP stayed on until the first divided edge, which is the slip pattern of section 2. In the others UP was reset early by pairing with the rising edge that the hold forces on div when div is low at the sync. The model has no such edge, which is why it slipped at every exit with a residual beyond the on-time. With the clear, the outcome no longer depends on the level of div at the sync.

## 6 Runs with the clear

The results of `python3 benches/model.py --corner C --dir build/runs/pfdclr/model/C` with the PFD clear are listed in the following table (model, with block figures from the schematic).

| Corner | Run folder | relock_us | cold_start_us | bandwidth_mhz | peaking_db | jitter_ps |
|---|---|---|---|---|---|---|
| ff | build/runs/pfdclr/model/ff | 0.89 | 9.47 | 1.33 | 1.60 | 0.41 |
| ss | build/runs/pfdclr/model/ss | 2.04 | 8.95 | 1.82 | 0.84 | 0.65 |

The PFD on-time with the AND-NOR is 274 ps at ff and 515 ps at ss, and the fitted residuals span -296 to +85 ps at ff and -78 to +304 ps at ss.

At ff no exit slips any more. The 24 exits relock in 0.25 to 0.89 µs, the worst being the -296 ps residual with the hold 25 mV below the lock point, so relock meets 2 µs there.

At ss relock is unchanged at 2.04 µs and still misses by 0.04 µs. The residual is positive at ss, so the old PFD never slipped there, and after the first pair, which the delayed pump enable already left out, both PFDs behave alike. The cause of the extra 0.5 µs is the end of gear. Every exit with the hold 25 mV above approaches the settled error from below along a slow tail, and gear ends 160 cycles after the realignment, about 1.7 µs after the exit, which pulls the error back by about 2 ps. With a residual of +304 ps the error is -3.9 ps at 1.9 µs against a settled +1.54 ps, so it enters the 5 ps band only at 2.04 µs. At +235 ps the dip just stays inside the band (-3.4 ps against an edge at -3.44 ps), which is why the worst time jumps from 1.47 to 1.99 µs between +235 and +269 ps. Every exit within the ±210 ps residual budget relocks in at most 1.47 µs, and the estimate of section 3 (1.46 µs at ss) holds only for those. The miss stays open until the residual is brought within its budget (the tracking retimer in section 5 of the note "div: realignment residual beyond half a tank period at ss and ff") or the step at the end of gear is made smaller.

The pump bench at tt (`python3 benches/pump.py --corner tt --dir build/runs/pfdclr/pump/tt`, schematic) gave pfd_on_ps = 365, static_offset_ps = 0.84, wide_misses = 0, mismatch_max_pct = 0.35 and icp_r1_v = 3.80, all inside their rows.

The logic bench (`python3 tb/logic.py --dir build/runs/pfdclr/logic`, whirl_ctrl around the model with the PFD clear, no ngspice) gave failures = 0 and unknown_outputs = 0.
