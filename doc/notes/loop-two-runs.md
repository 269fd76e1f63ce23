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
vtune table), and start on the whirl_vtdac tap nearest the lock vtune. The
model's step fit (`fit_for_step` in benches/model.py) takes the same band
centres, tuning curve and lock vtune from that run, in memory, so the band
decks are simulated once a run.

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

## 5 Run time with the lock point shared

The step fit used to simulate the 16 band centres and the lock band's
tuning curve (11 vtunes) again. It now takes the loop bench's own lock point
(`LockPoint`), which removes 27 oscillator transients. They were not timed
apart. Scaled from the lock point stage, which runs 35 of the same
transients, they cost about 1.4 minutes on this machine.

The bench was then timed at tt on the schematic, once with its stages one
after another (run folder /work/runs/looptime/tt, commit e636899) and once
with `--jobs 3` (/work/runs/looptime/tt-jobs3, commit f146581), which runs
the settling run, the ten-cycle run and the model fit side by side, each
ngspice on one thread. The machine was shared with other runs. The load
average was 4.0 to 7.1 (mean 5.4) on eight cores through the first run and
3.5 to 8.9 (mean 6.6, three of it this run's) through the second. The stage
times, from the bench's stamps on stderr and `/usr/bin/time -v`, are listed
in the following table.

| Stage | One after another (min) | Side by side (min) |
|---|---|---|
| Lock point (35 oscillator transients) | 1.8 | 1.6 |
| Settling run, alignment and 2.86 us | 31.3 | 30.4 |
| Ten-cycle run | 6.1 | 5.3 |
| Model fit, varactor load | < 0.1 | < 0.1 |
| Model fit, pump currents, PFD on-time and filter | 1.9 | 2.3 |
| Model fit, static charge (5 ps deck) | 13.3 | 15.0 |
| Model step | < 0.1 | < 0.1 |
| Whole command, wall time | 54.4 | 32.1 |
| Whole command, CPU time | 54.4 | 54.6 |

Both runs printed the same figures, which are listed in the following table.
The settling and ten-cycle figures are those of the CI run in section 4.

| Figure | tt |
|---|---|
| lock_band, vt_code, lock_vtune_v | 7, 35, 0.9071 V |
| lock_error_ps | 0.473 |
| static_offset_ps | -13.14 |
| settle_us | 1.893 |
| alignment_ps | 28.5 |
| count_ok, correction_ok | 1, 1 |
| power_mw | 22.30 |
| short_offset_ps | -111.1 |
| short_vtune_move_mv | -32.4 |
| model_settle_us | 1.751 |
| settle_error_pct | -7.49 |
| model_static_charge_fc, model_gear_static_charge_fc | 2.477, 3.556 |
| model_static_offset_ps, model_gear_static_offset_ps | -15.62, -5.05 |
| model_settled_offset_ps | -15.85 |

The model's lock band now has the 19 points of the 50 mV table, the same
curve that drives the settling run's oscillator, in place of 11 of them.
Fed the 11 points of the same table, the model gives 1.754 us and -7.31 %,
the CI run's figure, so the finer curve moves settle_error_pct by 0.18
points. The lock vtune of the static deck moved by 0.3 mV with it.

No other deck runs twice in one loop bench run. The pump currents, PFD
on-time, filter and static charge are measured once, by the step fit. The
band centre deck and the tuning curve both hold the lock band at 0.85 V,
one transient of about 3 s, which was kept. The alignment run repeats the
first 60 ns of the settling run (2 % of it), which was kept as well,
because the aligned phase must hold from the start of the record.

Neither run met 30 minutes. The settling run alone took 30 to 31 minutes
here against 18.2 in CI with the same figures, so this machine ran it about
1.7 times slower. At CI's speed the bench would take about 32 minutes one
after another, of which 18 are the settling run and 8 the static deck, and
about 20 minutes with `--jobs 3`, which keeps up to three cores busy until
the model fit ends (18.8 minutes into the run here). Neither figure was
measured on an idle machine. The CI command runs the stages one after
another.
