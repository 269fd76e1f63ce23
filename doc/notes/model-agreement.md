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
| Lock band                      | vco bench, 16 codes at vtune 0.85 V            |
| Lock band frequency            | vco bench, 11 vtunes from 0.4 to 1.3 V         |
| Up and down current, gear ratio| whirl_cp DC operating points at icp code 01    |
| PFD on-time                    | pump bench's PFD deck at zero error            |
| R1, gear R1, C1 and C2         | pump bench's forced-current filter run         |
| Monitor and dividers           | typed-in tt figures of whirl/model.py          |

Other bands are held flat at their 0.85 V frequency, since the step never
leaves the lock band. The fit takes 2.1 minutes at tt on one core.

## 2 Result at tt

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
