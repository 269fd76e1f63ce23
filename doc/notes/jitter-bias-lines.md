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

The tail pair's own gate bias was not among these lines yet, and the mirror's figures of that run came from the earlier 100 kΩ tail filter (Section 5).

## 2 Cause

The core gate moves the oscillator's amplitude, and the amplitude moves its frequency. A step of 5 mV on the core gate at tt raised the differential amplitude by 3.9 mV (of 680 mV) and the frequency by 0.84 MHz, so the core gate is a control input nearly twice as strong as vtune. The same conversion of amplitude into frequency gives the tail mirror its dc ISF (doc/notes/jitter-tail-mirror-flicker.md).

The core gate is fed from vg of whirl_bias through 50 kΩ into 2 pF, a corner near 1.6 MHz. At 1 MHz the noise on it comes from the beta multiplier of whirl_bias (xmp3 30 %, xrs 16 %, xmn1 13 %, xmpg 12 %, xmn2 10 %), which reaches vg through the PTAT share of its current, and above the corner the 50 kΩ resistor's own noise takes the largest share (29 % at 10 MHz). The 50 kΩ resistor's own term is -113.7 dBc/Hz at 1 MHz and -130.4 dBc/Hz at 3 MHz, against -100.3 and -119.2 dBc/Hz from whirl_bias.

## 3 Checks

The sensitivity was checked once at tt without a forced node, by a step of 5 mV in series with the vg pin and a reading 240 to 300 ns later (`python3 /work/runs/noise/vg_check/check.py`, 110 s of CPU). It gave 175.5 MHz/V against the bench's 167.0 MHz/V, where the core gate is held by a source. The varactor gates' figure agrees with the Kvco of the lock setting within 4 % at tt (90.9 against 87.5 MHz/V).

## 4 Fix

The core gate now takes vg through 4 MΩ (res_high_po_0p35, 3980 µm) into 5 pF (a 50 µm MIM square), with about 1 pF of the core pair's gates beside it, a pole near 6 kHz. A transmission gate (nfet_01v8_lvt and pfet_01v8, 2/0.15 µm each) shorts the resistor while tail_fast is high and opens about 1.4 µs after it falls. The sizes follow from two limits. Above the pole whirl_bias's noise falls as the square of the pole over the offset, so a pole near 6 kHz removes it about 44 dB at 1 MHz, and the resistor's own noise falls as 1/(R C²). The capacitor is charged through the bypass from whirl_bias's vg output, which sources about 20 µA through about 30 kΩ, so a larger capacitor delays the start and leaves the gate short of vg when tail_fast falls (vco-core-gate-startup.md, vco-core-gate-release.md). The filter costs about 0.006 mm².

A filter inside whirl_bias was not chosen, because the series resistor at the core gate then adds its own noise unfiltered (the 50 kΩ alone gave -113.7 dBc/Hz at 1 MHz) and the 300 µm route to the core stays open to coupling. A filter at the gate removes both and keeps the large capacitor beside the devices that it grounds. A lower sensitivity was not chosen either. The 180 MHz/V come from the amplitude, which the core gate sets, and from the varactors' conversion of amplitude into frequency, and cutting them by the 30 dB needed would mean an amplitude loop or another varactor bias, with new start-up, stress and Kvco figures.

The figures at each corner are listed in the following table, from `python3 benches/jitter.py --corner C --dir /work/runs/core/final_jitter_C` (schematic, hand loop; 415 / 330 / 402 s of user CPU at tt / ss / ff). The oscillator's own terms are the core pair, tail pair, tail source and tank together. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt | ss | ff |
|---|---|---|---|
| df/dV of the core gate (MHz/V) | 179.0 | 177.9 | 196.5 |
| Core gate line, L(1 MHz) (dBc/Hz) | -125.3 | -127.5 | -122.9 |
| Core gate line, L(3 MHz) (dBc/Hz) | -144.4 | -146.7 | -141.6 |
| Core gate line, jitter (ps) | 0.059 | 0.064 | 0.052 |
| Oscillator's own terms, L(1 MHz) (dBc/Hz) | -120.0 | -121.9 | -119.2 |
| Oscillator's own terms, L(3 MHz) (dBc/Hz) | -131.9 | -132.3 | -131.8 |
| df/dV of the tail pair's gates (MHz/V) | -97.1 | -125.8 | -103.3 |
| Tail pair's gate line, L(1 MHz) (dBc/Hz) | -106.7 | -104.7 | -106.0 |
| Tail pair's gate line, L(3 MHz) (dBc/Hz) | -126.0 | -124.4 | -124.7 |
| Tail pair's gate line, jitter (ps) | 0.397 | 0.676 | 0.296 |
| All lines, L(1 MHz) (dBc/Hz) | -105.7 | -104.0 | -104.7 |
| All lines, jitter (ps) | 0.450 | 0.731 | 0.343 |
| VCO free-running, L(1 MHz) / L(3 MHz) (dBc/Hz) | -105.5 / -124.1 | -104.0 / -123.1 | -104.6 / -122.8 |
| Figure of merit at 1 MHz / 3 MHz (dBc/Hz) | 162.1 / 171.2 | 160.3 / 170.0 | 161.2 / 169.9 |
| Loop jitter (ps) | 0.603 | 0.892 | 0.504 |

