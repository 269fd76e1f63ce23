* ======================================================================
* whirl_vco_buf.spice  Tank-to-CMOS clock buffer
* ======================================================================
.subckt whirl_vco_buf in out vdd vss

* ---- Input coupling --------------------------------------------------
* estimated wire load, 20 um of tank route
Cwire_in  in    vss  8f
* 50 fF against about 7 fF of gate, so 0.9 of the swing reaches g
Xcc       in    g    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 43 kohm puts the bias high-pass corner near 0.3 GHz
Xrf       g     a    vss  sky130_fd_pr__res_high_po_0p35 l=40

* ---- Self-biased first stage -----------------------------------------
* trip point near vdd/2, and wide enough to keep its gain at 3.2 GHz at ss and -40 C
* Low-threshold nfet so that this trip point follows the second stage's.
Xn1  a  g  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp1  a  g  vdd  vdd  sky130_fd_pr__pfet_01v8      w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- Squaring stage --------------------------------------------------
* fan-out of one on the first stage
* Low-threshold nfet ends the Cgd kick of a's rising edge into b earlier
Xn2  b  a  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  b  a  vdd  vdd  sky130_fd_pr__pfet_01v8      w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- Drive stage -----------------------------------------------------
* About 1.3 to 1.5 kohm into the drive stage's gates, so b's 40 mV kick above
* vdd is filtered before it reaches thin-oxide gates (b sits on drains only).
Xrs  b  c  vss  sky130_fd_pr__res_high_po_0p35 l=0.5
* 30 to 40 ps edges into about 25 fF of clock load, and enough gate on c for the filter
Xn3  out c  vss  vss  sky130_fd_pr__nfet_01v8  w=6.0  l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
Xp3  out c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0 l=0.15 nf=6 ad=1.74 as=2.32  pd=13.74 ps=18.32

* estimated wire load, 30 um clock route to the dividers
Cwire_out out   vss  6f

.ends whirl_vco_buf
