* ======================================================================
* whirl_refbuf.spice  Reference input buffer with hysteresis
* ======================================================================
.subckt whirl_refbuf in out vdd vss

* estimated wire load, 50 um route from the pad
Cwire_in  in  vss  10f

* ---- Schmitt trigger -------------------------------------------------
* input stacks with PMOS at twice the NMOS, for trips centred near vdd/2
Xp1  pm  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  y   in  pm   vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn2  y   in  nm   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1  nm  in  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long feedback pair sets trips near 1.10 V and 0.72 V at every corner
Xn3  vdd y   nm   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp3  vss y   pm   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- Output driver ---------------------------------------------------
* about 40 ps edges into the PFD, the retimer and the controller
Xn4  out y   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp4  out y   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends whirl_refbuf
