# WHIRL

WHIRL is a 2.4 GHz integer-N clock generator IP for a system on chip, built
on SKY130 at 1.8 V (±5 %) over -40 to 125 °C from a 100 MHz reference
(N = 24). Its oscillator is a noise-shifting differential Colpitts VCO: a
cross-coupled NMOS tail pair steers the tail current, at the oscillation
rate, into the half whose core device is at its least sensitive instant, so
the tail's noise lands where the impulse sensitivity is lowest (the paper
"A Noise-Shifting Differential Colpitts VCO", Section IV). Every other block
is plain: a TSPC divide-by-2 and a static divide-by-12, a tri-state PFD, a
current-steering pump with a replica amplifier, a passive second-order
filter, a beta-multiplier bias and a glitch-free output gate. The circuits
are hand-written SPICE on the PDK's own devices, and the benches,
measurements and loop equations are Python.

## 1 Block diagram

```
 ref_in ─► refbuf ─┬──────────────► PFD ─ up/dn ─► CP ─► LPF ─ vtune ─┬─► varactors ┐
                   │                 ▲ div    (wide)    ▲ en preset    │             ├─ core + tail pair ◄─ coil (pi)
                   │                 │                  │ icp gear     ├─ vtmon ─ vt_lo/vt_hi     bank ◄─ band[3:0]
                   │                 │              vhold              └─ vtdac ─ vt_above
                   │                 │                  └──────────────────┘ ▲ vt_code[5:0]
                   │    /12 ◄── /2 TSPC ◄── clkp buffer ◄── outp   outn ──► clkn buffer ──► gate ──► outbuf ──► clk_out
                   │     │ clk_div (100 MHz)
                   └─► controller (rtl/whirl_ctrl) ─► band, itail, icp, vt_code, gear, cp_en, preset, vco_en, div_sync, gate_en, lock
 bias (beta multiplier, vdd/R pump reference, vg, vpre, vbvar) ─► tail, pump, core, varactors
```

Each block is one subcircuit under circuits/, and whirl_vco and whirl_pll
only wire them together. The controller is SystemVerilog under rtl/
(whirl_ctrl with its sequencer, band search, lock detector, reference
monitor, vtune tracking, APB3 registers and synchronisers), described in
doc/notes/logic-design.md. The analog blocks are listed in the following
table.

| Cell | Function |
|---|---|
| whirl_coil | pi model of the centre-tapped coil, 1.1 nH a side, Q = 11 at 2.4 GHz |
| whirl_vco_core | core pair, C1 drain to source, C2/2 floating between the sources (C2 = 4 C1) |
| whirl_vco_tail | cross-coupled tail pair over a 7 mA mirror, enable switch, itail trim |
| whirl_varactor | inversion-mode pfet_01v8 varactors, AC-coupled, split in two bias groups |
| whirl_cap_bank | 4-bit binary MIM bank with NMOS switches |
| whirl_vco_buf | AC-coupled self-biased inverter chain from a tank node |
| whirl_div2 | TSPC divide-by-2 with reset |
| whirl_div12 | static divide-by-12 with the realignment retimer |
| whirl_refbuf | reference buffer with hysteresis |
| whirl_pfd | tri-state PFD of kit flip-flops and the registered lock-window flag |
| whirl_cp | current-steering pump with replica amplifier, enable, preset switch, gear and trim |
| whirl_lpf | R1 (res_high_po, halved in gear), C1 and C2 (cap_mim_m3_1) |
| whirl_vtmon | vtune window comparators at 0.6 and 1.1 V |
| whirl_vtdac | tune-voltage hold: 126-unit res_high_po ladder, 6-bit transmission-gate selector, follower driving vhold, comparator of vtune against vhold |
| whirl_bias | weak-inversion beta multiplier (PTAT over R), vdd/R pump reference, vg, vpre and vbvar |
| whirl_gate | static retiming flip-flops, latch and AND, cleared while vco_en is low |
| whirl_outbuf | tapered buffer into 250 fF |

## 2 Results

All figures below come from simulations of the schematic (no block is drawn
yet) or from the loop model fitted to them. The block benches' figures are
from `signoff run signoff/whirl.toml` in .ci/run on a clean clone at commit
7a00c8c (2026-12-23), a run that was stopped after its block benches had
finished, because the loop and model benches failed on two bench faults
mended in 301b9a1 (section 2.4); the pump at ff is from the CI run of
301b9a1. The corners are tt (1.80 V, 25 °C), ss
(1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C,
low). Rows that are missed are listed in signoff/pending.

