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

The datasheet of the IP, doc/datasheet.rst, gives its pins, start-up,
standby, loss of reference, registers and every row of the specification.

## 1 Block diagram

```
 ref_in ─┬─► refbuf ──────────────► PFD ─ up/dn ─► CP ─► LPF ─ vtune ─┬─► varactors ┐
         │                           ▲ div    (wide)    ▲ en preset    │             ├─ core + tail pair ◄─ coil (pi)
         │                           │                  │ icp gear     ├─ vtmon ─ vt_lo/vt_hi     bank ◄─ band[3:0]
         │                           │              vhold              └─ vtdac ─ vt_above
         │                           │                  └──────────────────┘ ▲ vt_code[5:0]
         │              /12 ◄── /2 TSPC ◄── clkp buffer ◄── outp   outn ──► clkn buffer ──► gate ──► outbuf ──► clk_out
         │               │ clk_div (100 MHz)
         └───────────► controller (rtl/whirl_ctrl) ─► band, itail, icp, vt_code, gear, cp_en, preset, vco_en, tail_fast, div_sync, gate_en, lock
 bias (beta multiplier, vdd/R pump reference, vg, vpre, vbvar) ─► tail, pump, core, varactors
```

Each block is one subcircuit under circuits/, and whirl_vco and whirl_pll
only wire them together. whirl_pll keeps the buffered reference inside and
has no port for it, so the controller's ref input is driven from ref_in.
The controller is SystemVerilog under rtl/ (whirl_ctrl with its sequencer,
band search, lock detector, reference monitor, vtune tracking, APB3
registers and synchronisers), described in doc/notes/logic-design.md. The analog blocks are listed in the following
table.

| Cell | Function |
|---|---|
| whirl_coil | pi model of the centre-tapped coil, 1.1 nH a side, Q = 11 at 2.4 GHz |
| whirl_vco_core | core pair, C1 drain to source, C2/2 floating between the sources (C2 = 4 C1), gate filter with its start-up bypass |
| whirl_vco_tail | cross-coupled tail pair over a 7 mA mirror with a slow gate filter and its bypass switches, enable switch, itail trim |
| whirl_varactor | inversion-mode pfet_01v8 varactors, AC-coupled, split in two bias groups |
| whirl_cap_bank | 4-bit binary MIM bank with NMOS switches |
| whirl_vco_buf | AC-coupled self-biased inverter chain from a tank node |
| whirl_div2 | TSPC divide-by-2 with reset |
| whirl_div12 | static divide-by-12 with the realignment retimer |
| whirl_refbuf | reference buffer with hysteresis |
| whirl_pfd | tri-state PFD of kit flip-flops and the registered lock-window flag |
| whirl_cp | current-steering pump with replica amplifier, enable, preset switch, gear and trim |
| whirl_lpf | R1 (res_high_po, cut to a third in gear), C1 and C2 (cap_mim_m3_1) |
| whirl_vtmon | vtune window comparators at 0.6 and 1.1 V |
| whirl_vtdac | tune-voltage hold: 126-unit res_high_po ladder, 6-bit transmission-gate selector, follower driving vhold, comparator of vtune against vhold |
| whirl_bias | weak-inversion beta multiplier (PTAT over R), vdd/R pump reference, vg, vpre and vbvar |
| whirl_gate | static retiming flip-flops, latch and AND, cleared while vco_en is low |
| whirl_outbuf | tapered buffer into 250 fF |

## 2 Results

The VCO core, the tail pair, the varactors and the bank are simulated from
their extracted layouts (capacitance only, section 2.6), and every other
block from its schematic. The figures of the block, model, loop, spur and
gate benches are from `signoff run signoff/whirl.toml` in .ci/run on a clean
clone at commit 3b24818 (2026-12-25, /work/ci_o), and the loop model is
fitted to them. The corners are tt (1.80 V, 25 °C), ss (1.71 V, 125 °C,
resistors and capacitors high) and ff (1.89 V, -40 °C, low). Rows that are
missed are listed in signoff/pending.

### 2.1 Blocks

