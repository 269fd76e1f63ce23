# div: chain sync swallowed at ss and -40 °C after the time-out was added

## 1 Observation

With the reference time-out in whirl_div12, the divider bench at the crossing of slow transistors with cold (ss, 1.71 V, -40 °C) gave max_input_ghz = 3.00, against 4.1 before the change and a budget of 3.1. At 3.1 and 3.2 GHz rst2 never rose, so the chain run had no release, although the /2 and /12 divided by exactly 24 throughout. The netlist before the change passed at 3.1 GHz with the same deck.

## 2 Cause

The operating point leaves the dynamic output gob of the reference flip-flop at a level between the rails. In the new netlist it settled at 0.57 V, which both samplers took as low, so they held the clear of pend until the reference edge at 0.2 ns had been sampled. During the first nanosecond after the operating point the tank buffers deliver only narrow clkn pulses at this crossing, and reln fell only at 1.28 ns, as the sync rose at 1.2 ns. The sync was therefore ignored, as described for power-up in the design note. The old netlist left gob at 0.86 V, which the samplers took as high, so no clear was pending and the race never arose. The time-out itself played no part (timeout stayed low).

## 3 Fix

The chain runs now give the sync at 3.2 ns and the realigning reference edge at 4 ns, after the first reference edge at 0.2 ns, so the tank buffers have settled before the samplers must clear. The circuit was left as it is, because the controller raises div_sync only long after the reference and the VCO have started. The crossing then divided exactly up to 4.1 GHz again (max_input_ghz = 4.10).

## 4 Run

`python3 benches/divider.py --corner ss --temp -40 --dir RUNDIR`, figure max_input_ghz, and the chain deck at 3.1 GHz with pend, gob, relp, reln, clr, clkn and sync written out.
