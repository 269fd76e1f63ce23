* ======================================================================
* whirl_bias.spice  Beta multiplier, pump reference and bias voltages
* ======================================================================

.subckt whirl_bias ibias iref vg vpre vbvar vdd vss

* ---- Beta multiplier -------------------------------------------------

* 10.4 uA a branch at tt, about 0.1 uA a square, in weak inversion
xmn1  vbn   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=16 pd=103 ps=105
* K = 8 against xmn1, so n VT ln 8 (about 70 mV at 25 C) falls across xrs
xmn2  vbp   vbn   nsrc  vss sky130_fd_pr__nfet_01v8 w=800 l=1 nf=80 ad=116 as=117.5 pd=823 ps=825
* Sets 10.4 uA at tt. In weak inversion the current is PTAT over R rather
* than 1/(mu R^2), which holds the VCO start-up gain at hot and with the
* passives against the devices.
xrs   nsrc  vss   vss sky130_fd_pr__res_high_po_0p35 l=5.7
* Vov about 0.2 V at 10 uA, leaves headroom for the outputs at 1.71 V
xmp3  vbp   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=8  l=1 nf=2 ad=2.32 as=2.32 pd=16.6  ps=16.6
* mirror of xmp3 into xmn1
xmp4  vbn   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=8  l=1 nf=2 ad=2.32 as=2.32 pd=16.6  ps=16.6

* ---- Start-up --------------------------------------------------------

* The weak pull-up keeps start high while no current flows, so xms3 pulls
* vbp down and xmp4 drives vbn up until xms2 takes start low. xms3 sinks
* to vss rather than into vbn, because a vbp-to-vbn path can hold both
* nodes near 0.6 V at ss and -40 C, below the threshold of xms2.
* about 0.3 uA, weak against xms2
xms1  start vss   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W/L = 20, so the weak-inversion vbn still pulls start down against xms1
xms2  start vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20   l=1  nf=2 ad=2.9  as=5.8  pd=21.2 ps=42.4
* sinks a few uA from vbp at zero current
xms3  vbp   start vss   vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Tail output -----------------------------------------------------

* 5 x xmp4 for 50 uA, compliance to 1.1 V at 1.71 V
xmpb  ibias vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=82.6 ps=82.6

* ---- Reference ladder ------------------------------------------------

* 36 equal units of 10.9 k (4.6 uA), so vset = 19/36 vdd and
* vpre = 17/36 vdd by count alone
xrl01 lad1   vss    vss sky130_fd_pr__res_high_po_0p35 l=10
xrl02 lad2   lad1   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl03 lad3   lad2   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl04 lad4   lad3   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl05 lad5   lad4   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl06 lad6   lad5   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl07 lad7   lad6   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl08 lad8   lad7   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl09 lad9   lad8   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl10 lad10  lad9   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl11 lad11  lad10  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl12 lad12  lad11  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl13 lad13  lad12  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl14 lad14  lad13  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl15 lad15  lad14  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl16 lad16  lad15  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl17 vpre   lad16  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl18 lad18  vpre   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl19 vset   lad18  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl20 lad20  vset   vss sky130_fd_pr__res_high_po_0p35 l=10
xrl21 lad21  lad20  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl22 lad22  lad21  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl23 lad23  lad22  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl24 lad24  lad23  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl25 lad25  lad24  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl26 lad26  lad25  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl27 lad27  lad26  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl28 lad28  lad27  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl29 lad29  lad28  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl30 lad30  lad29  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl31 lad31  lad30  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl32 lad32  lad31  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl33 lad33  lad32  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl34 lad34  lad33  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl35 lad35  lad34  vss sky130_fd_pr__res_high_po_0p35 l=10
xrl36 vdd    lad35  vss sky130_fd_pr__res_high_po_0p35 l=10

* ---- Pump reference --------------------------------------------------

* 5 uA tail, half of xmn1
xmat  ntail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=7.25 as=8.7 pd=52 ps=54
* long pair for gain and low offset
xma   pgate vset  ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xma
xmb   nload vsense ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 2 load mirror for about 40 dB with the pair
xmla  pgate nload vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb  nload nload vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 50 uA with Vov about 0.2 V
xmpf  vsense pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
* copy of xmpf, iref pin sits 0.5 to 0.8 V
xmpr  iref   pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6

* four segments of the loop filter's R1 unit, so iref R1 = vset
xrr1  vsense rr1   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrr2  rr1    rr2   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrr3  rr2    rr3   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrr4  rr3    vss   vss sky130_fd_pr__res_high_po_1p41 l=19.44

* 2 pF dominant pole, step response without overshoot at every corner
xcp   pgate vdd  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---- Pump reference start-up ----------------------------------------

* xcp lifts pgate with vdd, and the amplifier's 5 uA tail then slews it
* down at about 1.5 V/us, so iref began 0.8 us after a 1 us ramp at ss and
* -40 C. xmk pulls pgate down until vsense passes the threshold of xmkn.
* about 0.3 uA, weak against xmkn
xmkp  kick  vss    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vsense is 19/36 vdd once running, well above this threshold at ss and -40 C
xmkn  kick  vsense vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tens of uA into the 2 pF on pgate, off once kick is low
xmk   pgate kick   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Core gate bias --------------------------------------------------

* The drop under the replica is two parts. About 1.3 multiplier branches (PTAT
* over R) lift vg at hot, where the tail pair needs headroom, and a small
* share of the pump reference (vdd over R) holds vg up at cold. A larger
* PTAT share raised the ff amplitude into the buffers' gate-stress limit,
* and a larger vdd share raised the ss amplitude into the tail pair's.
xmpg  vg    vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.18 pd=12.2 ps=18.3
* about iref/8
xmpc  vg    pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* one core finger (lvt, 5/0.15), so vg follows the core Vgs across skew
xmng  vg    vg    gsrc  vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* six R1 units put gsrc near 0.59 V at tt, 0.70 V at ss and 0.52 V at ff
xrg1  gsrc  gs1   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrg2  gs1   gs2   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrg3  gs2   gs3   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrg4  gs3   gs4   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrg5  gs4   gs5   vss sky130_fd_pr__res_high_po_1p41 l=19.44
xrg6  gs5   vss   vss sky130_fd_pr__res_high_po_1p41 l=19.44
* 0.8 pF against kick-back from the core gates
xcg   vg    vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Varactor channel bias -------------------------------------------

* 1 uA, a tenth of xmp4
xmpv  vbvar vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.8  l=1    nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
* varactor replica at 0.1 uA/um, nwell at vdd
xmrv  vss   vpre  vbvar vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=2 ad=2.9  as=2.9  pd=20.6 ps=20.6
* 0.8 pF each, filters the replica and the ladder tap
xcv   vbvar vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcr   vpre  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- Wire loads ------------------------------------------------------

* estimated wire load, 300 um to the VCO tail
cwib  ibias vss 60f
* estimated wire load, 200 um to the pump
cwir  iref  vss 40f
* estimated wire load, 300 um to the VCO core
cwvg  vg    vss 60f
* estimated wire load, 300 um to the varactors
cwvb  vbvar vss 60f
* estimated wire load, 200 um to the pump
cwvp  vpre  vss 40f

.ends whirl_bias
