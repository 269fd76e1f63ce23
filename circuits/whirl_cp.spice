* ======================================================================
* whirl_cp.spice  Current-steering charge pump with replica amplifier
* ======================================================================

.subckt whirl_cp up upb dn dnb en preset gear icp1 icp0 iref vhold vtune vdd vss

* ---- Reference branches ---------------------------------------------
* Both references are self-biased low-voltage cascodes. The 4 k resistor
* sets the cascode gate 0.2 V away from the mirror gate, so every mirror
* device, reference and output alike, runs at the same Vds of about 0.2 V.

XRn     iref vbn  vss  sky130_fd_pr__res_high_po_0p69 l=7.4
* 0.2 V at 50 uA
XMnr    nr   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
* unit sink, Vov 0.15 V at 50 uA
XMnrc   vbn  iref nr   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
* unit cascode

XMnk    nk   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
* copy of the unit for the PMOS reference
XMnkc   vcp  iref nk   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
* same Vds as every output sink
XRp     vbp  vcp  vss  sky130_fd_pr__res_high_po_0p69 l=7.4
* 0.2 V at 50 uA
XMpr    pr   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
* unit source, Vov 0.2 V at 50 uA
XMprc   vbp  vcp  pr   vdd  sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
* unit cascode, Vov 0.14 V

Cwbn    vbn  vss  20f
* estimated wire load
Cwbp    vbp  vdd  20f
* estimated wire load
Cwcn    iref vss  20f
* estimated wire load
Cwcp    vcp  vss  20f
* estimated wire load

* ---- Switch and group controls ---------------------------------------
XIpre   preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
XAk     en presetb vss vss vdd vdd live sky130_fd_sc_hd__and2_1
XNk     en presetb vss vss vdd vdd liveb sky130_fd_sc_hd__nand2_1

XAup    up  live  vss vss vdd vdd upa  sky130_fd_sc_hd__and2_1
XOupb   upb liveb vss vss vdd vdd upba sky130_fd_sc_hd__or2_1
XAdn    dn  live  vss vss vdd vdd dna  sky130_fd_sc_hd__and2_1
XOdnb   dnb liveb vss vss vdd vdd dnba sky130_fd_sc_hd__or2_1

* ---- Switch drivers -------------------------------------------------
* Each driver is sized to its gate load (about 120 fF on the PMOS pair,
* 15 fF on the NMOS pair), so all four edges have similar slopes. With
* matched slopes the up and down pulses steer for nearly the same time.
* The charge per cycle at zero error still depends strongly on the delay
* of the NMOS drivers (buf_1 here adds 5.6 fC a cycle out of gear at tt)
* and spans +0.3 to +3.6 fC out of gear from ss to ff.

XBup    upa  vss vss vdd vdd upg  sky130_fd_sc_hd__buf_8
XBupb   upba vss vss vdd vdd upbg sky130_fd_sc_hd__buf_8
XBdn    dna  vss vss vdd vdd dng  sky130_fd_sc_hd__buf_2
XBdnb   dnba vss vss vdd vdd dnbg sky130_fd_sc_hd__buf_2

XIg0    gear   vss vss vdd vdd gearb sky130_fd_sc_hd__inv_1
XIc0    icp0   vss vss vdd vdd e1    sky130_fd_sc_hd__inv_1
XIc1    e1     vss vss vdd vdd e1b   sky130_fd_sc_hd__inv_1
XIc2    icp1   vss vss vdd vdd e2b   sky130_fd_sc_hd__inv_1
XIc3    e2b    vss vss vdd vdd e2    sky130_fd_sc_hd__inv_1
XIg1    gearb  vss vss vdd vdd e3    sky130_fd_sc_hd__inv_1
XNg4    gearb icp0 vss vss vdd vdd e4 sky130_fd_sc_hd__nor2_1
XIg4    e4     vss vss vdd vdd e4b   sky130_fd_sc_hd__inv_1
XNg5    gear icp1 vss vss vdd vdd e5b sky130_fd_sc_hd__nand2_1
XIg5    e5b    vss vss vdd vdd e5    sky130_fd_sc_hd__inv_1

