* ======================================================================
* whirl_gate.spice  Glitch-free output gate at the VCO rate
* ======================================================================

.subckt whirl_gate clk gate_en vco_en out vdd vss

* ---- Clock phases ----------------------------------------------------

* drives six pass pairs and the second phase
xic1n  clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
xic1p  clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6
* drives six pass pairs
xic2n  clkd   clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xic2p  clkd   clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* The output NOR runs one inverter behind the flip-flop clock, which
* gives the latch two inverter delays more to settle. The latch path
* (pass pair and NAND) must stay slower than this inverter, or the last
* pulse of a burst is cut short.
* own phase for the output NOR, as xic2
xicon  clkn   clkd   vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xicop  clkn   clkd   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load, 20 um of clock route
cwcb  clkb  vss 4f
* estimated wire load, 20 um of clock route
cwcd  clkd  vss 4f
* estimated wire load, 10 um of clock route
cwcn  clkn  vss 2f

* ---- Clear -----------------------------------------------------------

* static control, minimum size
xir1n  rst    vco_en vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xir1p  rst    vco_en vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xir2n  clrb   rst    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xir2p  clrb   rst    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Retiming flip-flops ---------------------------------------------

* Static master-slave pairs. The master NAND and the slave NOR carry the
* clear, so every storage node is driven to the closed state while
* vco_en is low, whatever the clock is doing.
* input pass pair, sized for 3.1 GHz at ss
xtm1n  gate_en clkb   mst1   vss  sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 nf=1  ad=0.186 as=0.186 pd=1.86 ps=1.86
xtm1p  gate_en clkd   mst1   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
* series NMOS widened to match the PMOS pull-up
xam1na mstb1  mst1   amid1  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xam1nb amid1  clrb   vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xam1pa mstb1  mst1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xam1pb mstb1  clrb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum keeper, the input pair overrides it
xim1n  mfb1   mstb1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xim1p  mfb1   mstb1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfm1n  mfb1   clkd   mst1   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfm1p  mfb1   clkb   mst1   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

xts1n  mstb1  clkd   slv1   vss  sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 nf=1  ad=0.186 as=0.186 pd=1.86 ps=1.86
xts1p  mstb1  clkb   slv1   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
* series PMOS doubled for the rising edge
xos1na q1     slv1   vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xos1nb q1     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xos1pa q1     slv1   omid1  vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 nf=1  ad=0.696 as=0.696 pd=5.38 ps=5.38
xos1pb omid1  rst    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 nf=1  ad=0.696 as=0.696 pd=5.38 ps=5.38
xis1n  sfb1   q1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xis1p  sfb1   q1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfs1n  sfb1   clkb   slv1   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfs1p  sfb1   clkd   slv1   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, same sizes
xtm2n  q1     clkb   mst2   vss  sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 nf=1  ad=0.186 as=0.186 pd=1.86 ps=1.86
xtm2p  q1     clkd   mst2   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xam2na mstb2  mst2   amid2  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2nb amid2  clrb   vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2pa mstb2  mst2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xam2pb mstb2  clrb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xim2n  mfb2   mstb2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xim2p  mfb2   mstb2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfm2n  mfb2   clkd   mst2   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfm2p  mfb2   clkb   mst2   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

xts2n  mstb2  clkd   slv2   vss  sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 nf=1  ad=0.186 as=0.186 pd=1.86 ps=1.86
xts2p  mstb2  clkb   slv2   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xos2na q2     slv2   vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xos2nb q2     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xos2pa q2     slv2   omid2  vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 nf=1  ad=0.696 as=0.696 pd=5.38 ps=5.38
xos2pb omid2  rst    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 nf=1  ad=0.696 as=0.696 pd=5.38 ps=5.38
xis2n  sfb2   q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xis2p  sfb2   q2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfs2n  sfb2   clkb   slv2   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfs2p  sfb2   clkd   slv2   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Latch, transparent while clk is low -----------------------------

* wider than the flip-flop pairs, the latch path sets the top rate
xtln   q2     clkb   lat    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtlp   q2     clkd   lat    vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1  ad=0.377 as=0.377 pd=3.18 ps=3.18
* settles latb inside the low phase at 3.1 GHz ss
xalna  latb   lat    lmid   vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
xalnb  lmid   clrb   vss    vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
xalpa  latb   lat    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xalpb  latb   clrb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum keeper
xiln   lfb    latb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xilp   lfb    latb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfln   lfb    clkd   lat    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xflp   lfb    clkb   lat    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Output AND ------------------------------------------------------

* out = clk and lat, as a NOR of clkn and latb so that both edges of out
* come from clkn alone.
* series PMOS four times the NMOS for equal edges into the buffer
xnona  out    clkn   vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xnonb  out    latb   vss    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xnopa  out    clkn   nmid   vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=1  ad=2.32 as=2.32 pd=16.6 ps=16.6
xnopb  nmid   latb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=1  ad=2.32 as=2.32 pd=16.6 ps=16.6

* estimated wire load, 20 um to the output buffer
cwout out   vss 4f

.ends whirl_gate
