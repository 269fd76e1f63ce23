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
XMnr    nr     vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* unit sink, Vov 0.15 V at 50 uA
XMnrc   vbn    iref   nr     vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* unit cascode

XMnk    nk     vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* copy of the unit for the PMOS reference
XMnkc   vcp    iref   nk     vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* same Vds as every output sink
XRp     vbp  vcp  vss  sky130_fd_pr__res_high_po_0p69 l=7.4
* 0.2 V at 50 uA
XMpr    pr     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
* unit source, Vov 0.2 V at 50 uA
XMprc   vbp    vcp    pr     vdd  sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
* unit cascode, Vov 0.14 V

Cwvbn   vbn   vss  20f
Cwvbp   vbp   vdd  20f
Cwiref  iref  vss  20f
Cwvcp   vcp   vss  20f
* estimated wire loads

* ---- Enable and code controls -----------------------------------------
XIpre   preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
XAk     en presetb vss vss vdd vdd live sky130_fd_sc_hd__and2_1
XAkg    live gear  vss vss vdd vdd liveg sky130_fd_sc_hd__and2_1

XIc0    icp0   vss vss vdd vdd e1    sky130_fd_sc_hd__inv_1
XIc1    e1     vss vss vdd vdd e1b   sky130_fd_sc_hd__inv_1
XIc2    icp1   vss vss vdd vdd e2b   sky130_fd_sc_hd__inv_1
XIc3    e2b    vss vss vdd vdd e2    sky130_fd_sc_hd__inv_1

* ---- Switch drivers -------------------------------------------------
XMua    xu     up     nau    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
* NAND of up and live, then an even and an odd branch of equal depth. The
* odd branch starts with an inverter and the even one with a transmission
* gate sized to the same delay, so the vtune and dump gates of each pair
* cross together. A few ps of skew between the branches moves the charge
* at zero error by about 1.5 fC a ps at 0.8 mA (doc/notes/pump-four-times.md).
XMub    nau    live   vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMuc    xu     up     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMud    xu     live   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMue    e1u    vdd    xu     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
* always-on transmission gate of the even branch, trimmed against XMug
XMuf    e1u    vss    xu     vdd  sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=0.551 as=0.551 pd=4.09 ps=4.09
XMug    o1u    xu     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMuh    o1u    xu     vdd    vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMuin   e2u    e1u    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMuip   e2u    e1u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMujn   o2u    o1u    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMujp   o2u    o1u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMumn   o2u    e2u    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMump   o2u    e2u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMuon   e2u    o2u    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMuop   e2u    o2u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMukn   upbg   e2u    vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* last stage, 0.45 pF of switch gate and dummy with 25 ps edges
XMukp   upbg   e2u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMuln   upg    o2u    vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMulp   upg    o2u    vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64

XMda    xd     dn     nad    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
* the down chain is an exact copy of the up chain, so both pairs change
* over at the same instant at every corner
XMdb    nad    live   vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMdc    xd     dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=0.5104 as=0.5104 pd=3.81 ps=3.81
XMdd    xd     live   vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=0.5104 as=0.5104 pd=3.81 ps=3.81
XMde    e1d    vdd    xd     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XMdf    e1d    vss    xd     vdd  sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=0.551 as=0.551 pd=4.09 ps=4.09
XMdg    o1d    xd     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMdh    o1d    xd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMdin   e2d    e1d    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdip   e2d    e1d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMdjn   o2d    o1d    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdjp   o2d    o1d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMdmn   o2d    e2d    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMdmp   o2d    e2d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdon   e2d    o2d    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMdop   e2d    o2d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdkn   dnbg   e2d    vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMdkp   dnbg   e2d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMdln   dng    o2d    vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMdlp   dng    o2d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64

XMuga   xug    up     naug   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gear copies of both chains, every finger repeated twice so they carry
* the first chains' narrow-width corner. liveg holds them still out of
* gear, their vtune switches off and their sources on the dump side.
XMugb   naug   liveg  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMugc   xug    up     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMugd   xug    liveg  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMuge   e1ug   vdd    xug    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMugf   e1ug   vss    xug    vdd  sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMugg   o1ug   xug    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMugh   o1ug   xug    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMugin  e2ug   e1ug   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMugip  e2ug   e1ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMugjn  o2ug   o1ug   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMugjp  o2ug   o1ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMugmn  o2ug   e2ug   vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMugmp  o2ug   e2ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMugon  e2ug   o2ug   vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMugop  e2ug   o2ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMugkn  upbgg  e2ug   vss    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMugkp  upbgg  e2ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3
XMugln  upgg   o2ug   vss    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMuglp  upgg   o2ug   vdd    vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3