* ---- Source groups --------------------------------------------------
* A group is turned off at its cascode gates by minimum switches, so the
* mirror gates vbn and vbp carry no switch. Weights in units of 50 uA are
* base 3, icp0 low 1 and icp1 high 1, and three times each in gear.

* 50 uA a unit at Vov 0.15 V
XMn0m   mn0  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMn0c   nd    iref  mn0 vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44

XMn1m   mn1  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMn1c   nd    gn1   mn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMn1s   gn1   e1    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1o   gn1   e1b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn2m   mn2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMn2c   nd    gn2   mn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMn2s   gn2   e2    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2o   gn2   e2b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn3m   mn3  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=216 l=1 nf=36 ad=31.32 as=31.32 pd=247.32 ps=247.32
XMn3c   nd    gn3   mn3 vss sky130_fd_pr__nfet_01v8 w=216 l=0.5 nf=36 ad=31.32 as=31.32 pd=247.32 ps=247.32
XMn3s   gn3   e3    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3o   gn3   gearb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn4m   mn4  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMn4c   nd    gn4   mn4 vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMn4s   gn4   e4    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4o   gn4   e4b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn5m   mn5  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMn5c   nd    gn5   mn5 vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMn5s   gn5   e5    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5o   gn5   e5b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 50 uA a unit at Vov 0.2 V
XMp0m   mp0  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4
XMp0c   pu    vcp   mp0 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4

XMp1m   mp1  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
XMp1c   pu    gp1   mp1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
XMp1s   gp1   e1    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1o   gp1   e1    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp2m   mp2  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
XMp2c   pu    gp2   mp2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=65.8 ps=65.8
XMp2s   gp2   e2    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2o   gp2   e2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp3m   mp3  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=540 l=1 nf=54 ad=78.3 as=78.3 pd=592.2 ps=592.2
XMp3c   pu    gp3   mp3 vdd sky130_fd_pr__pfet_01v8 w=540 l=0.5 nf=54 ad=78.3 as=78.3 pd=592.2 ps=592.2
XMp3s   gp3   e3    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3o   gp3   e3    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp4m   mp4  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4
XMp4c   pu    gp4   mp4 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4
XMp4s   gp4   e4    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4o   gp4   e4    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp5m   mp5  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4
XMp5c   pu    gp5   mp5 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=26.1 pd=197.4 ps=197.4
XMp5s   gp5   e5    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp5o   gp5   e5    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwnd    nd   vss  10f
* estimated wire load
Cwpu    pu   vss  10f
* estimated wire load

* ---- Steering switches ----------------------------------------------
XMsn1   vtune dng  nd  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* 26 mV at 200 uA with vtune at 0.4 V
XMsn2   dump  dnbg nd  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMsp1   vtune upbg pu  vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* low Vt, so under 40 mV with vtune at 1.3 V and vdd at 1.71 V
XMsp2   dump  upg  pu  vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ---- Dump replica amplifier -----------------------------------------
* Low-Vt input pair and load, so the follower holds from 0.4 to 1.3 V
* at 1.71 V. The dump capacitor carries the switch current during a
* pulse, and the amplifier restores the level well within a cycle.

XMat    at   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=27.48 ps=27.48
* 50 uA tail, so the follower settles in about 3 ns into 2 pF
XMa1    ad1  vtune at  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=46.32 ps=46.32
* weak inversion, so the tail keeps headroom at 0.4 V in
XMa2    dump dump  at  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=46.32 ps=46.32
XMa3    ad1  ad1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
* low-Vt load, so the pair stays saturated at 1.3 V in
XMa4    dump ad1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
XCd1    dump vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 2 pF holds the step to 100 mV for a 1 ns pulse
Cwdump  dump vss  20f
* estimated wire load

* ---- Preset switch -------------------------------------------------
XMtn    vtune preset  vhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* under 2 k, small against R1, and little leakage once off
XMtp    vtune presetb vhold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Cwvt    vtune vss 20f
* estimated wire load

.ends whirl_cp
