# Jitter estimate from the impulse sensitivity function

## 1 Method

The random jitter and phase noise of WHIRL are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here comes from a noise simulation of the running circuit, and the jitter of a noiseless run is never given as random jitter. benches/jitter.py combines four parts at one corner: the impulse sensitivity function (ISF) of each oscillator noise source from charge kicks in a transient, the drain-current noise of each device from .noise at the bias points of a steady cycle, the noise of the bias networks from .noise of the whole VCO deck with each line weighted by its measured frequency sensitivity, and the loop's other sources shaped by the linear loop of whirl/loop.py.

### 1.1 ISF

The oscillator is whirl_vco with coil, bank, varactors, both clock buffers and whirl_bias, built by the functions of benches/vco.py. It runs in the band whose frequency at 0.85 V is nearest 2.40 GHz, at the vtune where that band gives 2.40 GHz. One unkicked transient and one kicked transient for each source are run with trap and 200 steps a cycle (2.08 ps). Each kicked run holds 20 kicks, the first at 20 ns and one every 5 ns (12 cycles), and kick k lands k/20 of a cycle after a rising zero crossing of v(outp) - v(outn). A kick is a trapezoid current pulse, 8 ps wide at half height, that carries 0.5 % of qmax. qmax is the differential tank charge at the peak, C_diff times twice the amplitude a side, with C_diff from the coil's 2.2 nH at the carrier (2.79 pC at tt).

The phase is the mean offset of the zero crossings of both directions against the unkicked run, over the 4 cycles that end a quarter period before a kick. The step of each kick is the change of that mean to the one before the next kick, so it is read 8 to 12 cycles after the kick, and Γ(τ) = Δφ qmax / Δq. The sources are listed in the following table. M2 and M4 are M1 and M3 half a cycle later, so each is counted twice.

| Source | Kick into, out of | Devices | Copies | Noise density |
|---|---|---|---|---|
| core | outp, sp | M1 of whirl_vco_core | 2 | .noise at the bias points |
| tail | sp, tail | M3 of whirl_vco_tail | 2 | .noise at the bias points |
| mirror | mirror, vss | Msa, Msb and Ms0 of whirl_vco_tail | 1 | .noise at the bias points, and the tail source network of Section 1.5 |
| tank | outp, outn | coil, varactors, bank and buffers | 1 | 4kT Re(Y) of the passive tank at the carrier, from AC |

### 1.2 Noise-modulating function

The node voltages of every source device are taken at 32 instants of the last whole cycle before the first kick. A copy of each device at each instant has its terminals held by sources at those voltages, and its drain current is sensed by a zero-volt source. .noise runs with the sparse solver, because KLU breaks .noise, and gives each copy's drain-current noise as its own contribution. The thermal part is the total less the flicker part at 100 MHz, and the flicker part is read at 1 kHz with its slope from 1 kHz to 100 kHz. The noise-modulating function α(τ) is the square root of the thermal density over its peak, and the effective ISF is Γ_eff = Γ α.

### 1.3 Phase noise

Each source gives

    L_thermal(f) = mean[(Γ/qmax)² S_th(τ)] / (2 (2π f)²)
    L_flicker(f) = mean[(Γ/qmax) √S_fl(τ, f)]² / (2 (2π f)²)

The first is equation (1) of "A Noise-Shifting Differential Colpitts VCO" (Section II) with the effective ISF of its equation (2), written with the densities themselves in place of α. The second keeps only the dc part of the effective ISF, which sets the up-conversion of low-frequency noise (same paper, Section III, after "A General Theory of Phase Noise in Electrical Oscillators"). The sum of all sources and of the bias lines (Section 1.6) is the free-running VCO phase noise, and the figure of merit at an offset Δf of 1 MHz or 3 MHz is

    FOM = -L(Δf) + 20 log(f0 / Δf) - 10 log(P / 1 mW)

with P the VCO's own supply power (core, tail and reference diode, buffers excluded).

### 1.4 Loop

The loop's sources are modelled as listed in the following table. Each L(f) is single-sideband, and rms jitter = sqrt(2 ∫ L(f) df) / (2π f0) from 10 kHz to 40 MHz.

