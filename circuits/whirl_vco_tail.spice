* ======================================================================
* whirl_vco_tail.spice  Cross-coupled tail pair and tail source
* ======================================================================

.subckt whirl_vco_tail sp sn outp outn ibias vco_en tail_fast itail1 itail0 vdd vss

* ---- Reference diode --------------------------------------------------
* 52 uA at tt with Vov near 0.14 V, the unit of the tail mirror
XMD     diode  diode  vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+       ad=1.45 as=2.9 pd=10.6 ps=21.2
* The ibias pin sits one 7 k drop (near 1.15 V) above the diode and biases
* the pair gates, so they track Vth plus the tail headroom.
XRb     ibias  diode  vss    sky130_fd_pr__res_high_po_0p35 l=6.05
* 1 pF holds the pair bias against the gates' second harmonic
XCb     ibias  vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- Mirror gate filter -----------------------------------------------
* 1 M into 11 pF and about 9 pF of mirror gate, a pole near 8 kHz. The
* mirror multiplies the diode, bias and resistor noise by about 130, and
* above the pole the resistor's own share falls as 1/(R C^2), so the area
* went into R (a 1 mm strip, about 0.001 mm2) rather than into a 100 pF
* MIM (0.05 mm2) behind 100 k.
* drawn as ten straight strips of 99.5 um in series
XRf0    diode  rf1    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf1    rf1    rf2    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf2    rf2    rf3    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf3    rf3    rf4    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf4    rf4    rf5    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf5    rf5    rf6    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf6    rf6    rf7    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf7    rf7    rf8    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf8    rf8    rf9    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRf9    rf9    mgate  vss    sky130_fd_pr__res_high_po_0p35 l=99.5
* 74 um square, about 0.0055 mm2
XCf     mgate  vss           sky130_fd_pr__cap_mim_m3_1 w=74 l=74

* ---- Filter bypass ----------------------------------------------------
* tail_fast shorts XRf from reset to the end of the amplitude wait, since
* the 20 us filter alone would hold the tail off for tens of us after
* power-up. Low-Vt so it still conducts with the gate near 0.8 V at ss and
* -40 C, and small, so its channel and overlap charge (about 2 fC) move the
* 20 pF node by 0.1 mV when it opens. Both ends sit at the diode voltage
* once settled, so it leaks nothing by subthreshold current.
XMf     diode  tail_fast mgate vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Standby bypass ---------------------------------------------------
* In a standby longer than the filter the gate relaxes onto the diode, and
* the mirror drains rising at the restart then lift it by about 21 mV: 22 %
* more tail current and 0.78 V of amplitude for tens of us. XMh shorts XRf
* while vco_en is low and until hold has fallen, 0.4 to 0.8 us after vco_en
* rises, which puts the gate back on the diode in about 0.2 us.
XMhn    enb    vco_en vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhp    enb    vco_en vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+       ad=0.24 as=0.24 pd=2.26 ps=2.26
* 1 M into 2 pF, so hold falls slowly and XMh's channel charge drains
* into the diode as it turns off
* drawn as ten straight strips of 99.5 um in series
XRh0    enb    rh1    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh1    rh1    rh2    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh2    rh2    rh3    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh3    rh3    rh4    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh4    rh4    rh5    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh5    rh5    rh6    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh6    rh6    rh7    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh7    rh7    rh8    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh8    rh8    rh9    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XRh9    rh9    hold   vss    sky130_fd_pr__res_high_po_0p35 l=99.5
XCh     hold   vss           sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* as XMf
XMh     diode  hold   mgate  vss    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Tail pair --------------------------------------------------------
* gm near 45 mS at 3.5 mA, each gate driven from the opposite drain
XM3     sp     gate3  tail   vss    sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+       ad=50.8 as=52.2 pd=30.3 ps=30.9
XM4     sn     gate4  tail   vss    sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+       ad=50.8 as=52.2 pd=30.3 ps=30.9
* 7.2 pF coupling passes 0.95 of the swing to the pair's gates, because
* start-up gain at ss tracks that share closely.
XCc3    outn   gate3         sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCc4    outp   gate4         sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* 20 k gate bias, a small load on the tank through the coupling caps
XRg3    ibias  gate3  vss    sky130_fd_pr__res_high_po_0p35 l=19.1
XRg4    ibias  gate4  vss    sky130_fd_pr__res_high_po_0p35 l=19.1

* ---- Enable switch ----------------------------------------------------
* about 5 ohm at 7 mA, so the tail loses under 40 mV
XMen    tail   vco_en mirror vss    sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+       ad=29 as=30.5 pd=41 ps=43

* ---- Tail source ------------------------------------------------------
* 101 diode units, always on, for 0.75 of the 7 mA nominal. The kit's
* models stop at 1000 um a device, so the base is split in two.
XMsa    mirror mgate  vss    vss    sky130_fd_pr__nfet_01v8 w=505 l=0.5 nf=101
+       ad=73.2 as=74.7 pd=81 ps=83
XMsb    mirror mgate  vss    vss    sky130_fd_pr__nfet_01v8 w=505 l=0.5 nf=101
+       ad=73.2 as=74.7 pd=81 ps=83
* itail0 adds a third of the base and itail1 two thirds, each through a
* switch of the enable switch's width per mA
XMt0    mirror itail0 trim0  vss    sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+       ad=14.5 as=16 pd=21 ps=23
XMs0    trim0  mgate  vss    vss    sky130_fd_pr__nfet_01v8 w=340 l=0.5 nf=68
+       ad=49.3 as=50.8 pd=55 ps=57
XMt1    mirror itail1 trim1  vss    sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+       ad=29 as=30.5 pd=41 ps=43
XMs1    trim1  mgate  vss    vss    sky130_fd_pr__nfet_01v8 w=675 l=0.5 nf=135
+       ad=97.9 as=99.3 pd=107 ps=109

.ends whirl_vco_tail
