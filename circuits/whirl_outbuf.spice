* ======================================================================
* whirl_outbuf.spice  Tapered CMOS buffer into the output load
* ======================================================================

.subckt whirl_outbuf in out vdd vss

* ---- Stages ----------------------------------------------------------

* taper of about 3.2 from the gate output, PMOS 2.3 times wider for equal edges
xs1n   st1    in     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1p   st1    in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15 nf=1  ad=1.01 as=1.01 pd=7.58 ps=7.58
xs2n   st2    st1    vss    vss  sky130_fd_pr__nfet_01v8 w=5     l=0.15 nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6
xs2p   st2    st1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=11    l=0.15 nf=1  ad=3.19 as=3.19 pd=22.6 ps=22.6
xs3n   st3    st2    vss    vss  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=3  ad=4.64 as=4.64 pd=33.7 ps=33.7
xs3p   st3    st2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=36    l=0.15 nf=3  ad=10.4 as=10.4 pd=73.7 ps=73.7
* 58 ps rise, 52 ps fall (10 to 90 %) into 250 fF at ss
xs4n   out    st3    vss    vss  sky130_fd_pr__nfet_01v8 w=40    l=0.15 nf=8  ad=11.6 as=11.6 pd=84.6 ps=84.6
xs4p   out    st3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=100   l=0.15 nf=8  ad=29 as=29 pd=205 ps=205

* ---- Wire loads ------------------------------------------------------

* estimated wire load, 10 um between stages
cw2   st2   vss 2f
* estimated wire load, 20 um into the last stage
cw3   st3   vss 4f

.ends whirl_outbuf
