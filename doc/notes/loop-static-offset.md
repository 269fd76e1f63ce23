# Static offset of the transistor loop

## 1 Observation

The whole transistor loop settled with an offset between the reference and
the divided edge of -34.9, +26.6 and -51.1 ps at tt, ss and ff (`python3
benches/loop.py`, schematic, in CI), against a budget of 10 ps. That loop
ran with the pump at icp code 01, started from the preset of whirl_bias
(0.85 V) and dropped gear when lock would assert, 64 quiet cycles after
release. The pump bench alone gives a charge per cycle at zero error of +1.2,
-6.8 and +6.9 ps at icp code 00 with vtune held by a source at 0.85 V.

## 2 Short decks

benches/offset.py drives whirl_pfd, whirl_cp (icp code 01, gear off) and the
real whirl_lpf with whirl_vtmon, with vtune started at the corner's lock
point. It reads the charge of each reference cycle from the filter's two
nodes and fits it against the skew between the edges. The zero of that fit
is the static offset that the PFD and pump impose, measured both between the
vdd/2 crossings of ref and clk_div (as the loop bench measures) and between
the rising outputs of the PFD's two flip-flops (the PFD's own decision
point). It has two forms:

- `--copy bench`: both edges from kit buffers with 30 ps input edges, each
  skew from -120 to +120 ps held for three cycles, as in the pump bench;
- `--copy loop` (default): the reference through whirl_refbuf and its 50 ohm
  source, and clk_div from whirl_div2 and whirl_div12, clocked by two
  whirl_vco_buf driven with tank-like 0.7 V sines, realigned by div_sync.
  The tank runs 6 ps a reference cycle fast, so the divided edge walks from
  -52 to -172 ps after release.

The results are listed in the following table (icp code 01, vtune at the
lock point, 0.78 V at tt and 0.85 V at ff).

| Run | Offset at vdd/2 (ps) | Offset at the flip-flops (ps) | Charge slope (uA) |
|---|---|---|---|
| `--copy bench`, tt (first revision of the deck) | -0.2 | 0.0 | 127 |
| `--copy loop`, tt | +2.6 | -3.4 | 129 |
| `--copy loop`, ff | -13.1 | -16.7 | 170 |

With the loop's own edges the reference leaves whirl_refbuf with an 84 ps
rise (10 to 90 %), loaded by the PFD and the divider's retimer, against 47 ps
for clk_div. Its flip-flop switches 6 ps later after the vdd/2 crossing
(246 against 240 ps), so 6 ps of the offset read at vdd/2 is where it is
measured. At tt the PFD and pump balance within 3.4 ps at the decision point, so
code 01, the lock vtune, the real filter and the real edges do not explain
the loop's -35 ps. At ff they do not balance: the up side delivers about
2.2 fC a cycle more than the down side at zero skew, which the loop offsets
by -13 ps (-17 ps at the flip-flops). This is the same sign as the pump
bench at ff (+1.73 fC at icp code 00) and the ff, 125 C, 1.71 V crossing
(+2.29 fC) in pump-cp-static-offset.md, the switching charge of the unequal
up and down switches. The bench copy was run with the deck's first revision,
which read the charge through a 0 V source in series with the filter. That
source was taken out while the loop copy kept stopping (timestep too small),
and the loop copy then needed a sine reference, because every PWL corner of
the reference after release stopped it. The present `--copy bench` stops the
same way at its first edge after release (build/runs/offset/tt_bench2), so
that mode needs the same change before it is used again.

## 3 Cause

The new loop runs (loop-lock-corners.md) start on the tap nearest the lock
vtune and hold gear for 160 cycles, yet the offset is still -17.9 ps at tt
and -38.8 ps at ff, and vtune keeps falling through the whole run. In gear
the offset sat at -3.4 ps (tt) and -14.3 ps (ff), and it grew about four
times once gear dropped, so it scales with 1/Icp like a steady current
drawn from C1.

