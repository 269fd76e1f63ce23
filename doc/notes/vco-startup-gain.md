# VCO: start-up gain short at the lowest band

## 1 Seen

With M1/M2 at 240 um, M3/M4 at 100 um, 0.7 pF pair coupling and a 1.0 nH coil, `python3 benches/vco.py --corner tt` (bias stand-ins) gave a start-up gain of 2.9 at band 0 and 2.1 at band 15, at tt. At ss the lowest band came to 1.9.

## 2 Cause

Three things stacked up. The tail mirror sat in triode at the operating point (0.13 V across it), so only 5.7 mA flowed at DC instead of 7 mA. The pair's gates saw only 0.85 of the opposite drain's swing, and the gain follows that share closely. The lowest band at ss runs near 2.05 GHz, where the coil's series-R model gives a Q of 9.4, and the coil is about 90 % of the tank loss there.

## 3 Fix

The pair's gate bias was raised by a 7 k res_high_po above the reference diode, and the mirror was shortened to L = 0.5 um, so the mirror keeps 0.3 V at ss. M1/M2 went to 400 um, M3/M4 to 350 um, and the pair coupling to 7.2 pF, which passes 0.95 of the swing. The coil went to 1.1 nH a side with Q = 11 kept at 2.4 GHz. The bank switches were doubled to 40 um a unit. Sweeps showed that wider core or pair devices give nothing more, because their capacitance at the source node cancels the extra gm, while the gain rises almost in proportion to the tail current.
