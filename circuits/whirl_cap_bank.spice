* ======================================================================
* whirl_cap_bank.spice  Four-bit binary switched MIM bank
* ======================================================================

.subckt whirl_cap_bank outp outn band3 band2 band1 band0 vdd vss

* ---- Fixed tank capacitance -------------------------------------------
* 0.79 pF across the tank sets the top band
XCfix   outp   outn          sky130_fd_pr__cap_mim_m3_1 w=19.77 l=19.77

* ---- Switched units ---------------------------------------------------
* Each unit is 120 fF a side with a 40 um switch between the two
* plates, so the switched unit keeps a Q near 80 at 2.4 GHz. The 200 k, 40 k
* and 40 k network holds the plates of a switch that is off at 0.55 vdd, to
* reverse bias its junctions, and of a switch that is on at vdd/11. The
* second harmonic rides on the plates and couples into the switch gate, so
* the plate lift, the stiff second driver and a gate decap of twice the
* switch's gate capacitance keep every oxide in the bank under 1.95 V at ff.

* bit 0, 1 unit
XCp00   outp   top0          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn00   outn   bot0          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XS0     top0   on0    bot0   vss    sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+       ad=5.8 as=7.25 pd=12.3 ps=12.9
XCg0    on0    vss           sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XRat0   vdd    top0   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbt0   top0   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRct0   off0   top0   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRab0   vdd    bot0   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbb0   bot0   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRcb0   off0   bot0   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XP0a    off0   band0  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0a    off0   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0b    on0    off0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN0b    on0    off0   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 1, 2 units
XCp10   outp   top1          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp11   outp   top1          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn10   outn   bot1          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn11   outn   bot1          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XS1     top1   on1    bot1   vss    sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+       ad=11.6 as=13.05 pd=14.6 ps=15.2
XCg1    on1    vss           sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XRat1   vdd    top1   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbt1   top1   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRct1   off1   top1   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRab1   vdd    bot1   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbb1   bot1   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRcb1   off1   bot1   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XP1a    off1   band1  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1a    off1   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1b    on1    off1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN1b    on1    off1   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 2, 4 units
XCp20   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp21   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp22   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp23   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn20   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn21   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn22   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn23   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XS2     top2   on2    bot2   vss    sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+       ad=23.2 as=24.65 pd=19.3 ps=19.9
XCg2    on2    vss           sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRat2   vdd    top2   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbt2   top2   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRct2   off2   top2   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRab2   vdd    bot2   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbb2   bot2   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRcb2   off2   bot2   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XP2a    off2   band2  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2a    off2   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b    on2    off2   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN2b    on2    off2   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 3, 8 units
XCp30   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp31   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp32   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp33   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp34   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp35   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp36   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCp37   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn30   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn31   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn32   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn33   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn34   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn35   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn36   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XCn37   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.61 l=7.61
XS3     top3   on3    bot3   vss    sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=47.85 pd=28.6 ps=29.1
XCg3    on3    vss           sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRat3   vdd    top3   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbt3   top3   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRct3   off3   top3   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRab3   vdd    bot3   vss    sky130_fd_pr__res_high_po_0p35 l=200
XRbb3   bot3   vss    vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XRcb3   off3   bot3   vss    sky130_fd_pr__res_high_po_0p35 l=39.2
XP3a    off3   band3  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3a    off3   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3b    on3    off3   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN3b    on3    off3   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* ---- Wire loads -------------------------------------------------------
* estimated wire load, 50 um of tank route
Cwop    outp   vss    20f
Cwon    outn   vss    20f

.ends whirl_cap_bank