| Source | Model |
|---|---|
| VCO | free-running sum of the four sources of Section 1.3, times \|1 / (1 + G)\|² |
| Bias lines | frequency noise of the lines of Section 1.6, times \|1 / (1 + G)\|² |
| Pump | .noise of whirl_cp (whirl_bias supplying iref) with both switches steered to vtune at the lock vtune and icp code 01. The thermal part is weighted by the PFD on-time share and the flicker part by its square, and the current acts as a reference phase 2π i / Icp |
| R1 | 4kT R1 in series with C1, reaching vtune through C2 with the pump open, then Kvco and 1 / (1 + G) |
| Divider and PFD | white edge jitter of 20 gate stages (14 on the divided path, 6 on the reference path), each the kit's inv_1 at fan-out 4. One stage moves an edge by sqrt(S_i t / 2) / I, with S_i from .noise at the switching point with the output held at vdd/2, and t = vdd / slope and I read where a real edge crosses vdd/2 |
| Reference | flat -150 dBc/Hz at 100 MHz, an assumption about the source |

The sources at the reference input reach the output as N² \|H\|², with H the closed-loop phase transfer. A hand run uses a loop with the measured Kvco and Icp (code 01) and the nominal filter of whirl_lpf (4.75 kΩ, 160 pF, 1.33 pF), and the model bench passes its own loop for the corner through `estimate()`. A corner takes 5 to 6 minutes of one core, of which the five oscillator transients take about 3 minutes and the two step transients of Section 1.6 take 47 to 54 s.

### 1.5 Tail source network

