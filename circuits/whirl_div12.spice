* ======================================================================
* whirl_div12.spice  Static divide-by-12 with realignment retimer
* ======================================================================
.subckt whirl_div12 clk vcop vcon ref sync rst2 div vdd vss

* ---- Gates ---------------------------------------------------------------
* minimum logic inverter, PMOS 1.5x for balanced edges
.subckt inv a y vdd vss
Xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inv

* 4x drive for the reset tree and the output
.subckt inv4 a y vdd vss
Xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=2.6 l=0.15 nf=2 ad=0.38 as=0.75 pd=3.18 ps=6.36
Xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends inv4

* 2x drive for div
.subckt inv2 a y vdd vss
Xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
Xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends inv2

* weak keeper for the latch feedback
.subckt keep a y vdd vss
Xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends keep

* stacked NMOS at 1.5x the inverter, for the reset inputs of the latches
.subckt nand2 a b y vdd vss
Xn1 y  a  n1   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 n1 b  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nand2

* stacked PMOS at 2x, so q of a reset flip-flop still clocks the next stage at 1.55 GHz at ss
.subckt nor2 a b y vdd vss
Xn1 y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xn2 y  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp1 p1 a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2 y  b  p1   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends nor2

* The release is the falling edge of y, so the parallel pull-downs are wide.
* The stacked pull-up only asserts the reset and is not timing-critical.
.subckt nor3 a b c y vdd vss
Xn1 y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn2 y  b  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn3 y  c  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 p1 c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2 p2 b  p1   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp3 y  a  p2   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends nor3

* pass pair at inverter widths
.subckt tg a y on onb vdd vss
Xn  a  on   y  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp  a  onb  y  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tg

* ---- Flip-flops ----------------------------------------------------------
* Positive-edge master-slave flip-flops with transmission gates. The master
* is transparent while ck is low.

* asynchronous reset to q = 0
.subckt ffr d ck rst rstb q qb vdd vss
Xckb  ck  ckb  vdd vss inv
Xt1   d   a    ckb ck  vdd vss tg
Xi1   a   rstb b  vdd vss nand2
Xk1   b   af   vdd vss keep
Xt2   af  a    ck  ckb vdd vss tg
Xt3   b   c    ck  ckb vdd vss tg
Xi3   c   rst  q  vdd vss nor2
Xi4   q   qb   vdd vss inv
Xt4   qb  c    ckb ck  vdd vss tg
.ends ffr

* asynchronous set to q = 1
.subckt ffs d ck rst rstb q qb vdd vss
Xckb  ck  ckb  vdd vss inv
Xt1   d   a    ckb ck  vdd vss tg
Xi1   a   rst  b  vdd vss nor2
Xk1   b   af   vdd vss keep
Xt2   af  a    ck  ckb vdd vss tg
Xt3   b   c    ck  ckb vdd vss tg
Xi3   c   rstb q  vdd vss nand2
Xi4   q   qb   vdd vss inv
Xt4   qb  c    ckb ck  vdd vss tg
.ends ffs

* TSPC sampler at the VCO rate, output inverted (xb = not d after the edge)
.subckt tspc d ck xb vdd vss
* wide input stage shortens the setup time, which adds to the residual
Xp1  n1  d   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  a   ck  n1   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
Xn1  a   d   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp3  b   ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b must fall well before n4 and n5 discharge xb, to keep the xb dip shallow
Xn2  b   a   n2   vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn3  n2  ck  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp4  xb  b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn4  xb  ck  n3   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xn5  n3  b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends tspc

* TSPC sampler as above whose output the time-out forces low. The series
* pull-up opens first, because b may hold p4 on while ref is stopped high.
.subckt tspc_forced d ck force xb vdd vss
Xp1  n1  d     vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  a   ck    n1   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
Xn1  a   d     vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp3  b   ck    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2  b   a     n2   vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn3  n2  ck    vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* series switch on the supply side, so xb carries no extra drain
Xpf  n4  force vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp4  xb  b     n4   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn4  xb  ck    n3   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xn5  n3  b     vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
* smallest pull-down, as it only has to win against leakage
Xnf  xb  force vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tspc_forced

