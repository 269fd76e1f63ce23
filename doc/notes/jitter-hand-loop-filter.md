# Filter of the jitter bench's hand loop

## 1 Observation

A hand run of the jitter bench at tt (`python3 benches/jitter.py --corner tt --dir /work/runs/noise/tt_before`, schematic) reported a loop bandwidth of 8.26 MHz, twice the specification's 4 MHz, and with it a VCO term of only 0.044 ps. The model bench's loop at the same corner has 2.4 to 3.4 MHz.

## 2 Cause

The hand loop took the measured Kvco and the pump's current at code 01 (600 µA since the four-times pump), but kept the filter of the first pump (19 kΩ, 40 pF, 1.33 pF) as the defaults of whirl/loop.py. The loop filter of whirl_lpf is now 4.75 kΩ into 160 pF with 1.33 pF. The model bench passes its own fitted loop to the estimate and was not affected.

## 3 Fix

The hand loop now takes the nominal filter of whirl_lpf (4.75 kΩ, 160 pF, 1.33 pF), and gives 1.97 / 1.63 / 2.81 MHz at tt / ss / ff (/work/runs/noise/C). It still carries neither the varactor branch nor the corner's resistance, so its figures are a guide and the model bench's are the ones the rows read.
