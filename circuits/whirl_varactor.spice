* ======================================================================
* whirl_varactor.spice  Inversion-mode pfet varactor pair
* ======================================================================

.subckt whirl_varactor outp outn vtune vbvar vdd vss

* ---- Varactors --------------------------------------------------------
* The gates follow vtune and the channels sit high, so the capacitance
* falls and the frequency rises as vtune rises. The nwell stays at vdd to
* keep the device out of accumulation. Each side is split in two, with the
* channels at vbvar (near 1.45 V) and at 0.97 vdd, which spreads the C-V
* step over the pump's range instead of leaving one steep step.
* L = 0.25 um puts the C-V midpoint 0.85 V below the channel. The larger
* half sits on the higher channel to lift the top of the tuning curve.
XVpa    chana  gatep  chana  vdd    sky130_fd_pr__pfet_01v8 w=110 l=0.25 nf=22
+       ad=16 as=17.4 pd=16.4 ps=17
XVpb    chanb  gatep  chanb  vdd    sky130_fd_pr__pfet_01v8 w=290 l=0.25 nf=58
+       ad=42 as=43.5 pd=27 ps=27.5
XVna    chana  gaten  chana  vdd    sky130_fd_pr__pfet_01v8 w=110 l=0.25 nf=22
+       ad=16 as=17.4 pd=16.4 ps=17
XVnb    chanb  gaten  chanb  vdd    sky130_fd_pr__pfet_01v8 w=290 l=0.25 nf=58
+       ad=42 as=43.5 pd=27 ps=27.5

* ---- Coupling to the tank ---------------------------------------------
* 2 pF, about twice the varactor's largest capacitance
XCcp    outp   gatep         sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCcn    outn   gaten         sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ---- Gate bias from vtune ---------------------------------------------
* 2 k keeps the vtune pole near 27 MHz, well above the loop bandwidth,
* at the cost of about 0.3 mS of tank loss a side.
XRtp    vtune  gatep  vss    sky130_fd_pr__res_high_po_0p69 l=3.12
XRtn    vtune  gaten  vss    sky130_fd_pr__res_high_po_0p69 l=3.12

* ---- Channel bias -----------------------------------------------------
* 1 pF on each channel node takes the second-harmonic charge of the
* channels, so the bias lines see none
XRcha   vbvar  chana  vss    sky130_fd_pr__res_high_po_0p35 l=49.2
XCcha   chana  vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 6 k over 194 k, 9 uA from vdd
XRup    vdd    chanb  vss    sky130_fd_pr__res_high_po_0p35 l=5.05
XRdown  chanb  vss    vss    sky130_fd_pr__res_high_po_0p35 l=193.6
XCchb   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- Wire loads -------------------------------------------------------
* estimated wire load, 30 um of tank route
Cwop    outp   vss    12f
Cwon    outn   vss    12f

.ends whirl_varactor
