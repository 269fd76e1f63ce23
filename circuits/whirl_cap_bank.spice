* ======================================================================
* whirl_cap_bank.spice  Four-bit binary switched MIM bank
* ======================================================================

.subckt whirl_cap_bank outp outn band3 band2 band1 band0 vdd vss

* ---- Fixed tank capacitance -------------------------------------------
* 0.53 pF across the tank sets the top band together with the bank's own
* wiring on the extracted layout. It is drawn as two halves in anti-parallel, so each tank net carries one
* bottom plate. Together with the unit size it places the smallest band
* step at ff and the largest at ss of the VCO bench inside their rows with
* the same margin.
XCfixp  outp   outn          sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XCfixn  outn   outp          sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35

* ---- Switched units ---------------------------------------------------
* Each unit is about 105 fF a side with a 40 um switch between the two
* plates, so the switched unit keeps a Q above 80 at 2.4 GHz. The 200 k, 40 k
* and 40 k network holds the plates of a switch that is off at 0.55 vdd, to
* reverse bias its junctions, and of a switch that is on at vdd/11. The
* second harmonic rides on the plates and couples into the switch gate, so
* the plate lift, the stiff second driver and a gate decap of twice the
* switch's gate capacitance keep every oxide in the bank under 1.95 V at ff.
* The resistors are drawn as straight strips in series (200 um as ten of
* 20 um, 39.2 um as two of 19.6 um), and are listed here the same way.

* A capacitance from a switch-side plate to vss does not follow the MIM
* corner, so it makes the step grow at ss and shrink at ff faster than the
* units do. The layout therefore ties the track shields and a sheet under
* each column to the tank net of their side, which puts most of the plate
* wiring in parallel with the units instead. Each bit's track and shields
* differ, so the unit sides (7.08, 7.00, 7.05, 7.11 um for bits 0 to 3) are
* set until every bit's step per unit matches on the extracted layout.

* bit 0, 1 unit
XCp00   outp   top0          sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
XCn00   outn   bot0          sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
XS0     top0   on0    bot0   vss    sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+       ad=5.8 as=7.25 pd=12.3 ps=12.9
XCg0    on0    vss           sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XRat0a  vdd    rat0_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0b  rat0_1 rat0_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0c  rat0_2 rat0_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0d  rat0_3 rat0_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0e  rat0_4 rat0_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0f  rat0_5 rat0_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0g  rat0_6 rat0_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0h  rat0_7 rat0_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0i  rat0_8 rat0_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat0j  rat0_9 top0   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbt0a  top0   rbt0_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbt0b  rbt0_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct0a  off0   rct0_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct0b  rct0_1 top0   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRab0a  vdd    rab0_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0b  rab0_1 rab0_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0c  rab0_2 rab0_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0d  rab0_3 rab0_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0e  rab0_4 rab0_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0f  rab0_5 rab0_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0g  rab0_6 rab0_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0h  rab0_7 rab0_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0i  rab0_8 rab0_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab0j  rab0_9 bot0   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbb0a  bot0   rbb0_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbb0b  rbb0_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb0a  off0   rcb0_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb0b  rcb0_1 bot0   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XP0a    off0   band0  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0a    off0   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0b    on0    off0   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN0b    on0    off0   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 1, 2 units
XCp10   outp   top1          sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XCp11   outp   top1          sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XCn10   outn   bot1          sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XCn11   outn   bot1          sky130_fd_pr__cap_mim_m3_1 w=7.00 l=7.00
XS1     top1   on1    bot1   vss    sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+       ad=11.6 as=13.05 pd=14.6 ps=15.2
XCg1    on1    vss           sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XRat1a  vdd    rat1_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1b  rat1_1 rat1_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1c  rat1_2 rat1_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1d  rat1_3 rat1_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1e  rat1_4 rat1_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1f  rat1_5 rat1_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1g  rat1_6 rat1_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1h  rat1_7 rat1_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1i  rat1_8 rat1_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat1j  rat1_9 top1   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbt1a  top1   rbt1_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbt1b  rbt1_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct1a  off1   rct1_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct1b  rct1_1 top1   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRab1a  vdd    rab1_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1b  rab1_1 rab1_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1c  rab1_2 rab1_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1d  rab1_3 rab1_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1e  rab1_4 rab1_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1f  rab1_5 rab1_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1g  rab1_6 rab1_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1h  rab1_7 rab1_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1i  rab1_8 rab1_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab1j  rab1_9 bot1   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbb1a  bot1   rbb1_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbb1b  rbb1_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb1a  off1   rcb1_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb1b  rcb1_1 bot1   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XP1a    off1   band1  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1a    off1   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1b    on1    off1   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN1b    on1    off1   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 2, 4 units
XCp20   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCp21   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCp22   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCp23   outp   top2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCn20   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCn21   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCn22   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XCn23   outn   bot2          sky130_fd_pr__cap_mim_m3_1 w=7.05 l=7.05
XS2     top2   on2    bot2   vss    sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+       ad=23.2 as=24.65 pd=19.3 ps=19.9
XCg2    on2    vss           sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRat2a  vdd    rat2_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2b  rat2_1 rat2_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2c  rat2_2 rat2_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2d  rat2_3 rat2_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2e  rat2_4 rat2_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2f  rat2_5 rat2_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2g  rat2_6 rat2_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2h  rat2_7 rat2_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2i  rat2_8 rat2_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat2j  rat2_9 top2   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbt2a  top2   rbt2_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbt2b  rbt2_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct2a  off2   rct2_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct2b  rct2_1 top2   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRab2a  vdd    rab2_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2b  rab2_1 rab2_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2c  rab2_2 rab2_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2d  rab2_3 rab2_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2e  rab2_4 rab2_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2f  rab2_5 rab2_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2g  rab2_6 rab2_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2h  rab2_7 rab2_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2i  rab2_8 rab2_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab2j  rab2_9 bot2   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbb2a  bot2   rbb2_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbb2b  rbb2_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb2a  off2   rcb2_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb2b  rcb2_1 bot2   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XP2a    off2   band2  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2a    off2   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2b    on2    off2   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN2b    on2    off2   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

