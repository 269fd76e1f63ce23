# VCO: clock buffer gate stress at ff

## 1 Seen

With the drawn varactor, bank and core, `signoff sim signoff/whirl.toml vco --corner ff` gave vco_gate_stress = 1.9504 V (limit 1.95 V) at ff (1.89 V, -40 °C) in xvco.xbufn.xn3 and xbufp.xn3 of whirl_vco_buf. The schematic had given 1.9487 V there. At the sf and fs processes at 1.89 V and -40 °C the buffer reached 1.958 and 1.960 V (VCO at the corners and crossings, section 4), and at ff it stayed within 3 mV of the limit for any tank amplitude.

## 2 Cause

Node b (second-stage output) rose to 1.950 V, 60 mV above vdd, while a (first-stage output) rose from 0.06 to 0.8 V and b was still high. The rising edge of a couples into b through the gate-drain capacitance of Xn2 and Xp2, mostly the channel half of Xp2, and only Xp2's own conductance pulls b back to vdd until Xn2 turns on. out is low at that moment, so the gate of Xn3 sees b's overshoot against its drain and bulk.

The overshoot is the coupled current times Xp2's resistance, so it does not depend on the width of stage 2 and grows with a's slew rate. A scratch deck of the buffer alone (section 5) gave the kick of b from its level when a crosses 0.1 V to its peak, and showed the following.

1. A larger drive stage lowers the peak only because b has not settled to vdd before the kick. The kick itself stays at 57 mV.
2. A faster first stage makes the kick larger (65 mV). A slower one makes it smaller (47 mV) but gives back the speed at ss and -40 °C that the first stage was doubled for (div: tank buffer too slow at ss and -40 °C, section 3), and with a 1/2 µm first stage the buffer stops at 4.1 GHz there even with low-threshold nfets.
3. A high-threshold Xp2 raises the kick to 72 mV, and a low-threshold Xn2 lowers it to 44 mV, which confirms that the kick ends when Xn2 takes over from Xp2.

## 3 Fix

The kick is not removed but kept away from the thin-oxide gates. The drive stage's gates (node c) are fed from b through a res_high_po_0p35 of l = 0.5 µm (1.28 kΩ at ff, 1.46 kΩ at tt), and the drive stage is 1.5 times wider (6/12 µm). With about 25 fF of gate on c, the resistor filters b's kick of about 40 ps, so c stays within 7 mV of vdd, and b itself sits only on the drains of Xn2 and Xp2 and on the resistor. Xn2 and Xp2 see at most 1.88 V from gate to drain in the scratch deck, because a has risen by the time b peaks.

The filter slows the drive stage's input, so Xn1 and Xn2 are low-threshold nfets of the same size, which restores the speed at ss and -40 °C. Both stages change together so that their trip points stay matched. With Xn2 alone low-threshold, the second stage's trip point falls below the first stage's bias and the buffer stops at 4.1 GHz at ss and -40 °C.

The buffer changed as the following table shows.

| Device | Before | After |
|---|---|---|
| Xn1, Xn2 | nfet_01v8, 2 µm, nf = 2 | nfet_01v8_lvt, 2 µm, nf = 2 |
| Xp1, Xp2 | pfet_01v8, 4 µm, nf = 2 | unchanged |
| Xrs (b to c) | none | res_high_po_0p35, l = 0.5 µm |
| Xn3 | nfet_01v8, 4 µm, nf = 2 | nfet_01v8, 6 µm, nf = 4 |
| Xp3 | pfet_01v8, 8 µm, nf = 4 | pfet_01v8, 12 µm, nf = 6 |

At tt into 25 fF the scratch deck gives 41 ps rise and 33 ps fall at out (38 and 28 ps before), 11 ps more delay from the tank to out, and 0.35 mA per buffer (0.31 mA before), about 0.15 mW more for the pair.

## 4 Results

The benches gave the figures in the following table, each run once on this netlist (varactor, bank and core extracted, the buffer and the rest from the schematic).

| Bench and corner | Figure | Before | After | Limit |
|---|---|---|---|---|
| vco, ff | vco_gate_stress (V) | 1.9504 (xbufp.xn3) | 1.9298 (xtail.xmhn) | at most 1.95 |
| vco, ff | largest buffer stress (V) | 1.9504 | 1.8935 (xbufn.xn3) | |
| vco, ff | peak of b, c (V) | 1.950, none | 1.924, 1.894 | |
| vco, ff | startup_gain | 4.766 | 4.753 | at least 3 |
| vco, ff | kick_start_ns | 6.358 | 6.358 | |
| vco, ff | vco_power_mw | 12.611 | 12.585 | |
| vco, ff | amplitude_v | 0.629 | 0.629 | |
| divider, ss | max_input_ghz | 4.5 | 4.6 | at least 3.1 |
| divider, ss | realign_residual_ps | 304.2 | 311.6 | ±210 (open item) |

The "before" column at ff is the run in which the overshoot was traced, on the same drawn cells. The divider's "before" figures are those of Clock buffers, dividers and reference buffer, section 6. The vco bench still misses vco_kvco at ff (89.2 MHz/V, open item vco_kvco), as it did before. The largest stress at ff is now the tail enable switch's 1.930 V, which the buffer change does not touch. The realignment residual moved by 7 ps with the buffer's added delay and remains an open item.

At tt the vco bench meets every row but vco_kvco (100.0 MHz/V, the same open item), with vco_gate_stress = 1.838 V on the tail enable switch (1.785 V at most in the buffer), startup_gain = 4.224, kick_start_ns = 6.358 and vco_power_mw = 12.665. The gatecell bench at tt gives min_pulse_pct = 49.43 % (at least 40 %, 48.48 % in Bench cost: vco and gatecell, section 4), no false pulse in standby, gate_max_ghz = 3.5 and out_rise_ps and out_fall_ps of 47.1 and 40.0.