`python3 benches/offset.py --copy vco` runs whirl_vco with whirl_bias on the
lock band, with vtune held by a source, from the same kick as the loop and
reads the frequency in 100 ns windows over 2 us. At ff (band 12, 0.845 V)
the frequency rose by 5.0 MHz from 0.1 to 1.9 us, still by 0.93 MHz a
microsecond at the end, and by 1.1 MHz a microsecond at 1.6 us. The loop
must then pull vtune down by 1.1 MHz/us over 93 MHz/V, or 12 mV a
microsecond, which is what the ff loop run shows in gear. A type-2 loop
tracks such a ramp with a phase error of C1 (dV/dt) Tref / Icp, which is
7 ps in gear and 27 ps without it at ff, against -14 and -38 ps measured
(the rest is the still-moving tail after the gear change). The drift runs
at tt and ss are listed in the following table.

| Run (`--copy vco`) | Band, held vtune | Drift over 0.1 to 1.9 us (MHz) | Drift at the end (MHz/us) |
|---|---|---|---|
| ff | 12, 0.845 V | +5.0 | +0.93 |
| tt | 7, 0.80 V | +2.1 | +0.58 |
| ss | 3, 0.91 V | -0.14 | +0.11 |

At tt the drift asks for 5.8 mV a microsecond at 100 MHz/V, or 16 ps of
tracking error without gear and 4 ps in gear, against -19 ps (still moving)
and -3.4 ps in the tt run. At ss the oscillator barely drifts, so the old
+26.6 ps at ss is not explained by it. That run started 60 mV below the
lock point and dropped gear after 64 cycles, and the new ss run was not
made, so the ss offset stays unexplained.

The static offset of the loop bench at tt is therefore mostly the loop
tracking a VCO that has not settled since the run started, not a charge
error of the PFD or pump (3.4 ps at the decision point). At ff the two add:
-13 ps from the pump's switching charge and about -27 ps of tracking error
give the -38.8 ps of the loop run. In the
product the VCO runs through the preset and the band search (about 9 us)
before the loop first closes, but the bench starts the oscillator from its
kick at 0 and closes the loop at 60 ns.
The node that settles this slowly was not found yet. The candidates are
nodes that the oscillation itself charges through large resistors, such as
the varactor channel bias, the tail filter and the outputs of whirl_bias.

## 4 Status

No circuit was changed, and the row stays listed with these causes. The
pump's switching charge at ff must be brought under the budget in whirl_cp
(the drivers of the PMOS and NMOS switches balance at tt but not at ff), and
the pump bench rerun at tt and ss after that. To judge
the offset and the lock rows on a settled oscillator, the bench must let the
VCO settle before release (a preset run of a few microseconds) or start it
from a settled state, which lengthens a run that already takes 70 to 80
minutes. The slow node must also be found, because the same drift follows
every standby exit, where the VCO restarts with the loop closed.

## 5 Offset in and out of gear

### 5.1 Observation

The settling run of the loop bench (`python3 benches/loop.py --corner tt
--dir build/runs/loop2/tt`, schematic) settles at +10 to +12 ps while gear
is on and moves to -3.4 ps once gear drops at 1.66 us (ss +10 to +12 and
-3.3 ps, ff +2 and -8.4 ps). That move sets settle_us (1.78, 2.70 and
2.48 us), and the model, which then knew only the DC mismatch, could not
follow it. In gear the pump runs 600 uA at icp code 01, so +12 ps stands for
about -7 fC a cycle at zero error, against +0.5 fC out of gear.

### 5.2 Deck

`static_deck` in benches/model.py is the settling run cut to the PFD and
pump. The reference comes from a 50 ohm source with 100 ps edges through
whirl_refbuf, clk_div from a buf_4 driven with 100 ps edges and loaded with
10 fF, and whirl_bias, whirl_pfd, whirl_cp (icp code 01), whirl_lpf,
whirl_vtmon, whirl_vtdac (tap 35) and the tail and retimer loads are wired
as in the settling run. vtune starts at the lock vtune (0.907 V at tt). A 0 V
source between the pump and the filter carries the charge of each cycle. In
each state the divided edge is held for three cycles at each of four or five
skews, the first cycle of each skew is not read, and the charge at zero
skew and the skew of zero charge come from a straight line through the
cycles within 25 ps of zero (skews read at the vdd/2 crossings of ref and
clk_div, as the loop bench reads its offset). The gear input of the pump and
the gear input of R1 are driven separately, so the two can be set apart
(`python3 benches/offset.py --copy gear --vtune 0.907 --tmax T --dir D`).

