* ======================================================================
* whirl_vco_core.spice  Differential Colpitts core pair
* ======================================================================

.subckt whirl_vco_core outp outn sp sn vg vss

* ---- Core pair --------------------------------------------------------
* gm near 45 mS at 3.5 mA, about twice omega C2 at the lowest band. The
* low-Vth device lifts sp by 0.1 V, which the tail pair needs at ss.
XM1     outp   gate   sp     vss    sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61
XM2     outn   gate   sn     vss    sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61

* ---- Gate bias --------------------------------------------------------
* 50 k isolates the bias line, 2 pF holds the gates at AC ground
Xrg     vg     gate   vss    sky130_fd_pr__res_high_po_0p35 l=49.2
Xcg     gate   vss           sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ---- Colpitts divider -------------------------------------------------
* C1 is one 12.1 um unit (0.300 pF) and C2/2 is two units in parallel,
* so C2 = 4 C1 holds whatever the MIM edge bias does at a corner.
XC1p    outp   sp            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC1n    outn   sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC2a    sp     sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC2b    sp     sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- Wire loads -------------------------------------------------------
* estimated wire load, 40 um of tank route
Cwop    outp   vss    16f
Cwon    outn   vss    16f
* estimated wire load, 30 um of source route
Cwsp    sp     vss    6f
Cwsn    sn     vss    6f

.ends whirl_vco_core
