# VCO: tail pair out of saturation at ss with the bias block's vg

## 1 Seen

`python3 benches/vco.py --corner ss --dir /work/runs/vco/ss` with whirl_bias gave startup_gain = 2.85 (band 15), against 2.96 from the same netlist with a stiff 1.40 V vg. The operating point had sp at 0.49 V and the tail node at 0.33 V, so M3 and M4 ran with 0.16 V across them.

## 2 Cause

whirl_bias gives vg = 1.305 V, which tracks the nfet threshold as intended but sits 0.1 V below the level used while sizing. The core's source fell by the same amount, and the tail pair went into triode, which lowered its gm and loaded the source node.

## 3 Fix

M1 and M2 are now nfet_01v8_lvt, which lifts sp by about 0.1 V at the same vg and current. With whirl_bias the ss gain came to 3.30 at band 15 and 4.47 at band 0 (run folder /work/runs/vco/ss).
