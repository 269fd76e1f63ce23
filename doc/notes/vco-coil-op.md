# VCO: operating point lost at the coil's substrate nodes

## 1 Seen

The first start-up gain from `python3 benches/vco.py --corner tt` (run folder /work/runs/vco/stiff_tt, bias stand-ins) showed the active part as a positive conductance of 23 mS, flat from 1.6 to 3.0 GHz, and a resonance near 2.3 GHz where the transient ran at 2.6 GHz. The core drains sat at 1 mV instead of vdd.

## 2 Cause

The pi model of the coil put the oxide and substrate capacitances in series from each end to vss, so the node between them had no DC path. ngspice reported a singular matrix, failed gmin and source stepping, and fell back to a transient operating point. With the 1 H bias chokes of the AC deck that fallback never settled, and the AC analysis ran about a meaningless bias. whirl.spice.run does not treat those messages as errors, so the bench printed a gain.

## 3 Fix

The coil model now has a 10 k substrate resistance from each substrate node to vss, which also models the substrate loss. The bench refuses any run whose log holds "singular matrix", "source stepping failed" or "Transient op started", so a guessed operating point stops the bench with a message.