The copies of Section 1.2 hold the mirror's gate with a source, so they carry the mirror devices' own noise only. The rest of the tail source (whirl_bias, and the diode, gate filter and trims of whirl_vco_tail) is taken from .noise of the whole VCO deck at its operating point, with the mirror node (the enable switch's source, read from the netlist) held by a source at its mean level in the unkicked run. The current in that source is sensed by a transresistance, and vco_en is low, so the enable switch cuts off everything above the mirror. A low vco_en also closes the tail's standby bypass, so the gates of the switches across the mirror's gate filter that are not ports (hold) are held at their levels in the unkicked run (jitter-standby-bypass-noise.md). Elements outside whirl_bias and whirl_vco_tail must stay under 1 % of the sensed total, and the element contributions must add up to it within 2 %. The network's density is the sum of every element except Msa, Msb and Ms0, which Section 1.2 already counts.

The network's noise is stationary, because it is filtered at the mirror's gate and made by devices that carry steady currents. Its density above the value at 1 GHz is slow against the carrier and reaches the phase through the mirror's dc ISF alone, as the flicker of Section 1.3 does, and the value at 1 GHz is taken as white and weighted by the rms ISF:

    L_network(f) = [Γ_dc² (S(f) - S(1 GHz)) + Γ_rms² S(1 GHz)] / (qmax² 2 (2π f)²)

It is added to the mirror's cyclostationary term.

### 1.6 Bias lines

The lines are the varactors' channel nodes (chana from vbvar through 10 kΩ, chanb from a divider on vdd), the varactors' gates (2 kΩ each from vtune, taken in common mode), the core gate (4 MΩ from vg, with its bypass open) and the tail pair's gates (20 kΩ each from the ibias pin, taken in common mode). Each line's sensitivity df/dV comes from one VCO transient at 50 steps a cycle in which the lines are stepped by 5 mV in turn, 40 ns apart. The channels and the core gate are AC grounds, so each is forced by a source at its mean level in the unkicked run, and the gates, which carry the swing, are stepped through vtune. The frequency and the line's voltage are read over the last 15 ns before the next step, against the same reading before the step. The tail pair's gates settle behind 20 kΩ and about 8 pF, near 160 ns, so that line is read instead from a separate run that starts with 0.25 µA injected into each pair gate and 0.5 µA taken back at the ibias pin, against the unstepped twin over the window before the first step; no node is forced, so the two runs differ by the gates' offset alone. A second reading with the pin forced in both of its runs checks it (note "Jitter: the tail pair's gate line read against a forced twin", which also tells why the earlier reading against a forced pin was optimistic). An unstepped twin of the run is subtracted, because the oscillator itself drifts by about 150 ppm over the run while its AC-coupled bias nodes settle, which is as large as the smaller steps' effect.

The lines' noise comes from the same .noise run as Section 1.5, with vco_en high, the pump open and whirl_lpf on vtune (held at the lock vtune through 1 TΩ), and the output is the frequency Σ (df/dV) v of the lines, formed by a behavioural source. Each line's own noise is the sum of the elements that feed it (the line's resistors, and whirl_bias for vbvar, vg and the tail pair's gates, whose feed also holds the 7 kΩ and the reference diode on the ibias pin). The core gate's feed holds its bypass switch too. R1 is left out, because the R1 term of Section 1.4 already carries it. Each frequency noise S_f gives L(f) = S_f / (2 f²), and the sum of all lines comes from the weighted output, so it holds their correlation.

## 2 Results

The figures of the schematic at each corner are listed in the following table, from `python3 benches/jitter.py --corner C --dir /work/runs/noise/C` (hand loop with the filter of Section 1.4). The per-source figures are held to the jitter budget of the design, in which the VCO's 0.45 ps holds the tail source and its bias network. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt | ss | ff | Budget or limit |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.988 | 1.167 | 0.762 | 1.5 (1.2 at tt, stretch) |
| VCO, four sources (ps) | 0.381 | 0.225 | 0.309 | |
| Bias lines (ps) | 0.829 | 1.030 | 0.601 | |
| VCO with its bias lines (ps) | 0.912 | 1.054 | 0.676 | 0.45 (missed) |
| Pump (ps) | 0.333 | 0.460 | 0.258 | 0.2 (missed) |
| R1 (ps) | 0.050 | 0.065 | 0.042 | 0.1 |
| Divider and PFD (ps) | 0.125 | 0.155 | 0.187 | 0.4 |
| Reference (ps) | 0.121 | 0.111 | 0.143 | 0.15 |
| Free-running VCO at 1 MHz (dBc/Hz) | -99.8 | -100.1 | -99.4 | |
| Free-running VCO at 3 MHz (dBc/Hz) | -118.5 | -119.3 | -117.4 | |
| Core pair at 3 MHz (dBc/Hz) | -138.0 | -135.8 | -140.0 | |
| Tail pair at 3 MHz (dBc/Hz) | -141.5 | -140.6 | -141.3 | |
| Tail mirror with its network at 3 MHz (dBc/Hz) | -129.8 | -135.3 | -128.7 | |
| Tank loss at 3 MHz (dBc/Hz) | -142.9 | -142.0 | -143.8 | |
| Bias lines at 3 MHz (dBc/Hz) | -118.9 | -119.6 | -117.8 | |
| Figure of merit at 1 MHz, 3 MHz (dBc/Hz) | 156.3, 165.4 | 156.4, 166.0 | 155.8, 164.3 | 182 (aim, missed) |
| VCO power (mW) | 13.00 | 13.63 | 13.10 | |
| Lock band, lock vtune (V) | 7, 0.939 | 3, 0.857 | 11, 0.852 | |
| Kvco (MHz/V), Icp at code 01 (µA) | 87.5, 600 | 89.8, 478 | 100.1, 751 | |
| Loop bandwidth of the hand run (MHz) | 1.97 | 1.63 | 2.81 | 1.5 to 4 |
| PFD on-time share (%) | 2.88 | 4.46 | 1.89 | |
| Edge jitter of one stage, of both paths (fs) | 116, 520 | 157, 700 | 147, 658 | |

The model bench passes its fitted loop for the corner, and its figures at tt are listed in the following table (`python3 benches/model.py --corner tt --dir /work/runs/noise/model_tt`, 10.5 core-minutes in all, of which the bias networks took 41 s). The other corners of the model bench were not run.

| Figure at tt (model bench) | Value |
|---|---|
| Integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.886 |
| VCO, four sources; of it the tail mirror, its devices alone (ps) | 0.319; 0.314, 0.061 |
| Bias lines; of them the core gate (ps) | 0.744; 0.750 |
| Pump, R1, divider and PFD, reference (ps) | 0.296, 0.044, 0.145, 0.140 |
| Free-running VCO at 1 MHz, 3 MHz (dBc/Hz) | -99.8, -118.5 |
| Figure of merit at 1 MHz, 3 MHz (dBc/Hz) | 156.3, 165.4 |

The ISF figures of each source are listed in the following table (rms and dc of Γ, rms and dc of Γ_eff). The ISF, NMF and effective ISF at each instant are written to isf.txt in each run folder.

| Source | tt | ss | ff |
|---|---|---|---|
| core Γ rms, dc | 0.240, 0.022 | 0.259, 0.038 | 0.225, 0.024 |
| core Γ_eff rms, dc | 0.124, -0.005 | 0.143, -0.005 | 0.110, -0.003 |
| tail Γ rms, dc | 0.314, -0.114 | 0.297, -0.090 | 0.335, -0.116 |
| tail Γ_eff rms, dc | 0.056, 0.011 | 0.067, 0.012 | 0.049, 0.010 |
| mirror Γ rms, dc | 0.154, 0.091 | 0.124, 0.048 | 0.161, 0.092 |
| tank Γ rms, dc | 0.725, 0.000 | 0.729, -0.001 | 0.729, 0.000 |

The tank's ISF is close to the ideal LC tank's rms of 0.71, which checks the normalisation. The tail pair conducts where its own ISF is near -0.03, so its Γ_eff rms is a fifth of its Γ rms, which is the noise shifting of the topology. The core device's noise peaks over 0.6 to 0.95 of the cycle, where its ISF is about -0.17, so the core pair is the largest thermal term. The tail mirror is not shifted, and with its network it is the largest of the four sources from 100 kHz to 3 MHz (doc/notes/jitter-tail-mirror-flicker.md, Section 4). The core gate's bias line is larger still, and it sets the free-running noise and the figure of merit at every corner (doc/notes/jitter-bias-lines.md).

The sensitivities and terms of each bias line are in doc/notes/jitter-bias-lines.md. The tail source network and the lines added 47.9 / 49.5 / 55.2 s of ngspice CPU at tt / ss / ff (two step transients of 22 to 29 s and one .noise run of about 1 s), and a hand run took 359 / 300 / 340 s of user CPU in all.

## 3 Published oscillator

The measured oscillator of "A Noise-Shifting Differential Colpitts VCO" (Section VI) is compared with WHIRL in the following table. Its figure of merit is computed from its published figures with the formula of Section 1.3. The paper gives its noise at 3 MHz, so the WHIRL figures at 1 MHz are held to the design's own aim only.

| Figure | Published (Section VI) | WHIRL at tt, ss, ff (estimate) |
|---|---|---|
| Process | 0.35 µm BiCMOS, NMOS only | SKY130, NMOS core and tail |
| Supply, current | 2.5 V, 4 mA | 1.8, 1.71, 1.89 V, 7.2, 8.0, 6.9 mA |
| Phase noise at 3 MHz | -139 dBc/Hz from 1.8 GHz (-136.5 scaled to 2.40 GHz) | -118.5, -119.3, -117.4 dBc/Hz from 2.40 GHz |
| Figure of merit at 3 MHz | 184.6 dBc/Hz | 165.4, 166.0, 164.3 dBc/Hz |
| Phase noise at 1 MHz | | -99.8, -100.1, -99.4 dBc/Hz |
| Figure of merit at 1 MHz | | 156.3, 156.4, 155.8 dBc/Hz |

The design aims at a figure of merit of at least 182 dBc/Hz at every corner, and it falls short at every corner and both offsets, by 16 to 18 dB at 3 MHz and 26 dB at 1 MHz. The core gate's bias line sets it (doc/notes/jitter-bias-lines.md). Without the bias lines the four oscillator sources give 175.7 / 178.2 / 175.0 dBc/Hz at 3 MHz and 167.5 / 173.1 / 166.1 dBc/Hz at 1 MHz, set by the tail mirror's network, and without that network as well 179.5 / 179.4 / 179.6 and 177.8 / 178.8 / 177.3 dBc/Hz. The published tail source was simulated at under 5 % of that oscillator's phase noise in the 1/f² region (Section VI), while in WHIRL the tail source's network and the core's gate bias reach the phase through the conversion of amplitude into frequency.

## 4 Checks

Linearity was checked once at tt, with every source kicked at 0.5 % and at 1 % of qmax (`python3 benches/jitter.py --corner tt --linearity --dir build/runs/jitter/tt_linearity`). The two ISFs differ by at most 3.6 % (tail) to 4.5 % (mirror) of their peak, the rms values agree within 2.3 %, and the dc values within 0.004. A difference of 4 % of the peak is about 0.1 mrad of phase (6 fs of crossing time) at the smaller kick, which was accepted, so 0.5 % kicks were kept.

The symmetry that counts M2 and M4 twice was checked once at tt, by one-off kicked runs of M2 (into outn, out of sn) and M4 (into sn, out of the tail node) with the bench's own functions against the unkicked run of build/runs/jitter/tt (folder build/runs/jitter/tt_symmetry). Their ISFs equal those of M1 and M3 half a cycle later within 0.021 and 0.014 (5 % and 2 % of the peak), and their rms values agree within 1.5 %.

Settling was checked once at tt by a one-off run with a single tank kick at the amplitude peak (τ = 0.25, 0.5 % of qmax) in a 60 ns transient against the unkicked run. The phase moved by -0.28 mrad at once, reached -0.82 mrad 5 ns later and -1.13 mrad after 30 ns, where it stayed. The slow part has time constants of tens of ns, like the AC-coupled bias nodes that move with the amplitude (the tail pair's gate bias, 20 k into 7.2 pF, and the core's gate bias, 50 k into 2 pF), and was not traced further. The ISF reads the step 3.2 to 5 ns after each kick, so about a quarter of the amplitude-to-phase step of that kick is left out, and part of it is read into the next kick's step instead. That slow part acts only below a few MHz, where the loop suppresses the VCO.

The line sensitivities were checked once at tt. The varactor gates' figure (90.9 MHz/V) agrees with the Kvco of the lock setting (87.5 MHz/V) within 4 %, and the core gate's figure (167.0 MHz/V with the node forced) with that of a step in series with the vg pin, read 240 to 300 ns later (175.5 MHz/V, doc/notes/jitter-bias-lines.md, Section 3). Within each read window the two halves differ by up to 0.04 MHz, alike in the stepped run and its twin, against steps of 0.12 to 0.84 MHz.

## 5 Limits

The divider and PFD term uses the kit's inv_1 at fan-out 4 as a stand-in for every stage of both paths, and the static switching point for the noise, which overestimates the larger stages of the clock buffers and dividers. The varactors' noise near the carrier is that of the tank's small-signal Re(Y) at the DC bias, and the bias lines' noise at low offsets (Section 1.6) is a separate mechanism, so neither is counted twice. The bias networks are run in .noise at the non-oscillating operating point, with the gates' and channels' average levels in place of their levels under the swing. The line sensitivities are read 25 to 40 ns after each step, and the tail pair's gate line from a run that starts with its offset in place (Section 1.6). The hold and monitor loads on vtune are left out of the lines' deck. The hand run's filter is nominal at every corner.

## 6 Failures

Each failure met has its own note, listed in the following table.

| Failure | Note | Status |
|---|---|---|
| Pump noise 0.26 to 0.46 ps against a 0.2 ps budget | doc/notes/jitter-pump-reference-noise.md | open (whirl_cp) |
| R1 noise 0.107 and 0.133 ps at tt and ss against 0.1 ps, with the filter of 19 kΩ | doc/notes/jitter-r1-budget.md | met with the present filter (0.042 to 0.065 ps) |
| Tail source network (diode, filter resistor, whirl_bias) sets the mirror's term, 0.38 ps at tt | doc/notes/jitter-tail-mirror-flicker.md | open (whirl_vco_tail) |
| Hand loop kept the filter of the first pump, 8.26 MHz at tt | doc/notes/jitter-hand-loop-filter.md | fixed |
| Core gate bias noise sets the VCO noise, figure of merit 156 to 166 dBc/Hz against an aim of 182 | doc/notes/jitter-bias-lines.md | open (whirl_vco_core, whirl_bias) |
