* ======================================================================
* whirl_vco.spice  Noise-shifting Colpitts VCO with clock buffers
* ======================================================================

.subckt whirl_vco vtune band3 band2 band1 band0 itail1 itail0 vco_en tail_fast
+ ibias vg vbvar outp outn clkp clkn vdd vss

* ---- Tank -------------------------------------------------------------
Xcoil   outp outn vdd vss                                      whirl_coil
Xvar    outp outn vtune vbvar vdd vss                          whirl_varactor
Xbank   outp outn band3 band2 band1 band0 vdd vss              whirl_cap_bank

* ---- Active part ------------------------------------------------------
Xcore   outp outn sp sn vg tail_fast vdd vss                   whirl_vco_core
Xtail   sp sn outp outn ibias vco_en tail_fast itail1 itail0 vdd vss
+                                                              whirl_vco_tail

* ---- Clock buffers ----------------------------------------------------
Xbufp   outp clkp vdd vss                                      whirl_vco_buf
Xbufn   outn clkn vdd vss                                      whirl_vco_buf

.ends whirl_vco
