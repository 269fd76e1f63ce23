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

All figures below come from schematic simulations (no block is drawn yet),
each from the bench and corner named beside it. The corners are tt (1.80 V,
25 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V,
-40 °C, low). They are listed in the following table.

The figures in the first table come from the block benches on the schematic,
with whirl_bias supplying the bias, as run by `signoff run
signoff/whirl.toml` in .ci/run on 2026-12-22 (the same figures as
`python3 benches/NAME.py --corner C`).

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Coverage holding 2.40 GHz (GHz) | vco | 2.156 to 2.686 | 2.015 to 2.544 | 2.288 to 2.816 | 2.34 to 2.46 |
| Smallest band overlap (% of step) | vco | 121 | 82 | 144 | ≥ 30 |
| Start-up loop gain, worse of band 0 and 15 | vco | 4.01 | 3.18 | 4.79 | ≥ 3 |
| C2 / C1 from the netlist | vco | 4.000 | 4.000 | 4.000 | 3.95 to 4.05 |
| Kvco at the lock point (MHz/V) | vco | 100 | 93 | 93 | 56 to 84 (budget, missed) |
| Lock band, lock vtune (V) | vco | 7, 0.78 | 3, 0.91 | 12, 0.85 | |
| Band step (MHz) | vco | 24.2 to 38.3 | 24.4 to 39.2 | 23.5 to 37.7 | 22 to 40 |
| Tank amplitude a side (V) | vco | 0.70 | 0.63 | 0.70 | |
| Peak thin-oxide gate voltage (V) | vco | 1.865 | 1.794 | 1.9496 | ≤ 1.95 |
| Tail current (mA), VCO power (mW) | vco | 6.96, 12.7 | 7.31, 12.7 | 6.93, 13.4 | |
| Start from a kT/C kick to 90 % amplitude (ns) | vco | 7.2 | 7.2 | 7.2 | |
| Highest input divided by 24 (GHz) | divider | 5.9 | 4.5 | 7.6 | ≥ 3.1 |
| Realignment residual (ps) | divider | -212 | 304 | -296 | ±210 (budget, missed) |
| Realignment time-out, reference stopped (ns) | divider | 27.4 | 39.3 | 19.4 | ≥ 14.3 |
| Sync to first divided edge, reference stopped (ns) | divider | 37.1 | 48.9 | 29.1 | ≤ 60 |
| Pump current (µA), icp code 00 | pump | 199.8 | 158.8 | 250.5 | |
| Pump mismatch, worst of 0.4, 0.85, 1.3 V (%) | pump | 0.35 | 0.59 | 0.19 | ≤ 2 |
| Icp · R1 (V) | pump | 3.797 | 3.610 | 3.986 | 3.8 ± 6 % |
| PFD on-time (ps) | pump | 351 | 494 | 264 | |
| Wide flag misread, errors 0.5 to 9 ns of both signs | pump | 0 | 0 | 0 | 0 |
| Narrowest output pulse, standby case included (%) | gatecell | 48.5 | 48.4 | 47.6 | ≥ 40 |
| Output buffer power into 250 fF (mW) | gatecell | 5.31 | 4.88 | 5.78 | |

The loop figures come from the whole transistor loop (`benches/loop.py`,
schematic) as run by `signoff run signoff/whirl.toml` in .ci/run on
2026-12-22. Each corner starts from the band that its own band table gives,
vtune preset by the bias and a 200 ps reference phase step, with gear until
lock would assert (64 quiet reference cycles) and 1.14 us without it.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock band from the corner's band table | 7 | 3 | 12 | |
| Lock error, last 20 reference cycles (ps) | 2.36 | 1.88 | 6.39 | ≤ 5 |
| Settled offset, divided minus reference edge (ps) | -34.9 | +26.6 | -51.1 | 10 (budget, missed) |
| Settling to within 5 ps of the settled offset (µs) | 1.50 | 1.51 | 1.64 | |
| Supply power, whole IP (mW) | 20.3 | 20.0 | 21.5 | ≤ 40 at tt |

The lock row is met at tt and ss and missed at ff, where the filter's slow
tail is still decaying (doc/notes/loop-slow-tail.md). A loop run takes 38 to
45 minutes of one core, over the 20-minute budget
(doc/notes/loop-runtime.md), and the whole CI run took 39 to 41 minutes on 8
cores.

The lock transient below is drawn by benches/loop.py from the tt run of that
CI run.

![Lock transient at tt](doc/plots/loop_lock_tt.png)

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

The tail pair steers the tail current into the half whose drain is at its
minimum, as the following plot from the vco bench at tt shows.

![Tail steering at tt](doc/plots/vco_tail_steering.png)

Rows that are not met, and every part of the specification not built yet,
are listed in signoff/pending, which CI prints. The design review and the
bench that covers each finding are in doc/design_review.rst, and each design
failure met so far has a note in doc/notes.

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
