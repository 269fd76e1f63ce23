# model: bandwidth and peaking missed at ff at the top of the vtune window

## 1 Observation

At ff the model bench gave bandwidth_mhz = 1.37 MHz (limit 1.5 to 4 MHz) and peaking_db = 1.56 dB (limit 1.5 dB), both at the top of the vtune window (vt_hi, 1.1 V). At the bottom of the window (vt_lo, 0.6 V) the same loop has 2.79 MHz. At tt and ss both rows are met.

## 2 Cause

The lock band's gain falls from 102 MHz/V at 0.6 V to 50 MHz/V at 1.1 V at ff (96 to 63 MHz/V at tt, 80 to 78 MHz/V at ss), as the varactor's C-V curve flattens above about 0.8 V. Icp times R1 holds over the corners, so the loop gain follows Kvco, and at 1.1 V Icp times Kvco is 9.4 mA·MHz/V (188 µA at icp code 01), two thirds of the planned 14 mA·MHz/V. The crossover then falls toward the zero, the damping drops, and the peaking rises above 1.5 dB. At the ff lock point (0.85 V) the loop has about 2.5 MHz and 1.0 dB.

The window ends are where the loop runs after calibration once the temperature moves, because the band table drifts by about -250 ppm/°C and the band is not searched again while locked.

## 3 Fix

Open. Either the varactor's C-V curve must stay steeper up to 1.1 V at ff, or the pump current must follow the gain (a higher icp code when the tracked tap is high). Neither is designed yet, so both rows stay unmet at ff.

## 4 Run

`python3 benches/model.py --corner ff --dir build/runs/model/ff` (schematic), figures bandwidth_kvco_high_end_mhz, kvco_window_high_mhz_per_v and peaking_db.
