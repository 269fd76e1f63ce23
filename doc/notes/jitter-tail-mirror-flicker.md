# Tail mirror flicker in the VCO phase noise

## 1 Observation

The free-running VCO phase noise at 3 MHz is -132.5 dBc/Hz at tt (`python3 benches/jitter.py --corner tt --dir build/runs/jitter/tt`, schematic), which gives a figure of merit of 179.6 dBc/Hz. The published noise-shifting oscillator reaches 184.6 dBc/Hz ("A Noise-Shifting Differential Colpitts VCO", Section VI). The largest single term at 3 MHz is the tail mirror (Msa, Msb and Ms0 of whirl_vco_tail) at -135.7 dBc/Hz, ahead of the core pair at -138.2 dBc/Hz.

## 2 Cause

The mirror carries the whole 7 mA at all times, so its noise is not shifted by the tail pair. A charge kicked into the mirror node moves the oscillator's phase with a dc ISF of 0.093, because a change of tail current changes the amplitude and the amplitude moves the frequency through the varactors. The mirror's flicker density is 8e-18 A²/Hz at 1 kHz with a slope near 1/f^0.84, and with that dc ISF its up-converted flicker stays above its own thermal term up to about 4 MHz. The mirror gate filter does not remove the noise of the reference diode, as was first assumed here, because its corner (near 150 kHz today) lies inside the band where the up-converted noise counts. The diode, the filter resistor and whirl_bias reach the mirror through it, and Section 4 gives what they add.

## 3 Effect and fix

The loop suppresses the VCO below its bandwidth, so the mirror devices alone add only 0.06 ps to the integrated jitter at tt. With the network of Section 4 the mirror term adds 0.38 ps, and no row of the specification fails. The figure of merit is recorded, not bound. The mirror devices are 0.5 µm long, and twice the length and width at the same current would lower their flicker density by about 6 dB. The bias without a tail current source described in "Cross-coupled LC oscillator biased without a tail current source" (Fig. 3 and Fig. 4) would remove the term, at the cost of the current's tracking over corners. This stays open, because whirl_vco_tail belongs to the VCO design.

The gate filter that this note describes (100 kΩ into about 11 pF, a pole near 150 kHz) has since been moved to 1 MΩ into about 20 pF, a pole near 8 kHz (Tail source gate filter and its bypass, section 1).

Note that the ISF reads the phase 8 to 12 cycles after each kick, so the slow part of the amplitude-to-phase conversion, with time constants of tens of ns, is left out (doc/notes/jitter-isf.md, Section 4). The mirror's up-converted flicker is therefore, if anything, underestimated below a few MHz.

## 4 Tail source network

The mirror's term now holds the noise of the whole tail source. whirl_bias and the diode, gate filter, mirror and trims of whirl_vco_tail are run in .noise with the mirror node held at its level in the unkicked run and its current sensed, and with the enable switch off, so nothing above the mirror reaches the sensed node (doc/notes/jitter-isf.md, Section 1.5). The network's current noise at the mirror node is listed in the following table beside that of the mirror devices at the same bias. The shares are those of the network at tt.

| Frequency | Network tt, ss, ff (A²/Hz) | Mirror devices at tt (A²/Hz) | Largest shares of the network at tt |
|---|---|---|---|
| 100 kHz | 3.1e-17, 2.8e-17, 3.6e-17 | 1.5e-19 | diode 54 %, filter resistor 28 %, whirl_bias 18 % |
| 1 MHz | 5.1e-19, 4.2e-19, 6.6e-19 | 2.5e-20 | filter resistor 69 %, diode 19 %, whirl_bias 12 % |
| 10 MHz | 4.1e-21, 3.6e-21, 4.9e-21 | 5.9e-21 | filter resistor 90 %, diode 5 %, whirl_bias 3 % |

The network exceeds the mirror devices' own noise by about 200 times at 100 kHz and 20 times at 1 MHz, and it sets the mirror's term up to a few MHz. Its slow part reaches the phase through the mirror's dc ISF (0.091 at tt), as the devices' flicker does. The mirror's term before and after is listed in the following table, from `python3 benches/jitter.py --corner C --dir /work/runs/noise/C` (schematic, hand loop of 1.97 / 1.63 / 2.81 MHz).

| Figure | tt | ss | ff |
|---|---|---|---|
| Mirror devices only, L at 100 kHz, 1 MHz, 3 MHz (dBc/Hz) | -96.0, -123.4, -135.6 | -102.3, -128.1, -139.1 | -94.8, -122.5, -135.0 |
| With the network, L at 100 kHz, 1 MHz, 3 MHz (dBc/Hz) | -73.6, -111.2, -129.8 | -80.0, -117.8, -135.3 | -72.6, -109.8, -128.7 |
| Mirror devices only, jitter (ps) | 0.061 | 0.041 | 0.052 |
| With the network, jitter (ps) | 0.378 | 0.216 | 0.307 |

Above the filter's corner the filter resistor's thermal noise falls only as the square of the corner over the offset, so a lower corner made by a larger resistor into the same capacitor lowers the term above the corner in proportion to the resistance. The core gate's bias line, not the mirror, now sets the VCO's noise at 1 and 3 MHz (doc/notes/jitter-bias-lines.md).

