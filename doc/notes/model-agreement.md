# Model against the transistor loop after a phase step

## 1 Comparison

The edge-by-edge model is run through the stimulus of the transistor loop
bench (benches/loop.py). It starts on the same band and whirl_vtdac tap with
vtune at the tap voltage, realigns the dividers on the same reference edge,
releases the preset and enables the pump at 60 ns, moves the reference 200 ps
later from that point and holds gear for 160 reference cycles. The record
ends 30 reference cycles after gear drops. The settling time is read from
both records by the loop bench's own definition, which is the time from
release after which every offset stays within 5 ps of the mean of the last
5 offsets.

The realignment residual of the model is set so that its first comparison
after release equals the transistor loop's. The step then starts from the
same phase error in both, which is about 200 ps larger than the step because
of the residual.

The model's parameters come from `fit_for_step` in benches/model.py, which
measures only what the step needs. The following table lists them.

| Parameter                      | Source                                         |
|--------------------------------|------------------------------------------------|
| Lock band                      | the loop bench's own lock point, 16 codes at vtune 0.85 V |
| Lock band frequency            | the loop bench's own 19-point tuning curve of that band |
| Up and down current, gear ratio| whirl_cp DC operating points at icp code 01    |
| PFD on-time                    | pump bench's PFD deck at zero error            |
| Static charge, out of and in gear | `static_charges`, 5 ps step (section 4)     |
| R1, gear R1, C1 and C2         | pump bench's forced-current filter run         |
| Monitor and dividers           | typed-in tt figures of whirl/model.py          |

Other bands are held flat at their 0.85 V frequency, since the step never
leaves the lock band. The fit first took 2.1 minutes at tt on one core. With the static deck of section 4 it took 15 to 17 minutes on a loaded machine (loop-two-runs.md, section 5), most of it in that deck, and it now takes the lock point and tuning curve that the loop bench measured in the same run instead of simulating them again.

## 2 Result at tt, before the static charge

