# Loop settling and ten-cycle runs

## 1 Design of the bench

The whole transistor loop took 70 to 80 minutes a corner
(loop-lock-corners.md), over the 30 minutes a corner allowed, and its lock
figures were spoiled by the free-running VCO still drifting 1.6 to 2 us
after its start (loop-static-offset.md). benches/loop.py therefore runs the
two decks that the specification allows in its place. Each figure is printed
under a comment line that names its run. The whole loop stays available as
`python3 benches/loop.py --whole`.

Both runs first choose the band and the lock vtune as the whole-loop bench
does (vco bench band table at 0.85 V, then the band's frequency on a 50 mV
vtune table), and start on the whirl_vtdac tap nearest the lock vtune.

## 2 Settling run

The settling run (`settling_loop`) keeps whirl_bias, whirl_refbuf, whirl_pfd,
whirl_cp (icp code 01), whirl_lpf, whirl_vtmon and whirl_vtdac on
transistors, wired as in whirl_pll. The oscillator and both dividers are one
phase integrator: a B-source current into a 1 F node carries the divided
frequency error, piecewise linear in vtune through the 19 points of the
band's 50 mV table at that corner, and a tanh of the phase drives a
sky130_fd_sc_hd__buf_4 whose output is clk_div. The missing blocks' loads
are kept as follows:

- clk_div carries 10 fF, as in the whole-loop bench;
- the buffered reference clocks a sky130_fd_sc_hd__dfxtp_1 in place of the
  divider's retimer;
- ibias feeds a whirl_vco_tail with its enable low, so the bias sees the
  tail's reference diode.

The divided phase is set on the reference edge at 35 ns by a 60 ns first run
of the same deck, as the realignment at 30 ns sets it in the whole loop. The
stimulus is that of the whole-loop bench: the preset opens and the pump is
enabled in gear at 60 ns as the reference moves 200 ps late, gear holds for
160 reference cycles, and the run continues 120 cycles without gear
(2.86 us). Lock error, settled offset and settling time keep their
definitions (last 20 offsets, mean of the last five, within 5 ps). The
phase-error trace of this run is the one that the model comparison uses.

Note that the tuning curve is read 15 to 27 ns after the oscillator's kick,
so the settling run contains no drift of the oscillator. That drift is a
fault of the oscillator (loop-static-offset.md) and stays open there.

## 3 Ten-cycle run

The ten-cycle run (`ten_cycle_loop`) is whirl_pll whole, built as the
whole-loop deck. The VCO is kicked at 0.1 ns, the divider is realigned at
12 ns, and at 30 ns the preset opens, the pump is enabled in gear and the
reference moves 50 ps late. The run ends 6 ns after the tenth pumped
reference edge. The output gate is open through the run. Its figures are
defined as follows:

| Figure | Definition |
|---|---|
| count_ok | 1 if every divided period after release is 24 periods of clkp within a quarter period |
| correction_ok | 1 if the vtune move from 1 ns before the first pumped edge to the end of the run has the sign that pulls the mean divided-minus-reference offset to zero, given the sign of the tuning slope |
| power_mw | whole IP supply current times vdd, averaged over the last five reference cycles |

## 4 Results

The figures of the loop bench in the CI run at commit 07d1296 (`signoff run
signoff/whirl.toml`, schematic, 20 ps settling step, varactor load on vtune)
are listed in the following table. The run times were taken with eight runs
sharing eight cores.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lock band, tap code (lock vtune) | both | 7, 35 (0.907 V) | 3, 33 (0.825 V) | 11, 27 (0.831 V) | |
| Lock error, last 20 cycles (ps) | settling | 0.47 | 0.74 | 0.05 | ≤ 5 |
| Settled offset (ps) | settling | -13.1 | -5.4 | -17.0 | ±10 |
| Settling to within 5 ps (us) | settling | 1.89 | 2.37 | 1.13 | |
| Model settling after the same step (us) | model | 1.75 | 1.76 | 1.69 | |
| settle_error_pct | both | -7.3 | -25.5 | +49.1 | ±20 |
| count_ok | ten-cycle | 1 | 1 | 1 | 1 |
| correction_ok | ten-cycle | 1 | 1 | 1 | 1 |
| Supply power, whole IP (mW) | ten-cycle | 22.3 | 22.0 | 23.6 | ≤ 40 at tt |
| Settling run (min) | settling | 18.2 | 16.9 | 18.0 | |
| Ten-cycle run (min) | ten-cycle | 3.9 | 3.6 | 4.3 | |
| Whole command (min) | both | 35 | 33 | 36 | 30 |

The whole command, from its run folder's first file to its log, missed 30
minutes at every corner with the machine fully loaded. The settling run
takes about half of it, and the model's step fit, which now measures the
pump's static charge at a 5 ps step, most of the rest.

The first tt run of the bench (50 ps step, no varactor load, before the
model comparison was added) gave a lock error of 2.30 ps, a settled offset
of -3.35 ps, 1.78 us of settling and a whole command of 20.3 minutes. The
step was then cut to 20 ps (loop-settling-timestep.md).

At tt the settling run's offset reaches +32 ps after the step, sits near
+10 ps through gear and settles at -3 ps after gear drops, so the 1.78 us
is set by the gear change at 1.66 us as in the whole loop.

In the ten-cycle run at tt the divider came out of its realignment with the
divided edge 208 ps ahead of the reference, so the first pumped edge saw
-244 ps, not the applied 50 ps. The loop pulled the offset through zero by
the ninth cycle (-244 to +46 ps), and vtune fell by 32 mV over the ten
cycles, which slows the oscillator on its rising tuning curve. The
correction therefore has the right sign, but the run shows it for the
realignment residual (div-realign-residual.md) more than for the 50 ps
offset. A copy with the reference 50 ps early was not run.
