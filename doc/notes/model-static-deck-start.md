# model: the static deck's start at ff

## 1 Observation

The model bench's static deck read static charges of +72.2 fC out of gear and +177.1 fC in gear at ff in the CI run of 236d215, so static offsets of -95.4 and -78.1 ps and a gear step of -17.3 ps, while the settling run of the loop bench at the same corner settled at +9.4 ps. The charge of each cycle fell steadily through the run (283 fC in the first pumped cycle, 178 fC ten cycles later), which no zero-error pump does.

## 2 Cause

The deck's initial transient solution at ff (1.89 V, -40 C) put vtune at 0.135 V, although the deck sets `.ic v(vtune)=0.85`. Its preset was low from the start, so nothing but the initial condition held vtune, and the pump ran near the bottom of its range, where the up source leaves saturation. The same deck at tt and ss started at its initial condition (0.939 and 0.857 V), and the loop bench's decks, whose preset is closed until release, started at the tap at every corner. The deck was read from the records of that CI run (/work/ci_c/main/build/signoff/whirl/spec/model/ff/static), and a rerun with reltol=1e-4 started at 0.029 V.

## 3 Fix

The static deck now closes the preset on the tap's level until the pump is enabled two cycles before the first read cycle, as the loop does, and sets the initial condition of vtune and C1 to that level. static_figures fails a deck whose vtune at the first reference edge lies more than 2 mV from its start (test_static_figures_start_away_from_the_tap).

The fixed deck was run at tt and ff on its own (/work/runs/s3/st2/run.py, schematic). The figures are listed in the following table.

| Corner | Start of vtune | Charge out of gear | Charge in gear |
|---|---|---|---|
| tt, before (CI run of 236d215) | 0.939 V | -1.91 fC | -4.91 fC |
| tt, after | 0.943 V | -1.82 fC | -4.28 fC |
| ff, before (CI run of 236d215) | 0.135 V | +72.2 fC | +177.1 fC |
| ff, after | 0.855 V | -10.2 fC | -51.4 fC |

The model's figures at ff that read these charges (model_gear_step, the static offsets, and the relock and cold start through the offset) are taken again in the next CI run. The loop comparison's charge-slope scaling, which read 0.058 at ff from a free-state run of the same deck, was dropped before this was found (loop-second-step.md, section 5).