### 5.3 Runs

The runs at tt are listed in the following table (schematic, charge into
vtune at zero skew, offset as divided edge after reference). The first two
were made by a driver of the same deck in the run folder
(`build/runs/agreement/diag.py`), with five skews from -45 to +80 ps and three
cycles after each change of state. The 2 ps run holds the present four skews
with three cycles after the gear change.

| Run (build/runs/agreement/) | Step | Pump and R1 in gear | Pump in gear | R1 in gear | Neither |
|---|---|---|---|---|---|
| diag50 | 50 ps | -4.3 fC, +8.0 ps | -4.0 fC, +7.9 ps | +0.7 fC, -3.9 ps | +1.3 fC, -7.7 ps |
| diag5 | 5 ps | +3.4 fC, -6.2 ps | +3.7 fC, -7.1 ps | +2.2 fC, -13.8 ps | +2.7 fC, -19.7 ps |
| fine2 | 2 ps | +3.8 fC, -7.1 ps | | | not read (gear-drop tail) |

The states ran in the order of the columns. The R1 column follows the
pump's gear drop by three cycles and is read within that drop's tail
(section 5.4), so it reads low. At the 50 ps step of the settling run the
charge of a cycle does not even
rise monotonically with the skew in gear. The model fit's own run at that
step (build/runs/agreement/loop/tt/model/static) read -3.2 fC at -7 ps and
-0.6 fC at +11 ps, and the two 50 ps decks disagree by 3 fC out of gear.
With 5 and 2 ps steps the charge converges within 0.5 fC.

### 5.4 Cause

Two causes were found.

1. The +10 to +12 ps in gear is mostly an error of the 50 ps time step of
   the settling deck. At 5 ps and 2 ps the charge at zero error is about
   +3.4 to +3.8 fC in gear and +2.7 fC out of gear, so the loop would sit
   near -7 ps in gear and near -20 ps out of gear. The gear of R1 changes
   the charge by less than 1 fC, and the gear legs of the pump by about
   1 fC.
2. The charge that remains is nearly the same in and out of gear, so it is
   a fixed charge of each comparison, not a current error. In the 5 ps run,
   2.8 fC flows into vtune in the 60 ps before either switch conducts,
   while dng rises and the gates of the PMOS switches overshoot to 1.87 V,
   which is the gate feedthrough of the steering switches. It is the same
   in both states (2.83 fC). The NMOS switch also turns on about 70 ps
   before the PMOS switch and turns off about 50 ps before it, which moves
   vtune by 33 fC in gear within each pulse but cancels in the charge. A
   fixed charge gives an offset of Q / Icp, so the offset still moves by
   about 12 ps when the current falls four times, and out of gear it
   exceeds the 10 ps budget.

The gear drop itself puts +30 to +50 fC into vtune in the cycle in which
gear falls (2 ps run and the 5 ps run of the model fit), and the following
cycles are then short by 11 to 13 fC, 12 fC, 8 fC and less, roughly halving
every cycle (about 40 fC in all). This tail
belongs to the gear change, most likely the large gear cascodes whose gates
minimum switches pull off, and it was not traced further.

### 5.5 Status

No circuit was changed. A gear path of three copies of the base switches and
drivers, so that every switch carries the base current density in gear, was
tried only at the 50 ps step in a copy of whirl_cp in the run folder
(build/runs/agreement/split50) and gave no usable reading (a charge slope of
2 mA against 600 uA). Because the charge that remains at a fine step is a
fixed feedthrough charge and not a gear error, the fix belongs in the
steering switches (feedthrough of the NMOS and PMOS switch gates balanced
onto vtune, for example with half-size dummy switches driven from the
complementary gates), and the pump bench must then be rerun at every corner.
The settling deck of the loop bench needs a step of 5 ps or less around the
pump pulses before its static offset can be judged.

