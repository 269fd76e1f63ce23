# VCO: power read with the mirror gate lifted

## 1 Seen

The vco bench gave 12.68 mW of VCO power at tt on the extracted core, tail pair, varactors and bank (CI run of fe750c3), over the plan's 12.6 mW line, with 6.92 mA of tail current. The power-up run, in which tail_fast holds the mirror gate on the diode until the oscillation has settled, ends with 6.71 mA at tt on the schematic (Tail source gate filter and its bypass, section 3).

## 2 Cause

The kick run starts from the operating point with tail_fast low. As the oscillation builds up, the mirror drains rise and lift the mirror gate through its gate capacitance, and the 20 µs filter keeps the lift for the whole 60 ns run. At tt the gate stood 4.4 mV above the diode 10 ns after the kick and 3.3 mV above it at the end (/work/runs/tailp/vco_tt_base), about 3 % more tail current than the running VCO carries. In the IP the gate is held on the diode through the amplitude wait by tail_fast, and through the first 0.4 to 0.8 µs after a restart by XMh, so the VCO never runs in that state.

## 3 Fix

The kick run of benches/vco.py now holds tail_fast high, as whirl_ctrl does while the oscillation builds up. The gate then stands 0.7 mV above the diode at the end of the run, the same offset that the power-up run reads after tail_fast has fallen (0.67 mV at tt). Only the figures of the kick run move (amplitude, peak gate voltage, tail current, power, kick start and steering). The band table, Kvco and the start-up gain come from other runs and are unchanged.

## 4 Results

The vco bench was run at each corner after the change (`python3 benches/vco.py --corner C --extracted build/extracted --dir /work/runs/tailp/power/vco_fast_C`). The kick-run figures are listed in the following table against the bench before the change (tt from a whole run in /work/runs/tailp/vco_tt_base, ss and ff from the kick run alone with tail_fast low, at the same lock band and vtune, by /work/runs/tailp/tools/quick.py --old in /work/runs/tailp/power/old_C, which gave the figures of the CI run of fe750c3 again). Every row of the bench kept its verdict at every corner, and Kvco still misses its budget as before (89.7 / 88.7 / 97.8 MHz/V).

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| vco_power_mw | 12.68 | 12.35 | 13.37 | 13.22 | 12.67 | 12.16 |
| tail_ma | 6.92 | 6.73 | 7.70 | 7.61 | 6.59 | 6.32 |
| amplitude_v | 0.648 | 0.630 | 0.665 | 0.657 | 0.641 | 0.617 |
| peak_gate_v | 1.832 | 1.831 | 1.866 | 1.858 | 1.923 | 1.923 |
| startup_gain | 4.17 | 4.17 | 3.47 | 3.47 | 4.66 | 4.66 |
| steer_share_pct | 100 | 100 | 100 | 100 | 100 | 100 |

The VCO power at tt is 12.35 mW on the extracted blocks, under the plan's 12.6 mW line. The largest stress at tt and ff is on the tail enable switch, whose gate is vco_en, so it barely moves. The bench runs the same decks as before, and took 4.4 to 5.4 core-minutes a corner on a loaded machine.
