* ======================================================================
* whirl_lpf.spice  Passive second-order loop filter
* ======================================================================

.subckt whirl_lpf vtune gear vdd vss

* ---- R1 -------------------------------------------------------------
* Three groups of three segments in parallel. Each segment is the pump
* reference unit of the bias (same poly, width and length), so Icp times
* R1 tracks over corners and gear cuts R1 to exactly a third.

XR1a1   vtune r1    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
* 4.75 k a segment, 1.58 k a group
XR1a2   vtune r1    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1a3   vtune r1    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1b1   r1    r2    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1b2   r1    r2    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1b3   r1    r2    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1c1   r2    rc    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1c2   r2    rc    vss  sky130_fd_pr__res_high_po_1p41 l=19.44
XR1c3   r2    rc    vss  sky130_fd_pr__res_high_po_1p41 l=19.44

* ---- Gear switch ----------------------------------------------------
* Transmission gate across the two groups next to C1. Both nodes sit at
* the vtune level, so the low-Vt PMOS carries the gate at 1.3 V.

XMgn    r1    gear  rc   vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
* about 50 ohm on at 0.85 V, 3 % of the 1.58 k left in gear
XMgp    r1    gearb rc   vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMin    gearb gear  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip    gearb gear  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- C1 -------------------------------------------------------------
* Forty 5 pF plates of 50 um on a side give 200 pF. The zero sits low
* enough that the loop holds 1.5 dB at the lock band's lowest gain.

XC101   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC102   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC103   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC104   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC105   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC106   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC107   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC108   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC109   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC110   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC111   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC112   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC113   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC114   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC115   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC116   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC117   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC118   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC119   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC120   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC121   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC122   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC123   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC124   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC125   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC126   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC127   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC128   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC129   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC130   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC131   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC132   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC133   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC134   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC135   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC136   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC137   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC138   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC139   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC140   rc    vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ---- C2 -------------------------------------------------------------
XC2     vtune vss  sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64
* 1.33 pF

Cwvt    vtune vss  40f
* estimated wire load
Cwr1    r1    vss  20f
* estimated wire load
Cwrc    rc    vss  100f
* estimated wire load, 500 um along the C1 array

.ends whirl_lpf