The model now carries the charge of each comparison, measured by the same
deck at a 5 ps step in and out of gear (model-agreement.md).

## 6 Feedthrough dummies (attempt 1, withdrawn)

### 6.1 Attempt

Each vtune switch of whirl_cp was given a half-size dummy with both ends on
vtune, gated by the complementary phase. The devices are listed in the
following table.

| Device | Type | Size | Gate | Dummy for |
|---|---|---|---|---|
| XMdn | nfet_01v8 | 4/0.15 | dnbg | XMsn1 (8/0.15) |
| XMdp | pfet_01v8_lvt | 16/0.35, nf=2 | upg | XMsp1 (32/0.35) |

The switches, their drivers, the sources, R1 and the dump amplifier were
left unchanged. Note that a device whose terminals all return to their
starting voltages every cycle carries no net charge over the cycle, so the
dummies cannot cancel the charge by themselves. They take up the gate edges
of the switches, so vtune is not stepped while the switches change over,
and they add gate load to upg and dnbg (about 50 and 7 fF, estimated), which
delays the edges of the dump switches. Either changes how the source and
sink currents divide between vtune and the dump node during the changeover,
and which of the two moved the charge was not separated.

### 6.2 Runs at tt

The variants were run side by side in two decks of three copies each
(`python3 build/runs/feedthrough/go.py tt build/runs/feedthrough/multiA
0.907 A`, and `multiB ... B`, schematic, drivers in the run folder). Each
copy is the static deck of section 5.2 (whirl_refbuf, whirl_pfd, whirl_cp at
icp code 01, whirl_lpf, whirl_vtmon, whirl_vtdac, tail and retimer loads, a
0 V source in the pump output) with its own variant of whirl_cp, all driven
by the same reference, divided edge and gear levels. vtune starts at the
lock vtune (0.907 V), the step is 5 ps, gear is on first and then off, each
state has 8 lead cycles and two skews (-16 and +16 ps at the sources), each
held for three cycles of which the first is not read, and the charge at zero
skew comes from the straight line through the four read cycles. The results
are listed in the following table (charge into vtune at zero skew, offset as
divided edge after reference).

| Variant | Out of gear | In gear | Offset move when gear drops |
|---|---|---|---|
| Present whirl_cp | +2.39 fC, -17.9 ps | +3.55 fC, -6.9 ps | -11.0 ps |
| Half-size dummies | -0.62 fC, +4.8 ps | -1.71 fC, +3.4 ps | +1.4 ps |
| NMOS pair 32/0.35 nf=4 on buf_8 | -1.24 fC, +9.3 ps | +2.83 fC, -5.7 ps | +15.0 ps |
| NMOS pair 16/0.35 nf=2 on buf_4 | +1.34 fC, -9.8 ps | +2.08 fC, -4.1 ps | -5.7 ps |
| NMOS drivers buf_4 | +1.82 fC, -13.5 ps | +2.08 fC, -4.0 ps | -9.5 ps |
| NMOS drivers buf_1 | +8.02 fC, -54.8 ps | +15.76 fC, -29.7 ps | -25.1 ps |

The present circuit repeats the model fit's figures (+2.53 and +3.87 fC,
section 5) within 0.35 fC with the present PFD. With the dummies the charge
falls by 3.0 fC out of gear and by 5.3 fC in gear, both offsets lie within
the 10 ps budget, and the offset barely moves when gear drops. The NMOS
variants match the up and down switching charge by geometry or by driver
strength instead, but none of them brings both states under 10 ps, and the
charge moves by 5.6 fC out of gear for one driver size, so the delay of the
NMOS drivers stays the most sensitive term of this charge.

### 6.3 Runs at ss and ff

