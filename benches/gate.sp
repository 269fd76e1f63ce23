* WHIRL output gate bench

* ======================================================================
* gate.sp  Output gate bench through enable, standby and reference loss
* ======================================================================

.include ../circuits/whirl_vco.spice

* ---- Timing ----------------------------------------------------------

* tank is the nominal period and cycle one clk_div period. The event
* times below only pick which tank edge an event lands on, since every
* gate_en edge is retimed on the tank itself.
.param vdd   = 1.8
.param tank  = 416.67p
.param cycle = {24*tank}
.param edge  = 30p
* first enable event, loss of reference, standby by stby, standby by en
.param t0    = {2*cycle}
.param t1    = {t0+32*cycle}
.param t2    = {t1+8*cycle}
* stby released to gate_en, 75 clk_div cycles at the least
.param wait  = {75*cycle}
.param t3    = {t2+13*cycle+wait}
.param stop  = {t3+17*cycle}

* ---- Supplies and bias -------------------------------------------------

Vdd     vdd    0      {vdd}
Xbias   ibias  iref   vg     vpre   vbvar  vdd    0      whirl_bias
* pump reference diode as the iref load
XMiref  iref   iref   0      0      sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+       ad=1.45 as=2.9 pd=10.6 ps=21.2

* ---- Oscillator --------------------------------------------------------

* Band 1000 and the middle tap, as reset presets them. vtune comes from an
* ideal source here, so the droop of a lost reference is not modelled.
Vtune   vtune  0      0.85
Vband3  band3  0      {vdd}
Vband2  band2  0      0
Vband1  band1  0      0
Vband0  band0  0      0
Vitail1 itail1 0      0
Vitail0 itail0 0      {vdd}
Xvco    vtune  band3  band2  band1  band0  itail1 itail0 vco_en tail_fast
+       ibias  vg     vbvar  outp   outn   clkp   clkn   vdd    0      whirl_vco

* A kT/C-sized differential charge at every start stands in for the
* device noise that a transient lacks.
Ikick   outn   outp   pwl(0 0 0.1n 0 0.105n 8u 0.115n 8u 0.12n 0
+                         {t2+12*cycle+0.1n} 0 {t2+12*cycle+0.105n} 8u
+                         {t2+12*cycle+0.115n} 8u {t2+12*cycle+0.12n} 0
+                         {t3+12.5*cycle+0.1n} 0 {t3+12.5*cycle+0.105n} 8u
+                         {t3+12.5*cycle+0.115n} 8u {t3+12.5*cycle+0.12n} 0)

* ---- Clock loads -------------------------------------------------------

Xdiv2   clkp   rst2   half   vdd    0      whirl_div2
* clk input of the divide-by-12 with its route
Chalf   half   0      20f
Xsamp   0      clkp   sampp  vdd    0      sampler
Xsamn   0      clkn   sampn  vdd    0      sampler

* Copy of the realignment sampler of whirl_div12, idle, as its clock load
.subckt sampler d ck xb vdd vss
Xp1  n1  d   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2  a   ck  n1   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
Xn1  a   d   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xp3  b   ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2  b   a   n2   vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn3  n2  ck  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp4  xb  b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn4  xb  ck  n3   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xn5  n3  b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
* estimated wire load, 10 um route from the clock buffer
Cw   ck  vss  2f
.ends sampler

* ---- Gate and output ---------------------------------------------------

Xgate   clkn   gate_en vco_en gated  vdd    0      whirl_gate
Xout    gated  out    vdd    0      whirl_outbuf
Cload   out    0      250f

* ---- gate_en, retimed on the tank --------------------------------------

* gate_en changes one flip-flop delay after a clk_div edge, and clk_div
* edges are tank edges. So the window below is sampled on a copy of the
* tank shifted by turn (a share of the period): the tank difference plus
* its quarter-period delay form a quadrature pair, and their mix crosses
* zero turn periods after the tank does, at any frequency.
Bdiff   tdiff  0      v = v(outp) - v(outn)
Tquad   tdiff  0      tquad  0      z0=50 td={tank/4}
Rquad   tquad  0      50
Bturn   shift  0      v = v(tdiff)*cos(2*pi*v(turn)) - v(tquad)*sin(2*pi*v(turn))

