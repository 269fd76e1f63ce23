# vtdac: comparator offset from device mismatch

## 1 Observation

With the kit's mismatch turned on, eight seeds of the comparator ramps at tt (24 comparators, at taps 0, 32 and 63) gave offsets with a standard deviation of 4.3 mV and a largest magnitude of 8.5 mV, against 0.2 to 1.9 mV without mismatch. With 14.2 mV of step and 2.8 mV of half hysteresis, an 8.5 mV offset puts the held error at 25.5 mV, over the plan's 25 mV.

## 2 Cause

Low-Vt devices match poorly in this kit (5.5 mV um for the NMOS and 10.9 mV um for the PMOS threshold). The pairs were 16 and 32 um2 and the mirrors 4 and 8 um2, and each comparison passes through two mirrors on the PMOS side, so the mirrors added about as much as the pairs.

## 3 Fix

The pairs were doubled in width (16/2 NMOS, 32/2 PMOS) and every mirror made 4 um long at the same W/L (4/4 NMOS, 8/4 PMOS), which keeps their headroom and quarters their threshold spread. Ten seeds of the comparator deck (30 comparators) then gave a standard deviation of 1.7 mV and a largest magnitude of 3.0 mV. With the tails later doubled for speed, ten seeds of the whole bench give 2.3 mV and 5.9 mV, and a largest held error of 23.3 mV (vtdac-design.md, section 6). That leaves little margin at three standard deviations, which stays open. Mismatch of the follower moves vhold by up to about 14 mV at the lowest tap, which the tracking takes out.

## 4 Run

The comparator deck of benches/hold.py at tt with MC_MM_SWITCH set to 1 and ngspice seeds 1 to 4 and 6 to 9 (before) and 1 to 10 (after), then `python3 benches/hold.py --corner tt --seed N` for seeds 1 to 10.

## 5 Attempts on the present follower

The seed runs of section 4 were repeated on the present follower with a scratch script that calls the hold bench's own tap, comparator and short hold runs with the kit's mismatch on and ngspice's seed set, on a copied netlist (`python3 /work/runs/pump_h/seeds/seeds.py NAME --replace CELL`, tt, seeds 1 to 10, about 0.6 core-minutes a seed). A seed gives no figure when the comparator deck's follower lands more than about 9 mV from the tap deck's, since the two decks draw their mismatch apart and the ramp is centred on the tap deck's level. Such seeds were left out, and they fall on the follower's draw, not on the comparator's. The three readings of a seed share one comparator, so the spread below overstates how many comparators were drawn. The results are listed in the following table.

| Attempt | Comparator | Run folder | Readings | Mean (mV) | Standard deviation (mV) | Largest (mV) | Largest held error (mV) |
|---|---|---|---|---|---|---|---|
| none | present (pairs 16/2 and 32/2, mirrors 8/4 and 4/4) | base_tt | 27 | -0.30 | 1.91 | 5.70 | 22.99 |
| 1 | every mirror 2.25 times the area at the same W/L (12/6 PMOS, 6/6 NMOS) | v2_mirrors_tt | 21 | +0.78 | 0.91 | 1.96 | 19.56 |
| 2 | both pairs twice as wide (32/2 NMOS, 64/2 PMOS) | v1_pairs_tt | 24 | +0.88 | 1.35 | 4.93 | 22.10 |

The folders are under /work/runs/pump_h/seeds (base_tt holds seeds 1 to 5 and, from a second run, 6 to 10). Attempt 2 doubles the gate that the comparator hangs on vtune (to about 1 pF), which the loop's peaking margin at ss would feel, and it helps less than the mirrors, which carry most of the offset through the two mirrors on each path.

Attempt 1 touches no node outside the comparator, so it was put into whirl_vtdac and the hold bench run at tt, ss and ff (`python3 benches/hold.py --corner C --dir /work/runs/pump_h/prod2/hold_C`, schematic). At tt and ss every row was met, but the decision took 88.4 and 107.3 ns in place of 62.4 and 75.4 ns (limit 140 ns), and the held error was 17.72 and 16.11 mV. At ff the hold deck of tap 63 found no operating point: dynamic and true gmin stepping and source stepping failed, ngspice's transient operating point dropped the deck's .ic, and the bench stopped with vtune at 0.826 V against 1.325 V. A third attempt, mirrors of 1.56 times the area (10/5 PMOS, 5/5 NMOS), stopped the same way at ff (/work/runs/pump_h/hold_v4_ff), and was not run over seeds. The change was therefore taken back, and whirl_vtdac keeps the mirrors of section 3.

The best figure is a standard deviation of 0.91 mV at tt with the larger mirrors (schematic, 21 readings of 7 seeds), whose mean plus three standard deviations of 3.5 mV would put the held error at about 20.5 mV at tt and 21.8 mV at ff. The present comparator gives 1.91 mV and 6.0 mV, about 23 mV at tt and 24.3 mV at ff (step 14.30 and 15.03 mV, half hysteresis 2.70 and 3.24 mV), against 25 mV. The ff operating point of the hold deck with the larger mirrors was not traced.