XMdga   xdg    dn     nadg   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdgb   nadg   liveg  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdgc   xdg    dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=7.04 l=0.15 nf=2 ad=1.021 as=1.021 pd=7.62 ps=7.62
XMdgd   xdg    liveg  vdd    vdd  sky130_fd_pr__pfet_01v8 w=7.04 l=0.15 nf=2 ad=1.021 as=1.021 pd=7.62 ps=7.62
XMdge   e1dg   vdd    xdg    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdgf   e1dg   vss    xdg    vdd  sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMdgg   o1dg   xdg    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdgh   o1dg   xdg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdgin  e2dg   e1dg   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMdgip  e2dg   e1dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMdgjn  o2dg   o1dg   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMdgjp  o2dg   o1dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMdgmn  o2dg   e2dg   vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdgmp  o2dg   e2dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMdgon  e2dg   o2dg   vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdgop  e2dg   o2dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMdgkn  dnbgg  e2dg   vss    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMdgkp  dnbgg  e2dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3
XMdgln  dngg   o2dg   vss    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMdglp  dngg   o2dg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3

Cwupbg  upbg  vss  20f
Cwupg   upg   vss  20f
Cwdnbg  dnbg  vss  20f
Cwdng   dng   vss  20f
Cwupbgg upbgg vss  40f
Cwupgg  upgg  vss  40f
Cwdnbgg dnbgg vss  40f
Cwdngg  dngg  vss  40f
* estimated wire loads

* ---- Source groups --------------------------------------------------
* 50 uA a unit at Vov 0.15 V
* Units of 50 uA. The first slice holds base 13, icp0 low 3 and icp1 high 4
* units, and the gear slice exactly twice each on nodes of its own (ndg,
* pug). Every source stays on. Out of gear the gear slice runs into the
* dump node, so gear changes only which switches steer and moves no bias
* node. The groups are switched by icp at their cascode gates, so the
* mirror gates vbn and vbp carry no switch.

XMn0m   mn0    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=312 l=1 nf=52 ad=45.24 as=45.24 pd=327.1 ps=327.1
* base of 13 units: code 01 keeps 1.5 MHz where the lock band's gain is
* lowest (fast, 125 C) while code 00 stays at 16 units
XMn0c   nd     iref   mn0    vss  sky130_fd_pr__nfet_01v8 w=312 l=0.5 nf=52 ad=45.24 as=45.24 pd=327.1 ps=327.1
XMn1m   mn1    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMn1c   nd     gn1    mn1    vss  sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMn1s   gn1    e1     iref   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn1o   gn1    e1b    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn2m   mn2    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.6 ps=100.6
XMn2c   nd     gn2    mn2    vss  sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=13.92 pd=100.6 ps=100.6
XMn2s   gn2    e2     iref   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn2o   gn2    e2b    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn3m   mn3    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=624 l=1 nf=104 ad=90.48 as=90.48 pd=654.2 ps=654.2
XMn3c   ndg    iref   mn3    vss  sky130_fd_pr__nfet_01v8 w=624 l=0.5 nf=104 ad=90.48 as=90.48 pd=654.2 ps=654.2
XMn4m   mn4    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24 ad=20.88 as=20.88 pd=151 ps=151
XMn4c   ndg    gn4    mn4    vss  sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=24 ad=20.88 as=20.88 pd=151 ps=151
XMn4s   gn4    e1     iref   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn4o   gn4    e1b    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn5m   mn5    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=27.84 as=27.84 pd=201.3 ps=201.3
XMn5c   ndg    gn5    mn5    vss  sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=32 ad=27.84 as=27.84 pd=201.3 ps=201.3
XMn5s   gn5    e2     iref   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMn5o   gn5    e2b    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29

* 50 uA a unit at Vov 0.2 V
XMp0m   mp0    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=780 l=1 nf=78 ad=113.1 as=113.1 pd=802.6 ps=802.6
XMp0c   pu     vcp    mp0    vdd  sky130_fd_pr__pfet_01v8 w=780 l=0.5 nf=78 ad=113.1 as=113.1 pd=802.6 ps=802.6
XMp1m   mp1    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMp1c   pu     gp1    mp1    vdd  sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMp1s   gp1    e1     vcp    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp1o   gp1    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp2m   mp2    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=247 ps=247
XMp2c   pu     gp2    mp2    vdd  sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=34.8 pd=247 ps=247
XMp2s   gp2    e2     vcp    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp2o   gp2    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp3m   mp3    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1560 l=1 nf=156 ad=226.2 as=226.2 pd=1605 ps=1605
XMp3c   pug    vcp    mp3    vdd  sky130_fd_pr__pfet_01v8 w=1560 l=0.5 nf=156 ad=226.2 as=226.2 pd=1605 ps=1605
XMp4m   mp4    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=52.2 pd=370.4 ps=370.4
XMp4c   pug    gp4    mp4    vdd  sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=370.4 ps=370.4
XMp4s   gp4    e1     vcp    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp4o   gp4    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp5m   mp5    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=480 l=1 nf=48 ad=69.6 as=69.6 pd=493.9 ps=493.9
XMp5c   pug    gp5    mp5    vdd  sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.9 ps=493.9
XMp5s   gp5    e2     vcp    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMp5o   gp5    e2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29

Cwnd    nd    vss  20f
Cwpu    pu    vss  20f
Cwndg   ndg   vss  40f
Cwpug   pug   vss  40f
* estimated wire loads