* bit 3, 8 units
XCp30   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp31   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp32   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp33   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp34   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp35   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp36   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCp37   outp   top3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn30   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn31   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn32   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn33   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn34   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn35   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn36   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XCn37   outn   bot3          sky130_fd_pr__cap_mim_m3_1 w=7.11 l=7.11
XS3     top3   on3    bot3   vss    sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=47.85 pd=28.6 ps=29.1
XCg3    on3    vss           sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRat3a  vdd    rat3_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3b  rat3_1 rat3_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3c  rat3_2 rat3_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3d  rat3_3 rat3_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3e  rat3_4 rat3_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3f  rat3_5 rat3_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3g  rat3_6 rat3_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3h  rat3_7 rat3_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3i  rat3_8 rat3_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRat3j  rat3_9 top3   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbt3a  top3   rbt3_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbt3b  rbt3_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct3a  off3   rct3_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRct3b  rct3_1 top3   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRab3a  vdd    rab3_1 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3b  rab3_1 rab3_2 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3c  rab3_2 rab3_3 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3d  rab3_3 rab3_4 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3e  rab3_4 rab3_5 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3f  rab3_5 rab3_6 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3g  rab3_6 rab3_7 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3h  rab3_7 rab3_8 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3i  rab3_8 rab3_9 vss    sky130_fd_pr__res_high_po_0p35 l=20
XRab3j  rab3_9 bot3   vss    sky130_fd_pr__res_high_po_0p35 l=20
XRbb3a  bot3   rbb3_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRbb3b  rbb3_1 vss    vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb3a  off3   rcb3_1 vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XRcb3b  rcb3_1 bot3   vss    sky130_fd_pr__res_high_po_0p35 l=19.6
XP3a    off3   band3  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3a    off3   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3b    on3    off3   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=10.3 ps=15.5
XN3b    on3    off3   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+       ad=1.16 as=2.32 pd=5.2 ps=10.3

.ends whirl_cap_bank
