# Jitter estimate from the impulse sensitivity function

## 1 Method

The random jitter and phase noise of WHIRL are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here comes from a noise simulation of the running circuit, and the jitter of a noiseless run is never given as random jitter. benches/jitter.py combines three parts at one corner: the impulse sensitivity function (ISF) of each oscillator noise source from charge kicks in a transient, the drain-current noise of each device from .noise at the bias points of a steady cycle, and the loop's other sources shaped by the linear loop of whirl/loop.py.

### 1.1 ISF

The oscillator is whirl_vco with coil, bank, varactors, both clock buffers and whirl_bias, built by the functions of benches/vco.py. It runs in the band whose frequency at 0.85 V is nearest 2.40 GHz, at the vtune where that band gives 2.40 GHz. One unkicked transient and one kicked transient for each source are run with trap and 200 steps a cycle (2.08 ps). Each kicked run holds 32 kicks, the first at 20 ns and one every 5 ns (12 cycles), and kick k lands k/32 of a cycle after a rising zero crossing of v(outp) - v(outn). A kick is a trapezoid current pulse, 8 ps wide at half height, that carries 0.5 % of qmax. qmax is the differential tank charge at the peak, C_diff times twice the amplitude a side, with C_diff from the coil's 2.2 nH at the carrier (2.79 pC at tt).

The phase is the mean offset of the zero crossings of both directions against the unkicked run, over the 4 cycles that end a quarter period before a kick. The step of each kick is the change of that mean to the one before the next kick, so it is read 8 to 12 cycles after the kick, and Γ(τ) = Δφ qmax / Δq. The sources are listed in the following table. M2 and M4 are M1 and M3 half a cycle later, so each is counted twice.

| Source | Kick into, out of | Devices | Copies | Noise density |
|---|---|---|---|---|
| core | outp, sp | M1 of whirl_vco_core | 2 | .noise at the bias points |
| tail | sp, tail | M3 of whirl_vco_tail | 2 | .noise at the bias points |
| mirror | mirror, vss | Msa, Msb and Ms0 of whirl_vco_tail | 1 | .noise at the bias points |
| tank | outp, outn | coil, varactors, bank and buffers | 1 | 4kT Re(Y) of the passive tank at the carrier, from AC |

### 1.2 Noise-modulating function

The node voltages of every source device are taken at 32 instants of the last whole cycle before the first kick. A copy of each device at each instant has its terminals held by sources at those voltages, and its drain current is sensed by a zero-volt source. .noise runs with the sparse solver, because KLU breaks .noise, and gives each copy's drain-current noise as its own contribution. The thermal part is the total less the flicker part at 100 MHz, and the flicker part is read at 1 kHz with its slope from 1 kHz to 100 kHz. The noise-modulating function α(τ) is the square root of the thermal density over its peak, and the effective ISF is Γ_eff = Γ α.

### 1.3 Phase noise

Each source gives

    L_thermal(f) = mean[(Γ/qmax)² S_th(τ)] / (2 (2π f)²)
    L_flicker(f) = mean[(Γ/qmax) √S_fl(τ, f)]² / (2 (2π f)²)

The first is equation (1) of "A Noise-Shifting Differential Colpitts VCO" (Section II) with the effective ISF of its equation (2), written with the densities themselves in place of α. The second keeps only the dc part of the effective ISF, which sets the up-conversion of low-frequency noise (same paper, Section III, after "A General Theory of Phase Noise in Electrical Oscillators"). The sum of all sources is the free-running VCO phase noise, and the figure of merit is

    FOM = -L(3 MHz) + 20 log(f0 / 3 MHz) - 10 log(P / 1 mW)

with P the VCO's own supply power (core, tail and reference diode, buffers excluded).

### 1.4 Loop

The loop's sources are modelled as listed in the following table. Each L(f) is single-sideband, and rms jitter = sqrt(2 ∫ L(f) df) / (2π f0) from 10 kHz to 40 MHz.

