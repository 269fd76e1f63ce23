# Output gate too slow at 3.1 GHz at ss

## 1 Seen

With the first sizing, benches/gatecell.py at ss showed two faults in its frequency sweep. At 3.1 GHz the clock phase clkb swung only from 0.05 to 1.57 V and the buffer output stayed high. After the clock inverters and the output NOR were widened, the first pulse at the gate output after gate_en rose was 76 ps wide at 3.1 GHz, 24 % of the period.

## 2 Cause

The first clock inverter (W/L 1/2 um over 0.15 um) drove twelve pass-gate devices, the second phase and the output NOR, so its edges could not complete at 3.1 GHz. Once that was fixed, the latch path was the limit. The second flip-flop changes 182 ps after the rising edge of clk at ss, and the latch pass pair and NAND then took another 155 ps. The sum exceeded the period less the inverter that clocks the output NOR, so latb fell after the NOR had already started the high phase.

## 3 Fix

The clock inverters were widened (3/6 um for the input phase) and the output NOR now takes its own phase clkn from an inverter after the flip-flop clock clkd. This gives the latch two inverter delays more before the NOR opens. The latch pass pair and NAND were widened (NAND 3 um NMOS, 2 um PMOS). The latch path must stay slower than the clkn inverter, because the latch opens one inverter before the NOR ends the high phase. At ss the margin is about 60 ps and at ff about 30 ps.

A variant that clocked the latch from clk itself was also tried. It moves the closing edge earlier by the same amount it moves the opening edge, so the latch missed its input at 3.1 GHz at ss and its keeper restored the old state. That variant was dropped.

## 4 Check

benches/gatecell.py at ss now gives gate_max_ghz = 3.1 or more and min_pulse_pct above 40 at every corner. The bench results are listed in gate-design.md.
