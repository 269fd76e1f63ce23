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
Xn1  a  g  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp1  a  g  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- Squaring and drive stages ---------------------------------------
* fan-out of one on the first stage
Xn2  b  a  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  b  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 30 to 40 ps edges into about 25 fF of clock load
Xn3  out b vss  vss  sky130_fd_pr__nfet_01v8  w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xp3  out b vdd  vdd  sky130_fd_pr__pfet_01v8  w=8.0 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* estimated wire load, 30 um clock route to the dividers
Cwire_out out   vss  6f

.ends whirl_vco_buf