* TSPC flip-flop with reset to xb = 0, for retiming div on clk
.subckt tspcr d ck rst xb vdd vss
Xp1  n1  d   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2  a   ck  n1   vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1  a   d   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset holds a low, so b stays precharged and p4 stays off
Xra  a   rst vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp3  b   ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2  b   a   n2   vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn3  n2  ck  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp4  xb  b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn4  xb  ck  n3   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5  n3  b   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrx  xb  rst vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends tspcr


* ---- Clock and reset distribution ---------------------------------------
* estimated wire loads, 20 um clock route and 40 um reset route
Cwire_clk   clk    vss  4f
Cwire_rst   rst    vss  8f
Cwire_rstb  rstb   vss  8f
* The counter leaves reset as soon as the reference edge is taken, well before
* the /2 is released, so its recovery never races the first clk edge.
Xhold1  pend   gob    holdb  vdd vss nand2
Xhold2  holdb  rst    vdd vss inv4
Xhold3  holdb  rstb0  vdd vss inv
Xhold4  rstb0  rstb   vdd vss inv4

* ---- Counter, /2 /2 /3 ---------------------------------------------------
Xff1  q1b  clk  rst rstb  q1  q1b  vdd vss  ffr
Xff2  q2b  q1   rst rstb  q2  q2b  vdd vss  ffs
Xnor3 q3   q4   d3   vdd vss  nor2
Xff3  d3   q2   rst rstb  q3  q3b  vdd vss  ffs
Xff4  q3   q2   rst rstb  q4  q4b  vdd vss  ffr

* ---- Output retiming -----------------------------------------------------
* q3 is resampled on clk so that the ripple through the counter stays out of div
Xff5  q3   clk  rst q5b  vdd vss  tspcr
* two extra stages centre the realignment residual between the ss and ff corners
Xout1 q5b  dl1  vdd vss  inv2
Xout2 dl1  dl2  vdd vss  inv2
Xout3 dl2  div  vdd vss  inv4

* ---- Realignment retimer ------------------------------------------------
* estimated wire loads, 10 um routes from the clock buffers
Cwire_vcop  vcop  vss  2f
Cwire_vcon  vcon  vss  2f
Xffp   vdd    sync   clr   clrb  pend  pendb  vdd vss ffr
Xclrn  relp   reln   clrb  vdd vss nor2
Xclr   clrb   clr    vdd vss inv
Xffg   pend   ref    timeout  gob  vdd vss tspc_forced
Xsp    gob    vcop   relp  vdd vss tspc
Xsn    gob    vcon   reln  vdd vss tspc
Xrel   relp   reln   pendb rst2  vdd vss nor3

* ---- Reference time-out ------------------------------------------------
* A sync that finds no reference edge is released 27 ns later at tt (19 ns
* at ff, 39 ns at ss) by forcing gob low, as a reference edge would. Even
* 30 % short at ff this outlasts a reference period, so a present edge
* always wins. The ramp restarts from zero whenever pend clears.
* 90 kohm of 0.35 um poly into 0.4 pF
Xtmp   ramph  pendb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtmr1  ramph  rampm  vss  sky130_fd_pr__res_high_po_0p35 l=44
Xtmr2  rampm  ramp   vss  sky130_fd_pr__res_high_po_0p35 l=44
Xtmc   ramp   vss    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xtmn   ramp   pendb  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtmi1  ramp   timeoutb  vdd vss inv
Xtmi2  timeoutb  timeout  vdd vss inv
* estimated wire load, 20 um route from the timer to the reference sampler
Cwire_timeout  timeout  vss  4f

.ends whirl_div12
