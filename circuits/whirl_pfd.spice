* ======================================================================
* whirl_pfd.spice  Tri-state phase-frequency detector with lock flag
* ======================================================================

.subckt whirl_pfd ref div clr up upb dn dnb wide vdd vss

* ---- Phase detector -------------------------------------------------
XFu     ref vdd rstb vss vss vdd vdd qu qub sky130_fd_sc_hd__dfrbp_1
XFd     div vdd rstb vss vss vdd vdd qd qdb sky130_fd_sc_hd__dfrbp_1

* ---- Reset path -----------------------------------------------------
* Two buffers after the AND hold both outputs on for about 0.36 ns at
* zero error (0.27 ns at ff, 0.52 ns at ss), which keeps the pump out of
* its dead zone.
* clr (rst2 of the divider) holds both flip-flops reset while the
* dividers are held, so the reference edge that releases them is ignored
* and the first pair is the next reference edge with the first divided
* edge. rst2 falls a sampler delay and up to half a tank period after
* that edge, and the gate and both buffers add their delay before rstb
* rises. The single gate input keeps the added load on rst2 to about 2 fF.

XNr     qu qd clr vss vss vdd vdd nrst sky130_fd_sc_hd__a21oi_1
Cwclr   clr vss 4f
* estimated wire load, 20 um route from the divider
XBr1    nrst  vss vss vdd vdd nrst1 sky130_fd_sc_hd__buf_1
XBr2    nrst1 vss vss vdd vdd rstb  sky130_fd_sc_hd__buf_1

* ---- Switch drivers -------------------------------------------------
XIu     qub vss vss vdd vdd up  sky130_fd_sc_hd__inv_2
XIub    qu  vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
XId     qdb vss vss vdd vdd dn  sky130_fd_sc_hd__inv_2
XIdb    qd  vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

Cwup    up  vss 20f
* estimated wire load
Cwupb   upb vss 20f
* estimated wire load
Cwdn    dn  vss 20f
* estimated wire load
Cwdnb   dnb vss 20f
* estimated wire load

* ---- Long-pulse detector --------------------------------------------
* act is high while either output is on. The RC node charges slowly and
* is cleared at once when act falls, so long is asserted only when one
* pulse lasts longer than about 1.2 ns. Poly and MIM hold the threshold
* far tighter over corners than a chain of gate delays.

XNa     qub qdb vss vss vdd vdd act sky130_fd_sc_hd__nand2_1
XIa     act vss vss vdd vdd actb sky130_fd_sc_hd__inv_1
XMq1    rq    actb vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRq     rq    rcx  vss  sky130_fd_pr__res_high_po_0p35 l=16
* 17 k
XMq2    rcx   actb vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clears the RC node within 50 ps
XCq     rcx   vss  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* 80 fF, about 1.2 ns with the 17 k and the inverter threshold
XMq3    rcxb  rcx  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMq4    rcxb  rcx  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIl     rcxb vss vss vdd vdd long sky130_fd_sc_hd__inv_1

* ---- Cycle window ---------------------------------------------------
* A one-shot started by the leading edge of each cycle opens a window of
* about 2.3 ns. The long flag is caught inside the window and copied to
* wide when it closes, so wide changes well before the next div edge
* even with 9 ns of error, and then holds for a whole cycle. The window
* is timed by the same poly and MIM as the long detector, so it stays
* longer than the detector at every corner, and it rearms at once.

XFt     act vdd tr vss vss vdd vdd win sky130_fd_sc_hd__dfrtp_1
XIw     win vss vss vdd vdd winb sky130_fd_sc_hd__inv_1
XMw1    rw    winb vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRw     rw    wcx  vss  sky130_fd_pr__res_high_po_0p35 l=36
* 37 k
XMw2    wcx   winb vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCw     wcx   vss  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* 80 fF, about 2.3 ns with the 37 k
XMw3    tr    wcx  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMw4    tr    wcx  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XBs1    win  vss vss vdd vdd ws1  sky130_fd_sc_hd__buf_1
XBs2    ws1  vss vss vdd vdd wclr sky130_fd_sc_hd__buf_1
XFs     long vdd wclr vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1

XIk     win  vss vss vdd vdd wck sky130_fd_sc_hd__inv_1
XFw     wck seen vdd vss vss vdd vdd wide sky130_fd_sc_hd__dfrtp_1

.ends whirl_pfd