The block benches gave the figures in the following table, with whirl_bias
supplying the bias.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Coverage holding 2.40 GHz (GHz, vtune 0.40 to 1.30 V) | vco | 2.211 to 2.728 | 2.103 to 2.617 | 2.315 to 2.832 | 2.34 to 2.46 |
| Smallest band overlap (% of step, vtune 0.40 to 1.30 V) | vco | 139 | 100 | 171 | ≥ 30 |
| Start-up loop gain, worse of band 0 and 15 | vco | 4.17 | 3.47 | 4.66 | ≥ 3 |
| C2/C1 of the core | vco | 3.994 | 3.994 | 3.993 | 3.95 to 4.05 |
| Kvco at the lock point (MHz/V) | vco | 89.7 | 88.7 | 97.8 | 56 to 84 (budget, missed) |
| Band step, smallest and largest (MHz) | vco | 22.36, 38.23 | 22.48, 39.27 | 22.33, 37.09 | ≥ 22, ≤ 40 |
| Fine range (band steps, vtune 0.40 to 1.30 V) | vco | 2.35 | 1.96 | 2.67 | ≥ 1.7 |
| Peak thin-oxide gate voltage (V) | vco | 1.831 | 1.857 | 1.923 | ≤ 1.95 |
| VCO power (mW) | vco | 12.35 | 13.22 | 12.16 | |
| Highest input divided by 24 (GHz) | divider | 6.0 | 4.6 | 7.7 | ≥ 3.1 |
| Realignment residual (ps) | divider | -204 | 312 | -287 | ±210 (budget, missed) |
| PFD clear after the releasing edge (ps), faults | pfdclear | 456, 0 | 596, 0 | 364, 0 | ≥ 100, 0 |
| Late syncs with a fault (of 15) | pfdclear | 4 | 13 | 5 | 0 (missed) |
| Pump current (µA), icp code 00 | pump | 799 | 636 | 1002 | |
| Pump mismatch, worst of 0.4, 0.85, 1.3 V (%) | pump | 0.37 | 0.72 | 0.22 | ≤ 2 |
| Icp · R1 (V) | pump | 3.798 | 3.613 | 3.986 | 3.8 ± 6 % |
| Static offset, pump bench with vtune forced (ps) | pump | -1.69 | -3.95 | -4.05 | ±10 |
| Held vtune error, worst tap (mV) | hold | 17.5 | 16.0 | 18.9 | ≤ 25 |
| Held vtune error, worst of ten mismatch samples at tt (mV) | hold | 21.3 | | | ≤ 25 |
| Preset from 0 V into the filter (µs) | hold | 0.309 | 0.510 | 0.170 | ≤ 1 |
| Narrowest output pulse, standby case included (%) | gatecell | 49.4 | 46.7 | 47.7 | ≥ 40 |
| Narrowest output pulse through enable, standby and reference loss (%) | gate | 48.7 | 48.3 | 47.5 | ≥ 40 |
| Reference spur after band calibration (dBc) | spur | | -95.3 | | ≤ -40 (-45 stretch) |
| Reference spur, worst of ten mismatch samples at tt (dBc) | spur | -85.5 | | | ≤ -40 |

The pump carries about four times the current of the first design: code
01, which the loop runs, is 13 units of 50 µA (650 µA at tt), and gear adds
a slice of twice that with the same current density in its own switches,
while whirl_lpf shorts two thirds of R1 (4.75 kΩ). C1 is 200 pF of
cap_mim_m3_1, 40 plates of 50 µm on a side (about 0.10 mm²), sized with
the code for the lock band's lowest gain, at fast transistors and 125 °C
(note "Loop: peaking at fast transistors and 125 °C"), and the varactor
channels carry another 100 pF
(about 0.05 mm²). The pump and PFD draw 5.6 mW at tt out of gear. The
preset switch in whirl_cp is a low-Vt pair (an 88/0.25 µm NMOS beside a
192/0.35 µm PMOS) whose gates turn off on a ramp, and the hold's follower
has a class-A output with a 24 µA sink. The sequencer therefore waits only
68 clk_div cycles after reset for the preset from 0 V, 4 more than the
amplitude wait, and the vtune check's restore takes 556 cycles
(doc/notes/vtdac-preset-boost.md, doc/notes/logic-preset-wait.md).
The NMOS of the switch is 0.25 µm long, which cuts its leakage into a
discharged vtune at ff, 125 °C and 1.71 V from 0.27 µA at 0.15 µm to about
18 nA (note "Pump: preset switch leakage at the fast and hot crossing").
In gear a source of about 0.5 µA, 1/100 of a pump unit from the units'
own mirror, is steered into vtune, so the settled offset moves by less
than 3 ps when gear drops (doc/notes/loop-gear-step-ff-regression.md).

### 2.2 Loop model

