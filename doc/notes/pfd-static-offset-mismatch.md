# PFD: static offset from device mismatch

## 1 Observation

With device mismatch the spur bench's ten samples at tt settle at offsets from -63.9 to +62.9 ps (CI run of fe750c3, /work/ci_k/whirl/build/signoff/whirl/spec/spur/tt_sample_N). Their standard deviation is 39.4 ps. The plan's static offset budget is 10 ps, and the benches judge it only without mismatch (+1.16 ps at tt). Nearly all of the spread comes from the PFD's kit cells, which set the widths of the up and down pulses. The pump's own mismatch adds under 1 ps in sample 1 and 7.6 ps in sample 8.

## 2 Method

The pump bench takes no mismatch seed, so the samples were read in the spur bench's settling deck with the CI run's header and netlist of each sample (seeds 1, 8 and 9). The netlist holds the extracted core, tail pair, varactors and bank, which appear in this deck only as the loads on vtune and ibias. The PFD and pump are schematic.

A probe on that deck holds the divided phase still, enables the pump at 20 ns and shifts the reference in four groups of three cycles. Each cycle's charge is read through a 0 V source between the pump and vtune, and the up and down switch currents through 0 V sources in the drains of XMsp1 and XMsn1. The widths of up and dn at the PFD's outputs and of the vtune switch gates (upbg, dng) are read at vdd/2. The skew of zero charge predicts the settled offset to within about 5 ps. A run costs about 1.1 core-minutes (`python3 /work/runs/offmm/probe.py NAME HEADER CELLS CODE VTUNE [EDITS]`, run folders under /work/runs/offmm).

The kit's mismatch term for each device is its sigma over the square root of l·w·mult, and mult is used nowhere else in the model. A device's mismatch is therefore removed by giving its instance mult=1e8, and a kit cell's by a renamed copy of the cell with mult=1e8 on every device. Neither adds or drops an instance, so every other device keeps its own draw of the sample. Widths and lengths are changed the same way in the attempts, so a larger device keeps its draw scaled by the square root of the area.

## 3 Cause

The zero of the charge against the skew is listed in the following table for each group of devices whose mismatch was removed.

