* ======================================================================
* whirl_coil.spice  Centre-tapped tank coil, pi model
* ======================================================================

.subckt whirl_coil a b ct vss

* ---- Windings ---------------------------------------------------------
* Series R is omega L / 11 at 2.4 GHz, so each half has Q = 11 there.
La      a      a_mid    1.1n
Ra      a_mid  ct       1.508
Lb      b      b_mid    1.1n
Rb      b_mid  ct       1.508

* ---- Oxide and substrate ---------------------------------------------
* 40 fF oxide capacitance under each end
Xoxa    a      suba     sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
Xoxb    b      subb     sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* 60 fF substrate capacitance under each end
Xsuba   suba   vss      sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
Xsubb   subb   vss      sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
* substrate resistance, also the DC path that the capacitors lack
Rsuba   suba   vss      10k
Rsubb   subb   vss      10k

.ends whirl_coil
