* ======================================================================
* whirl_lpf.spice  Passive second-order loop filter
* ======================================================================

.subckt whirl_lpf vtune gear vdd vss

* ---- R1 -------------------------------------------------------------
* Two segments of the same poly, width and length as the four of the pump
* reference resistor in the bias, so Icp times R1 tracks over corners.

XR1a    vtune r1    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
* 4.75 k a segment
XR1b    r1    rc    vss  sky130_fd_pr__res_high_po_1p41 l=19.44

* ---- Gear switch ----------------------------------------------------
* Transmission gate across the segment next to C1. Both nodes sit at the
* vtune level, so the low-Vt PMOS carries the gate at 1.3 V.

XMgn    r1    gear  rc   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
* 0.2 k on at 0.85 V, 5 % of the shorted 4.75 k
XMgp    r1    gearb rc   vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=5.8 pd=46.32 ps=46.32
XMin    gearb gear  vss  vss  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76
XMip    gearb gear  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* ---- C1 -------------------------------------------------------------
* Eighteen 5 pF plates of 50 um on a side give 90 pF. C1 is sized
* against the varactors' 5 pF on vtune, which acts as most of C2.
XC1_00  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_01  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_02  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_03  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_04  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_05  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_06  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_07  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_08  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_09  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_10  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_11  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_12  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_13  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_14  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_15  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_16  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_17  rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ---- C2 -------------------------------------------------------------
XC2     vtune vss  sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
* 0.3 pF, the varactors' load on vtune does most of its work

Cwvt    vtune vss  40f
* estimated wire load
Cwrc    rc    vss  90f
* estimated wire load across C1

.ends whirl_lpf
