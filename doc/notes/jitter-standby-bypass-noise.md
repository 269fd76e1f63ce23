# Jitter bench: mirror network read with the standby bypass closed

## 1 Seen

On the tail source with the 1 MΩ gate filter and its standby bypass, the first jitter run at tt (`python3 benches/jitter.py --corner tt --dir /work/runs/core/jitter_tt`, schematic) gave a mirror network noise of 4.7e-18 A²/Hz at 1 MHz, nine times the 5.1e-19 A²/Hz of the 100 kΩ filter that the new one replaced. The mirror network term was -100.7 dBc/Hz at 1 MHz and -115.4 dBc/Hz at 3 MHz and added 0.754 ps. The diode XMD carried 60 % of the noise at 1 MHz, and the standby bypass XMh appeared among the noisy elements.

## 2 Cause

The mirror's .noise runs with vco_en low, so that nothing above the enable switch reaches the held mirror node. A low vco_en also drives hold high and closes the standby bypass, which shorts the gate filter's resistor, so in that analysis the diode and whirl_bias reached the mirror gate unfiltered. In operation hold is low and the bypass is open.

## 3 Fix

The bench now holds the internal gate of every switch across the mirror's gate filter (hold today) at its level in the unkicked run, found from the netlist as the devices with the mirror gate on a drain or source. Ports such as tail_fast are already set by the deck. The run after the fix (`--dir /work/runs/core/jitter_tt2`, same circuit) gave 9.6e-21 A²/Hz at 1 MHz and 1.1e-18 A²/Hz at 100 kHz, a mirror network term of -127.6 dBc/Hz at 1 MHz and -146.7 dBc/Hz at 3 MHz, and 0.065 ps.