The transistor record is the tt run of the loop bench (schematic, band 7,
tap 27, build/runs/loop/tt of the loop branch's tree, 71.5 minutes). The model was
fitted on that run's own header and netlist, so that both describe the same
schematic (`build/runs/model_step/tt_loopnet`). The results are given in the
following table.

| Figure                                     | Transistor | Model   | Unit |
|--------------------------------------------|-----------:|--------:|------|
| First offset after release                 | -364.4     | -364.4  | ps   |
| Offset 10 cycles after release             | 16.4       | 14.3    | ps   |
| Largest offset                             | 231.2      | 26.3    | ps   |
| Settled offset in gear (last 5 in gear)    | -3.2       | 1.3     | ps   |
| Settled offset at the end of the record    | -17.9      | 1.4     | ps   |
| Settling time, loop bench definition       | 1.798      | 0.685   | us   |
| Settling time to the in-gear value         | 0.776      | 0.695   | us   |

The figure of the model_agreement row is settle_error_pct = -61.9 %, which
misses the 20 % limit.

A fit on the current tree's netlist instead (`build/runs/model_step/tt`)
places band 7 12 MHz lower at the tap than the loop run's netlist does,
because whirl_bias and the VCO tail bias differ between the two. That fit
gives 1.216 us and -32.4 % and is not a like-for-like comparison.

## 3 Causes of the difference

Two effects set the difference, and neither is found in the model.

1. The transistor offset moves from -3 ps to -18 ps when gear drops, and is
   still moving when the record ends 30 cycles later. This is consistent with a fixed
   charge per cycle whose phase equivalent grows four times when the pump
   current falls four times, as the static offset not yet explained for the
   loop_static_offset row would. The model's offset comes only from the pump
   mismatch times the PFD on-time, so it stays near +1 ps. The loop bench's
   definition takes the settled value from the still-moving end of the
   record, so the transistor settling time is set by the gear drop and not by
   the step. Measured to the in-gear value instead, the two agree within
   10.4 %.
2. In gear the transistor loop rings (231 ps overshoot, about 2 MHz), while
   the model with the block figures is overdamped and
   overshoots by 26 ps only. Both
   cross zero about 10 cycles after release. Raising the gear current or
   lowering the gear R1 of the model does not reproduce the transistor's
   small first correction together with its large overshoot, so the cause is
   not one of the fitted figures and stays open.

The comparison stays a miss until the loop's static offset is found and the
record after gear drop is long enough for the offset to settle.

## 4 Static charge of each comparison

The offset that moves at the gear change was traced to two causes
(loop-static-offset.md, section 5). The settling deck's 50 ps step puts
several fC of error into the charge of each pump pulse, most of it in gear,
and the PFD and pump deliver a fixed switching charge of about +2.5 fC out of
gear and +3.9 fC in gear at zero error. The model therefore adds a static
charge Qs to every comparison, spread over the time both PFD outputs are on
(model-design.md). `static_charges` in benches/model.py measures Qs at the
corner with the loop's icp code and the lock vtune, by a transient of the
real reference buffer, PFD, pump, filter, monitor and hold with the divided
edge swept within 25 ps of zero in each gear state. It runs at a 5 ps step,
because at 50 ps the charge of a cycle does not rise monotonically with the
skew.

The loop bench now prints the fitted charges and the model's static
offsets beside settle_error_pct. The settling run itself is unchanged, so
its figures repeat those of build/runs/loop2 exactly. The results are given
in the following table (`python3 benches/loop.py --corner C --dir
build/runs/agreement/loop/C`, schematic; the first tt run fitted Qs at the
settling deck's 50 ps step with three cycles after the gear change and is
kept for comparison).

| Figure                                   | tt, Qs at 50 ps (loop/tt) | tt (loop/tt2) | ff (loop/ff) | Unit |
|------------------------------------------|------:|------:|------:|------|
| Lock error, settling run                 | 2.30  | 2.30  | 2.02 | ps |
| Settled offset, settling run             | -3.35 | -3.35 | -8.41 | ps |
| settle_us, settling run                  | 1.784 | 1.784 | 2.479 | us |
| Qs out of gear                           | -1.63 | +2.53 | +3.60 | fC |
| Qs in gear                               | -2.97 | +3.87 | +8.63 | fC |
| Model static offset out of gear          | +11.7 | -16.0 | -19.0 | ps |
| Model static offset in gear              | +5.8  | -5.6  | -11.4 | ps |
| Model settled offset, end of record      | +12.1 | -16.2 | -19.2 | ps |
| model_settle_us                          | 1.633 | 1.698 | 1.651 | us |
| settle_error_pct                         | -8.5  | -4.8  | -33.4 | % |
| Whole command                            | 18    | 22    | 24 | min |

At tt the settling times now agree within 5 %, because the model's offset
also moves by about 10 ps when gear drops, so both records are settled by
the gear change. The settled offsets do not agree: the model sits at
-16 ps, where the PFD and pump put it at a fine step, and the transistor
settling run at -3.4 ps, where its 50 ps step puts it. The row therefore
passes for a reason that is shared by both records, the gear change, and
not because the two offsets match. The comparison becomes like for like
once the settling deck runs the pump pulses at a step of 5 ps or less.

At ff the charge in gear is more than twice the charge out of gear
(+8.6 against +3.6 fC), the up side's switching charge at ff adding to the
fixed charge (loop-static-offset.md, section 2). The model's offset moves
by 7.6 ps at the gear drop and settles 1.65 us after release, while the
transistor offset moves from about +2 to -8.4 ps and settles only at
2.48 us, so the row misses by -33 % at ff. Why the transistor record takes
0.8 us longer after the gear drop was not found. The gear drop's own charge
tail (about 40 fC at tt, loop-static-offset.md, section 5.4) is not in the
model and is one candidate. ss was not run. The ringing of the transistor
loop in gear (section 3) was not examined again.
