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

## 6 Tracking retimer, not adopted

A tracking retimer was designed and simulated in whirl_div12 (schematic,
`python3 benches/divider.py --corner C`). gob was sampled on vcon delayed
through an eight-stage replica of the residual's path (ref to gob, the
sampler input stage, the /2 evaluate stage and its inverter, the div
flip-flop and the three div inverters), each stage loaded as its real node,
and the decision was handed back to the tank clocks in two TSPC hops before
the NOR3 that drives rst2. The centre of the sawtooth then moved by about
10 ps between ss and ff instead of 220 ps. Its figures are listed in the
following table.

| Figure | tt | ss | ff | ss, -40 °C | Budget |
|---|---|---|---|---|---|
| realign_residual_ps | 203.6 | 198.4 | -193.0 | 220.3 | ±210 |
| max_input_ghz | 4.00 | 2.80 | 6.10 | 3.10 | 5 at tt, 3.1 at ss |
| divider_power_mw | 1.917 | 1.763 | 2.109 | 1.598 | |

The replica stops above about 4 GHz at tt and 2.8 GHz at ss, because every
timed edge in it copies a slow edge of the real path while the restoring
edge is faster, so its pulse shrinks along the chain and vanishes. No
decision is then made, and only the 28 ns time-out releases the dividers.
max_input_ghz, which the present retimer meets (5.9 / 4.5 / 7.6 GHz), would
then be missed at tt and ss, so the tracking retimer was not adopted and the
retimer of section 3 stays. Three attempts to restore the replica's speed
were run at tt and ss:

1. Always-on series devices in the restoring path of the second to fifth
   replica stages. The restoring edges became so slow that the low pulse
   vanished instead, and the chain did not divide by 24 at 2.4 GHz.
2. A fallback release on vcop about 3 ns after the reference edge when no
   decision has come (22 kΩ res_high_po into 0.2 pF). The release came 4.4 ns
   after the edge at tt and 6.2 ns at ss, too late for the chain runs, so
   max_input_ghz read 4.10 / 2.60 GHz. Residuals 209.8 / 205.5 ps.
3. Always-on series PMOS in the restoring path of the /2 and div flip-flop
   stages only. max_input_ghz fell to 3.20 / 2.70 GHz, and the longer replica
   moved the centre by 45 to 80 ps (residuals -247.7 / -253.1 ps).

With these three attempts recorded, realign_residual stays listed as unmet
with its best figures on the adopted retimer (-212 / +304 / -296 ps). A
replica whose restoring edges match its timed edges stage by stage, or a
release on the tank clocks that takes over when the replica stops, was not
tried. The fast, hot crossing (ff, 1.71 V, 125 °C) was not run with the
tracking retimer.
