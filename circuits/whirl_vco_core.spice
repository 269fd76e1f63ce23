* ======================================================================
* whirl_vco_core.spice  Differential Colpitts core pair
* ======================================================================

.subckt whirl_vco_core outp outn sp sn vg tail_fast vdd vss

* ---- Core pair --------------------------------------------------------
* gm near 45 mS at 3.5 mA, about twice omega C2 at the lowest band. The
* low-Vth device lifts sp by 0.1 V, which the tail pair needs at ss.
XM1     outp   gate   sp     vss    sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61
XM2     outn   gate   sn     vss    sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61

* ---- Gate filter ------------------------------------------------------
* The gate moves the amplitude and through the varactors the frequency,
* about 180 MHz/V, so whirl_bias's noise on vg must be filtered well below
* 1 MHz. 4 M into 5 pF and about 1 pF of gates puts the pole near 6 kHz.
* Above the pole the resistor's share falls as 1/(R C^2), but the bypass
* must charge C from whirl_bias's 20 uA, so C stays small: 20 pF left the
* gate 0.3 V short 2 us after reset release, and 10 pF up to 0.2 V short
* when the amplitude wait ended.
* 4 M, 4 mm of 0.35 um poly, about 0.003 mm2
Xrg     vg     gate   vss    sky130_fd_pr__res_high_po_0p35 l=3980
* 5 pF, a 50 um square, about 0.0025 mm2
Xcg     gate   vss           sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ---- Filter bypass ----------------------------------------------------
* The 25 us filter would hold the core off after power-up, so a
* transmission gate shorts Xrg while tail_fast is high, as on the tail's
* filter. Both halves, because the gate rises from 0 V to within 0.3 V of
* vdd: 0.4 to 4 k over that span at every corner. Off, it leaks 6 pA at
* 125 C, 24 uV across Xrg.
XMgn    vg     hold   gate   vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgp    vg     holdb  gate   vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Bypass release ---------------------------------------------------
* vg from whirl_bias still rises by 5 to 45 mV (1 to 8 MHz) when the
* amplitude wait ends, and the filter would hold that error for tens of
* us through the band search. So the gate opens 1.2 to 1.7 us after
* tail_fast falls: XMr sets release at once while tail_fast is high, and
* 1 M into 2 pF lets it fall back through tail_fast afterwards. The
* second inverter squares the slow ramp, so both halves open together.
XMfn    fastb  tail_fast vss  vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfp    fastb  tail_fast vdd  vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+       ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr     release fastb vdd   vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
XRr     release tail_fast vss  sky130_fd_pr__res_high_po_0p35 l=995
XCr     release vss          sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XMbn    holdb  release vss  vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp    holdb  release vdd  vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+       ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhn    hold   holdb  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhp    hold   holdb  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+       ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Colpitts divider -------------------------------------------------
* C1 is one MIM unit and C2/2 two units in parallel, so C2 = 4 C1 holds
* whatever the MIM edge bias does at a corner. The units are 11.0 um
* (0.249 pF) in place of 12.1 um (0.300 pF) because the drawn pair adds
* 54 fF of wiring from each drain to its source, so C1 is still 0.300 pF
* on the extracted core. A metal finger capacitor between sp and sn
* (wiring only, about 59 fF) gives C2 four times that fixed part, so the
* ratio holds at every MIM corner (doc/notes/layout-whirl_vco_core.md).
* XC2b is turned round so that each source carries one C2 bottom plate.
XC1p    outp   sp            sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC1n    outn   sn            sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC2a    sp     sn            sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XC2b    sn     sp            sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0

.ends whirl_vco_core