* ---- Steering switches ----------------------------------------------
XMsn1   vtune  dng    nd     vss  sky130_fd_pr__nfet_01v8 w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.6 ps=132.6
* drawn as large as the PMOS pair, so both pairs load their drivers alike
XMsn2   dump   dnbg   nd     vss  sky130_fd_pr__nfet_01v8 w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMsp1   vtune  upbg   pu     vdd  sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.6 ps=132.6
* low Vt, so under 40 mV at 0.8 mA with vtune at 1.3 V and vdd at 1.71 V
XMsp2   dump   upg    pu     vdd  sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.6 ps=132.6

XMfp1   vtune  upg    vtune  vdd  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
* three eighths of the switch, driven by the opposite phase, so the gate
* edges of the vtune switches leave vtune still within each pulse
XMfn1   vtune  dnbg   vtune  vss  sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMfp2   dump   upbg   dump   vdd  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
* the same on the dump side, so each driver output sees one switch and one
* dummy of its own type
XMfn2   dump   dng    dump   vss  sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMfp1g  vtune  upgg   vtune  vdd  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMfn1g  vtune  dnbgg  vtune  vss  sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMfp2g  dump   upbgg  dump   vdd  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMfn2g  dump   dngg   dump   vss  sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMsn1g  vtune  dngg   ndg    vss  sky130_fd_pr__nfet_01v8 w=256 l=0.35 nf=32 ad=37.12 as=37.12 pd=265.3 ps=265.3
* gear pair, two copies of the first pair's fingers
XMsn2g  dump   dnbgg  ndg    vss  sky130_fd_pr__nfet_01v8 w=256 l=0.35 nf=32 ad=37.12 as=37.12 pd=265.3 ps=265.3
XMsp1g  vtune  upbgg  pug    vdd  sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=32 ad=37.12 as=37.12 pd=265.3 ps=265.3
XMsp2g  dump   upgg   pug    vdd  sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 nf=32 ad=37.12 as=37.12 pd=265.3 ps=265.3

* ---- Gear offset trim -----------------------------------------------
* In gear the static charge per unit of pump current leaves the settled
* offset 1 to 4 ps above its value out of gear, because vtune moves within
* each pulse, a term in the square of the current (pump-four-times.md,
* section 3.3). A small source from the units' own reference adds its
* charge into vtune in gear only and into the dump node out of gear, so
* the in-gear offset moves by Ib T / Igear, a fixed time at every corner.
XMbm1   bm1    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two 1.5 um devices in series: 0.48 / 0.45 / 0.52 uA at tt / ss / ff per
* 50 uA of reference, 2.5 ps against the 1.95 mA of gear at code 01
XMbm2   bl     vbp    bm1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkg    liveg  vss vss vdd vdd livegb sky130_fd_sc_hd__inv_1
XMbs1   vtune  livegb bl     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
* minimum switches: a fraction of a fC at each gear change
XMbs2   dump   liveg  bl     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13

* ---- Dump replica amplifier -----------------------------------------
XMat    at     vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.6 ps=100.6
* 200 uA tail, four times the former amplifier for four times the current
XMa1    ad1    vtune  at     vss  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3
* weak inversion, so the tail keeps headroom at 0.4 V in
XMa2    dump   dump   at     vss  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=169.3 ps=169.3
XMa3    ad1    ad1    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
* low-Vt load, so the pair stays saturated at 1.3 V in
XMa4    dump   ad1    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XCd1    dump vss sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
* 8 pF holds the step to 100 mV for a 1 ns pulse at 0.8 mA
Cwdump  dump vss  40f

* ---- Preset switch -------------------------------------------------
* While C1 charges, vtune trails the tap by Rs / (R1 + Rs) of C1's distance
* from it, so a preset from 0 V within 1 us needs Rs times the tap voltage
* under about 85 ohm V at every tap and corner.
XMtn    vtune  prn    vhold  vss  sky130_fd_pr__nfet_01v8_lvt w=88 l=0.25 nf=11 ad=12.76 as=12.76 pd=91.19 ps=91.19
* low Vt, 49 ohm at the middle tap at ss, -40 C, 1.71 V. At 0.15 um
* it passed 0.27 uA off from the top tap into a discharged vtune at ff,
* 125 C, 1.71 V, and 18 nA at 0.25 um.
XMtp    vtune  prp    vhold  vdd  sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24 ad=27.84 as=27.84 pd=198.96 ps=198.96
* sized at 0.95 V, ss, -40 C, 1.71 V, where the NMOS gives out (88 ohm)

* Each gate turns on hard and off on a 25 to 90 ns ramp from a copy of the
* reference, slow against the hold's follower, so the channel charge drains
* into vhold while the switch still conducts. Hard edges left up to 1.5 mV
* on C1 at the top tap.
XMpna   prn    presetb pns   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMpnb   pns    vbn    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
* 2 uA
XMpnp   prn    presetb vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMppn   prp    preset vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMppa   pps    preset vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMppb   prp    vbp    pps    vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
* 7 uA, next to the gate, since with the switch device there the hold
* deck of tap 63 at ff found no operating point
Cwvt    vtune vss 20f

.ends whirl_cp
