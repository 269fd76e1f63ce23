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
