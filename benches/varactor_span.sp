* WHIRL varactor tuning span at 2.4 GHz
* ======================================================================
* varactor_span.sp  Differential capacitance of the varactor pair
* ======================================================================
.include $ROOT/circuits/whirl_bias.spice

.param vdd=1.8

* ---- Supply and bias --------------------------------------------------
Vdd     vdd    0      {vdd}
Xbias   ibias  iref   vg     vpre   vbvar  vdd    0      whirl_bias
* reference diodes as the bias block's current loads
XMiref  iref   iref   0      0      sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+       ad=1.45 as=2.9 pd=10.6 ps=21.2
XMibias ibias  ibias  0      0      sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+       ad=1.45 as=2.9 pd=10.6 ps=21.2

* ---- Tank pins --------------------------------------------------------
* Held at vdd, where the coil's centre tap holds them, through 100 k each.
* A 1 A differential AC current into outp makes v(outp) - v(outn) the
* differential impedance.
Rholdp  vdd    outp   100k
Rholdn  vdd    outn   100k
Itank   outn   outp   dc 0 ac 1
Vtune   vtune  0      0.4

Xvar    outp   outn   vtune  vbvar  vdd    0      whirl_varactor

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
wrdata span_low.txt v(outp) v(outn)
alter Vtune dc = 1.3
ac lin 1 2.4g 2.4g
wrdata span_high.txt v(outp) v(outn)
.endc
.end