The circuit with dummies was then run alone in the same deck at the lock
vtune of each corner (`python3 build/runs/feedthrough/fixed.py C
build/runs/feedthrough/fix_C VTUNE`), and the circuit without dummies at ss
(`python3 build/runs/feedthrough/go.py ss build/runs/feedthrough/base_ss
0.825 D`), all on the schematic. The results are listed in the following
table. The ff reading without dummies is the model fit's (section 5 and
model-agreement.md), made with the earlier reset gate of the PFD.

| Corner, lock vtune | Without dummies, out of gear | Without dummies, in gear | With dummies, out of gear | With dummies, in gear |
|---|---|---|---|---|
| tt, 0.907 V | +2.39 fC, -17.9 ps | +3.55 fC, -6.9 ps | -0.62 fC, +4.8 ps | -1.71 fC, +3.4 ps |
| ss, 0.825 V | +0.27 fC, -2.2 ps | -2.01 fC, +5.1 ps | -2.26 fC, +19.1 ps | -6.54 fC, +17.1 ps |
| ff, 0.831 V | +3.60 fC, -19.0 ps | +8.63 fC, -11.4 ps | +1.84 fC, -12.0 ps | +4.96 fC, -7.9 ps |

The dummies take 2.5 to 3 fC off out of gear and 4 to 5 fC in gear at every
corner. That centres tt but moves ss from within the budget to +19 ps and
leaves ff at -12 ps out of gear, so the attempt was withdrawn and whirl_cp
is unchanged. Without dummies the charge out of gear spans +0.3 to +3.6 fC
from ss to ff, while the 10 ps budget at 150 uA allows only 3 fC in all, so
no fixed correction can serve every corner. With the dummies the rest
grows with the current. A straight line through the two gear states gives
an up pulse that steers about 10 ps less than the down pulse at ss and 7 ps
more at ff, with a fixed part under 1 fC, so the rest is mostly a changeover
skew that moves with the corner, not a fixed charge. The delay of the
NMOS drivers against the PMOS drivers is the most sensitive term found
(section 6.2), and it moves with the process corner. That skew must be
taken out first, with the two pairs changing over at the same instant at
every corner, before a fixed charge is trimmed.

Two stronger forms were run at ff only (`python3
build/runs/feedthrough/go.py ff build/runs/feedthrough/multiC_ff 0.831 C`,
schematic, two copies). The dummies with buf_4 on the NMOS pair gave
+1.08 fC (-6.8 ps) out of gear and +1.76 fC (-2.8 ps) in gear, and the
dummies with the PMOS dummy at 24/0.35 (nf=3) gave +0.57 fC (-3.8 ps) and
+2.58 fC (-4.2 ps). Both bring ff within the budget, but both take charge
off in the same direction that already puts ss at +19 ps, so neither was
run at tt or ss.

### 6.4 Pump bench

`python3 benches/pump.py --corner tt --dir build/runs/feedthrough/pump/tt`
(schematic, with the dummies) gave the figures of the following table,
against the same bench on the circuit without dummies (build/runs/pfdclr/pump/tt of the PFD
clear work, same PFD and pump otherwise).

| Figure | Row and limit | Without dummies | With dummies (attempt 1) |
|---|---|---|---|
| mismatch_max_pct | pump_mismatch, at most 2 % | 0.353 | 0.353 |
| icp_r1_v | pump_icp_r1, 3.572 to 4.028 V | 3.798 | 3.798 |
| static_offset_ps | pump_static_offset, -10 to +10 ps | +0.84 | -4.98 |
| wide_misses | pfd_wide_flag, 0 | 0 | 0 |
| pfd_on_ps | record | 364.8 | 364.8 |
| icp_ua | record | 199.85 | 199.85 |
| charge_per_cycle_fc | | +0.17 | -1.00 |
| gear_mismatch_0v85_pct | | -0.18 | -0.18 |
| leak_na | | 0.004 | 0.006 |
| pump_power_mw | | 0.698 | 0.704 |

The other figures (vtune monitor trips and hysteresis, preset, R1 and its gear
ratio, icp codes, gear ratio, wide flag at 1 ns) are unchanged or differ in
the fifth digit. The pump bench was not run at ss and ff.

