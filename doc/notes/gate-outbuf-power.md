# Output buffer power above its budget line

## 1 Seen

benches/gatecell.py at tt gives outbuf_power_mw = 5.31 and gate_power_mw = 0.67 at 2.4 GHz, 5.98 mW together against the 4 mW line for the gate and output in the power budget. The edges meet their target (57.6 ps rise and 52.2 ps fall, 10 to 90 %, into 250 fF at 2.64 GHz at ss).

## 2 Cause

The 250 fF load alone takes 1.94 mW at 1.8 V and 2.4 GHz. Every micrometre of buffer width adds about 2 fF of gate and junction capacitance, and edges under 60 ps at ss need a last stage of about 140 um. The buffer's own capacitance is then about as large as the load. Smaller buffers were tried, with the gate unchanged, as listed in the following table.

| Stages, NMOS/PMOS width (um) | outbuf_power_mw at tt, 2.4 GHz | Rise and fall at ss, 2.64 GHz (ps) |
|---|---|---|
| 1.5/3.5, 5/11, 16/36, 40/100 (in use) | 5.31 | 57.7, 52.3 |
| 1.5/3.5, 5/12, 18/40, 32/80 | 5.00 | 61.8, 55.8 |
| 2/4.5, 6/14, 20/46, 28/72 | 5.01 | 64.2, 59.2 |
| 1.2/2.8, 3.5/8, 10/23, 20/50 | 3.87 | 84.8, 76.9 |

Even the smallest of these stays above the line once the gate's 0.67 mW is added. pfet_01v8_lvt cannot help, because its minimum length is 0.35 um.

## 3 Status

The sizes that meet the edge target are kept. The 4 mW line cannot be met with 250 fF at 2.4 GHz and edges under 60 ps. The specification's power limit (40 mW at tt for the whole block) is not at risk from this alone, but the budget needs about 2 mW more for the gate and output, or a slower edge target.
