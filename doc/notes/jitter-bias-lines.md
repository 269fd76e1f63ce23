# Core gate bias noise in the VCO phase noise

## 1 Observation

With the bias lines in the jitter estimate, the free-running VCO phase noise at tt is -99.8 dBc/Hz at 1 MHz and -118.5 dBc/Hz at 3 MHz, a figure of merit of 156.3 and 165.4 dBc/Hz, against the design's aim of at least 182 dBc/Hz. Nearly all of it comes from the core gate's bias line (vg), whose term alone is -118.9 dBc/Hz at 3 MHz and adds 0.84 ps to the integrated jitter. The figures are estimates from simulated sensitivities and device noise (`python3 benches/jitter.py --corner C --dir /work/runs/noise/C`, schematic). The model bench at tt, with its fitted loop, gives 0.750 ps for the core gate's line and 0.744 ps for all lines (`python3 benches/model.py --corner tt --dir /work/runs/noise/model_tt`).

The terms of each line at each corner are listed in the following table. The sensitivity is the change of frequency for a step of 5 mV on the line's node, and the jitter is the line's own frequency noise through the loop's high-pass. The sum takes the correlation between the lines into account, so it is not the root sum of the lines.

| Line (node) | df/dV tt, ss, ff (MHz/V) | L(3 MHz) tt, ss, ff (dBc/Hz) | Jitter tt, ss, ff (ps) |
|---|---|---|---|
| vbvar (chana, from whirl_bias) | -23.7, -26.2, -27.0 | -152.7, -153.5, -150.2 | 0.025, 0.032, 0.019 |
| Channel a bias (chana, 10 k) | -23.7, -26.2, -27.0 | -158.2, -158.0, -156.5 | 0.008, 0.011, 0.007 |
| Channel b bias (chanb, 6 k over 194 k) | -102.8, -101.6, -104.4 | -149.9, -150.3, -149.0 | 0.024, 0.031, 0.017 |
| Varactor gates (2 k each, common mode) | 90.9, 91.2, 104.7 | -142.9, -142.1, -142.9 | 0.021, 0.028, 0.016 |
| vg (core gate, 50 k from whirl_bias) | 167.0, 168.7, 183.4 | -118.9, -119.5, -117.8 | 0.835, 1.038, 0.606 |
| All lines | | -118.9, -119.6, -117.8 | 0.829, 1.030, 0.601 |

## 2 Cause

The core gate moves the oscillator's amplitude, and the amplitude moves its frequency. A step of 5 mV on the core gate at tt raised the differential amplitude by 3.9 mV (of 680 mV) and the frequency by 0.84 MHz, so the core gate is a control input nearly twice as strong as vtune. The same conversion of amplitude into frequency gives the tail mirror its dc ISF (doc/notes/jitter-tail-mirror-flicker.md).

The core gate is fed from vg of whirl_bias through 50 kΩ into 2 pF, a corner near 1.6 MHz. At 1 MHz the noise on it comes from the beta multiplier of whirl_bias (xmp3 30 %, xrs 16 %, xmn1 13 %, xmpg 12 %, xmn2 10 %), which reaches vg through the PTAT share of its current, and above the corner the 50 kΩ resistor's own noise takes the largest share (29 % at 10 MHz). The 50 kΩ resistor's own term is -113.7 dBc/Hz at 1 MHz and -130.4 dBc/Hz at 3 MHz, against -100.3 and -119.2 dBc/Hz from whirl_bias.

## 3 Checks

The sensitivity was checked once at tt without a forced node, by a step of 5 mV in series with the vg pin and a reading 240 to 300 ns later (`python3 /work/runs/noise/vg_check/check.py`, 110 s of CPU). It gave 175.5 MHz/V against the bench's 167.0 MHz/V, where the core gate is held by a source. The varactor gates' figure agrees with the Kvco of the lock setting within 4 % at tt (90.9 against 87.5 MHz/V).

## 4 Fix

This stays open, because whirl_vco_core and whirl_bias belong to the VCO and bias designs. A what-if at tt, with twenty times the core gate's capacitor (40 pF) and today's sensitivities, moves the vg line to -122.1 dBc/Hz at 1 MHz and -142.7 dBc/Hz at 3 MHz, and all lines to -139.5 dBc/Hz at 3 MHz (`python3 /work/runs/noise/whatif_cg/whatif.py`, a copy of the tt netlist, not a change to the design). Such a capacitor costs about 0.02 mm² and a 2 µs bias time constant at power-up, which the start-up budget must then hold. A quieter vg (a filter inside whirl_bias) or an amplitude that depends less on the core gate would act on the same term.