The pump bench reads its static offset differently from the static deck,
which is why it showed +0.84 ps while the loop saw -16 to -20 ps. It averages
the third to fifth zero-error cycles after its start, at icp code 00
(200 uA) with gear off, with vtune held at 0.85 V by a voltage source, with
ref and div from kit buffers with equal 30 ps source edges, and at a
maximum step of 10 ps. The static deck runs icp code 01 (150 uA) into the
real filter at the lock vtune, with the reference through whirl_refbuf and a
5 ps step, and fits the charge across skews read at the vdd/2 crossings.
The held vtune cannot move within the pulse (the NMOS pair conducts ahead of
the PMOS pair, which moves vtune by about 25 mV in gear), so the charge that
the switch nodes share with vtune differs, and section 5.3 showed that the
step alone moves the charge by several fC. Which of these accounts for the
2.3 fC between the two benches was not run apart. The dummies moved the
pump bench's charge by -1.2 fC against -3.0 fC in the static deck out of
gear, so the pump bench sees part of the same charge. Its row cannot stand
for the loop's static offset, and the row loop_static_offset or a bench
with the loop's filter and edges must carry it.

### 6.5 Status

No circuit was changed. The comment on the switch drivers of whirl_cp now
gives the driver sensitivity and the corner spread instead of the former
2.5 fC bound, which the static deck does not bear out at ff. The charge
stays open at tt and ff out of gear (-18 and -19 ps), and the next step is
to match the changeover instants of the NMOS and PMOS pairs across corners,
measured with this deck at all three corners before the pump bench is
rerun. The pump bench at ss and ff was not run.

## 7 Doubled pump and matched switch pairs (attempt 2)

### 7.1 Observation

The filter redesign of model-vtune-load.md (section 5) doubled every width of whirl_cp for twice the current and cut C2 from 1.33 to 0.3 pF. The model fit at tt then read +18.1 fC a cycle out of gear and +36.9 fC in gear, against +2.5 and +3.6 fC before, so the settled offset moved to -59 ps and the offset jumped by 30 ps when gear dropped.

### 7.2 Cause

The static deck of the model bench was run with the pump's internal nodes saved for six cycles at zero skew (`/work/scratch/diag.py`, schematic, folder `/work/runs/filter/var/diag`). The PFD's UP and DN rise within 5 ps of each other and fall together, but the NMOS vtune switch's gate (dng, buf_4 on 30 fF) rose 90 ps before the PMOS gate (upbg, buf_16 on 240 fF) fell, and fell 45 ps before it rose. The down current therefore flowed alone for about 50 ps at the start of the pulse, which pulled vtune 25 mV under the dump node, and the up current flowed alone at its end. The source and sink drains (pu and nd, now with twice the junction area) sit at the dump level between pulses and at the vtune level during one, so each pulse moves their charge with the difference. With C2 at 0.3 pF the same timing error gives a step four times as large as before.

### 7.3 Runs

Each variant below was run in the model bench's static deck at tt and at the lock vtune of 0.907 V (`python3 /work/scratch/static_variant.py SOURCE tt 0.907 OUT`, schematic, one folder per variant under `/work/runs/filter`). The first three rows ran without the varactor on vtune, and the others with one whirl_varactor on vtune, as the settling run of the loop bench has it. The results are listed in the following table (charge into vtune a cycle at zero skew).

| Variant | Out of gear (fC) | In gear (fC) |
|---|---|---|
| NMOS pair 16/0.15 on buf_4, C2 0.3 pF, no varactor (model fit) | +18.07 | +36.86 |
| the same with C2 1.33 pF | +10.08 | +25.14 |
| the same with the former drivers (buf_2, buf_8), C2 0.3 pF | +13.41 | +27.07 |
| NMOS pair 16/0.15 on buf_4, varactor on vtune | +13.87 | +27.71 |
| NMOS drivers buf_8 | +14.44 | +32.49 |
| NMOS drivers buf_16 | +12.67 | +32.32 |
| NMOS pair 32/0.35 on buf_8 | +12.05 | +33.19 |
| NMOS pair 64/0.35 on buf_16, as the PMOS pair | -3.07 | +20.45 |