The loop model (whirl/model.py, fitted at each corner by benches/model.py
from its own block runs, with whirl_ctrl in Icarus for cold start and
relock) gave the figures in the following table, in the CI run of commit
3b24818. Bandwidth and peaking are the worst over every tap and edge of the
vtune window at icp code 01 and its step to code 00, which are the only
codes whirl_ctrl runs. The top of the window is also taken at code 01,
which runs there with PUMP.step off. Two more rows judge them at fast
transistors and 125 °C, where the lock band's gain is lowest, at 1.71 and
1.89 V.
The oscillator takes its frequency from the varactors' gate behind its
resistor. The cold start is timed from reset release with vtune and C1 at
0 V, and the VCO is started so that its first divided edge falls where
that of the power-up run does. Reset is released as that run's 1 µs supply ramp ends, so the cold start
from the supply ramp is 1 µs longer. The jitter and the VCO's phase noise
are estimates from simulated sensitivities (ISF) and device noise, with the
tail source's network and the bias lines; their rows come from the model
bench's jitter stage run by hand on the fit of that CI run with the tail
pair's gate line read by current injected at its gates (/work/runs/i22/s2_*).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth (MHz) | 2.08 | 2.05 | 1.89 | 1.5 to 4 |
| Peaking (dB) | 0.96 | 1.22 | 1.20 | ≤ 1.5 |
| Bandwidth at ff, 125 °C, 1.71 / 1.89 V (MHz) | | | 1.618 / 1.574 | 1.5 to 4 |
| Peaking at ff, 125 °C, 1.71 / 1.89 V (dB) | | | 1.258 / 1.287 | ≤ 1.5 |
| Control lag against the varactors' .ac (degrees) | 0.15 | 0.27 | 0.24 | ≤ 1 |
| Static offset from the static deck, out of gear (ps) | +3.64 | +10.49 | +11.53 | |
| Offset step at the gear change (ps) | +0.95 | -1.42 | -6.84 | ±3 (missed at ff) |
| Cold start to within 5 ps of lock (µs) | 9.79 | 10.36 | 10.05 | ≤ 25 |
| Cold start from the supply ramp (µs) | 10.79 | 11.36 | 11.05 | |
| Tail within 1 % after the supply ramp (µs) | 1.62 | 1.60 | 1.60 | ≤ 3 |
| First clk_div edge after the supply ramp (µs) | 1.17 | 1.31 | 1.06 | |
| Relock from standby, worst case (µs) | 1.46 | 1.55 | 1.43 | ≤ 2 |
| Jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.820 | 1.170 | 0.867 | ≤ 1.5 |
| Tail pair's gate line, injected against pinned reading (%) | -6.4 | -2.5 | -2.2 | ±10 |
| VCO phase noise at 3 MHz (dBc/Hz, estimate) | -120.1 | -120.6 | -118.5 | |
| VCO phase noise at 1 MHz (dBc/Hz, estimate) | -101.0 | -101.1 | -99.8 | |
| VCO figure of merit at 3 MHz (dBc/Hz, estimate) | 167.1 | 167.4 | 165.5 | aim 182 (missed) |
| Temperature span held after a calibration at -40 / 125 °C (K) | 108 / 109 | 115 / 76 | 62 / 99 | 165, the range (missed) |

Every base code other than 01 takes the bandwidth to 4.28 MHz at ff or the
peaking to 1.79 dB at ss in the model's short run (/work/runs/i21/n_ff
and n_ss), so whirl_ctrl runs code 01 whatever CTRL.icp holds.

The measured oscillator of "A Noise-Shifting Differential Colpitts VCO"
(Section VI) is set beside WHIRL's VCO in the following table. Its figure of
merit is computed from its published figures (doc/notes/jitter-isf.md).

| Figure | Published (Section VI) | WHIRL at tt (estimate, /work/runs/i22/s2_tt) |
|---|---|---|
| Phase noise at 3 MHz | -139 dBc/Hz from 1.8 GHz (-136.5 at 2.40 GHz) | -120.1 dBc/Hz from 2.40 GHz |
| Supply, current | 2.5 V, 4 mA | 1.8 V, 6.9 mA |
| Figure of merit | 184.6 dBc/Hz | 167.1 dBc/Hz |

WHIRL's figure is set by the noise on the tail pair's gate bias, which is
not filtered yet: that line alone is -121.0 dBc/Hz at 3 MHz at tt, against
-132.2 dBc/Hz for the oscillator's own sources, and adds 0.671 / 0.963 /
0.734 ps of the jitter at tt / ss / ff (doc/notes/jitter-bias-lines.md,
section 5).

### 2.3 Loop on transistors

