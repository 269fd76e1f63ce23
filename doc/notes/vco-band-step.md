# VCO: band step at the crossings

## 1 Seen

On the extracted core, tail pair, varactors and bank the band step spans 21.47 to 41.36 MHz over the crossings and the sf and fs cases at hot, against 22 to 40 MHz (note Shortest benches at the crossings, section 8). The largest steps are at slow and cold (40.17 MHz), with passives high against fast transistors (41.14 MHz) and at sf hot (41.36 MHz), and the smallest at fast and hot at 1.71 V (21.92 MHz) and with passives low against slow transistors (21.47 MHz).

## 2 Cause

The bank is binary with equal units, so every code change adds a multiple of the same capacitance, and the step in frequency grows with the cube of the frequency at which it is made. Over the 16 bands of one corner the frequency falls by about a sixth (2.685 to 2.245 GHz at tt), so the step falls from 38.2 to 22.4 MHz, a ratio of 1.71. The crossings then move the whole table by the MIM corner and the oscillator's centre, and the largest step over the smallest reaches 1.93, against the 1.82 that the row allows. No choice of unit or fixed capacitance fits a binary bank into the row at every crossing.

A thermometer bank of 15 units, each sized in inverse proportion to the cube of the frequency at which it switches, gives equal steps within a corner. The ratios used here come from the centres of the tt band table (CI run of fe750c3), scaled so that the 15 units hold the capacitance of today's 15, and run from 0.76 of a unit (the first code) to 1.25 (the last).

## 3 Attempts

Every attempt replaces the extracted bank with a generated schematic of the thermometer bank (/work/runs/kvco/bank, `python3 unary.py OUT SCALE`), in which each unit copies bit 0 of whirl_cap_bank with its capacitor sides scaled by the square root of its ratio and its switch and gate capacitor by the ratio. The core, tail pair and varactors stay extracted, and the band code is decoded by ideal B-sources inside the what-if, where a design would need a decoder in the cell or in whirl_ctrl. The attempts are listed in the following table (`python3 benches/vco.py --corner C [--process P] [--rescap R] --extracted FOLDER --dir /work/runs/kvco/bank/RUN`, with phf for passives high against fast transistors and pls for passives low against slow ones).

| # | Change | Runs | Band step, smallest to largest (MHz) | Other rows |
|---|---|---|---|---|
| base | binary bank, extracted | make crossings and /work/runs/kvco/sf_hot | 21.47 to 41.36 over the cases | |
| 1 | 15 graded thermometer units, schematic without the bank's wiring | phf, pls | 31.62 to 34.13 (passives high, fast), 26.83 to 29.41 (passives low, slow) | coverage low 2.398 GHz at passives low, slow, against 2.34, since the schematic lacks the bank's 366 fF of extracted wiring a tank net |
| 2 | as 1, with 366 fF lumped on each tank net | w_phf, w_pls, w_sf_hot | 28.41 to 29.40, 22.31 to 25.50, 28.41 to 29.46 (sf hot) | met, fine range 1.747 steps at sf hot |
| 3 | as 2, units 1.1 times larger, fixed MIM 10.52 µm | u_phf, u_pls, u_tt | 31.27 to 33.86, 26.08 to 28.43, 29.89 to 31.06 (tt) | met, fine range 2.05 / 1.84 / 2.02 steps (2.48 / 2.11 / 2.35 with the binary bank) |

Each run took 5.7 to 7.6 core-minutes, about 1.5 core-minutes more than with the merged extracted bank, since the schematic bank holds 15 switches and drivers. The bank's own wiring in attempts 2 and 3 is one lumped capacitor a tank net, so the absolute band positions carry that estimate, while the steps' spread within a corner does not depend on it.

## 4 Result

The best figure is attempt 3's, 26.08 to 33.86 MHz over the two crossings that set the extremes today and tt, from the extracted core, tail pair and varactors with a schematic thermometer bank (/work/runs/kvco/bank/u_phf, u_pls and u_tt). Within a corner the steps now differ by at most 9 %, so the crossings' spread comes from the MIM corner and the oscillator's centre alone, and the row is met with 4.1 MHz above its lower limit and 6.1 MHz under its upper one. The equal steps lower the fine range counted in steps at the bottom bands, where the varactor's span in MHz is smallest, so the smallest fine range fell by 12 to 17 % in attempt 3, and at sf hot from 1.876 to 1.747 steps in attempt 2. Kvco was not a target here and moved with the lock point (95.5 MHz/V at tt in band 10 at 0.889 V). Attempt 3 was not run at sf hot, slow and cold, fast and hot at 1.71 V, or at ss and ff.

The change was not adopted. It needs a drawn bank of 15 units with their own switches and drivers, a thermometer decoder (in whirl_cap_bank, or a 15-bit band bus from whirl_ctrl, whose binary search would then step through the decoder), a new extraction and the bank's own configuration, and reruns of the vco, model, loop and spur benches.

