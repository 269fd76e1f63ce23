# Pump: dump amplifier offset against vtune

## 1 Observation

The dump amplifier of whirl_cp holds the dump node at vtune, so that a source that is steered from dump to vtune carries no charge step. Its offset (dump minus vtune) falls by about 20 mV for each volt of vtune, from +23.4 mV at 0.4 V to -8.2 mV at 1.3 V at tt. The switch nodes' charge at each pulse follows that offset, so the static charge moves with the lock vtune. At ff and -40 C the offset rises to +51.2 mV at 0.4 V, where the amplifier's tail has left saturation (tail node 3 mV).

The figures of this note come from a DC sweep of whirl_cp at icp code 01, out of gear, with up and dn low so that every source runs into dump, and whirl_bias supplying iref (`python3 /work/runs/pump_h/amp/amp.py CP CORNER NAME`, schematic, a few seconds a run). The slope is a straight-line fit, and the window is that of whirl_vtmon (0.6 to 1.1 V).

## 2 Cause

The amplifier is a five-transistor follower: a 160/0.5 low-Vt NMOS pair on a 200 uA tail, a 40/1 low-Vt PMOS mirror, and the output tied to the pair's second gate. Its offset against the input is -1/(1 + A) of the input plus a constant, with A the loop gain. A copy of the amplifier alone, with the pump's sources absent, gives the same slope (+3.4 mV at 0.85 V, -5.2 mV at 1.3 V, /work/runs/pump_h/amp/bare_tt), so the slope is the amplifier's own gain of about 50, not the sources' output conductance. The pair's drains and the mirror's drains see the same Vds only where dump sits at the mirror's diode node, near 1.04 V at tt, which is also where the offset crosses zero.

## 3 Attempts

Every attempt keeps the current density of each device, so the bias points stay put. The attempts are listed in the following table, with the slope over the window and the offset at 0.4 V.

| Attempt | Change (copy of whirl_cp) | Run folders | Slope 0.6 to 1.1 V, tt / ff (mV/V) | Offset at 0.4 V, tt / ff (mV) |
|---|---|---|---|---|
| none | present amplifier | base_tt, base_ff | -21.0 / -20.7 | +23.4 / +51.2 |
| 1 | every length doubled (pair 320/1, mirror 80/2) | a2_long_tt, a2_long_ff | -18.0 / -18.0 | +16.1 / +34.5 |
| 2 | four times the tail (800 uA) with every width four times | a5_tail4_tt, a5_tail4_ff | -18.9 / -18.5 | +20.8 / +32.4 |
| 3 | pair 1280/1, mirror 80/2 | a3_widelong_tt, a3_widelong_ff | -18.4 / -17.9 | +12.9 / +21.1 |

The run folders are under /work/runs/pump_h/amp. In the amplifier alone, a pair of 640/2 with a mirror of 160/4 gives -11 mV/V over 0.85 to 1.3 V at tt, so gain does follow length, but slowly at these lengths.

The best figure is -17.9 mV/V at ff over the window (attempt 3, schematic), against -20.7 mV/V. None was adopted. The pair's first gate is vtune itself, and attempts 1 to 3 put 320 to 1280 um² of gate on it in place of 80 um² (about 2 to 10 pF against C2's 1.33 pF), which the loop's peaking margin cannot take, for a slope that is only 10 to 15 % smaller. The window's span of offset is 10.8 mV at tt and ff now, and 9.0 to 9.7 mV in the attempts.

## 4 Open points

A larger loop gain needs a second stage. The output cannot be cascoded, since at a 1.3 V vtune and 1.71 V the mirror has 0.41 V. A two-stage follower must still settle the dump node within one reference cycle after each pulse (note "Dump amplifier too slow for a held phase error"), and was not tried. The tail's saturation below about 0.45 V at ff and -40 C lies outside the window that the controller holds in lock.