The NMOS pair 16/0.15 on buf_4 with the varactor gave +8.06 / +17.87 fC at ss and +14.80 / +35.18 fC at ff. Two more variants were run for one cycle only (the short deck above): the matched pair on low-Vt NMOS gave -8.9 fC, and both pairs at 128/0.35 gave +2.8 fC out of gear and +37.9 fC in gear.

With the matched pair the gates cross vdd/2 within 15 ps of each other at turn-on and turn-off, and the charge out of gear falls to -3.1 fC (about +10 ps at 300 uA). In gear the drops across the switches grow with the fourfold current (pu 0.19 V above vtune and nd 0.15 V below), the PMOS switch then conducts about 50 ps before the NMOS switch, and the charge stays at +20 fC (about -17 ps at 1.2 mA).

### 7.4 Status

The matched pair was kept. The model bench on it (`python3 benches/model.py --corner C --dir /work/runs/filter/model2_C`, schematic) read -3.0 / -17.1 / -3.5 fC out of gear and +20.5 / -4.8 / +34.7 fC in gear at tt / ss / ff, so the offset moved by 27, 67 and 32 ps when gear dropped, and relock took 2.02 / 2.96 / 2.04 us.

### 7.5 Gear pair of its own

In gear the fourfold current crosses the same switches, so their drops and changeover instants differ from those out of gear. The gear groups now drive nodes of their own (pug and ndg) through a second steering pair three times as wide. Its gates come from three copies of the first pair's gate and driver cells (or2 and and2 cells into buf_16) in parallel, so every switch carries the same current density with the same edges in and out of gear. Out of gear the gear pair rests on the dump side, where its sources carry no current. Two earlier forms failed in the short deck at tt. Three copies of the first pair on pu and nd with three-input gates put the PMOS gates 60 ps behind the NMOS gates (-11 fC in gear). The same copies on two-input gates, still on pu and nd, held the gear dump switches to different cells from the first pair, so the dump and drain nodes moved by 20 mV before each pulse (+24 fC in gear).

The model bench on the adopted form (`python3 benches/model.py --corner C --dir /work/runs/filter/model3_C`, schematic) gave the results listed in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Charge out of gear (fC) | +2.36 | -8.37 | +2.83 |
| Charge in gear (fC) | +5.25 | -59.5 | +8.51 |
| Static offset out of gear (ps) | -6.9 | +37.3 | -7.4 |
| Static offset in gear (ps) | -3.5 | +64.5 | -5.6 |
| relock_us | 1.36 | 3.74 | 1.10 |

The offset moves by under 4 ps when gear drops at tt and ff, and both offsets lie within the 10 ps budget there. At ss the down switches conduct longer than the up switches in both pairs. The short deck at ss (`/work/runs/filter/gsw/diag_ss`) shows the NMOS gate falling 15 ps after the PMOS gate rises, where at tt it fell 20 ps before it, so the and2 path of the NMOS gates and the or2 path of the PMOS gates part by about 35 ps from tt to ss. The same form with the first NMOS pair (16/0.15 on buf_4) and a gear NMOS pair of 48/0.15 gave +7.4 / +4.8 / +6.7 fC out of gear but +59 / +51 / +51 fC in gear (static deck, `/work/runs/filter/pg`), and was not adopted.

The pump bench's reading at tt rose to +10.3 fC (+25.7 ps) with the matched pairs, against +2.5 fC before, while the static deck with the loop's filter reads +2.4 fC. The pump bench holds vtune with a source at code 00, so no vtune step forms during the changeover, and the two readings part further than before (item pump_static_offset_reading).

### 7.6 Status

