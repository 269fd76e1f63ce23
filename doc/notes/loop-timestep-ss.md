# Loop transient stopped at ss

The whole transistor loop at ss (`python3 benches/loop.py --corner ss`, band 3
from its own band table) stopped 10 ns after release with "Timestep too small;
time = 7.02e-08 ... trouble with node vgear#branch". The same deck ran at tt.
The failure repeated without the KLU solver (at 75 ns), so it is not the
solver.

The node named is the current of the bench's gear source, which feeds the
gates of the pump's gear logic and the filter's gear switch through 1 k. Its
current is a few picoamperes of gate-coupled charge each time the pump
switches, at the default absolute current tolerance of 1 pA, and Newton's
iterations on it did not converge while the pump ran in gear.

The loop deck now sets abstol=1e-11 (10 pA, far below every current that a
figure rests on: the pump carries 150 to 600 uA) and gmin=1e-15. With these
the ss deck ran past the failing point to 100 ns, and the whole ss run then
finished (lock error 1.88 ps, `python3 benches/loop.py --corner ss`, and the
same in CI).
