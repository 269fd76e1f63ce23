# VCO at the corners and crossings

## 1 Runs

Every figure below comes from one run of benches/vco.py on the schematic, with whirl_bias supplying the bias and the itail code at 01, as committed with the weak-inversion bias of doc/notes/vco-startup-crossings.md. Each run has its own folder build/runs/vco/fin2_CASE, and none was run under signoff or in CI. The cases and the bench options that made them are listed in the following table. A skewed process at one end takes the resistor and capacitor section of the named corner at that end (high at 1.71 V and 125 °C, low at 1.89 V and -40 °C), because that pairing is the harder one for the start-up gain at hot and for the amplitude at cold.

| Case | Process | Res/cap | Supply (V) | Temperature (°C) | Options |
|---|---|---|---|---|---|
| tt | tt | nom | 1.80 | 25 | --corner tt |
| ss | ss | high | 1.71 | 125 | --corner ss |
| ff | ff | low | 1.89 | -40 | --corner ff |
| ss cold | ss | high | 1.71 | -40 | --corner ss --temp -40 |
| ff hot | ff | low | 1.71 | 125 | --corner ff --temp 125 --vdd 1.71 |
| sf hot | sf | high | 1.71 | 125 | --corner ss --process sf |
| fs hot | fs | high | 1.71 | 125 | --corner ss --process fs |
| sf cold | sf | low | 1.89 | -40 | --corner ff --process sf |
| fs cold | fs | low | 1.89 | -40 | --corner ff --process fs |
| ff, passives high | ff | high | 1.89 | -40 | --corner ff --rescap high |
| ss, passives low | ss | low | 1.71 | 125 | --corner ss --rescap low |

## 2 Corners

The three sign-off corners meet every row, as the following table shows. The limits are coverage of 2.34 to 2.46 GHz, overlap of at least 30 %, start-up gain of at least 3, C2/C1 of 3.95 to 4.05, a band step of 22 to 40 MHz, a fine range of at least 1.7 steps, a peak gate voltage of at most 1.95 V and a steering share of at least 90 %.

| Figure | tt | ss | ff |
|---|---|---|---|
| Coverage low (GHz) | 2.145 | 2.023 | 2.263 |
| Coverage high (GHz) | 2.674 | 2.549 | 2.795 |
| Smallest overlap (%) | 119 | 80 | 152 |
| Start-up gain | 4.14 | 3.42 | 4.67 |
| C2/C1 | 4.000 | 4.000 | 4.000 |
| Band step min (MHz) | 23.7 | 24.7 | 23.2 |
| Band step max (MHz) | 38.3 | 38.9 | 37.8 |
| Fine range (steps) | 2.16 | 1.75 | 2.48 |
| Peak gate voltage (V) | 1.8647 | 1.9067 | 1.9490 |
| Tail current (mA) | 7.10 | 7.84 | 6.78 |
| Amplitude a side (V) | 0.676 | 0.705 | 0.656 |
| VCO power (mW) | 12.97 | 13.62 | 13.07 |
| Steering share (%) | 100 | 100 | 100 |
| Kvco (MHz/V) | 89 | 92 | 101 |
| Lock band | 7 | 3 | 11 |
| Most stressed device | xbufp.xn3 | xtail.xm4 | xbufn.xn3 |

The VCO power is 12.97 mW at tt, 0.37 mW above the 12.6 mW line of the plan (12.72 mW before the bias change).

## 3 Crossings at the ends of the range

The slow-cold, fast-hot and skewed crossings gave the figures in the following table.

| Figure | ss cold | ff hot | sf hot | fs hot |
|---|---|---|---|---|
| Coverage low (GHz) | 2.043 | 2.235 | 2.019 | 2.020 |
| Coverage high (GHz) | 2.601 | 2.734 | 2.571 | 2.535 |
| Smallest overlap (%) | 44 | 87 | 50 | 73 |
| Start-up gain | 3.41 | 4.28 | 3.36 | 3.25 |
| C2/C1 | 4.000 | 4.000 | 4.000 | 4.000 |
| Band step min (MHz) | 28.4 | 22.5 | 26.3 | 24.1 |
| Band step max (MHz) | 39.5 | 36.4 | 41.0 | 38.2 |
| Fine range (steps) | 1.35 | 1.83 | 1.44 | 1.69 |
| Peak gate voltage (V) | 1.7937 | 1.9759 | 1.7900 | 1.8565 |
| Tail current (mA) | 5.38 | 9.53 | 7.58 | 7.59 |
| Amplitude a side (V) | 0.543 | 0.799 | 0.651 | 0.661 |
| VCO power (mW) | 9.42 | 16.58 | 13.20 | 13.17 |
| Steering share (%) | 100 | 100 | 100 | 100 |
| Kvco (MHz/V) | 69 | 74 | 58 | 83 |
| Lock band | 5 | 9 | 4 | 3 |
| Most stressed device | xbufn.xn3 | xtail.xm3 | xtail.xm3 | xtail.xm3 |

The remaining skewed and passive crossings gave the figures in the following table.