The hand runs of the vco bench at the cold skewed crossings, schematic throughout as in VCO at the corners and crossings, gave the figures in the following table.

| Case | Peak gate stress (V) | Largest in the buffer (V) | Before (V) |
|---|---|---|---|
| sf, 1.89 V, -40 °C | 1.9303 (xtail.xmhn) | 1.8956 (xbufp.xn3) | 1.9583 (xbufn.xn3) |
| fs, 1.89 V, -40 °C | 1.9273 (xtail.xmhn) | 1.9058 (xbufn.xn3) | 1.9603 (xbufn.xn3) |

The other crossings were not rerun.

The two cold skewed cases were later run again on the extracted core, tail pair, varactors and bank, with the kick run's tail_fast held high (`python3 benches/vco.py --corner ff --process P --extracted build/extracted --dir /work/runs/tailp/cold/P_cold`, 5.6 and 5.9 core-minutes). The kick run alone with tail_fast low, as the bench stood before, was read at the same lock point in P_cold_old. The figures are listed in the following table, where xtail.x49 is the extracted tail enable switch.

| Case | Peak gate stress (V) | Largest in the buffer (V) | Same, tail_fast low (V) |
|---|---|---|---|
| sf, 1.89 V, -40 °C | 1.926 (xtail.x49) | 1.894 (xbufn.xn3) | 1.927 and 1.894 |
| fs, 1.89 V, -40 °C | 1.922 (xtail.x49) | 1.905 (xbufn.xn3) | 1.923 and 1.906 |

Both cases meet the 1.95 V limit on the extracted blocks. The bench's other rows were met in both runs except Kvco (102.3 and 91.2 MHz/V, open item vco_kvco) and, at fs, the smallest band step (21.44 MHz against 22 MHz, open item vco_cross_band_step).

## 5 Attempts

Every figure below comes from a scratch deck of one buffer (schematic, /work/runs/fix_buf/scratch/buf_deck.py), driven by a 0.63 V sine about vdd at 2.4 GHz through 50 Ω at ff, with only the buffer's own 6 fF at out. The deck reads 6 mV above the vco bench at ff (1.9567 against 1.9504 V). Speed is checked at ss, 1.71 V and -40 °C with a 0.4 V sine through 100 Ω and 25 fF at out, where the first stage was set (div: tank buffer too slow at ss and -40 °C). The attempts are listed in the following table, with widths of stage 1, 2 and 3 as nfet/pfet in µm.

| Attempt | Peak gate stress (V) | Kick of b (mV) | At ss, -40 °C, 4.1 GHz |
|---|---|---|---|
| Before (2/4, 2/4, 4/8) | 1.9567 | 57 | out 0.23 to 1.67 V |
| Drive stage 8/16 | 1.9373 | 57 | b 0.16 to 1.38 V at 3.5 GHz and ss |
| Drive stage 10/20 | 1.9171 | 82 | b reaches only 1.835 V before the kick |
| Stage 2 at 1/2, drive stage 6/12 | 1.9123 | | b never reaches vdd at ff |
| First stage 4/8 | 1.9647 | 65 | |
| First stage 1/2 | 1.9429 | 47 | |
| Xn2 4 µm | 1.9585 | 59 | |
| Xp2 high-threshold | 1.9701 | 72 | stuck |
| Xn2 low-threshold | 1.9428 | 44 | |
| Xn2 low-threshold, drive stage 6/12 | 1.9359 | 41 | stuck (trip points apart) |
| Xn1, Xn2 low-threshold, drive stage 6/12 | 1.9386 | 42 | out -0.05 to 1.78 V |
| Xn1, Xn2 low-threshold, drive stage 8/16 | 1.9305 | 43 | out 0.39 to 1.80 V |
| Xn1, Xn2 low-threshold, first stage 1/2, drive stage 6/12 | 1.9294 | 37 | stuck |
| Resistor alone | 1.9373 | | out 0.19 to 1.45 V |
| Resistor, drive stage 6/12 | 1.8994 | | out 0.94 to 1.74 V |
| Resistor, drive stage 6/12, Xn1 and Xn2 low-threshold (kept) | 1.8967 | 55 | out -0.03 to 1.53 V |

For the kept buffer the deck gives a peak of 1.891 to 1.901 V at ff for amplitudes of 0.45 to 0.9 V, and 1.896 and 1.906 V at the sf and fs processes at 1.89 V and -40 °C (1.964 and 1.966 V before). At 3.2 GHz at ss, -40 °C, out swings from -0.05 to 1.75 V, as before.

## 6 Runs

The bench runs below were made once each, in this tree, and copied to /work/runs/fix_buf/runs.

| Command | Run folder | User CPU |
|---|---|---|
| `signoff sim signoff/whirl.toml vco --corner ff` | vco_ff_1 | 411 s |
| `signoff sim signoff/whirl.toml divider --corner ss` | div_ss_1 | 151 s |
| `signoff sim signoff/whirl.toml vco --corner tt` | vco_tt_1 | 398 s |
| `signoff sim signoff/whirl.toml gatecell --corner tt` | gate_tt_1 | 80 s |
| `python3 benches/vco.py --corner ff --process sf --dir /work/runs/fix_buf/runs/cross_sf_cold` | cross_sf_cold | 297 s |
| `python3 benches/vco.py --corner ff --process fs --dir /work/runs/fix_buf/runs/cross_fs_cold` | cross_fs_cold | 318 s |

The scratch deck took 120 runs of about 0.6 s of ngspice CPU each (74 s in all).
