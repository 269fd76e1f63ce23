# model: relock from standby misses 2 µs at ss and ff

## 1 Observation

The model bench with whirl_ctrl in Icarus gave relock_us = 2.51 µs at ss and 3.72 µs at ff against the specification's 2 µs (schematic, runs below). At ss every exit with the hold 25 mV above the lock point took 2.2 to 2.5 µs, and the exits with the hold 25 mV below took 0.5 to 1.3 µs. At ff only the two exits with the most negative residual (-296 ps) were slow (3.72 and 3.50 µs), and the other 22 took at most 1.11 µs.

## 2 Cause

The divider's preload puts the first divided edge one reference period after the reference edge that releases the dividers. That releasing edge has already set UP in the PFD, so the first divided edge completes its pair, and the pump in gear delivers an UP pulse one reference period plus the residual long. At ss this is 477 µA for about 10 ns, about 4.9 pC, which moves the settled vtune by about 110 mV (about 9 MHz). A hold error above the lock point adds to this kick, and one below partly cancels it, hence the asymmetry.

At ff a second effect appears. When the residual is more negative than the PFD on-time (264 ps at ff), the reset after that first pair has ended before the next reference edge arrives. That edge then starts another UP pulse, which pairs with the next divided edge almost a whole period later, so the loop takes a second 10 ns pulse. With residuals inside the ±210 ps budget this cannot happen, because the on-time is at least 264 ps at every corner.

## 3 Fix

Open. The pulse comes from the PFD seeing the releasing edge, so the PFD should ignore it, for example by holding the PFD cleared until the retimer releases the dividers. The model with the releasing edge ignored, run through the controller's exit sequence in Python (not through whirl_ctrl), relocked in at most 1.46 µs at ss and 0.88 µs at ff for the four corner cases of hold error and residual. Enabling the pump only from the first divided edge after the release would remove the pulse's charge but not the slip at ff. Neither change is designed, so relock stays over 2 µs at ss and ff.

## 4 Runs

`python3 benches/model.py --corner ss --dir build/runs/model/ss` and the same at ff. The worst exit is printed on stderr, and each exit's phase errors are in controller/cases_out.json of the run folder.