| Figure | sf cold | fs cold | ff, passives high | ss, passives low |
|---|---|---|---|---|
| Coverage low (GHz) | 2.269 | 2.261 | 2.023 | 2.237 |
| Coverage high (GHz) | 2.810 | 2.770 | 2.617 | 2.724 |
| Smallest overlap (%) | 142 | 163 | 53 | 98 |
| Start-up gain | 5.21 | 5.10 | 3.06 | 5.07 |
| C2/C1 | 4.000 | 4.000 | 4.000 | 4.000 |
| Band step min (MHz) | 23.4 | 22.1 | 27.4 | 21.9 |
| Band step max (MHz) | 38.5 | 35.6 | 40.6 | 34.8 |
| Fine range (steps) | 2.40 | 2.58 | 1.44 | 1.94 |
| Peak gate voltage (V) | 1.9583 | 1.9603 | 1.9422 | 2.1111 |
| Tail current (mA) | 7.11 | 7.19 | 5.08 | 10.22 |
| Amplitude a side (V) | 0.681 | 0.712 | 0.501 | 0.882 |
| VCO power (mW) | 13.77 | 13.85 | 9.81 | 17.78 |
| Steering share (%) | 100 | 100 | 100 | 100 |
| Kvco (MHz/V) | 59 | 91 | 98 | 79 |
| Lock band | 12 | 11 | 5 | 9 |
| Most stressed device | xbufn.xn3 | xbufn.xn3 | xbufn.xn3 | xtail.xm3 |

## 4 Misses

The start-up gain is 3 or more in every case, lowest with fast devices and high passives (3.06) and at fs hot (3.25). The misses are listed in the following table.

| Case | Row | Figure | Limit | Cause |
|---|---|---|---|---|
| ff hot | peak gate voltage | 1.976 V (tail pair) | 1.95 V | tail current 9.5 mA, amplitude 0.80 V |
| ss, passives low | peak gate voltage | 2.111 V (tail pair) | 1.95 V | tail current 10.2 mA, amplitude 0.88 V |
| ss, passives low | band step min | 21.9 MHz | 22 MHz | not traced (bank unit at the low MIM corner) |
| sf cold | peak gate voltage | 1.958 V (clock buffer) | 1.95 V | buffer output stage at 1.89 V and -40 °C |
| fs cold | peak gate voltage | 1.960 V (clock buffer) | 1.95 V | buffer output stage at 1.89 V and -40 °C |
| ss cold | fine range | 1.35 steps | 1.7 steps | not traced (varactor C-V against the threshold) |
| sf hot | fine range, band step max | 1.44 steps, 41.0 MHz | 1.7 steps, 40 MHz | not traced (varactor C-V against the threshold) |
| fs hot | fine range | 1.69 steps | 1.7 steps | not traced |
| ff, passives high | fine range, band step max | 1.44 steps, 40.6 MHz | 1.7 steps, 40 MHz | not traced (bank unit at the high MIM corner) |

The two stress misses at hot come from the tail current, which follows 1/R by design. With low resistors at 1.71 V and 125 °C the multiplier gives 73 to 78 µA, the tail carries 9.5 to 10.2 mA, and the tail pair's gate peaks at the ibias pin voltage plus the amplitude. The previous bias, with its 1/(µ R²) law, gave even more current there (76 and 90 µA of ibias in the bias bench). Lowering the current at hot would take back the start-up gain that the skewed hot cases need, so these stay open until the amplitude is regulated (for example an amplitude detector acting on itail) or the tail reference stops following R.

The two buffer misses at cold are on the output stage of whirl_vco_buf, whose stress stays within a few mV of 1.95 V at 1.89 V and -40 °C for any tank amplitude (doc/notes/vco-bias-gate-stress.md). A lower vg at cold would lower the amplitude further but cost the start-up gain with high passives, which is 3.06.

The fine-range and band-step misses are set by the varactor and the bank, whose causes were not traced by simulation. Their comparison with the previous bias is in section 5.

## 5 Against the previous bias

The previous netlist (strong-inversion multiplier and narrow vg replica) was run through the same bench at two crossings, in build/runs/vco/old_ss_cold and old_sf_hot. The following table compares it with the kept netlist.

| Figure | ss cold, previous | ss cold, kept | sf hot, previous | sf hot, kept |
|---|---|---|---|---|
| Smallest overlap (%) | 25.5 | 44 | 64 | 50 |
| Start-up gain | 3.13 | 3.41 | 2.86 | 3.36 |
| Band step max (MHz) | 39.0 | 39.5 | 41.5 | 41.0 |
| Fine range (steps) | 1.17 | 1.35 | 1.58 | 1.44 |
| Peak gate voltage (V) | 1.800 | 1.794 | 1.762 | 1.790 |
| Tail current (mA) | 5.12 | 5.38 | 6.53 | 7.58 |
| Amplitude a side (V) | 0.556 | 0.543 | 0.513 | 0.651 |

The previous netlist also missed the fine range and the band step at these crossings, and it missed the start-up gain at sf hot and the overlap at ss cold as well. The fine range moved with the bias in both directions (up at ss cold, down at sf hot, where the amplitude grew from 0.51 to 0.65 V), and neither netlist meets it at these crossings.
