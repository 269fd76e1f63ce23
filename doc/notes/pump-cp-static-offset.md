# Pump charge per cycle at zero error

## 1 Observation

The first complete runs of benches/pump.py gave a net charge per cycle at zero phase error of -5.0 fC at tt, -6.9 fC at ss and -3.1 fC at ff (`python3 benches/pump.py --corner tt --dir /work/runs/pump/tt`, and the same with ss and ff). Divided by Icp this is a static phase offset of -25, -43 and -13 ps, against the 10 ps that the loop budget allows at ss. The DC mismatch was below 0.6 % at every corner, so the error came from switching.

## 2 Cause

Runs with only one source steered by the PFD showed that the up source delivered 52.8 fC a cycle and the down source 60.4 fC at tt, so up steered for about 38 ps less. The 64/0.35 low-Vt PMOS switches put about 220 fF on each x4 gate driver, against about 15 fF on the NMOS pair. The PMOS gate edges took about 240 ps, which shortened the time spent past the crossover of the PMOS pair.

## 3 Fix

The PMOS switches were halved to 32/0.35, and the gating gates now drive the switch gates through buffers sized to their loads (buf_8 on the PMOS pair, buf_2 on the NMOS pair), so the four edges have similar slopes. With buf_1 on the NMOS pair the error changed sign (+5.9 fC at tt). With the stronger dump amplifier of the same revision, the charge per cycle is now +0.24 fC at tt, -1.08 fC at ss and +1.73 fC at ff (+1.2, -6.8 and +6.9 ps), and +2.29 fC (+11.1 ps) at the ff, 125 C, 1.71 V crossing. The larger switch drop leaves the DC mismatch at 1.3 V within 0.6 % at ss.
