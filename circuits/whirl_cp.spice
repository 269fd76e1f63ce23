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
* The NMOS pair is drawn as large as the PMOS pair and driven by the same
* cell, so the up and down switches change over within about 15 ps. A
* switch that leads its partner steps vtune by tens of millivolts, and the
* large source and sink drains then share charge with vtune. With a 4x
* smaller NMOS pair on buf_4 the down switch led by 90 ps and the charge
* at zero error was 14 fC a cycle at tt.

XBup    upa  vss vss vdd vdd upg  sky130_fd_sc_hd__buf_16
XBupb   upba vss vss vdd vdd upbg sky130_fd_sc_hd__buf_16
XBdn    dna  vss vss vdd vdd dng  sky130_fd_sc_hd__buf_16
XBdnb   dnba vss vss vdd vdd dnbg sky130_fd_sc_hd__buf_16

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
* mirror gates vbn and vbp carry no switch. Weights in units of 100 uA are
* base 3, icp0 low 1 and icp1 high 1, and three times each in gear. Each
* output unit is two reference units wide, so Icp is twice the 50 uA
* reference share and R1 is half the reference resistor.

* 100 uA a unit at Vov 0.15 V
XMn0m   mn0  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88
XMn0c   nd    iref  mn0 vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88

XMn1m   mn1  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMn1c   nd    gn1   mn1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMn1s   gn1   e1    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1o   gn1   e1b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn2m   mn2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMn2c   nd    gn2   mn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMn2s   gn2   e2    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2o   gn2   e2b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn3m   mn3  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=432 l=1 nf=72 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMn3c   ndg    gn3   mn3 vss sky130_fd_pr__nfet_01v8 w=432 l=0.5 nf=72 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMn3s   gn3   e3    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3o   gn3   gearb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn4m   mn4  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88
XMn4c   ndg    gn4   mn4 vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88
XMn4s   gn4   e4    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4o   gn4   e4b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMn5m   mn5  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88
XMn5c   ndg    gn5   mn5 vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=20.88 pd=164.88 ps=164.88
XMn5s   gn5   e5    iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5o   gn5   e5b   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 100 uA a unit at Vov 0.2 V
XMp0m   mp0  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8
XMp0c   pu    vcp   mp0 vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8

XMp1m   mp1  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=131.6 ps=131.6
XMp1c   pu    gp1   mp1 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=131.6 ps=131.6
XMp1s   gp1   e1    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1o   gp1   e1    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp2m   mp2  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=131.6 ps=131.6
XMp2c   pu    gp2   mp2 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=131.6 ps=131.6
XMp2s   gp2   e2    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2o   gp2   e2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp3m   mp3  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=1080 l=1 nf=108 ad=156.6 as=156.6 pd=1184.4 ps=1184.4
XMp3c   pug    gp3   mp3 vdd sky130_fd_pr__pfet_01v8 w=1080 l=0.5 nf=108 ad=156.6 as=156.6 pd=1184.4 ps=1184.4
XMp3s   gp3   e3    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3o   gp3   e3    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp4m   mp4  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8
XMp4c   pug    gp4   mp4 vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8
XMp4s   gp4   e4    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4o   gp4   e4    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMp5m   mp5  vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8
XMp5c   pug    gp5   mp5 vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=394.8 ps=394.8
XMp5s   gp5   e5    vcp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp5o   gp5   e5    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwnd    nd   vss  10f
* estimated wire load
Cwpu    pu   vss  10f
* estimated wire load

* ---- Steering switches ----------------------------------------------
XMsn1   vtune dng  nd  vss sky130_fd_pr__nfet_01v8 w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* same size as the PMOS pair, so both pairs load their drivers alike
XMsn2   dump  dnbg nd  vss sky130_fd_pr__nfet_01v8 w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMsp1   vtune upbg pu  vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* low Vt, so under 40 mV with vtune at 1.3 V and vdd at 1.71 V
XMsp2   dump  upg  pu  vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* ---- Gear switches -------------------------------------------------
* The gear groups drive their own nodes pug and ndg through a second
* steering pair three times as wide, whose gates come from three copies
* of the first pair's gate and driver cells in parallel. Every switch
* then carries the same current density with the same edges in and out
* of gear, so the static charge scales with the current and the static
* phase offset holds when gear drops. Out of gear both gear switches
* rest on the dump side, where their sources carry no current.