The loop bench runs the specification's two runs: the settling run keeps
the PFD, pump, filter, vtmon, vtdac (at its fixed code) and bias on
transistors with a behavioural oscillator and dividers fitted to the vco
bench, and the ten-cycle run is whirl_pll whole. The settling run steps the
reference by 200 ps at release, drops gear after 130 cycles, and steps it
by another 100 ps in lock (doc/notes/loop-second-step.md). It runs at a
10 ps step, since at 20 ps its settled offsets read 5 to 6 ps high
(doc/notes/loop-settling-timestep.md). Its figures are listed in the
following table, from the CI run of 3b24818. The ten-cycle run holds
tail_fast high through its operating point and damps the tank until 40 to
50 ps, so that its VCO starts at ff on the drawn blocks
(doc/notes/loop-ten-cycle-operating-point-ff.md).

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lock error, last 20 reference cycles (ps) | settling | 0.78 | 0.81 | 0.50 | ≤ 5 |
| Settled offset, divided minus reference edge (ps) | settling | +3.65 | +7.34 | +9.48 | ±10 |
| Offset step at the gear change (ps) | settling | +1.60 | +0.54 | -0.76 | ±3 |
| Model against transistors (%) | both | -4.4 | +4.4 | -6.9 | ≤ 20 |
| Every divided period 24 VCO periods, correction of the right sign | ten-cycle | yes, yes | yes, yes | yes, yes | yes |
| Supply power, whole IP (mW) | ten-cycle | 27.1 | | | ≤ 40 at tt |

### 2.4 The CI run

The CI run of commit 3b24818 (clean clone beside the shared folder, empty
HOME, /work/ci_o) exited with 0 and ended with SIGNOFF OPEN: 65 of the 69
specification rows were met, every row it missed (vco_kvco,
pfd_late_faults, realign_residual and model_gear_step at ff) is listed in
signoff/pending, the three planted faults were caught, and the four drawn
blocks passed drc, lvs and their rows. It took 106 minutes of wall time and
40 145 s of user time, 669 core-minutes against the 120 that CI may spend,
on a machine of eight logical CPUs with nothing else simulating (listed as
ci_run_time, doc/notes/ci-simulation-budget.md).

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

The tail pair steers the tail current into the half whose drain is at its
minimum, as the following plot from the vco bench at tt shows.

![Tail steering at tt](doc/plots/vco_tail_steering.png)

Phase noise by source at tt, an estimate from the ISF and the .noise
densities, drawn by benches/jitter.py on the schematic at commit 90a4b86.
It predates the present pump and filter, the bias lines' share and the
injected reading of the tail pair's gate line, and its total of 0.491 ps
compares with 0.820 ps now (/work/runs/i22/s2_tt):

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The design review and the bench that covers each finding are in
doc/design_review.rst, and each design failure met so far has a note in
doc/notes.

### 2.5 Controller layout