The core gate's line fell by about 25 dB at 1 MHz at tt and by 24 to 27 dB at 3 MHz at every corner, and its jitter from 0.84 / 1.04 / 0.61 ps to 0.06 / 0.06 / 0.05 ps. It lies 12.5 / 14.4 / 9.8 dB under the oscillator's own terms at 3 MHz, but only 5.4 / 5.6 / 3.7 dB under them at 1 MHz, so the aim of a line well below them at 1 MHz is not met yet. Most of what is left at 1 MHz is not vg's noise. At 1 MHz whirl_bias gives 82 % of the line at tt, most of it from the multiplier (xmp3, xrs, xmn1, xmn2), and it reaches the gate from the tail pair, whose gate bias it moves (Section 5), through the core devices' gate-to-source capacitance. A what-if with the pair's gate bias filtered (Section 5) moved the core gate line to -131.5 dBc/Hz at 1 MHz and -150.9 dBc/Hz at 3 MHz at tt, 11.5 and 19 dB under the oscillator's own terms. The attempts are listed in the following table.

| Attempt | Core gate line at tt, L(1 MHz) | Result | Run folder |
|---|---|---|---|
| 1 MΩ into 20 pF, PMOS bypass | -135.6 dBc/Hz | start-up fails, gate at 0.94 V 2.2 µs after release | /work/runs/core/jitter_tt2, powerup_tt |
| 4 MΩ into 5 pF, transmission gate opened with tail_fast | -125.3 dBc/Hz | gate left 15 mV under vg, 2.8 MHz low for tens of µs | /work/runs/core/jitter_tt3, powerup_tt2 |
| 2 MΩ into 10 pF, delayed opening | not run (about -131 estimated) | gate 108 / 209 / 39 mV under vg's level when tail_fast falls at tt / ss / ff | /work/runs/core/release10 |
| 4 MΩ into 5 pF, delayed opening (adopted) | -125.3 dBc/Hz | start-up as before, 0.1 to 0.2 mV step at the opening | /work/runs/core/final_jitter_tt, release |

A larger capacitor makes the gate stiffer against the pair's coupling, but it is charged through the same 20 µA from whirl_bias, which already holds the gate 19 to 43 mV under its level when the amplitude wait ends with 5 pF. The cure is at the pair's gate bias.

## 5 Tail pair's gate line

The tail pair's gates take their bias from the ibias pin through 20 kΩ each (whirl_vco_tail), so whirl_bias's noise on ibias reaches them with a corner near 1 MHz set by the 20 kΩ and the 7.2 pF coupling capacitors. The line moves the tail node and the pair's share of the current, and its sensitivity is -181.9 / -185.6 / -202.7 MHz/V at tt / ss / ff, read with current injected at the gates (jitter-isf.md, Section 1.6; the model bench's jitter stage on the fit of the CI run of 3b24818, /work/runs/i22/s2_*). It is the largest term of the VCO at 1 and 3 MHz and adds 0.671 / 0.963 / 0.734 ps. The figures of this note's tables were read with the ibias pin forced 5 mV high against a free twin, which gave about half that sensitivity, and are optimistic in the pair line's share (note "Jitter: the tail pair's gate line read against a forced twin"). Of its noise at 1 MHz (/work/runs/core/jitter_tt2) 96 % comes from whirl_bias (xmp3 37 %, xrs 20 %, xmn1 16 %, xmn2 12 % at tt), 3 % from the 7 kΩ and the diode, and 1 % from the 20 kΩ resistors.

A what-if at tt with the pair's gate resistors fed from a node filtered by 1 MΩ into 20 pF from the ibias pin (a copy of the tt netlist, `SIGNOFF_NETLIST=/work/runs/core/whatif_pair2/cells.spice python3 benches/jitter.py`, run folder /work/runs/core/whatif_pair2/run, not a change to the design) gave the figures of the following table.

| Figure at tt | Design | What-if |
|---|---|---|
| Tail pair's gate line, L(1 MHz) / L(3 MHz) (dBc/Hz) | -106.7 / -126.0 | -127.4 / -141.6 |
| Core gate line, L(1 MHz) / L(3 MHz) (dBc/Hz) | -125.3 / -144.4 | -131.5 / -150.9 |
| VCO free-running, L(1 MHz) / L(3 MHz) (dBc/Hz) | -105.5 / -124.1 | -118.2 / -130.9 |
| Figure of merit at 3 MHz (dBc/Hz) | 171.2 | 177.9 |
| Loop jitter (ps) | 0.603 | 0.407 |

Such a filter needs a bypass on tail_fast as the core gate's does. Even then the figure of merit stays short of 182 dBc/Hz, since the tail source's network (-134.7 dBc/Hz at 3 MHz at tt) and the core pair (-137.5 dBc/Hz) set -131.9 dBc/Hz together with the tank and tail pair.
