# VCO: tail pair gate stress with low passives at 125 °C

## 1 Seen

At the crossing of low passives against slow transistors (ss, res/cap low, 1.71 V, 125 °C) the vco bench gave a peak gate voltage of 2.070 V on the tail pair against the 1.95 V limit, with 10.1 mA of tail current and 0.849 V a side (Shortest benches at the crossings, section 8). The fast and hot crossing at 1.71 V gave 1.941 V with 9.4 mA.

## 2 Cause

The stress is gate to bulk. The pair's gate sits on the ibias pin (1.243 V there) and swings by 0.95 of the opposite drain's swing, so it peaks at 2.070 V while the tail node stays near 0.48 V. The pin's drop above the diode is the diode current through XRb, a PTAT voltage that does not depend on the resistor corner. The tail current is PTAT over R, so low resistors raise it by about 30 % against the ss corner (7.7 mA), and the amplitude follows it, because the coil's loss does not move with the kit's passives.

The cases that need the current and the case that has too much of it differ only in the resistor corner. Start-up gain is tightest at ss (3.47, high passives) and at passives high against fast transistors (3.13), and the stress is worst at ss with low passives. Any change that lowers the pair's drive or the tail current at every corner therefore costs start-up gain where there is no margin left.

## 3 Attempts

Each attempt was run on copies of the extracted netlists in the run folder named, with the lock band and vtune of the crossing's own vco run (band 11, 0.790 V), by a script that calls benches/vco.py's start-up and lock-band functions alone (/work/runs/tailp/tools/quick.py, 0.35 core-minutes a run). The same script on the unchanged netlists gave 2.070 V and start-up gains of 3.47 at ss and 3.13 at passives high against fast, as the full benches did. Attempts 1 to 3 were read with the kick run's tail_fast low, as the bench then stood, and compare with 2.070 V. Attempt 4 is the bench change alone, on the unchanged netlists. The attempts are listed in the following table.

| Attempt | Change | Run folder under /work/runs/tailp | Peak gate (V) | Amplitude (V) | Start-up gain |
|---|---|---|---|---|---|
| 1 | XRb cut from 7 k to 4.6 k (l = 4.0 µm), pair gates 0.14 V lower | wi_rb40/pls | 2.034 | 0.950 | 4.89 at the crossing |
| 2 | 1.2 pF MIM (24.5 µm square) from each pair gate to vss, share about 0.82 | wi_cs12/pls, gain_ss, gain_ffrescaphigh | 1.870 | 0.756 | 2.75 at ss, 2.45 at passives high against fast |
| 3 | itail code 00 at the crossing, as an amplitude loop on itail would set it | stress/itail0_pls | 1.842 | 0.625 | 4.01 at the crossing |
| 4 | kick run with tail_fast held high (VCO: power read with the mirror gate lifted) | stress/fast_pls | 2.059 | 0.839 | unchanged |

A lower pin voltage takes the pair less deep into triode at the top of its swing, and the amplitude rises by 0.10 V and takes back most of the 0.14 V (attempt 1). A gate divider meets the limit but costs a fifth of the start-up gain at every corner (attempt 2). Dropping the trim code meets the limit with start-up gain to spare at this crossing (attempt 3), but nothing in the IP yet senses when to do it. The reading of attempt 4 is the bench as it now stands.

## 4 Open

With the kick run's tail_fast held high the fast and hot crossing at 1.71 V reads 1.928 V (/work/runs/tailp/stress/fast_fhls), under the limit. The best figure at the nominal trim code is 2.059 V, from the extracted core, tail pair, varactors and bank with the kick run's tail_fast held high, still 0.11 V over the limit. The fix is an amplitude detector on the tank that steps itail down once the amplitude passes about 0.75 V a side, or a tail reference that does not follow the resistor corner. Neither was built.