whirl_ctrl goes through the kit's stock OpenROAD flow (flow/flow.py, bench
flow) to a routed and extracted layout, timed at the slow
(ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners with a
5 % derate, clk_div at 125 MHz and pclk at 100 MHz. The flow bench in the
CI run of 3b24818 gave the figures in the following table
(doc/notes/flow-design.md).

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast (ns) | 0.321 | ≥ 0 |
| Worst hold slack, slow and fast (ns) | 0.139 | ≥ 0 |
| Violations after detailed routing | 0 | 0 |
| Cells, fill and taps excluded | 1834 | |
| Core area (µm²) | 44 414 | |

### 2.6 Drawn VCO blocks

The VCO core, the tail pair, the varactors and the bank are drawn in Magic
from the kit's devices (layout/, `make layout`), each block mirrored about
the tank's axis, and extracted with capacitance only (`make extract`). The
coil stays a pi model. The vco, model, loop, spur and gate benches simulate
these four blocks from their extracted netlists, and the other blocks from
their schematics. Each block has a configuration of its own, whose checks
(Magic and KLayout DRC, LVS and one row on the block) gave the figures in
the following table in the CI run of 43238d8 (extracted layout).

| Block | Row | tt | ss | ff | Limit | Area (µm²) |
|---|---|---|---|---|---|---|
| whirl_vco_core | C2/C1 from the extracted capacitors | 3.994 | 3.994 | 3.993 | 3.95 to 4.05 | 12 424 |
| whirl_vco_tail | steering share (%) | 98.52 | 98.75 | 99.36 | ≥ 90 | 43 776 |
| whirl_varactor | capacitance span (fF) | 137.8 | 128.3 | 135.8 | ≥ 85 | 74 892 |
| whirl_cap_bank | step nonlinearity (LSB) | 0.032 | 0.056 | 0.020 | ≤ 0.5 | 21 427 |

The extraction adds 366 fF to each tank net in the bank and moves the band
table by a few per cent, so the bank's units and fixed capacitance were
resized on the drawn bank (doc/notes/layout-whirl_cap_bank.md). Against the
schematic, Kvco at the lock point fell from 92.3 / 90.4 / 104.5 to
89.7 / 88.7 / 97.8 MHz/V at tt / ss / ff, the lock points moved to band 9 at
0.943 V, band 5 at 0.864 V and band 13 at 0.865 V, and the settled offset of
the loop's settling run moved to +4.28 / +8.05 / +9.58 ps, inside its row at
every corner. A missing contact in the tail pair (a planted fault,
tests/faults/tail_pair_missing_contact.patch) is caught by LVS.

![Drawn VCO core](doc/plots/layout_whirl_vco_core.png)
![Drawn tail pair](doc/plots/layout_whirl_vco_tail.png)
![Drawn varactors](doc/plots/layout_whirl_varactor.png)
![Drawn bank](doc/plots/layout_whirl_cap_bank.png)

## 3 Registers

The controller's APB3 registers are 8 bits wide at byte addresses. They are
listed in the following table.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x0 | CTRL | read and write | 0x51 |
| 0x1 | BAND | bits 3:0 read and write, bits 7:4 read only | 0x08 |
| 0x2 | STATUS | read only, bits 1 and 5 cleared by writing 1 | 0x00 |
| 0x3 | COUNT | read only | 0x00 |
| 0x4 | VTUNE | read only | 0x00 |
| 0x5 | PUMP | bit 0 read and write, bits 5:4 read only | 0x01 |
| 0x6 | TIMEOUT | bit 0 read and write, bit 4 read only, cleared by writing 1 | 0x00 |

The fields of CTRL, STATUS and TIMEOUT are listed in the following table.

| Register | Bits | Field | Function |
|---|---|---|---|
| CTRL | 0 | enable | with the en pin, runs the controller |
| CTRL | 1 | standby | standby request, with the stby pin |
| CTRL | 2 | recalibrate | writing 1 starts a new search, reads 0; a bus reset alone never restarts the loop |
| CTRL | 3 | manual | use BAND.manual instead of the search |
| CTRL | 5:4 | icp | read and written, but whirl_ctrl runs code 01, stepped to 00, whatever it holds |
| CTRL | 7:6 | itail | tail current trim |
| STATUS | 0 | locked | lock output |
| STATUS | 1 | lock lost | sticky, set by each loss of lock |
| STATUS | 2 | reference lost | loss of reference declared |
| STATUS | 3 | calibrated | the band check passed |
| STATUS | 4 | calibration failed | an end code left vtune outside the window; held through standby until a recalibration or a cold start |
| STATUS | 5 | vtune out of window | sticky, vt_lo or vt_hi steady while the loop is closed, in lock or not |
| STATUS | 6 | output on | gate_en |
| STATUS | 7 | standby | the standby flip-flop is set |
| TIMEOUT | 0 | recalibrate | an acquisition that times out starts a new search |
| TIMEOUT | 4 | expired | sticky, set when an acquisition has not locked within 512 clk_div cycles |

BAND holds the manual code in bits 3:0 and reads back the band in use in
bits 7:4. VTUNE reads the committed tap code in bits 5:0 and its valid bit
in bit 7. PUMP bit 0 enables the pump current step at the top of the vtune
window, and bits 5:4 read back the code in use. The controller's design
note (doc/notes/logic-design.md) gives the crossings and the sequencer.

## 4 Use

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
pfd_clear, pump, bias, gatecell, hold, model, loop and spur). `make logic` runs
the controller's cocotb bench around the model, `make loop-whole
CORNER=ss` runs the whole loop on transistors (40 to 80 minutes a corner),
and `make behavioural` runs the behavioural loop against the linear loop
equations. `make -k -j2 crossings` runs the vco, divider, pump,
bias, gatecell and hold benches once at the four crossings of the
specification's ranges, outside CI, with results in the note Shortest
benches at the crossings. The gate bench is a plain deck, which signoff runs at one
corner with `signoff sim signoff/whirl.toml gate --corner ss`.
`make flow` takes the controller through the
OpenROAD-flow-scripts flow under FLOW_HOME (about 6.5 minutes on one
thread).

## 5 Sign-off

The project needs the `signoff` tool, which judges what the project has
built against the specification's limits. `signoff run signoff/whirl.toml`
runs every bench at the three corners and ends with one verdict line. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list. The drawn blocks are built with `make layout`, and
`make extract` writes their extracted netlists with the transistor fingers
merged into nf devices, which their configurations name. CI (.ci/run)
installs what it uses, runs `make test`, `make layout` and `make extract`,
runs `signoff run` on each configuration in signoff/ and prints
signoff/pending.