| Source | Model |
|---|---|
| VCO | free-running sum of Section 1.3, times \|1 / (1 + G)\|² |
| Pump | .noise of whirl_cp (whirl_bias supplying iref) with both switches steered to vtune at the lock vtune and icp code 01. The thermal part is weighted by the PFD on-time share and the flicker part by its square, and the current acts as a reference phase 2π i / Icp |
| R1 | 4kT R1 in series with C1, reaching vtune through C2 with the pump open, then Kvco and 1 / (1 + G) |
| Divider and PFD | white edge jitter of 20 gate stages (14 on the divided path, 6 on the reference path), each the kit's inv_1 at fan-out 4. One stage moves an edge by sqrt(S_i t / 2) / I, with S_i from .noise at the switching point with the output held at vdd/2, and t = vdd / slope and I read where a real edge crosses vdd/2 |
| Reference | flat -150 dBc/Hz at 100 MHz, an assumption about the source |

The sources at the reference input reach the output as N² \|H\|², with H the closed-loop phase transfer. A hand run uses a loop with the measured Kvco and Icp (code 01) and the nominal filter (19 kΩ, 40 pF, 1.33 pF), and the model bench passes its own loop for the corner through `estimate()`. A corner takes about 6.5 minutes of one core at tt, of which the five oscillator transients take about 4 minutes.

## 2 Results

The figures of the schematic at each corner are listed in the following table, from `python3 benches/jitter.py --corner C --dir build/runs/jitter/C`. The per-source figures are held to the jitter budget of the design. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt | ss | ff | Budget or limit |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.491 | 0.603 | 0.421 | 1.5 (1.2 at tt, stretch) |
| VCO (ps) | 0.081 | 0.096 | 0.097 | 0.45 |
| Pump (ps) | 0.434 | 0.547 | 0.330 | 0.2 (missed) |
| R1 (ps) | 0.107 | 0.133 | 0.081 | 0.1 (missed at tt and ss) |
| Divider and PFD (ps) | 0.133 | 0.157 | 0.181 | 0.4 |
| Reference (ps) | 0.129 | 0.113 | 0.138 | 0.15 |
| Free-running VCO at 3 MHz (dBc/Hz) | -132.5 | -131.3 | -130.9 | |
| Core pair at 3 MHz (dBc/Hz) | -138.2 | -134.2 | -140.5 | |
| Tail pair at 3 MHz (dBc/Hz) | -140.9 | -138.5 | -140.8 | |
| Tail mirror at 3 MHz (dBc/Hz) | -135.7 | -139.0 | -132.2 | |
| Tank loss at 3 MHz (dBc/Hz) | -142.9 | -140.6 | -143.5 | |
| Figure of merit (dBc/Hz) | 179.6 | 178.4 | 177.6 | |
| VCO power (mW) | 12.77 | 12.72 | 13.48 | |
| Lock band, lock vtune (V) | 7, 0.780 | 3, 0.908 | 12, 0.854 | |
| Kvco (MHz/V), Icp at code 01 (µA) | 99.6, 150.0 | 92.6, 119.4 | 92.7, 187.9 | |
| Loop bandwidth of the hand run (MHz) | 2.61 | 1.89 | 3.08 | 1.5 to 4 |
| PFD on-time share (%) | 3.50 | 4.94 | 2.63 | |
| Edge jitter of one stage, of both paths (fs) | 116, 520 | 157, 700 | 147, 658 | |

The ISF figures of each source are listed in the following table (rms and dc of Γ, rms and dc of Γ_eff). The ISF, NMF and effective ISF at each instant are written to isf.txt in each run folder.

| Source | tt | ss | ff |
|---|---|---|---|
| core Γ rms, dc | 0.241, 0.014 | 0.265, 0.034 | 0.235, -0.013 |
| core Γ_eff rms, dc | 0.124, -0.006 | 0.156, -0.009 | 0.106, -0.007 |
| tail Γ rms, dc | 0.317, -0.105 | 0.313, -0.075 | 0.346, -0.128 |
| tail Γ_eff rms, dc | 0.060, 0.014 | 0.078, 0.013 | 0.054, 0.012 |
| mirror Γ rms, dc | 0.153, 0.093 | 0.118, 0.036 | 0.187, 0.141 |
| tank Γ rms, dc | 0.749, -0.001 | 0.762, -0.005 | 0.796, -0.001 |

The tank's ISF is a cosine of peak 1.05 with its maxima at the zero crossings, close to the ideal LC tank's rms of 0.71, which checks the normalisation. The tail pair conducts where its own ISF is near -0.03, so its Γ_eff rms is a fifth of its Γ rms, which is the noise shifting of the topology. The core device's noise peaks over 0.6 to 0.95 of the cycle, where its ISF is about -0.17, so the core pair is the largest thermal term. The tail mirror is not shifted, and its flicker sets the free-running noise at 3 MHz at tt and ff (doc/notes/jitter-tail-mirror-flicker.md).

