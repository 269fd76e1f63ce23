# Varactor channel bias at the wrong level

whirl_bias first gave vbvar as vpre plus the Vsg of a diode-connected
pfet_01v8 replica (1.450 V at tt, 1.289 V at ss, 1.524 V at ff, from
`python3 benches/bias.py`). That followed a first estimate of the varactor's
needs. The varactor bench then showed that the pfet_01v8 device (W/L 160/0.5,
nwell at vdd) centres its C-V curve at vtune = vbvar - 0.95 V, so 1.45 V put
the lock point near 0.5 V, at the edge of the pump's linear range.

A replica cannot reach the level that is needed, because 0.85 V plus |Vth| is
above vdd - 50 mV at every corner. The fix takes vbvar from the 35/36 tap of
the bias ladder that already sets vpre, through one ladder unit and a 0.8 pF
MIM, so vbvar = vdd - 50 mV (1.750 V at tt from `python3 benches/bias.py
--corner tt`). Because vdd and |Vth| move together over the three corners
(high supply with cold devices, low supply with hot ones), the C-V centre
then stays near 0.8 V at tt, ss and ff. At the crossings (ss cold, ff hot
at low supply) it does not track, and the vtune check of the calibration
must absorb the shift; that is recorded by the vco bench's lock_vtune_v.