### 2.1 Blocks

The block benches gave the figures in the following table (schematic, with
whirl_bias supplying the bias).

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Coverage holding 2.40 GHz (GHz) | vco | 2.146 to 2.672 | 2.028 to 2.547 | 2.263 to 2.793 | 2.34 to 2.46 |
| Smallest band overlap (% of step) | vco | 123 | 81 | 154 | ≥ 30 |
| Start-up loop gain, worse of band 0 and 15 | vco | 4.14 | 3.42 | 4.67 | ≥ 3 |
| Kvco at the lock point (MHz/V) | vco | 87.5 | 89.8 | 100.1 | 56 to 84 (budget, missed) |
| Fine range (band steps) | vco | 2.20 | 1.77 | 2.51 | ≥ 1.7 |
| Peak thin-oxide gate voltage (V) | vco | 1.864 | 1.929 | 1.950 | ≤ 1.95 |
| Tail current (mA), VCO power (mW) | vco | 7.09, 12.96 | 7.84, 13.61 | 6.77, 13.04 | |
| Highest input divided by 24 (GHz) | divider | 5.9 | 4.5 | 7.6 | ≥ 3.1 |
| Realignment residual (ps) | divider | -211 | 305 | -292 | ±210 (budget, missed) |
| PFD clear after the releasing edge (ps), faults | pfdclear | 452, 0 | 593, 0 | 356, 0 | ≥ 100, 0 |
| Late syncs with a fault (of 15) | pfdclear | 5 | 14 | 5 | 0 (missed) |
| Pump current (µA), icp code 00 | pump | 799 | 636 | 1002 | |
| Pump mismatch, worst of 0.4, 0.85, 1.3 V (%) | pump | 0.37 | 0.72 | 0.56 | ≤ 2 |
| Icp · R1 (V) | pump | 3.798 | 3.613 | 3.987 | 3.8 ± 6 % |
| Offset step at the gear change, pump bench (ps) | pump | 0.50 | 0.67 | 1.47 | |
| Pump and PFD power (mW), out of gear | pump | 5.63 | 4.43 | 7.21 | |
| Held vtune error, worst tap (mV) | hold | 17.4 | 16.0 | 18.9 | ≤ 25 |
| Held vtune error, worst of ten mismatch samples at tt (mV) | hold | 21.7 | | | ≤ 25 |
| Preset from 0 V into the filter (µs) | hold | 3.23 | 4.55 | 2.30 | ≤ 1 (missed) |
| Narrowest output pulse, standby case included (%) | gatecell | 48.5 | 48.4 | 47.6 | ≥ 40 |

The pump carries four times the current of the first design: code 01, which
the loop runs, is 600 µA at tt, and gear adds a slice of twice that with
the same current density in its own switches, while whirl_lpf shorts two
thirds of R1 (4.75 kΩ). C1 is 160 pF of cap_mim_m3_1, 32 plates of 50 µm on
a side (about 0.08 mm²), and the varactor channels carry another 100 pF
(about 0.05 mm²).

### 2.2 Loop model

The loop model (whirl/model.py, fitted at each corner by benches/model.py
from its own block runs, with whirl_ctrl in Icarus for cold start and
relock) gave the figures in the following table, in the CI run of commit
301b9a1 (/work/ci_b, model bench). Bandwidth and peaking are the worst of
the window's points at icp code 01 and its step to code 00, which are the
only codes whirl_ctrl runs. The oscillator takes its frequency from the
varactors' gate behind its resistor. The jitter and the VCO's phase noise
are estimates from simulated sensitivities (ISF) and device noise.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth (MHz) | 3.39 | 2.06 | 2.01 | 1.5 to 4 |
| Peaking (dB) | 1.04 | 1.26 | 1.41 | ≤ 1.5 |
| Phase margin, worst window point (degrees) | 55.5 | 52.5 | 58.5 | |
| Control lag against the varactors' .ac (degrees) | 0.14 | 0.27 | 0.25 | ≤ 1 |
| Offset step at the gear change (ps) | +0.46 | -1.67 | -17.3 | ±3 (missed at ff) |
| Cold start to within 5 ps of lock (µs) | 9.45 | 9.68 | 9.75 | ≤ 25 |
| Relock from standby, worst case (µs) | 0.88 | 1.20 | 1.21 | ≤ 2 |
| Jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.370 | 0.564 | 0.350 | ≤ 1.5 |
| VCO phase noise at 3 MHz (dBc/Hz, estimate) | -132.6 | -132.7 | | |

