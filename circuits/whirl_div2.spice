* ======================================================================
* whirl_div2.spice  TSPC divide-by-2 with reset
* ======================================================================
.subckt whirl_div2 clk rst q vdd vss

* ---- Input latch (transparent while clk is low) ----------------------
* stacked pull-up sized to settle a in half a 3.1 GHz period at ss
Xp1  n1  x    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  a   clk  n1   vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
Xn1  a   x    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---- Precharged stage --------------------------------------------------
Xp3  b   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* stacked pull-down discharges b early in the evaluate phase, p3 restores it in half a period
Xn2  b   a    n2   vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xn3  n2  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* reset holds b low, which keeps x high and q low, and overrides p3 about 3 to 1
Xnr  b   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ---- Output stage ------------------------------------------------------
* same drive as the evaluate stack, 4.5 GHz toggle at ss with the q inverter on x
Xp4  x   b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn4  x   clk  n3   vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xn5  n3  b    vss  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---- Output inverter ---------------------------------------------------
* drives the /12 clock tree, about 20 fF with its route
Xn6  q   x    vss  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xp6  q   x    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16

* estimated wire load, 20 um route to the /12
Cwire_q  q  vss  4f

.ends whirl_div2