* One step of 1/16 a period at each enable event, in the low half
Vturn   turn   0      pwl(0 0
+ {t0+1.5*cycle} 0 {t0+1.5*cycle+1p} 0.0625  {t0+3.5*cycle} 0.0625 {t0+3.5*cycle+1p} 0.125
+ {t0+5.5*cycle} 0.125 {t0+5.5*cycle+1p} 0.1875  {t0+7.5*cycle} 0.1875 {t0+7.5*cycle+1p} 0.25
+ {t0+9.5*cycle} 0.25 {t0+9.5*cycle+1p} 0.3125  {t0+11.5*cycle} 0.3125 {t0+11.5*cycle+1p} 0.375
+ {t0+13.5*cycle} 0.375 {t0+13.5*cycle+1p} 0.4375  {t0+15.5*cycle} 0.4375 {t0+15.5*cycle+1p} 0.5
+ {t0+17.5*cycle} 0.5 {t0+17.5*cycle+1p} 0.5625  {t0+19.5*cycle} 0.5625 {t0+19.5*cycle+1p} 0.625
+ {t0+21.5*cycle} 0.625 {t0+21.5*cycle+1p} 0.6875  {t0+23.5*cycle} 0.6875 {t0+23.5*cycle+1p} 0.75
+ {t0+25.5*cycle} 0.75 {t0+25.5*cycle+1p} 0.8125  {t0+27.5*cycle} 0.8125 {t0+27.5*cycle+1p} 0.875
+ {t0+29.5*cycle} 0.875 {t0+29.5*cycle+1p} 0.9375
+ {t1-0.5*cycle} 0.9375 {t1-0.5*cycle+1p} 0.3)

* Controller's gate_en before retiming: 16 enable events of one clk_div
* cycle, loss and return of the reference, standby by stby and by en
Vwindow window 0      pwl(0 0
+ {t0+0*cycle} 0 {t0+0*cycle+10p} 1  {t0+1*cycle} 1 {t0+1*cycle+10p} 0
+ {t0+2*cycle} 0 {t0+2*cycle+10p} 1  {t0+3*cycle} 1 {t0+3*cycle+10p} 0
+ {t0+4*cycle} 0 {t0+4*cycle+10p} 1  {t0+5*cycle} 1 {t0+5*cycle+10p} 0
+ {t0+6*cycle} 0 {t0+6*cycle+10p} 1  {t0+7*cycle} 1 {t0+7*cycle+10p} 0
+ {t0+8*cycle} 0 {t0+8*cycle+10p} 1  {t0+9*cycle} 1 {t0+9*cycle+10p} 0
+ {t0+10*cycle} 0 {t0+10*cycle+10p} 1  {t0+11*cycle} 1 {t0+11*cycle+10p} 0
+ {t0+12*cycle} 0 {t0+12*cycle+10p} 1  {t0+13*cycle} 1 {t0+13*cycle+10p} 0
+ {t0+14*cycle} 0 {t0+14*cycle+10p} 1  {t0+15*cycle} 1 {t0+15*cycle+10p} 0
+ {t0+16*cycle} 0 {t0+16*cycle+10p} 1  {t0+17*cycle} 1 {t0+17*cycle+10p} 0
+ {t0+18*cycle} 0 {t0+18*cycle+10p} 1  {t0+19*cycle} 1 {t0+19*cycle+10p} 0
+ {t0+20*cycle} 0 {t0+20*cycle+10p} 1  {t0+21*cycle} 1 {t0+21*cycle+10p} 0
+ {t0+22*cycle} 0 {t0+22*cycle+10p} 1  {t0+23*cycle} 1 {t0+23*cycle+10p} 0
+ {t0+24*cycle} 0 {t0+24*cycle+10p} 1  {t0+25*cycle} 1 {t0+25*cycle+10p} 0
+ {t0+26*cycle} 0 {t0+26*cycle+10p} 1  {t0+27*cycle} 1 {t0+27*cycle+10p} 0
+ {t0+28*cycle} 0 {t0+28*cycle+10p} 1  {t0+29*cycle} 1 {t0+29*cycle+10p} 0
+ {t0+30*cycle} 0 {t0+30*cycle+10p} 1  {t0+31*cycle} 1 {t0+31*cycle+10p} 0
+ {t1} 0 {t1+10p} 1  {t1+3*cycle} 1 {t1+3*cycle+10p} 0
+ {t1+5*cycle} 0 {t1+5*cycle+10p} 1
+ {t2+2*cycle} 1 {t2+2*cycle+10p} 0
+ {t2+12*cycle+wait} 0 {t2+12*cycle+wait+10p} 1
+ {t3+2.5*cycle} 1 {t3+2.5*cycle+10p} 0)

