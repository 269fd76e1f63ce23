# Tail mirror flicker in the VCO phase noise

## 1 Observation

The free-running VCO phase noise at 3 MHz is -132.5 dBc/Hz at tt (`python3 benches/jitter.py --corner tt --dir build/runs/jitter/tt`, schematic), which gives a figure of merit of 179.6 dBc/Hz. The published noise-shifting oscillator reaches 184.6 dBc/Hz ("A Noise-Shifting Differential Colpitts VCO", Section VI). The largest single term at 3 MHz is the tail mirror (Msa, Msb and Ms0 of whirl_vco_tail) at -135.7 dBc/Hz, ahead of the core pair at -138.2 dBc/Hz.

## 2 Cause

The mirror carries the whole 7 mA at all times, so its noise is not shifted by the tail pair. A charge kicked into the mirror node moves the oscillator's phase with a dc ISF of 0.093, because a change of tail current changes the amplitude and the amplitude moves the frequency through the varactors. The mirror's flicker density is 8e-18 A²/Hz at 1 kHz with a slope near 1/f^0.84, and with that dc ISF its up-converted flicker stays above its own thermal term up to about 4 MHz. The mirror gate filter (100 k, about 11 pF) removes the noise of the reference diode, but not that of the mirror devices.

## 3 Effect and fix

The loop suppresses the VCO below its 2.6 MHz bandwidth, so the VCO adds only 0.08 ps to the integrated jitter, and no row of the specification fails. The figure of merit is recorded, not bound. The mirror devices are 0.5 µm long, and twice the length and width at the same current would lower their flicker density by about 6 dB. The bias without a tail current source described in "Cross-coupled LC oscillator biased without a tail current source" (Fig. 3 and Fig. 4) would remove the term, at the cost of the current's tracking over corners. This stays open, because whirl_vco_tail belongs to the VCO design.

The gate filter that this note describes (100 kΩ into about 11 pF, a pole near 150 kHz) has since been moved to 1 MΩ into about 20 pF, a pole near 8 kHz (Tail source gate filter and its bypass, section 1).

Note that the ISF reads the phase 8 to 12 cycles after each kick, so the slow part of the amplitude-to-phase conversion, with time constants of tens of ns, is left out (doc/notes/jitter-isf.md, Section 4). The mirror's up-converted flicker is therefore, if anything, underestimated below a few MHz.
