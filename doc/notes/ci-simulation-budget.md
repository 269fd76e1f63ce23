# CI: the simulation budget

## 1 Baseline

Every bench was run once at tt on this machine on 2026-12-23 at commit e54f831 (schematic, run folders /work/runs/base/NAME, `python3 benches/NAME.py --corner tt`, up to nine benches side by side on eight cores). The user CPU time of each run is listed in the following table, with the count of runs that `signoff run signoff/whirl.toml` makes of it.

| Bench | User CPU at tt | Runs in CI | Core-minutes in CI (estimate) |
|---|---|---|---|
| vco | 277 s | 3 | 14 |
| divider | 272 s | 3 | 14 |
| pfdclear | 601 s | 3 | 30 |
| pump | 188 s | 3 | 9 |
| hold, nominal | 95 s | 3 | 5 |
| hold, mismatch sample | 99 s | 30 | 49 |
| bias | 2 s | 3 | 0 |
| gatecell | 106 s | 3 | 5 |
| model | 878 s | 3, and 3 more for the pump reference fault | 88 |
| loop (doc/notes/ci-bench-timeouts.md, section 3.4) | about 2200 s | 3 | 110 |
| logic | 203 s | 1, and the band search fault | 4 |

The model bench's 878 s were 189 s for the band table (57 oscillator transients), 340 s for the pump, filter and static charge (275 s of it the static deck), 95 s for the divider runs, 29 s for the controller in Icarus and 234 s for the jitter stage (five transients of 180 ns at 200 steps a cycle). That is about 330 core-minutes, against the 120 that CI may spend.
