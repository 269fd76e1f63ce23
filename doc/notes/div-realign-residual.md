# div: realignment residual beyond half a tank period at ss and ff

## 1 Observation

With the release race fixed (div-release-race.md), the residual of the first divided edge stepped evenly with the tank phase but was centred at +233 ps at tt with the first output buffer, and after centring it reached 304 ps at ss and -296 ps at ff. The budget is ±210 ps.

## 2 Cause

The first divided edge always lands on a rising edge of clkp, so over the tank phases the residual is a sawtooth one tank period wide (417 ps at 2.4 GHz). Taking the reference on whichever tank phase comes first moves the place where the sawtooth jumps, but the output grid stays one period apart. The residual stays within ±208 ps only when the delay from ref to the samplers plus the delay from clkp to div has one exact value modulo the tank period. These delays are about 420 ps at tt, and their change between ss and ff moves the centre of the sawtooth by about 180 ps.

## 3 Fix

The delays were cut (TSPC reference flip-flop and samplers, TSPC retiming of div, a single NOR3 from the samplers to rst2), and two inverters in the div output set the centre so that ss and ff lie about equally far from zero. This leaves a worst residual of 304 ps at ss, -296 ps at ff and -212 ps at tt. The budget is not met at ss and ff. A retimer whose decision tracks the delays (samplers clocked through a replica of the clkp-to-div path, with the release resynchronised to clkp) is needed to close it.

## 4 Run

`python3 benches/divider.py --corner ss --dir RUNDIR` and the same with `--corner ff`, figure realign_residual_ps.

## 5 Tracking retimer

No tracking retimer was simulated. Over the tank phases the residual spans one period about a centre that equals the sum of the delays from ref to the samplers and from clkp to div, modulo a period. A preload moves that centre only by whole periods, and any added gate delay scales with the corner. The sum is about one period at tt, and the centre moved from -21 ps at tt to +113 ps at ss, -106 ps at ff and +100 ps at ss and -40 °C in the runs of the design note. With 12 phases the bench reads about 191 ps plus the centre, so the centre must stay within about ±19 ps at every corner.

Cancelling the sum needs samplers clocked through a replica of it (about 420 ps at tt), with the decision handed back to the undelayed clocks in steps. The replica would have to follow the real path's corner ratio to within about 4 %. A chain of 12 minimum inverters at fan-out two (build script, 411.6 ps at tt) gave ratios of 1.298 at ss, 0.805 at ff, 1.303 at ss and -40 °C and 0.933 at ff, 1.71 V and 125 °C. From the centres above the real path's ratios are about 1.32, 0.80 and 1.29. These are close enough to make the scheme worth a full design, which was not done.
