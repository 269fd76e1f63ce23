# VCO: tail current lifted at the restart after a long standby

## 1 Seen

With the tail gate filter moved to 1 MΩ into about 20 pF, whirl_vco was restarted at tt from the operating point with vco_en low (band 7, vtune 0.9 V, whirl_bias), which is the state that a standby much longer than the filter leaves. The mirror gate rose 21 mV above the diode within 20 ns of vco_en rising, and the tail current reached 8.30 mA with 0.79 V of amplitude a side, against 6.61 mA and 0.635 V settled. The 1 MΩ would have taken the gate back over tens of µs. The filter before the change (100 kΩ into about 11 pF) did the same at a larger size: 39 mV, 9.8 mA and 0.92 V, decaying over about 1 µs. The runs are /work/runs/tail/restart/new and base (schematic, 200 ns, `ngspice -b restart.sp`, 28 and 26 s of user CPU).

## 2 Cause

While vco_en is low the mirror drains fall to vss, and the mirror devices move from saturation to the linear region, so the gate needs more charge at the same voltage. Behind a filter that is slow against the standby, the gate takes that charge from the diode and rests on the diode's voltage. When vco_en rises the drains return to about 0.4 V and the same charge lifts the gate. The amplitude then rises with the current, and the peak gate voltage of the buffers and the tail pair, which at ff is within 1 mV of its 1.95 V row, would be exceeded for as long as the gate stays lifted.

## 3 Fix

A second low-Vt switch (XMh, 2/0.15 µm) across the filter resistor is driven by the node hold, which follows the inverse of vco_en through 1 MΩ into 2 pF. It shorts the resistor through the standby and opens 0.4 to 0.8 µs after vco_en rises, as hold falls through its threshold, so the lifted charge drains into the diode first. The same restart then gave 6.4 mV at most, 0.15 mV after 200 ns and -0.31 mV once XMh was off, and the tail current settled at 6.61 mA within about 200 ns, with a 7.6 mA peak at 20 ns (/work/runs/tail/restart/new2, 1.5 µs, 176 s of user CPU). The -0.31 mV left by XMh's turn-off is about 0.4 % of the tail current and decays with the filter. The restart was run at tt only.