## 3 Published oscillator

The measured oscillator of "A Noise-Shifting Differential Colpitts VCO" (Section VI) is compared with WHIRL at tt in the following table. Its figure of merit is computed from its published figures with the formula of Section 1.3.

| Figure | Published (Section VI) | WHIRL at tt (estimate) |
|---|---|---|
| Process | 0.35 µm BiCMOS, NMOS only | SKY130, NMOS core and tail |
| Tuning range | 1.8 to 2.45 GHz (30.5 %) | 2.16 to 2.69 GHz over 16 bands |
| Coil Q | 6 | 11 |
| Supply, current | 2.5 V, 4 mA | 1.8 V, 7.1 mA |
| Phase noise at 3 MHz | -139 dBc/Hz from 1.8 GHz | -132.5 dBc/Hz from 2.40 GHz |
| Same noise scaled to 2.40 GHz | -136.5 dBc/Hz | -132.5 dBc/Hz |
| Figure of merit | 184.6 dBc/Hz | 179.6 dBc/Hz |

Without the tail mirror's term the estimate at tt is -135.4 dBc/Hz at 3 MHz (a figure of merit of 182.4), within about 2 dB of the published oscillator. The published tail source was simulated at under 5 % of that oscillator's phase noise in the 1/f² region (Section VI), while the WHIRL mirror's term comes from its flicker.

## 4 Checks

Linearity was checked once at tt, with every source kicked at 0.5 % and at 1 % of qmax (`python3 benches/jitter.py --corner tt --linearity --dir build/runs/jitter/tt_linearity`). The two ISFs differ by at most 3.6 % (tail) to 4.5 % (mirror) of their peak, the rms values agree within 2.3 %, and the dc values within 0.004. A difference of 4 % of the peak is about 0.1 mrad of phase (6 fs of crossing time) at the smaller kick, which was accepted, so 0.5 % kicks were kept.

The symmetry that counts M2 and M4 twice was checked once at tt, by one-off kicked runs of M2 (into outn, out of sn) and M4 (into sn, out of the tail node) with the bench's own functions against the unkicked run of build/runs/jitter/tt (folder build/runs/jitter/tt_symmetry). Their ISFs equal those of M1 and M3 half a cycle later within 0.021 and 0.014 (5 % and 2 % of the peak), and their rms values agree within 1.5 %.

Settling was checked once at tt by a one-off run with a single tank kick at the amplitude peak (τ = 0.25, 0.5 % of qmax) in a 60 ns transient against the unkicked run. The phase moved by -0.28 mrad at once, reached -0.82 mrad 5 ns later and -1.13 mrad after 30 ns, where it stayed. The slow part has time constants of tens of ns, like the AC-coupled bias nodes that move with the amplitude (the tail pair's gate bias, 20 k into 7.2 pF, and the core's gate bias, 50 k into 2 pF), and was not traced further. The ISF reads the step 3.2 to 5 ns after each kick, so about a quarter of the amplitude-to-phase step of that kick is left out, and part of it is read into the next kick's step instead. That slow part acts only below a few MHz, where the loop suppresses the VCO.

## 5 Limits

The divider and PFD term uses the kit's inv_1 at fan-out 4 as a stand-in for every stage of both paths, and the static switching point for the noise, which overestimates the larger stages of the clock buffers and dividers. The noise of the gate-bias resistors and of whirl_bias reaching the oscillator is not included, and the varactors' noise is that of the tank's small-signal Re(Y) at the DC bias. The hand run's filter is nominal at every corner.

## 6 Failures

Each failure met has its own note, listed in the following table.

| Failure | Note | Status |
|---|---|---|
| Pump noise 0.33 to 0.55 ps against a 0.2 ps budget | doc/notes/jitter-pump-reference-noise.md | open (whirl_cp) |
| R1 noise 0.107 and 0.133 ps at tt and ss against 0.1 ps | doc/notes/jitter-r1-budget.md | open, 0.03 ps |
| Tail mirror flicker sets the VCO noise at 3 MHz, figure of merit 5 dB under the published oscillator | doc/notes/jitter-tail-mirror-flicker.md | open (whirl_vco_tail) |
