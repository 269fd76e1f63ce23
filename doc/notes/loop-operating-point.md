# Converged transient operating point refused

The ff loop run (`python3 benches/loop.py --corner ff`, band 12) finished its
1.86 us transient and was then refused by whirl.spice.run, because the log
held "source stepping failed". The check had been widened to refuse any
operating point that ngspice only guessed, after an oscillator deck with a
floating coil node had run on a guessed point.

At ff the operating point of the whole loop failed gmin and source stepping,
and ngspice then found it by its transient operating point, which reported
"Transient op finished successfully". That point is a converged solution,
not a guess, so the check was too strict. whirl.spice.run now refuses
"singular matrix" in every case, and a transient operating point only when
it did not finish successfully. The figures of that run were read from its
waveforms with the bench's own figures() (lock error 6.53 ps, static offset
-51.0 ps, power 21.5 mW).
