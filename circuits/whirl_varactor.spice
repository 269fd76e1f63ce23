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
* 10 k from vbvar, no DC current, so chana sits exactly at vbvar
XRcha   vbvar  chana  vss    sky130_fd_pr__res_high_po_0p35 l=9.84
* 6 k over 194 k, 9 uA from vdd
XRup    vdd    chanb  vss    sky130_fd_pr__res_high_po_0p35 l=5.05
* 194 k drawn as eight straight strips of 24.2 um in series
XRdown0 chanb  down1  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown1 down1  down2  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown2 down2  down3  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown3 down3  down4  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown4 down4  down5  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown5 down5  down6  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown6 down6  down7  vss    sky130_fd_pr__res_high_po_0p35 l=24.2
XRdown7 down7  vss    vss    sky130_fd_pr__res_high_po_0p35 l=24.2

* ---- Channel decoupling -----------------------------------------------
* Each channel node must hold still against the varactors' 0.2 pF (a) and
* 1.2 pF (b) up to 25 MHz, so that the gate-to-channel voltage follows the
* gate within 3 %. chana is decoupled to chanb, not to vss, because vbvar
* pulls up with only 1 uA: at power-up the fast chanb divider lifts chana
* above vbvar and the replica pulls it down, within 5 to 9 us.
* 20 pF, 100 times group a
XCab0   chana  chanb         sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCab1   chana  chanb         sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCab2   chana  chanb         sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCab3   chana  chanb         sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* 80 pF, about 60 times both groups, which also carries the second
* harmonic of the channels
XCb0    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb1    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb2    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb3    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb4    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb5    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb6    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb7    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb8    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb9    chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb10   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb11   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb12   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb13   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb14   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCb15   chanb  vss           sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends whirl_varactor