Every base code other than 01 took the bandwidth to 4.89 MHz at ff or the
peaking to 1.78 dB at ss in the model's short run (/work/runs/main/lin_ff
and lin_ss), so whirl_ctrl runs code 01 whatever CTRL.icp holds.

The measured oscillator of "A Noise-Shifting Differential Colpitts VCO"
(Section VI) is set beside WHIRL's VCO in the following table. Its figure of
merit is computed from its published figures (doc/notes/jitter-isf.md).

| Figure | Published (Section VI) | WHIRL at tt (estimate, /work/runs/main/model2) |
|---|---|---|
| Phase noise at 3 MHz | -139 dBc/Hz from 1.8 GHz (-136.5 at 2.40 GHz) | -132.6 dBc/Hz from 2.40 GHz |
| Supply, current | 2.5 V, 4 mA | 1.8 V, 7.1 mA |
| Figure of merit | 184.6 dBc/Hz | 179.5 dBc/Hz |

### 2.3 Loop on transistors

The loop bench runs the specification's two runs: the settling run keeps
the PFD, pump, filter, vtmon, vtdac (at its fixed code) and bias on
transistors with a behavioural oscillator and dividers fitted to the vco
bench, and the ten-cycle run is whirl_pll whole. The settling run steps the
reference by 200 ps at release, drops gear after 100 cycles, and steps it
by another 100 ps in lock (doc/notes/loop-second-step.md). Its figures in
the CI run of 301b9a1 are listed in the following table.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lock error, last 20 reference cycles (ps) | settling | 0.46 | 0.74 | 0.51 | ≤ 5 |
| Settled offset, divided minus reference edge (ps) | settling | +9.98 | +7.80 | +12.50 | ±10 (missed at ff) |
| Offset step at the gear change (ps) | settling | +0.52 | -3.73 | +3.65 | ±3 (missed) |
| Integrated settling after the second step (µs) | settling | 0.116 | 0.150 | 0.099 | |
| Model against transistors (%) | both | +13.0 | +7.2 | +801.5 | ≤ 20 (missed at ff) |
| Every divided period 24 VCO periods, correction of the right sign | ten-cycle | yes, yes | yes, yes | yes, yes | yes |
| Supply power, whole IP (mW) | ten-cycle | 26.9 | 25.9 | 29.1 | ≤ 40 at tt |

### 2.4 The CI run

The CI run of commit 236d215 (clean clone, empty HOME) passed with SIGNOFF
OPEN, every failing row on the pending list and both planted faults caught,
in 30.3 minutes and 190 core-minutes, against the 120 that CI may spend
(doc/notes/ci-simulation-budget.md, section 4). Its model and loop figures
equal those of the run of 301b9a1 given above.

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

The tail pair steers the tail current into the half whose drain is at its
minimum, as the following plot from the vco bench at tt shows.

![Tail steering at tt](doc/plots/vco_tail_steering.png)

Phase noise by source at tt, an estimate from the ISF and the .noise
densities (benches/jitter.py):

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The design review and the bench that covers each finding are in
doc/design_review.rst, and each design failure met so far has a note in
doc/notes.

## 3 Use

Two commands serve a fresh machine that has ngspice, Icarus Verilog, the
sky130A PDK under PDK_ROOT and Python 3 with the packages of
requirements.txt (`python3 -m pip install -r requirements.txt`). The main
job runs the loop bench at the typical corner (the settling run, the
ten-cycle transistor run and the model after the same phase step) and writes
the lock transient and the tuning curves to doc/plots:

    make main

The tests of the measurement code, the model, the loop equations and the
netlist rules run with:

    make test

One bench at one corner runs with `make vco CORNER=ss` (also divider,
pfd_clear, pump, bias, gatecell, hold, model and loop). `make logic` runs
the controller's cocotb bench around the model, `make loop-whole
CORNER=ss` runs the whole loop on transistors (40 to 80 minutes a corner),
and `make behavioural` runs the behavioural loop against the linear loop
equations.

## 4 Sign-off

The project needs the `signoff` tool, which judges what the project has
built against the specification's limits. `signoff run signoff/whirl.toml`
runs every bench at the three corners and ends with one verdict line. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list. CI (.ci/run) installs what it uses, runs `make test`,
runs `signoff run` on each configuration in signoff/ and prints
signoff/pending.
