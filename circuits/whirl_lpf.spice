* ======================================================================
* whirl_lpf.spice  Passive second-order loop filter
* ======================================================================

.subckt whirl_lpf vtune gear vdd vss

* ---- R1 -------------------------------------------------------------
* Four equal segments of the same poly, width and length as the pump
* reference resistor in the bias, so Icp times R1 tracks over corners.

XR1a    vtune r1    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
* 4.75 k a segment
XR1b    r1    r2    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1c    r2    r3    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1d    r3    rc    vss  sky130_fd_pr__res_high_po_1p41 l=19.44

* ---- Gear switch ----------------------------------------------------
* Transmission gate across the two segments next to C1. Both nodes sit at
* the vtune level, so the low-Vt PMOS carries the gate at 1.3 V.

XMgn    r2    gear  rc   vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
* 0.2 k on at 0.85 V, under 3 % of the shorted 9.5 k
XMgp    r2    gearb rc   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=23.16 ps=23.16
XMin    gearb gear  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMip    gearb gear  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- C1 -------------------------------------------------------------
* Eight 5 pF plates of 50 um on a side give 40 pF.

XC1a    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1b    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1c    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1d    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1e    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1f    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1g    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1h    rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ---- C2 -------------------------------------------------------------
XC2     vtune vss  sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64
* 1.33 pF

Cwvt    vtune vss  40f
* estimated wire load
Cwrc    rc    vss  40f
* estimated wire load

.ends whirl_lpf
