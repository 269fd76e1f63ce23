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
yet) or from the loop model fitted to them, as run by `signoff run
signoff/whirl.toml` in .ci/run on 2026-12-23 at commit b08a701 (the same
figures as `python3 benches/NAME.py --corner C`). The corners are tt
(1.80 V, 25 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff
(1.89 V, -40 °C, low). Rows that are missed are listed in signoff/pending.

The block benches gave the figures in the following table (schematic, with
whirl_bias supplying the bias).

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Coverage holding 2.40 GHz (GHz) | vco | 2.145 to 2.674 | 2.023 to 2.549 | 2.263 to 2.795 | 2.34 to 2.46 |
| Smallest band overlap (% of step) | vco | 119 | 80 | 152 | ≥ 30 |
| Start-up loop gain, worse of band 0 and 15 | vco | 4.14 | 3.42 | 4.67 | ≥ 3 |
| Kvco at the lock point (MHz/V) | vco | 89 | 92 | 101 | 56 to 84 (budget, missed) |
| Fine range (band steps) | vco | 2.16 | 1.75 | 2.48 | ≥ 1.7 |
| Peak thin-oxide gate voltage (V) | vco | 1.865 | 1.907 | 1.949 | ≤ 1.95 |
| Tail current (mA), VCO power (mW) | vco | 7.10, 12.97 | 7.84, 13.62 | 6.78, 13.07 | |
| Highest input divided by 24 (GHz) | divider | 5.9 | 4.5 | 7.6 | ≥ 3.1 |
| Realignment residual (ps) | divider | -212 | 304 | -296 | ±210 (budget, missed) |
| Realignment time-out, reference stopped (ns) | divider | 27.4 | 39.3 | 19.4 | ≥ 14.3 |
| PFD clear after the releasing edge (ps), faults | pfdclear | 453, 0 | 592, 0 | 357, 0 | ≥ 100, 0 |
| Pump current (µA), icp code 00 | pump | 199.9 | 158.9 | 250.5 | |
| Pump mismatch, worst of 0.4, 0.85, 1.3 V (%) | pump | 0.35 | 0.59 | 0.19 | ≤ 2 |
| Icp · R1 (V) | pump | 3.798 | 3.612 | 3.987 | 3.8 ± 6 % |
| PFD on-time (ps) | pump | 365 | 515 | 274 | |
| Held vtune error, worst tap (mV) | hold | 17.5 | 15.9 | 18.9 | ≤ 25 |
| Narrowest output pulse, standby case included (%) | gatecell | 48.5 | 48.4 | 47.6 | ≥ 40 |

The loop model (whirl/model.py, fitted at each corner by benches/model.py
from its own block runs, with whirl_ctrl in Icarus for cold start and
relock) gave the figures in the following table. Bandwidth and peaking are
the worst of four points across the vtune window, each at the pump code
that the controller uses there. The jitter and the VCO's phase noise are
estimates from simulated sensitivities (ISF) and device noise.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth (MHz) | 1.75 | 1.54 | 1.65 | 1.5 to 4 |
| Peaking (dB) | 3.76 | 4.34 | 3.16 | ≤ 1.5 (missed) |
| Phase margin, worst window point (degrees) | 38.2 | 35.6 | 41.4 | |
| Cold start to within 5 ps of lock (µs) | 10.45 | 10.46 | 10.33 | ≤ 25 |
| Relock from standby, worst case (µs) | 1.82 | 2.37 | 1.80 | ≤ 2 (missed at ss) |
| Jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.490 | 0.660 | 0.428 | |
| VCO phase noise at 3 MHz (dBc/Hz, estimate) | -132.2 | -132.3 | -132.4 | |
| VCO figure of merit at 3 MHz (dBc/Hz, estimate) | 179.1 | 179.0 | 179.3 | |

These model figures come from the same CI run, whose fit puts
on vtune, beside the filter, the varactors' network and the 0.40 pF of the
hold and monitor comparators and the idle pump (doc/notes/ci-bench-timeouts.md,
section 3.2). The peaking is missed because the varactor network loads vtune
with about 5 pF behind 1 kΩ, four times C2 (doc/notes/model-vtune-load.md).

The measured oscillator of "A Noise-Shifting Differential Colpitts VCO"
(Section VI) is set beside WHIRL's VCO in the following table. Its figure of
merit is computed from its published figures (doc/notes/jitter-isf.md).

| Figure | Published (Section VI) | WHIRL at tt (estimate, CI run) |
|---|---|---|
| Phase noise at 3 MHz | -139 dBc/Hz from 1.8 GHz (-136.5 at 2.40 GHz) | -132.2 dBc/Hz from 2.40 GHz |
| Supply, current | 2.5 V, 4 mA | 1.8 V, 7.1 mA |
| Figure of merit | 184.6 dBc/Hz | 179.1 dBc/Hz |

The whole loop on transistors takes 40 to 80 minutes a corner, so the loop
bench runs the specification's two runs (doc/notes/loop-two-runs.md). The
settling run keeps the PFD, pump, filter, vtmon, vtdac and bias on
transistors with a behavioural oscillator and dividers fitted to the vco
bench, and the ten-cycle run is whirl_pll whole. Each figure in the
following table names its run.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lock error, last 20 reference cycles (ps) | settling | 0.47 | 0.74 | 0.05 | ≤ 5 |
| Settled offset, divided minus reference edge (ps) | settling | -13.1 | -5.4 | -17.0 | ±10 (missed) |
| Settling after the 200 ps step (µs) | settling | 1.89 | 2.37 | 1.13 | |
| Model settling after the same step (µs) | model | 1.75 | 1.76 | 1.69 | |
| Model against transistors (%) | both | -7.3 | -25.4 | +49.4 | ±20 (missed) |
| Every divided period 24 VCO periods | ten-cycle | yes | yes | yes | yes |
| Correction of the right sign | ten-cycle | yes | yes | yes | yes |
| Supply power, whole IP (mW) | ten-cycle | 22.3 | 22.0 | 23.6 | ≤ 40 at tt |
| Settling run, ten-cycle run (minutes) | both | 37.3, 6.3 | 36.9, 6.3 | 37.6, 7.7 | |

The run times were taken in CI, with 11 to 12 ngspice runs sharing eight cores, where each run takes about twice its time on an idle core (doc/notes/ci-bench-timeouts.md). The whole
loop on transistors (`make loop-whole`) locked at ss with a lock error of
4.23 ps and an offset of +13.8 ps in 43 minutes (doc/notes/loop-lock-corners.md).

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