| Mismatch removed | Sample 1 (ps) | Sample 8 (ps) | Run folders |
|---|---|---|---|
| none | -46.0 | +53.2 | s1_base, s8_base |
| every device (nominal tt, sample 1's lock point) | -1.5 | | nom_base |
| whirl_cp | -46.7 | | s1_cpnull |
| PFD flip-flops XFu and XFd | -26.2 | | s1_ffnull |
| PFD output inverters XIu and XId | -22.1 | | s1_invnull |
| PFD reset path XNr, XBr1 and XBr2 | -46.3 | | s1_rstnull |
| every kit cell of the PFD's detector | -1.3 | +8.0 | s1_pfdnull, s8_pfdnull |
| the same and the pump's switch drivers | | +5.5 | s8_pfddrvnull |
| the same and the pump's reference branches, base mirrors and cascodes | | +2.4 | s8_pfdmirnull |
| the same and all of whirl_cp | | +0.4 | s8_pfdcpnull |

At zero skew the up pulse at the PFD's output is 45.3 ps wider than the down pulse in sample 1 and 41.3 ps narrower in sample 8, against 1.5 ps without mismatch. The pulse widths are set by two unmatched paths of minimum kit devices, each from its clock or reset input through the flip-flop and its Q_N buffer to the output inverter. The Vt of these devices varies by 11 to 22 mV (one sigma), and each inverter drives about 50 fF of switch driver input and wire (an estimate from the gate areas), so each path's delay moves by several picoseconds. In sample 1 the flip-flops give about 20 ps and the inverters about 24 ps. The reset path is shared by both pulses and adds nothing.

The pump's own part is small by comparison. In sample 8 it is 7.6 ps, of which about 5.6 ps comes from the reference branches and mirrors (their current mismatch times the 0.29 ns on-time) and about 2.5 ps from the switch drivers.

The charge's slope against the skew is asymmetric without mismatch as well. It is 739, 707 and 568 µA from the lead side to the lag side in the nominal run, and 739, 644 and 496 µA in sample 1. The switch currents per picosecond of gate width stay between 590 and 607 µA on both sides. The asymmetry therefore belongs to the PFD's widths and the switch edges, and it does not cause the spread. Its own cause was not traced.

## 4 Attempts

Every attempt is a copy of the sample's netlist in which kit cells of whirl_pfd are replaced by copies whose devices are wider by the given factor, at the kit's lengths. The four pass-gate NMOS of dfrbp_1 (sky130_fd_pr__special_nfet_01v8) keep their 0.36 µm, since the kit bins that device only from 0.36 to 0.42 µm. The attempts are listed in the following table, with the probe's zero and, for attempt 5 and the base, the spur bench's loop run started at that zero (24 cycles of settling and a window of 10).

| # | Change | Run folders | Probe zero, sample 1 / 8 (ps) | Settled offset, sample 1 / 8 (ps) | Up and down widths at zero skew, sample 1 (ps) |
|---|---|---|---|---|---|
| none | | s1_base, s8_base, s8_base_loop | -46.0 / +53.2 | -40.82 / +54.44 | 321 and 276 |
| 1 | XIu and XId four times as wide | s1_a1, s8_a1 | -47.2 / +53.2 | | 455 and 413 |
| 2 | XFu and XFd four times as wide | s1_a2, s8_a2 | -33.9 / +24.6 | | 331 and 302 |
| 3 | attempts 1 and 2 together | s1_a3, s8_a3 | -18.8 / +23.1 | | 422 and 405 |
| 4 | attempt 3 with XNr, XBr1 and XBr2 four times as wide | s1_a4, s8_a4 | -18.8 / +19.4 | | 327 and 310 |
| 5 | attempt 4 at sixteen times | s1_a5, s8_a5, s1_a5_loop, s8_a5_loop | -11.8 / +11.0 | -8.17 / +12.75 | 315 and 303 |
| 6 | attempt 5 with the pump's reference and mirror devices at twice the width and length | s1_a6, s8_a6 | -11.2 / +11.7 | | 315 and 303 |

Sample 1's base figure is that of attempt 4 of note "Spur bench: reference spur of the calibrated loop", section 7, on the same header and netlist. The loop runs were made by `python3 /work/runs/offmm/loopcheck.py NAME HEADER CELLS BAND CODE VTUNE KVCO START` and took 2.8 to 3.2 core-minutes each. All of them settled within 0.15 ps in the window, with spur_change_db under 0.1 dB. The spur was -94.62 dBc in sample 1 and -89.89 dBc in sample 8 with attempt 5, and -85.08 dBc in sample 8 without it.

Wider inverters alone (attempt 1) load the flip-flops' Q_N outputs four times as much, which slows those edges by as much as the inverters gain, and the pulses grow by about 135 ps. Scaling both stages together keeps the delays and quarters the variance of each path. The reset path does not move the offset, but it must grow with the flip-flops to keep the on-time near 0.3 ns (attempts 3 and 4). The pump's larger mirrors (attempt 6) change nothing within the probe's resolution.

The best figure is -8.17 / +12.75 ps in samples 1 and 8 (attempt 5, loop run, schematic PFD and pump), against -40.82 / +54.44 ps. Sample 9, the CI run's most negative (-63.94 ps, still settling), was probed as well. Its zero moves from -62.8 ps (extrapolated past the probe's skews) to -18.0 ps with attempt 5 (s9_base, s9_a5). The offsets fall by a factor of 3.5 to 5, which would leave a standard deviation near 10 ps over the samples and three sigma near 30 ps. Attempt 5 was not adopted. Its flip-flop is not a kit cell and cannot be built from the kit's pass-gate device at that width, the reference and divided inputs see sixteen times the clock load, and whirl_pfd is also timed by the divider's pfd_clear bench and by the model, loop and spur benches, none of which was rerun.

## 5 Open points

A PFD and driver of hand-written devices sized for matching, with the widths of both pulses set by one shared edge where possible, is the next step. Its area follows from the residual of attempt 5, which is about 10 ps in both samples. Sample 8's 7.6 ps from the pump would then remain, since the larger mirrors of attempt 6 did not reduce it and its source was not split further. Only samples 1 and 8 were run.
