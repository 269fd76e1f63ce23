* ======================================================================
* whirl_vtmon.spice  Window comparators on the tuning voltage
* ======================================================================

.subckt whirl_vtmon vtune vt_lo vt_hi vdd vss

* ---- Threshold ladder -----------------------------------------------
* Taps at 12 and 22.5 of 36.5 equal units, with one unit shorted between
* the taps once a comparator has tripped, centre the two windows on 0.6
* and 1.1 V at 1.8 V. Both move in proportion to vdd.

XR01    vss    k1     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
* 5 k unit, 36.5 units draw 10 uA
XR02    k1     k2     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR03    k2     k3     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR04    k3     k4     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR05    k4     k5     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR06    k5     k6     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR07    k6     k7     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR08    k7     k8     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR09    k8     k9     vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR10    k9     k10    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR11    k10    k11    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR12    k11    taplo  vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR13    taplo  hlo    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR14    hlo    k14    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR15    k14    k15    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR16    k15    k16    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR17    k16    k17    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR18    k17    k18    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR19    k18    k19    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR20    k19    k20    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR21    k20    k20h   vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR21a   k20h   hhi    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
* half unit as a parallel pair, which centres both windows
XR21b   k20h   hhi    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR22    hhi    taphi  vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR23    taphi  k23    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR24    k23    k24    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR25    k24    k25    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR26    k25    k26    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR27    k26    k27    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR28    k27    k28    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR29    k28    k29    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR30    k29    k30    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR31    k30    k31    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR32    k31    k32    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR33    k32    k33    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR34    k33    k34    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR35    k34    k35    vss  sky130_fd_pr__res_high_po_0p35 l=4.1
XR36    k35    vdd    vss  sky130_fd_pr__res_high_po_0p35 l=4.1

XMhln   taplo vt_lo  hlo  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.3 k on, small against the 5 k unit
XMhlp   taplo vt_lob hlo  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMhhn   hhi   vt_hi  taphi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhhp   hhi   vt_hib taphi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* ---- Bias -----------------------------------------------------------
XRb     vdd   vbm   vss  sky130_fd_pr__res_high_po_0p35 l=400
* about 3 uA at 1.8 V
XMb1    vbm   vbm   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2    vbpm  vbm   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3    vbpm  vbpm  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- High comparator ------------------------------------------------
* NMOS pair for the 1.1 V input level. The second stage is twice the
* load device against one tail current, so it trips at balance.

XMh0    ht    vbm   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1    h1    vtune ht   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh2    ho    taphi ht   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh3    h1    h1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low Vt keeps the pair saturated at 1.1 V and 1.71 V
XMh4    ho    h1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh5    h2    ho    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh6    h2    vbm   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh7    vt_hi  h2    vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMh8    vt_hi  h2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh9    vt_hib vt_hi vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMh10   vt_hib vt_hi vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Low comparator -------------------------------------------------
* Low-Vt PMOS pair for the 0.6 V input level.

XMl0    lt    vbpm  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1    l1    vtune lt   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMl2    lo    taplo lt   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMl3    l1    l1    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4    lo    l1    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl5    l2    lo    vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl6    l2    vbpm  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl7    vt_lob l2    vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMl8    vt_lob l2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl9    vt_lo  vt_lob vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMl10   vt_lo  vt_lob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwvt    vtune vss  20f
* estimated wire load

.ends whirl_vtmon