The forms of this section are on branch filter and not on main, whose pump is that of sections 1 to 6 (model-vtune-load.md, section 5.4). ss stays open for the loop's static offset and for relock. One form with the PMOS vtune gates from nand2 cells on up (the same logic as or2 on upb) was run in the short deck at tt and ss (`/work/runs/filter/ssg`, schematic, not adopted). It loaded up with four more inputs, so up rose 25 ps after dn, and it read -8.9 fC at tt and -12.3 fC at ss, with the PMOS gate rising 0 and 30 ps before the NMOS gate fell. The gates still part by about 30 ps from tt to ss, so the cell type of the first stage is not the cause. The PMOS switches turn on with a falling edge of their buf_16 and the NMOS switches with a rising one, and the reverse at turn-off, so the next step is to time the rising and falling buf_16 edges against each other at ss and tt, and to read any change with this deck at every corner. The three readings of the static charge still disagree (item static_charge_three_readings).

## 8 Three readings apart (2 × 2 at tt)

### 8.1 Observation

In the CI run of fe750c3 at tt the pump bench reads a static offset of -1.49 ps (icp code 00, vtune forced at 0.85 V, kit-buffer edges), the model's static deck +3.68 ps (code 01 into the filter at the lock vtune, the loop's edges) and the settling run +4.28 ps. The first two do not share a sign convention. The pump bench prints the charge per cycle at zero error over the pump current, so a net UP charge reads positive, while the static deck and the loop give the divided edge minus the reference edge, at which a net UP charge settles negative. The pump bench's charge (-1.19 fC) is a net DN charge like the static deck's (-1.77 fC), and in the loop's convention the three readings are +1.49, +3.68 and +4.28 ps. The pump_static_offset row is symmetric, so its verdict does not depend on the sign.

### 8.2 Runs

benches/offset.py still carries the filter of the first design (40 pF) and its bench copy stops at its first edge after release (section 2), so the split was run on the model bench's own static deck instead. A copy of that deck with the free state alone was run at tt on the CI run's header and netlist (extracted core, tail pair, varactors and bank), with whirl_lpf replaced by a source at the tap's level for a forced vtune, and with whirl_refbuf and the buf_4 on clk_div replaced by the pump bench's two buf_2 and its wide register for kit edges (`python3 static_2x2.py tt VARIANT DIR [CODE VTUNE]`, /work/runs/model_h/x2). Each run fits the charge over the skews -16, 0 and +16 ps at a 5 ps step, and the offset is in the loop's convention. The results are listed in the following table.

| # | vtune | Edges | Code, vtune (V) | Charge at zero skew (fC) | Slope (µA) | Offset (ps) | User CPU (core-minutes) |
|---|---|---|---|---|---|---|---|
| 1 | filter | loop | 01, 0.943 | -2.97 | 647 | +4.59 | 2.53 |
| 2 | forced | loop | 01, 0.943 | -1.57 | 876 | +1.79 | 2.64 |
| 3 | filter | kit | 01, 0.943 | -6.82 | 647 | +10.54 | 2.96 |
| 4 | forced | kit | 01, 0.943 | -6.82 | 875 | +7.79 | 2.96 |
| 5 | forced | kit | 00, 0.857 | -9.46 | 1166 | +8.11 | 2.03 |

### 8.3 Result

The static deck with the filter and the loop's edges (+4.59 ps) agrees with the settling run (+4.28 ps) within 0.3 ps. The kit edges add 6.0 ps with either load, all of it in the charge at zero skew (-6.82 against -2.97 and -1.57 fC), so that part comes from the edges and their loads on the PFD's inputs, not from vtune. Its size is that of the decision-point shift of section 2, but its sign is not what that shift alone would give, and the cause was not traced further. Forcing vtune takes 2.8 ps off with either kind of edge, mostly through the slope. Against a forced vtune the charge grows by 876 µA per picosecond of skew, against 647 µA into the filter and about 600 µA of DC current, because no vtune step forms during the switches' changeover. The pump bench's own conditions (run 5) still read +8.11 ps in the static deck, against +1.49 ps in the pump bench, so the remaining 6.6 ps (8.3 fC) lies in the pump bench's deck: its first cycles after the operating point, its always-enabled pump with the preset open, its 10 ps step and its 30 ps source edges. Those were not run apart. The static deck, not the pump bench, therefore stands for the loop's static offset, and the 2 × 2 accounts for the rest of the difference between the two decks of the loop's kind.

