* ======================================================================
* whirl_pll.spice  WHIRL clock generator, leaves wired together
* ======================================================================

.subckt whirl_pll ref_in band3 band2 band1 band0 itail1 itail0 icp1 icp0
+ gear cp_en preset vco_en tail_fast div_sync gate_en vt_code5 vt_code4
+ vt_code3 vt_code2 vt_code1 vt_code0 clk_out clk_div wide vt_lo vt_hi
+ vt_above vtune vdd vss

* ---------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------
Xbias   ibias iref vg vpre vbvar vdd vss                       whirl_bias

* ---------------------------------------------------------------------
* Oscillator and its clock buffers
* ---------------------------------------------------------------------
Xvco    vtune band3 band2 band1 band0 itail1 itail0 vco_en tail_fast ibias
+       vg vbvar outp outn clkp clkn vdd vss                   whirl_vco

* ---------------------------------------------------------------------
* Feedback divider
* ---------------------------------------------------------------------
Xdiv2   clkp rst2 clk_half vdd vss                             whirl_div2
Xdiv12  clk_half clkp clkn ref div_sync rst2 clk_div vdd vss   whirl_div12

* ---------------------------------------------------------------------
* Phase detector, pump, filter and vtune window
* ---------------------------------------------------------------------
Xref    ref_in ref vdd vss                                     whirl_refbuf
Xpfd    ref clk_div rst2 up upb dn dnb wide vdd vss            whirl_pfd
Xcp     up upb dn dnb cp_en preset gear icp1 icp0 iref vhold vtune vdd vss
+                                                              whirl_cp
Xlpf    vtune gear vdd vss                                     whirl_lpf
Xmon    vtune vt_lo vt_hi vdd vss                              whirl_vtmon

* ---------------------------------------------------------------------
* Tune-voltage hold
* ---------------------------------------------------------------------
Xhold   vtune vt_code5 vt_code4 vt_code3 vt_code2 vt_code1 vt_code0
+       vhold vt_above vdd vss                                 whirl_vtdac

* ---------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------
Xgate   clkn gate_en vco_en clk_gated vdd vss                  whirl_gate
Xout    clk_gated clk_out vdd vss                              whirl_outbuf

.ends whirl_pll