Atick   [shift] [tick] zero
Awindow [window] [sampled] level
Aflop   sampled tick NULL NULL retimed NULL flop
Adac    [retimed] [logic] drive
Egate   en_src 0      logic  0      {vdd}
Rgate   en_src gate_en 50
* Single thresholds, since an input between in_low and in_high reads
* unknown and the bridge then drives gate_en to mid-supply.
* The quadrature mix is exactly zero at the operating point, where a
* threshold at zero alternated with the analog solution until the op
* failed (ss, drawn blocks); 1 mV moves the crossing by about 0.1 ps.
.model zero   adc_bridge(in_low=1m in_high=1m rise_delay=1e-13 fall_delay=1e-13)
.model level  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model flop   d_dff(clk_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model drive  dac_bridge(out_low=0 out_high=1 t_rise={edge} t_fall={edge})

* ---- vco_en, tail_fast and the divider's realignment -------------------

* vco_en falls six clk_div cycles after gate_en at each standby entry and
* rises at once on release. tail_fast rises at once when en falls, two to
* three cycles before gate_en, and stays high through the cold restart.
Vvco    vco_src 0     pwl(0 {vdd}
+ {t2+8*cycle+tank} {vdd} {t2+8*cycle+tank+edge} 0  {t2+12*cycle} 0 {t2+12*cycle+edge} {vdd}
+ {t3+8.5*cycle+tank} {vdd} {t3+8.5*cycle+tank+edge} 0  {t3+12.5*cycle} 0 {t3+12.5*cycle+edge} {vdd})
Rvco    vco_src vco_en 50
Vfast   fast_src 0    pwl(0 0 {t3} 0 {t3+edge} {vdd})
Rfast   fast_src tail_fast 50
* the return's realignment holds the divide-by-2 in reset
Vrst    rst_src 0     pwl(0 0 {t1+3.5*cycle} 0 {t1+3.5*cycle+edge} {vdd}
+ {t1+4*cycle} {vdd} {t1+4*cycle+edge} 0)
Rrst    rst_src rst2  50

* ---- Run ---------------------------------------------------------------

* The gate starts closed, as gate_en has held it since reset
.ic v(xgate.mst1)=0 v(xgate.mstb1)={vdd} v(xgate.mfb1)=0 v(xgate.slv1)={vdd}
+   v(xgate.q1)=0 v(xgate.sfb1)={vdd} v(xgate.mst2)=0 v(xgate.mstb2)={vdd}
+   v(xgate.mfb2)=0 v(xgate.slv2)={vdd} v(xgate.q2)=0 v(xgate.sfb2)={vdd}
+   v(xgate.lat)=0 v(xgate.latb)={vdd} v(xgate.lfb)=0

* 1/50 of the period at 2.67 GHz, above band 1000 at every corner
.options method=trap
.tran 7.5p {stop} 0 7.5p
.control
save v(out) v(clkn) v(gate_en) v(vco_en) v(tail_fast)
run
set wr_singlescale
set wr_vecnames
wrdata gate_wave.txt v(out) v(clkn) v(gate_en) v(vco_en) v(tail_fast)
.endc
.end