XAlg    live gear  vss vss vdd vdd liveg  sky130_fd_sc_hd__and2_1
XNlg    live gear  vss vss vdd vdd livegb sky130_fd_sc_hd__nand2_1

XAupg1  up   liveg  vss vss vdd vdd upga1  sky130_fd_sc_hd__and2_1
XOupbg1 upb  livegb vss vss vdd vdd upbga1 sky130_fd_sc_hd__or2_1
XAdng1  dn   liveg  vss vss vdd vdd dnga1  sky130_fd_sc_hd__and2_1
XOdnbg1 dnb  livegb vss vss vdd vdd dnbga1 sky130_fd_sc_hd__or2_1
XBupg1  upga1  vss vss vdd vdd upgg  sky130_fd_sc_hd__buf_16
XBupbg1 upbga1 vss vss vdd vdd upbgg sky130_fd_sc_hd__buf_16
XBdng1  dnga1  vss vss vdd vdd dngg  sky130_fd_sc_hd__buf_16
XBdnbg1 dnbga1 vss vss vdd vdd dnbgg sky130_fd_sc_hd__buf_16

XAupg2  up   liveg  vss vss vdd vdd upga2  sky130_fd_sc_hd__and2_1
XOupbg2 upb  livegb vss vss vdd vdd upbga2 sky130_fd_sc_hd__or2_1
XAdng2  dn   liveg  vss vss vdd vdd dnga2  sky130_fd_sc_hd__and2_1
XOdnbg2 dnb  livegb vss vss vdd vdd dnbga2 sky130_fd_sc_hd__or2_1
XBupg2  upga2  vss vss vdd vdd upgg  sky130_fd_sc_hd__buf_16
XBupbg2 upbga2 vss vss vdd vdd upbgg sky130_fd_sc_hd__buf_16
XBdng2  dnga2  vss vss vdd vdd dngg  sky130_fd_sc_hd__buf_16
XBdnbg2 dnbga2 vss vss vdd vdd dnbgg sky130_fd_sc_hd__buf_16

XAupg3  up   liveg  vss vss vdd vdd upga3  sky130_fd_sc_hd__and2_1
XOupbg3 upb  livegb vss vss vdd vdd upbga3 sky130_fd_sc_hd__or2_1
XAdng3  dn   liveg  vss vss vdd vdd dnga3  sky130_fd_sc_hd__and2_1
XOdnbg3 dnb  livegb vss vss vdd vdd dnbga3 sky130_fd_sc_hd__or2_1
XBupg3  upga3  vss vss vdd vdd upgg  sky130_fd_sc_hd__buf_16
XBupbg3 upbga3 vss vss vdd vdd upbgg sky130_fd_sc_hd__buf_16
XBdng3  dnga3  vss vss vdd vdd dngg  sky130_fd_sc_hd__buf_16
XBdnbg3 dnbga3 vss vss vdd vdd dnbgg sky130_fd_sc_hd__buf_16

XMsn1g  vtune dngg  ndg vss sky130_fd_pr__nfet_01v8 w=192 l=0.35 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
XMsn2g  dump  dnbgg ndg vss sky130_fd_pr__nfet_01v8 w=192 l=0.35 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
XMsp1g  vtune upbgg pug vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
XMsp2g  dump  upgg  pug vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92

Cwndg   ndg  vss  10f
* estimated wire load
Cwpug   pug  vss  10f
* estimated wire load

* ---- Dump replica amplifier -----------------------------------------
* Low-Vt input pair and load, so the follower holds from 0.4 to 1.3 V
* at 1.71 V. The dump capacitor carries the switch current during a
* pulse, and the amplifier restores the level well within a cycle.

XMat    at   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=54.96 ps=54.96
* 100 uA tail, so the follower settles in about 3 ns into 4 pF
XMa1    ad1  vtune at  vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=92.64 ps=92.64
* weak inversion, so the tail keeps headroom at 0.4 V in
XMa2    dump dump  at  vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=92.64 ps=92.64
XMa3    ad1  ad1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
* low-Vt load, so the pair stays saturated at 1.3 V in
XMa4    dump ad1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
XCd1    dump vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
* 4 pF holds the step to 100 mV for a 1 ns pulse
Cwdump  dump vss  20f
* estimated wire load

* ---- Preset switch -------------------------------------------------
XMtn    vtune preset  vhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* under 2 k, small against R1, and little leakage once off
XMtp    vtune presetb vhold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Cwvt    vtune vss 20f
* estimated wire load

.ends whirl_cp
