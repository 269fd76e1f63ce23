* ======================================================================
* vco_tail.sp  Steering share of the drawn tail pair at 2.4 GHz
* ======================================================================
* The tank is two sine sources at the VCO's own amplitude around vdd, the
* coil's centre tap. The pair's drains see the core's source network, its
* C1 and C2/2 units and a copy of its transistor, which holds their level
* as in the oscillator. Drain currents are read through 0 V meters, since
* an extracted netlist renames the devices.

.param amp = 0.666
.param ftank = 2.4e9

* ---- Supplies and controls ---------------------------------------------
Vdd     vdd    0      {vdd}
* whirl_bias's 50 uA into ibias, as in the vco bench's stand-ins
Iibias  vdd    ibias  50u
Ven     vco_en 0      {vdd}
Vfast   tail_fast 0   0
* trim code 01, the nominal tail
Vtrim1  itail1 0      0
Vtrim0  itail0 0      {vdd}

* ---- Tank at the VCO's amplitude (vco bench at tt, 0.666 V) ------------
Vtankp  outp   0      sin({vdd} {amp} {ftank})
Vtankn  outn   0      sin({vdd} {-amp} {ftank})

* ---- Core's source network ---------------------------------------------
Vvg     vg     0      1.40
XM1     outp   vg     sp     0      sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61
XM2     outn   vg     sn     0      sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80
+       ad=58 as=59.5 pd=59 ps=61
XC1p    outp   sp            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC1n    outn   sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC2a    sp     sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XC2b    sp     sn            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- Pair under test ----------------------------------------------------
Vmeterp sp     spd    0
Vmetern sn     snd    0
Xdut    spd    snd    outp   outn   ibias  vco_en tail_fast itail1 itail0
+       vdd    0      whirl_vco_tail

.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* 50 steps a period, 48 periods, the last 12 read
tran 8.333p 20n 0 8.333p
wrdata tail_steer.dat v(outp) i(Vmeterp) i(Vmetern)
.endc
.end
