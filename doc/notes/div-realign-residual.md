# div: realignment residual beyond half a tank period at ss and ff

## 1 Observation

With the release race fixed (div-release-race.md), the residual of the first divided edge stepped evenly with the tank phase but was centred at +233 ps at tt with the first output buffer, and after centring it reached 304 ps at ss and -296 ps at ff. The budget is ±210 ps.

## 2 Cause

The first divided edge always lands on a rising edge of clkp, so over the tank phases the residual is a sawtooth one tank period wide (417 ps at 2.4 GHz). Taking the reference on whichever tank phase comes first moves the place where the sawtooth jumps, but the output grid stays one period apart. The residual stays within ±208 ps only when the delay from ref to the samplers plus the delay from clkp to div has one exact value modulo the tank period. These delays are about 420 ps at tt, and their change between ss and ff moves the centre of the sawtooth by about 180 ps.

## 3 Fix

The delays were cut (TSPC reference flip-flop and samplers, TSPC retiming of div, a single NOR3 from the samplers to rst2), and two inverters in the div output set the centre so that ss and ff lie about equally far from zero. This leaves a worst residual of 304 ps at ss, -296 ps at ff and -212 ps at tt. The budget is not met at ss and ff. A retimer whose decision tracks the delays (samplers clocked through a replica of the clkp-to-div path, with the release resynchronised to clkp) is needed to close it.

## 4 Run

`python3 benches/divider.py --corner ss --dir RUNDIR` and the same with `--corner ff`, figure realign_residual_ps.
