# Hold: loss of reference at the stepped pump code

## 1 Case

Finding W4 of the review of the third revision (doc/design_review.rst) concerns a loss of reference with the pump step taken. At icp code 00 the pump carries 800 µA at tt, and until the loss is declared no reference edge resets the PFD, so DN stays on and drains vtune. The review estimated a drain of up to 0.48 V, which the preset of whirl_vtdac must then restore from below the tap. No bench ran that case on transistors.

DN rises on the first divided edge that finds no reference edge. whirl_refmon declares the loss once the synchronised reference toggle has been still for 8 clk_div cycles, and whirl_seq drops cp_en two cycles later, so DN reaches the enabled pump for 10 to 11 cycles, depending on where the last toggle fell against the synchroniser: 101 to 112 ns over the 16 losses of the logic bench's case ref_loss_after_step, where the pump is disabled 11 to 12 clk_div cycles after the last reference edge (model's nominal figures, /work/runs/i23/logic_loss).

## 2 Run

The hold bench has a hand run for the case, `python3 benches/hold.py --corner CORNER --droop --dir DIR`. It keeps the hold bench's schematic blocks (whirl_cp, whirl_lpf, whirl_vtmon, whirl_vtdac and whirl_bias) and starts vtune and C1 on the tap. At 0.5 µs DN rises into the enabled pump at code 00 with UP low. After 120 ns, one cycle more than the longest count above, en falls and the preset closes on the tap, while DN stays high as it does in the loop. The run goes on for 6 µs. It starts from tap 36, the lowest tap at which whirl_ctrl takes the step, and from tap 53, the top of the vtune window at ss. The deck leaves out the varactor network's 4.9 pF on vtune, which would slow vtune's fall by a few ns.

The figures are listed in the following table, from the schematic. C1 is read at the filter's capacitor node (xlpf.rc), and each restore is the time after the preset closes from which the node stays within 5 mV of the tap.

| Figure | tt, tap 36 | tt, tap 53 | ss, tap 36 | ss, tap 53 | ff, tap 36 | ff, tap 53 |
|---|---|---|---|---|---|---|
| Droop of C1 (mV) | 129.8 | 163.7 | 93.5 | 117.7 | 179.4 | 226.4 |
| Lowest vtune (mV) | 18.9 | 24.7 | 23.5 | 30.5 | 15.5 | 20.4 |
| Restore of vtune (µs) | 0.058 | 0.062 | 0.093 | 0.093 | 0.042 | 0.042 |
| Restore of C1 (µs) | 2.49 | 2.68 | 3.00 | 3.24 | 2.03 | 2.17 |

The runs were /work/runs/logic_h/droop_tt, droop_ss and droop_ff, which took 0.49, 0.54 and 0.71 core-minutes.

## 3 Result

The drain is a fifth to a half of the review's estimate. The pump takes vtune to within 15 to 31 mV of ground within a few ns, since only C2 hangs on that node, and the DN source then leaves its compliance. From there C1 discharges only through R1, so it loses 130 to 164 mV at tt, 94 to 118 mV at ss and 179 to 226 mV at ff in 120 ns. The preset brings vtune back to the tap within 0.1 µs, and C1 follows through R1 with a time constant of 1.02 µs at ss and 0.57 µs at ff, and is within 5 mV of it 3.2 µs later at worst. The follower sources that charge, so the 24 µA limit of its sink does not apply.

A reference that returns at once is present after 32 clean cycles, and the loop then reacquires in gear with C1 still 68 to 86 mV (ss) and 103 to 130 mV (ff) below the tap, its level 0.32 µs after the preset closed in these runs. The logic bench's return cases run that reacquisition on the model. Held in DN at code 00 for 12 divided edges from taps 36 and 53 (Params.nominal(), /work/runs/logic_h/model_droop.py), the model drains C1 by 182 and 206 mV with vtune clamped at 0 V, against 130 and 164 mV on the schematic at tt, so those cases start their reacquisition from a deeper droop than the circuit's.
