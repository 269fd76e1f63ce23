.. ======================================================================
.. datasheet.rst  Datasheet of the WHIRL clock generator IP
.. ======================================================================

================================
WHIRL 2.4 GHz clock generator IP
================================

1 Description
=============

WHIRL is an integer-N clock generator IP for a system on chip on SKY130. It
multiplies a 100 MHz reference by N = 24 to 2.4 GHz from one 1.8 V supply
(±5 %) over -40 to 125 °C. Its oscillator is a noise-shifting differential
Colpitts VCO. An NMOS core pair with C2 = 4 C1 is fed by a cross-coupled NMOS
tail pair, which steers the tail current at the oscillation rate into the
half whose core device is at its least sensitive instant ("A Noise-Shifting
Differential Colpitts VCO", Section IV). A 4-bit capacitor bank selects one
of 16 bands, and inversion-mode varactors tune within the band. A controller
searches the band at start-up, watches lock, the tuning voltage and the
reference, handles standby, and opens the output only in lock, in whole
pulses.

The IP has two views. whirl_pll holds the analog blocks as hand-written
SPICE on the PDK's devices, and whirl_ctrl is the controller in
SystemVerilog, clocked by the divided VCO (clk_div, 100 MHz). The VCO core,
the tail pair, the varactors and the capacitor bank are drawn in Magic and
extracted with capacitance only (section 7.4), and whirl_ctrl is placed and
routed by the kit's OpenROAD flow (section 7.5). The other analog blocks are
not drawn yet. The vco, model, loop, spur and gate benches simulate the four
drawn blocks from their extracted netlists and every other block from its
schematic, and the other benches simulate schematics alone. The figures come
from the CI run of 3b24818 on a clean clone unless a table names another
run, and each table states whether they come from the model, the schematic
or the extracted blocks.

1.1 Blocks
----------

The blocks are listed in the following table in the order of the signal
path.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Block
     - Cell
     - Function
   * - Reference buffer
     - whirl_refbuf
     - Schmitt trigger and inverter
   * - Phase detector
     - whirl_pfd
     - Tri-state PFD of kit flip-flops with the lock-window flag wide (UP or
       DN longer than about 1 ns, registered once a reference cycle), held
       clear while the dividers are held for a realignment
   * - Charge pump
     - whirl_cp
     - Current-steering pump with a replica amplifier, enable, gear slice,
       gear offset trim and the preset switch that ties vtune to vhold
   * - Loop filter
     - whirl_lpf
     - R1 of 4.75 kΩ (res_high_po), cut to a third in gear, C1 of 200 pF
       (cap_mim_m3_1) and C2
   * - vtune monitor
     - whirl_vtmon
     - Window comparators at 0.6 V (vt_lo) and 1.1 V (vt_hi)
   * - Tune-voltage hold
     - whirl_vtdac
     - 126-unit ladder with 64 taps from 0.40 to 1.30 V (14.3 mV steps at
       1.8 V), follower driving vhold, comparator of vtune against vhold
       (vt_above)
   * - Varactors
     - whirl_varactor
     - Inversion-mode pfet_01v8 varactors, AC-coupled, in two bias groups
   * - Capacitor bank
     - whirl_cap_bank
     - 4-bit binary MIM bank with NMOS switches. A higher code lowers the
       frequency.
   * - Coil
     - whirl_coil
     - Pi model of the centre-tapped coil, 1.1 nH a side, Q = 11 at
       2.4 GHz. The coil lies outside the drawn blocks.
   * - VCO core
     - whirl_vco_core
     - Core pair with C1 from drain to source and C2/2 between the sources,
       gate filter with its start-up bypass
   * - Tail pair
     - whirl_vco_tail
     - Cross-coupled tail pair over a 7 mA mirror with a slow gate filter,
       its bypass switches, the enable switch and the itail trim
   * - Clock buffers
     - whirl_vco_buf
     - AC-coupled inverter chains, one on each tank node
   * - Dividers
     - whirl_div2, whirl_div12
     - TSPC divide-by-2 and static divide-by-12 with the realignment
       retimer and its time-out
   * - Bias
     - whirl_bias
     - Beta multiplier, vdd/R pump reference, vg, vpre and vbvar
   * - Output gate
     - whirl_gate
     - Static retiming flip-flops, latch and AND, cleared while vco_en is
       low
   * - Output buffer
     - whirl_outbuf
     - Tapered buffer into 250 fF
   * - Controller
     - whirl_ctrl
     - Sequencer, band search, lock detector, reference monitor, vtune
       tracking and APB3 registers

1.2 Pins
--------

The pins of the IP are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 46

   * - Pin
     - Direction
     - View
     - Function
   * - ref_in
     - in
     - whirl_pll
     - 100 MHz reference, CMOS levels from 0 V to vdd
   * - clk_out
     - out
     - whirl_pll
     - 2.4 GHz output clock into 250 fF, low while the output is gated
   * - rst_n
     - in
     - whirl_ctrl
     - Asynchronous reset, low active, released through a synchroniser on
       clk_div
   * - en
     - in
     - whirl_ctrl
     - Enable. Low enters standby and holds a cold start, and raising it
       starts a new band search.
   * - stby
     - in
     - whirl_ctrl
     - Standby request, high active
   * - lock
     - out
     - whirl_ctrl
     - Lock status, also STATUS bit 0
   * - pclk, presetn, psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - whirl_ctrl
     - APB3 register bus. presetn resets the registers alone.
   * - prdata[7:0]
     - out
     - whirl_ctrl
     - Read data, registered in the setup phase
   * - pready
     - out
     - whirl_ctrl
     - Tied high, no wait states
   * - vtune
     - analog
     - whirl_pll
     - Tuning voltage, brought out for observation. A load on it adds to
       the loop filter.
   * - vdd, vss
     - supply
     - both
     - 1.8 V and ground

The two views are connected by the signals in the following table, with
the value that each output of whirl_ctrl holds during reset.

.. list-table::
   :header-rows: 1
   :widths: 30 24 10 36

   * - Signal
     - From, to
     - Reset
     - Function
   * - clk_div
     - whirl_div12 to whirl_ctrl
     -
     - Divided VCO, the controller's clock
   * - ref
     - ref_in to whirl_ctrl
     -
     - Reference. whirl_pll has no port for the output of whirl_refbuf, so
       ref is driven from the ref_in pin.
   * - wide
     - whirl_pfd to whirl_ctrl
     -
     - Phase error over about 1 ns in the last reference cycle
   * - vt_lo, vt_hi
     - whirl_vtmon to whirl_ctrl
     -
     - vtune below 0.6 V, above 1.1 V
   * - vt_above
     - whirl_vtdac to whirl_ctrl
     -
     - vtune above the selected tap
   * - band[3:0]
     - whirl_ctrl to whirl_cap_bank
     - 1000
     - Band code
   * - itail[1:0]
     - whirl_ctrl to whirl_vco_tail
     - 01
     - Tail current trim, from CTRL
   * - icp[1:0]
     - whirl_ctrl to whirl_cp
     - 01
     - Pump current code
   * - vt_code[5:0]
     - whirl_ctrl to whirl_vtdac
     - 32
     - Tap of the hold
   * - gear
     - whirl_ctrl to whirl_cp, whirl_lpf
     - 0
     - Pump current three times, R1 cut to a third
   * - cp_en
     - whirl_ctrl to whirl_cp
     - 0
     - Pump enable
   * - preset
     - whirl_ctrl to whirl_cp
     - 1
     - vtune tied to vhold
   * - vco_en
     - whirl_ctrl to the VCO and whirl_gate
     - 1
     - Low stops the VCO and clears the output gate
   * - tail_fast
     - whirl_ctrl to whirl_vco_tail, whirl_vco_core
     - 1
     - Shorts the tail and core gate filters during the amplitude wait
   * - div_sync
     - whirl_ctrl to whirl_div12
     - 0
     - One-cycle realignment request
   * - gate_en
     - whirl_ctrl to whirl_gate
     - 0
     - Output enable

1.3 Operating conditions
------------------------

The operating conditions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Value
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - One supply for every block
   * - Temperature
     - -40 to 125 °C
     -
   * - Reference
     - 100 MHz
     - The reference monitor accepts clk_div from 90 to 110 MHz
   * - Reference input trips
     - 1.07 to 1.12 V rising, 0.71 to 0.74 V falling
     - tt, ss and ff, whirl_refbuf alone on the schematic
       (note "div: reference buffer hysteresis too wide")
   * - Reference phase noise
     - flat -150 dBc/Hz
     - Assumed by the jitter estimate
   * - Output load
     - 250 fF
     -

1.4 Typical performance
-----------------------

The typical figures at tt (1.80 V, 25 °C) are listed in the following
table. Section 7 gives every row at every corner. "Extracted VCO blocks"
marks a run in which the VCO core, the tail pair, the varactors and the
bank are simulated from their extracted netlists and every other block from
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Figure
     - tt
     - Source and run
   * - Output frequency
     - 2.400 GHz
     - 24 times the reference
   * - Band coverage (vtune 0.40 to 1.30 V)
     - 2.211 to 2.728 GHz
     - vco bench, extracted VCO blocks, CI run of 3b24818
   * - Integrated jitter, 10 kHz to 40 MHz
     - 0.820 ps rms
     - Estimate from simulated sensitivities and device noise, model fitted
       to the extracted VCO blocks in the CI run of 3b24818, the model
       bench's jitter stage rerun by hand on that fit (/work/runs/i22/s2_tt)
   * - VCO phase noise at 1 MHz and 3 MHz
     - -101.0 and -120.1 dBc/Hz
     - Estimate from simulated sensitivities and device noise, as the
       jitter (/work/runs/i22/s2_tt)
   * - Closed-loop bandwidth, peaking
     - 2.08 MHz, 0.96 dB
     - Model fitted to the extracted VCO blocks, CI run of 3b24818
   * - Cold start from reset release to within 5 ps of lock
     - 9.79 µs
     - Model with whirl_ctrl in Icarus, CI run of 3b24818
   * - Relock from standby to within 5 ps
     - 1.46 µs
     - Model with whirl_ctrl in Icarus, CI run of 3b24818
   * - Supply power, whole IP
     - 27.1 mW
     - Ten-cycle run of whirl_pll, extracted VCO blocks, CI run of 3b24818
   * - VCO power
     - 12.35 mW
     - vco bench, extracted VCO blocks, CI run of 3b24818, read with
       tail_fast held high in the kick run (note "VCO: power read with the
       mirror gate lifted")
   * - Output buffer power at 2.4 GHz
     - 5.31 mW
     - gatecell bench, schematic, CI run of 3b24818
   * - Output rise and fall, 10 to 90 %, at 2.64 GHz
     - 47.0 and 40.0 ps
     - gatecell bench, schematic (note "whirl_gate and whirl_outbuf")
   * - Narrowest output pulse
     - 46.7 % of the period
     - gate bench, schematic, signoff sim at commit 63e05a4, outside CI
   * - Standby power
     - not measured yet
     - No bench runs the IP in standby
   * - Area
     - not measured yet
     - The whole IP is not drawn yet. The four drawn VCO blocks take
       0.153 mm² (section 7.4) and the controller's die is 220 by 220 µm
       (section 7.5). C1 alone is about 0.10 mm² of MIM.

2 Normal operation
==================

2.1 Loop
--------

In lock the PFD compares the buffered reference with clk_div, and the pump
drives the filter at icp code 01 (13 units of 50 µA, 650 µA at tt). The VCO follows the
varactors' gate voltage, and Kvco at the lock point is 89 to 98 MHz/V over
the corners (vco bench, extracted VCO blocks, CI run of 3b24818). The lock
band is chosen so that vtune lies inside the window of whirl_vtmon (0.6 to
1.1 V). The window is not a band's range: the vco bench reads each band, its
coverage, overlap and fine range over vtune 0.40 to 1.30 V, the span of
whirl_vtdac's taps (sections 1.4, 7.2 and 7.3).

While the committed tap of the tracking (section 2.2) is at or above code 36
(0.915 V at 1.8 V), the pump runs at code 00 (16 units, 800 µA at tt), because the
lock band's gain falls toward the top of the window. It returns to code 01
at code 32 (0.858 V). The step moves only in lock with gear low, so a
calibration and every acquisition run with the code that they started with.
PUMP.step turns it off. whirl_ctrl runs code 01, stepped to code 00,
whatever CTRL.icp holds, because every other base code takes the bandwidth
to 4.28 MHz at ff or the peaking to 1.79 dB at ss in the model's short run
(/work/runs/i21/n_ff and n_ss).

The lock band's gain spans 50 to 130 MHz/V over the corners and crossings,
lowest at fast transistors and 125 °C and highest at slow transistors and
-40 °C, while the pump current follows vdd/R. Code 01 therefore carries 13
units, so that the loop keeps 1.5 MHz at the bottom of the window when the
gain is lowest, and C1 is 200 pF, so that the zero (167 kHz at tt) holds
the peaking there (note "Loop: peaking at fast transistors and 125 °C").

lock is asserted after 64 successive reference cycles without wide, and the
output gate opens within two clk_div cycles. whirl_gate retimes gate_en on
the VCO clock, so clk_out carries pulses from the third rising edge of that
clock. Two wide cycles within any 16 clear lock and set STATUS bit 1, the
gate closes, and the sequencer returns to acquisition. An acquisition that
has not locked within 512 clk_div cycles sets TIMEOUT bit 4, and with
TIMEOUT bit 0 set it starts a new search.

2.2 Tune-voltage tracking
-------------------------

Once lock is asserted, whirl_ctrl finds the whirl_vtdac tap nearest vtune by
a 6-bit successive approximation on vt_above (8 cycles a bit), then steps
the tap by one every 16 reference cycles. A step is committed only after the
following 16-cycle interval and 8 more cycles are clean (the reference
toggled and wide stayed low), and the lower code of a dithering pair is
committed. The committed code is read in VTUNE and is the tap that the
preset holds whenever the loop is opened. The tracking never touches vtune
while the loop is closed, because the preset stays open.

2.3 Temperature after calibration
---------------------------------

The band is not searched again while the loop stays locked. At a held vtune
the VCO drifts by -126.4 to -134.9 ppm/°C over the corners (model bench,
CI run of f5ee1f3, note "Logic: temperature span held after calibration",
section 1), so vtune moves
through the window as the temperature changes. The span that the loop holds
with vtune inside the window after a calibration at either end of the range
is listed in the following table (model, from each corner's fitted band
table and drift, extracted VCO blocks, CI run of 3b24818). It depends on
where the search leaves the lock point, which can be anywhere within half a
band step of the middle tap. No corner holds the whole range of 165 K, so
that aim is missed.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Span held
     - tt
     - ss
     - ff
   * - After a calibration at -40 °C (K)
     - 108
     - 115
     - 62
   * - After a calibration at 125 °C (K)
     - 109
     - 76
     - 99

When vtune leaves the window, STATUS bit 5 is set. The loop can then lose
lock, and a recalibration (CTRL bit 2, or TIMEOUT bit 0 on an acquisition
time-out) is needed.

3 Start-up and calibration
==========================

3.1 Power-up
------------

The standby flip-flop is clear from reset, so the VCO is enabled from the
start of the supply ramp, and the controller runs once clk_div does. In the
power-up run the tank starts after the ramp, and clk_div runs steadily 0.06
to 0.31 µs after rst_n is released. tail_fast is high from reset. It
shorts the tail source's gate filter (1 MΩ) and closes the bypass of the
core gate's filter (4 MΩ into 5 pF), so both bias nodes follow whirl_bias
during the ramp. The figures of the power-up run (1 µs supply
ramp from 0 V, rst_n released as the ramp ends, whirl_bias, whirl_vco and
the dividers on transistors) are listed in the following table. They are
times from the start of the ramp. The figures at tt, ss and ff come from the
model bench's power-up run on the extracted VCO blocks, and those at ss and
-40 °C from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 °C
     - Run
   * - First edge of a steadily running clk_div (µs)
     - 1.170
     - 1.309
     - 1.060
     - 1.311
     - Model bench, CI run of 3b24818, and for ss at -40 °C note "Pump
       reference late at a cold power-up", section 4
   * - tail_fast falls (µs)
     - 1.815
     - 1.966
     - 1.676
     - 1.931
     - Model bench, CI run of f5ee1f3, and for ss at -40 °C the same note
   * - Tail current within 1 % of its final value (µs)
     - 1.62
     - 1.60
     - 1.60
     - 1.59
     - As the first row
   * - Largest departure of the tail current after tail_fast falls (%)
     - 0.29
     - 0.57
     - 0.09
     - 0.85
     - As the first row
   * - Cold start from the start of the ramp to within 5 ps of lock (µs)
     - 10.79
     - 11.36
     - 11.05
     - not measured yet
     - Model, CI run of 3b24818

At ss, -40 °C and 1.71 V the tail current departs by 0.85 % from its final
value after tail_fast falls, against 1 %. It departed by 1.15 % before
whirl_bias got a start-up path for the pump reference, whose late start
kept vg moving across the fall (note "Pump reference late at a cold
power-up", section 5).
The varactor channel nodes settle within 1 mV only 6.96 / 9.13 / 5.23 µs
after the ramp at tt / ss / ff (note "varactor: the channel nodes followed
the gates inside the loop band"). The model's cold start is timed from reset
release with the VCO running and does not follow the channel nodes'
settling, so a band search that starts while they still move has not been
simulated.

3.2 Sequence
------------

After rst_n is released the controller runs the steps of the following
table. Every count is in clk_div cycles, which equal reference cycles near
lock, and the names are the parameters of rtl/.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Step
     - Length
     - Action
   * - Reset release
     - 2 cycles
     - rst_n passes the synchroniser on clk_div
   * - Amplitude wait and preset
     - 68 cycles (START_CYCLES)
     - The preset holds vtune on tap 32 (0.857 V at 1.8 V), the pump is
       off and the band is 1000. The wait is the longer of the amplitude
       wait (AMPLITUDE_CYCLES, 64) and the preset of tap 32 from 0 V
       (PRESET_CYCLES, 68). It also needs the reference present for 32
       clean cycles. tail_fast falls at the end of the amplitude wait.
   * - Core gate bypass
     - about 1.4 µs after tail_fast falls
     - The core gate's filter bypass opens by its own delay (1.17 to
       1.66 µs over the corners)
   * - Band search
     - about 800 cycles
     - One bit per window, MSB first, each window started on a reference
       edge after 4 cycles of settling (section 3.3)
   * - vtune check
     - 100 cycles (CHECK_CYCLES)
     - The divider is realigned, the preset opens, and the pump runs in
       gear from 2 cycles after div_sync. vt_lo and vt_hi are read at the
       end of gear (section 3.4).
   * - Band step and restore
     - 556 cycles (RESTORE_CYCLES) each, at most 2 (CHECK_STEPS)
     - Only when the check steps the band. The preset is closed on tap 32,
       then the check is repeated.
   * - Seed
     - about 58 cycles
     - The tracking's approximation with the loop closed and out of gear,
       committed after 8 clean cycles, sets the valid bit
   * - Acquisition
     - 64 cycles (QUIET_CYCLES) and the synchroniser
     - lock is asserted after 64 cycles without wide, and the gate opens
   * - Acquisition time-out
     - 512 cycles (ACQUIRE_CYCLES)
     - Sets TIMEOUT bit 4, and starts a new search when TIMEOUT bit 0 is
       set

In the logic bench (whirl_ctrl around the model with its nominal figures,
note "whirl_ctrl", section 9) tail_fast fell 66.8 reference cycles after
reset, the first band count began 0.72 µs after reset, and a cold start
locked 10.92 µs after reset and was within 5 ps from 9.60 µs. The cold
start of the model bench, from reset release with vtune and C1 at 0 V, is
9.79 / 10.36 / 10.05 µs at tt / ss / ff (extracted VCO blocks, CI run of
3b24818), against 25 µs.

3.3 Band search
---------------

The search counts clk_div cycles against the reference with the preset
closed on tap 32 and the pump off. A count at or above the window's length
keeps the trial bit, because a higher code lowers the frequency. The windows
are listed in the following table. COUNT reads the last count minus its
window length.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Step
     - Reference cycles
     - Decision
   * - 0, 1, 2
     - 64, 64, 128
     - Bits 3, 2 and 1
   * - 3
     - 256
     - Bit 0
   * - 4
     - 256
     - The other code of the pair that brackets the target, kept if its
       count error is smaller

3.4 vtune check and failure
---------------------------

The count settles the code to within one step, and the check settles it
with the loop closed. A vt_hi that stays set over the last 4 samples steps
the band one code down (faster), and a steady vt_lo steps it one code up.
The check then restores the preset for 556 cycles and runs again, at most
twice. Calibration fails only when the flags ask for a step past code 0 or
code 15. The controller then holds FAIL with the preset closed, the pump off
and the output gated, and sets STATUS bit 4. FAIL is kept through standby.
A recalibration, a cold start by en or CTRL.enable, or rst_n leaves it.

With CTRL bit 3 set the search and check are skipped and BAND bits 3:0 are
used, so no code is seeded until the tracking commits one in lock. Writing 1
to CTRL bit 2 returns the band to 1000, clears the valid bit and runs the
search again. A loss of the reference or a standby request during the
calibration restarts it from the preset.

4 Standby
=========

4.1 Entry and exit
------------------

Standby is requested by stby or by CTRL bit 1. The sequencer closes the
output gate at once, waits 2 cycles, and runs the tracking's approximation
first if the loop was closed on a calibrated band without a valid code. It
then disables the pump and closes the preset on the committed tap for 2
cycles, and sets the standby flip-flop, which drives vco_en low. The VCO
stops, and with it clk_div. Taking en or CTRL bit 0 low runs the same entry
and then holds a cold start, so raising it again runs the whole start-up of
section 3.

The standby flip-flop is cleared asynchronously while neither stby nor CTRL
bit 1 is asserted and en and CTRL bit 0 are high, so a write to CTRL exits
standby although clk_div is stopped, and a request that ends before the
flip-flop sets never stops the VCO. On exit the VCO restarts (the model
starts it 7.2 ns after vco_en rises) and the sequencer waits 8 cycles,
ignoring the reference for the first 3, because the synchronisers still hold
their state from before the stop. If the reference toggled during the wait,
the divider is realigned, the preset opens, and the loop reacquires in gear
for 130 cycles on the held band and vtune. Otherwise the sequencer enters
the loss-of-reference state of section 5 with the preset still closed. A
new request during the wait returns to the entry.

4.2 What is held
----------------

The state kept through standby is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - In standby
   * - Band code
     - Held
   * - vtune and C1
     - Held on the committed tap by the whirl_vtdac follower through the
       preset switch, for any standby length
   * - Tail source filter
     - Kept charged by the opened enable switch, and bypassed through the
       standby and for 0.4 to 0.8 µs after vco_en rises, so the tail
       current does not overshoot at the restart
   * - Calibration state, FAIL, pump step
     - Held
   * - Registers
     - Held, and read and written on pclk
   * - VCO, dividers, controller
     - Stopped
   * - Output
     - Gate closed and cleared by vco_en, clk_out low

The held vtune lies within 17.5 / 16.0 / 18.9 mV of the lock point at tt /
ss / ff (one tap step, the comparator's offset, half its hysteresis and the
hold's own departure, hold bench, schematic, CI run of 3b24818), and within
21.3 mV in the worst of ten mismatch samples at tt. After 30 µs of hold,
vtune has moved by 10.2 / 12.8 / 8.5 µV (hold bench, schematic, same run).

4.3 Relock
----------

Relock is timed from the fall of stby to the point after which every phase
comparison stays within 5 ps of the settled offset. The model bench holds
vtune 25 mV above or below the lock point during standby and sweeps the
realignment residual over its measured range in 12 steps, and it gives the
worst of the 24 exits. The results are listed in the following table (model
with whirl_ctrl in Icarus, fitted to the extracted VCO blocks, CI run of
3b24818).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Relock from standby, worst exit (µs)
     - 1.46
     - 1.55
     - 1.43

5 Loss of reference
===================

5.1 Detection
-------------

A 2-bit counter clocked by the reference toggles its top bit every second
reference edge, and that bit is synchronised into clk_div. Loss of the
reference is declared when it has not toggled for 8 clk_div cycles, and
whirl_seq then disables the pump, closes the preset and gates the output.
The pump is disabled 11 to 12 clk_div cycles (111 to 122 ns) after the last
reference edge, over 16 losses in lock at successive clk_div phases after a
tracking step (logic bench, case ref_loss_after_step, on the model's nominal
figures, /work/runs/i23/logic_loss). Because the VCO keeps running, clk_div
keeps the controller clocked. The first clk_div edge that finds no reference
edge raises DN, and no reference edge resets the PFD until the pump is
disabled, so DN drives the enabled pump for 101 to 112 ns in the same run
while vtune falls and the VCO slows. At the stepped pump code vtune falls to
near ground within a few ns, and C1, draining through R1, loses at most
164 mV at tt, 118 mV at ss and 226 mV at ff in the hold bench's 120 ns of DN,
longer than the 112 ns above (hold bench --droop, schematic, note "Hold:
loss of reference at the stepped pump code").

5.2 Hold
--------

On the declaration the pump is disabled, the band and the committed code are
frozen, the output gate closes, lock falls and STATUS bit 2 is set. The
preset closes and whirl_vtdac restores vtune and C1 to the committed tap.
From below the tap the follower sources the charge and vtune is within 5 mV
in 0.02 to 0.05 µs from 0.4 V. From above it sinks only 24 µA, so vtune
slews down at about 0.15 V/µs (hold bench, schematic, note "Logic: band
search started before the preset settled", section 4). A tracking step is
committed only after a clean interval, so a loss never moves the committed
code. A loss between the vtune check and the first tracking commit holds the
seed of the check, which lay within 3.9 mV of the lock point in the logic
bench.

A realignment that finds no reference edge is released by the retimer's
time-out, so the divider never stops. The time-out and the first divided
edge after the sync are listed in the following table (divider bench,
schematic, CI run of 3b24818).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Time-out with the reference stopped (ns)
     - 27.4
     - 39.3
     - 19.4
   * - Sync to the first divided edge (ns)
     - 37.1
     - 48.9
     - 29.1

5.3 Return
----------

The reference is present again once it has toggled cleanly for 32 cycles.
The divider is then held and released on the next reference edge, retimed
on the first tank phase, while the PFD is held clear, so the first
comparison pairs the following reference edge with the first divided edge.
The preset opens, the pump is enabled 2 cycles after div_sync, and the loop
reacquires in gear for 130 cycles on the held band and tap. lock and the
output follow as in section 2.1. The first divided edge lands -204 / +312 /
-287 ps from the reference edge at tt / ss / ff (divider bench, schematic,
CI run of 3b24818). The time from the return to lock is not measured yet,
because the model bench times relock from standby only. The logic bench
requires lock within 500 reference cycles of a return.

6 Registers
===========

6.1 Map
-------

The registers are 8 bits wide at byte addresses on the APB3 bus. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 16 54 18

   * - Address
     - Name
     - Access
     - Reset
   * - 0x0
     - CTRL
     - Read and write, bit 2 reads 0
     - 0x51
   * - 0x1
     - BAND
     - Bits 3:0 read and write, bits 7:4 read only
     - 0x08
   * - 0x2
     - STATUS
     - Read only, bits 1 and 5 cleared by writing 1
     - 0x00
   * - 0x3
     - COUNT
     - Read only
     - 0x00
   * - 0x4
     - VTUNE
     - Read only
     - 0x00
   * - 0x5
     - PUMP
     - Bit 0 read and write, bits 5:4 read only
     - 0x01
   * - 0x6
     - TIMEOUT
     - Bit 0 read and write, bit 4 read only and cleared by writing 1
     - 0x00

6.2 Fields
----------

Every bit is listed in the following table. Bits that are not listed read 0.
The read-only fields come from the clk_div domain and read 0 after presetn
until the first status word has crossed.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 10 8 44

   * - Register
     - Bits
     - Field
     - Access
     - Reset
     - Function
   * - CTRL
     - 0
     - enable
     - RW
     - 1
     - Runs the controller together with the en pin. Low acts as en low.
   * - CTRL
     - 1
     - standby
     - RW
     - 0
     - Standby request, together with the stby pin
   * - CTRL
     - 2
     - recalibrate
     - W
     - 0
     - Writing 1 starts a new search. A bus reset alone never restarts the
       loop.
   * - CTRL
     - 3
     - manual
     - RW
     - 0
     - Use BAND bits 3:0 instead of the search
   * - CTRL
     - 5:4
     - icp
     - RW
     - 01
     - Pump code field. whirl_ctrl runs code 01, stepped to 00, whatever
       it holds (section 2.1).
   * - CTRL
     - 7:6
     - itail
     - RW
     - 01
     - Tail current trim, 0.75 / 1.00 / 1.25 / 1.50 of nominal for codes
       00 / 01 / 10 / 11, scaled from the mirror ratios. Only code 01 is
       characterised, and codes 10 and 11 are not for normal operation.
   * - BAND
     - 3:0
     - manual
     - RW
     - 1000
     - Band code used with CTRL bit 3
   * - BAND
     - 7:4
     - band
     - R
     - 0000
     - Band code in use
   * - STATUS
     - 0
     - locked
     - R
     - 0
     - Lock output
   * - STATUS
     - 1
     - lock lost
     - R, W1C
     - 0
     - Sticky, set by each loss of lock
   * - STATUS
     - 2
     - reference lost
     - R
     - 0
     - Loss of reference declared
   * - STATUS
     - 3
     - calibrated
     - R
     - 0
     - The vtune check passed
   * - STATUS
     - 4
     - calibration failed
     - R
     - 0
     - An end code left vtune outside the window. Held through standby
       until a recalibration, a cold start or a reset.
   * - STATUS
     - 5
     - vtune out of window
     - R, W1C
     - 0
     - Sticky, set while vt_lo or vt_hi is steady for 4 samples with the
       loop closed, in lock or not
   * - STATUS
     - 6
     - output on
     - R
     - 0
     - gate_en
   * - STATUS
     - 7
     - standby
     - R
     - 0
     - The standby flip-flop is set
   * - COUNT
     - 7:0
     - count error
     - R
     - 0x00
     - Last band-search count minus its window length, two's complement,
       limited to 0x80 and 0x7F
   * - VTUNE
     - 5:0
     - code
     - R
     - 0
     - Committed tap code
   * - VTUNE
     - 7
     - valid
     - R
     - 0
     - The committed code is fit to hold
   * - PUMP
     - 0
     - step
     - RW
     - 1
     - Pump current step at the top of the vtune window enabled
   * - PUMP
     - 5:4
     - icp
     - R
     - 00
     - Pump code in use
   * - TIMEOUT
     - 0
     - recalibrate
     - RW
     - 0
     - An acquisition that times out starts a new search
   * - TIMEOUT
     - 4
     - expired
     - R, W1C
     - 0
     - Sticky, set when an acquisition has not locked within 512 clk_div
       cycles

Status crosses into pclk through two-flop synchronisers, and a word is
taken only when two successive samples agree, so COUNT and VTUNE are never
read half updated. The sticky bits that are set by an event (STATUS bit 1,
TIMEOUT bit 4) ignore the first word after presetn. CTRL bit 2 crosses as a
request and acknowledge, so a bus reset never restarts a locked loop. The
other CTRL fields and PUMP bit 0 cross as levels, and a write of itail while
the loop runs can pass one cycle of a mixed code.

7 Characteristics
=================

7.1 Corners and sources
-----------------------

Each row is judged at the corners in the following table. Every figure
names the run that made it and states whether it comes from the model, the
schematic or the extracted VCO blocks. Random jitter and phase noise are
estimates from simulated sensitivities and device noise. A figure that
reads "not measured yet" comes from no run.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 22 30

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 25 °C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - ff
     - ff
     - 1.89 V
     - -40 °C
     - low

7.2 Specification
-----------------

Every row of the specification is listed in the following table with its
figure at each corner that it is judged at. "Stretch" rows are printed and
gate nothing. The settling run keeps the PFD, pump, filter, vtune monitor,
hold and bias on transistors with a behavioural oscillator and dividers
fitted to the vco bench. The ten-cycle run is whirl_pll whole, started in
lock. The rows marked "schematic only" give the vco bench on the schematic
before the blocks were drawn, for comparison.

.. list-table::
   :header-rows: 1
   :widths: 17 11 9 9 9 22 11 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
     - Status
   * - band_cover_low (GHz, vtune 0.40 to 1.30 V)
     - ≤ 2.34
     - 2.211
     - 2.103
     - 2.315
     - vco bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - band_cover_low, schematic only (GHz, vtune 0.40 to 1.30 V)
     - ≤ 2.34
     - 2.148
     - 2.029
     - 2.265
     - vco bench, schematic
     - CI run of 4289d04
     - met
   * - band_cover_high (GHz, vtune 0.40 to 1.30 V)
     - ≥ 2.46
     - 2.728
     - 2.617
     - 2.832
     - vco bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - band_cover_high, schematic only (GHz, vtune 0.40 to 1.30 V)
     - ≥ 2.46
     - 2.674
     - 2.548
     - 2.796
     - vco bench, schematic
     - CI run of 4289d04
     - met
   * - band_overlap (% of step, vtune 0.40 to 1.30 V)
     - ≥ 30
     - 139
     - 100
     - 171
     - vco bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - band_overlap, schematic only (% of step, vtune 0.40 to 1.30 V)
     - ≥ 30
     - 128
     - 78
     - 161
     - vco bench, schematic
     - CI run of 4289d04
     - met
   * - startup_gain, worse of band 0 and 15
     - ≥ 3
     - 4.17
     - 3.47
     - 4.66
     - vco bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - c2_ratio
     - 3.95 to 4.05
     - 3.994
     - 3.994
     - 3.993
     - vco bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - jitter, 10 kHz to 40 MHz (ps rms, estimate)
     - ≤ 1.5
     - 0.820
     - 1.170
     - 0.867
     - Model, estimate from simulated sensitivities and device noise
     - model bench's jitter stage by hand on the fit of the CI run of
       3b24818, /work/runs/i22/s2_*
     - met
   * - jitter_typical, stretch (ps rms, estimate)
     - ≤ 1.2 at tt
     - 0.820
     -
     -
     - Model, estimate from simulated sensitivities and device noise
     - as jitter
     - met
   * - jitter_pair_line_agreement: the estimate's tail pair gate line,
       current injected at the gates, against the ibias pin forced in both
       runs (%)
     - ±10
     - -6.4
     - -2.5
     - -2.2
     - Model bench's jitter stage, extracted VCO blocks
     - as jitter
     - met
   * - bandwidth (MHz)
     - 1.5 to 4
     - 2.08
     - 2.05
     - 1.89
     - Model, worst window point
     - CI run of 3b24818
     - met
   * - peaking (dB)
     - ≤ 1.5
     - 0.96
     - 1.22
     - 1.20
     - Model, worst window point
     - CI run of 3b24818
     - met
   * - loopgain_bandwidth_fast_hot, ff at 125 °C, 1.71 / 1.89 V (MHz)
     - 1.5 to 4
     -
     -
     - 1.618 / 1.574
     - Model, worst window point
     - CI run of 3b24818
     - met
   * - loopgain_peaking_fast_hot, ff at 125 °C, 1.71 / 1.89 V (dB)
     - ≤ 1.5
     -
     -
     - 1.258 / 1.287
     - Model, worst window point
     - CI run of 3b24818
     - met
   * - cold_start (µs)
     - ≤ 25
     - 9.79
     - 10.36
     - 10.05
     - Model with whirl_ctrl in Icarus
     - CI run of 3b24818
     - met
   * - relock (µs)
     - ≤ 2
     - 1.46
     - 1.55
     - 1.43
     - Model with whirl_ctrl in Icarus
     - CI run of 3b24818
     - met
   * - ref_spur (dBc)
     - ≤ -40 at ss
     -
     - -93.88
     -
     - Spur bench, schematic
     - Hand run
     - met
   * - ref_spur_stretch, stretch (dBc)
     - ≤ -45 at ss
     -
     - -93.88
     -
     - Spur bench, schematic
     - Hand run
     - met
   * - ref_spur_mismatch, ten mismatch samples (dBc)
     - ≤ -40
     - -85.49 (worst of ten)
     -
     -
     - Spur bench, extracted VCO blocks
     - CI run of 3b24818
     - met, samples may read unsettled
   * - output_pulse (% of period)
     - ≥ 40
     - 46.72
     - 46.50
     - 46.54
     - Gate bench, schematic
     - signoff sim at commit 63e05a4
     - met
   * - output_pulse, extracted VCO blocks (% of period)
     - ≥ 40
     - 48.67
     - 48.34
     - 47.46
     - Gate bench, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - power (mW)
     - ≤ 40 at tt
     - 27.1
     - 25.8
     - 29.0
     - Ten-cycle run, extracted VCO blocks
     - CI run of 3b24818, and for ss and ff the loop bench's log in the CI
       run of f5ee1f3
     - met
   * - lock_typical (ps)
     - ≤ 5 at tt
     - 0.78
     -
     -
     - Settling run, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - lock (ps)
     - ≤ 5
     - 0.78
     - 0.81
     - 0.50
     - Settling run, extracted VCO blocks
     - CI run of 3b24818
     - met
   * - model_agreement (%)
     - ≤ 20
     - -4.4
     - +4.4
     - -6.9
     - Model against the settling run, loop bench
     - CI run of 3b24818
     - met
   * - logic_bench, failures
     - 0
     - 0
     -
     -
     - Logic bench, whirl_ctrl around the model
     - CI run of 3b24818
     - met
   * - logic_reset, unknown outputs
     - 0
     - 0
     -
     -
     - Reset test in Icarus
     - CI run of 3b24818
     - met
   * - logic_setup (ns)
     - ≥ 0
     - 0.321
     -
     -
     - OpenROAD flow, extracted routed layout, slow and fast corners with
       5 % derate
     - CI run of 3b24818 (section 7.5)
     - met
   * - logic_hold (ns)
     - ≥ 0
     - 0.139
     -
     -
     - OpenROAD flow, extracted routed layout, slow and fast corners with
       5 % derate
     - CI run of 3b24818 (section 7.5)
     - met
   * - logic_route, violations
     - 0
     - 0
     -
     -
     - OpenROAD flow, after detailed routing
     - CI run of 3b24818 (section 7.5)
     - met

The loop bench finished its settling and ten-cycle runs at every corner. The
ten-cycle run holds tail_fast high through its operating point, so that the
VCO starts on the extracted blocks at ff, where it did not start in the CI
runs of 43238d8 and fe750c3 (note "Ten-cycle run's operating point at ff on
the extracted blocks"). At ff in the CI run of f5ee1f3 every divided period
of the ten-cycle run lay within 0.0004 VCO periods of 24, the mean offset
was -225.3 ps, vtune moved by -52.4 mV and the supply drew 28.96 mW. The
power row is judged at tt alone, and ss and ff are given for reference from
the loop bench's log of that run.

The ref_spur rows come from hand runs of the spur bench on the schematic
(note "Spur bench: reference spur of the calibrated loop", sections 2
and 5). ref_spur_dbc is -93.88 dBc at ss and -95.39 dBc at tt, and signoff
sim of the bench at ss printed the same figure. On the extracted VCO blocks
the CI run of 3b24818 gave -95.27 dBc at ss. The bench reads each mismatch
sample 24 cycles after a start 3 ps from lock, and seven of the ten samples
of the CI run of f5ee1f3 were still settling in the window. In a hand run
sample 1 read -107.60 dBc once run to its settled offset, so a sample far
from the bench's start reads its spur high by as much as 22 dB. This is
listed as an open item (spur_mismatch_settling).

The gate bench was run by signoff sim at each corner on the schematic at
commit 63e05a4 (note "Gate bench: output pulses through the controller's
events", section 4). On the extracted VCO blocks it needs the retiming
threshold 1 mV off zero to find its operating point at ss (same note,
section 8), and with it the CI run of 3b24818 gave 48.67 / 48.34 / 47.46 % at
tt / ss / ff. On the schematic the narrowest pulse is the steady duty cycle
of clkn through the gate and output buffer at every corner. The planted
fault that makes the latch transparent on the wrong clock phase gives
29.94 % at tt (same note, section 6), so the bench catches it.

The whole transistor loop at ss (make loop-whole, schematic, commit aa25c74,
before the present pump and filter) locked to 4.23 ps. The logic bench
passed 46 cases with 2 listed misses (the temperature span of section 2.3)
and 0 unknown outputs in the run of note "whirl_ctrl", section 9.

7.3 Block budgets
-----------------

The design's own budgets that bear on a user are listed in the following
table, from the CI run of 3b24818 unless the row names another run. The vco
and loop rows come from the extracted VCO blocks, the model rows from the
model fitted to them, and the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 18 12

   * - Budget
     - Limit
     - tt
     - ss
     - ff
     - Bench
     - Status
   * - Kvco at the lock point (MHz/V)
     - 56 to 84
     - 89.7
     - 88.7
     - 97.8
     - vco
     - missed
   * - Fine range (band steps, vtune 0.40 to 1.30 V)
     - ≥ 1.7
     - 2.35
     - 1.96
     - 2.67
     - vco
     - met
   * - Band step, smallest to largest (MHz)
     - 22 to 40
     - 22.36 to 38.23
     - 22.49 to 39.27
     - 22.33 to 37.09
     - vco
     - met
   * - Peak thin-oxide gate voltage (V)
     - ≤ 1.95
     - 1.831
     - 1.857
     - 1.923
     - vco
     - met
   * - Tail steering share (%)
     - ≥ 90
     - 100
     - 100
     - 100
     - vco
     - met
   * - Highest input divided by 24 (GHz)
     - ≥ 3.1
     - 6.0
     - 4.6
     - 7.7
     - divider
     - met
   * - Realignment residual (ps)
     - ±210
     - -204
     - +312
     - -287
     - divider
     - missed
   * - PFD clear after the releasing edge (ps)
     - ≥ 100
     - 456
     - 596
     - 364
     - pfdclear
     - met
   * - Late syncs with a fault (of 15)
     - 0
     - 4
     - 13
     - 5
     - pfdclear
     - missed
   * - Pump mismatch, worst of 0.4, 0.85 and 1.3 V (%)
     - ≤ 2
     - 0.37
     - 0.72
     - 0.22
     - pump
     - met
   * - Icp · R1 (V)
     - 3.572 to 4.028
     - 3.798
     - 3.613
     - 3.986
     - pump
     - met
   * - Static offset with vtune forced (ps)
     - ±10
     - -1.69
     - -3.95
     - -4.05
     - pump
     - met
   * - Held vtune error (mV)
     - ≤ 25
     - 17.5
     - 16.0
     - 18.9
     - hold
     - met
   * - Preset from 0 V into the filter (µs)
     - ≤ 1
     - 0.309
     - 0.510
     - 0.170
     - hold
     - met
   * - Narrowest pulse of gate and buffer (%)
     - ≥ 40
     - 49.4
     - 46.7
     - 47.7
     - gatecell
     - met
   * - Settled offset of the loop (ps)
     - ±10
     - +3.65
     - +7.34
     - +9.48
     - loop, settling run
     - met
   * - Offset step at the gear change, settling run (ps)
     - ±3
     - +1.60
     - +0.54
     - -0.76
     - loop, settling run
     - met
   * - Offset step at the gear change, model (ps)
     - ±3
     - +0.95
     - -1.42
     - -6.84
     - model
     - missed at ff
   * - Control lag against the varactors (degrees)
     - ≤ 1
     - 0.15
     - 0.27
     - 0.24
     - model
     - met
   * - Tail within 1 % after the supply ramp (µs)
     - ≤ 3
     - 1.62
     - 1.60
     - 1.60
     - power-up run of the model bench
     - met
   * - Divided period of 24 VCO periods, correction of the right sign
     - yes
     - yes
     - yes
     - yes
     - loop, ten-cycle run
     - met

The rows missed are listed in the sign-off's open items with their
causes. The model's gear step is out of reach after the recorded
attempts on the gear slice's drivers and feedthrough dummies, and it stays
printed as missed with these figures. The settled offset of the loop, which
was missed at ff on the schematic (+10.37 ps, CI run of 4289d04), is met at
every corner on the extracted VCO blocks.

7.4 Drawn blocks
----------------

The VCO core, the tail pair, the varactors and the capacitor bank are drawn
in Magic from the kit's devices, each mirrored about the tank's axis, and
extracted with capacitance only. The coil stays a pi model. Each block has a
configuration of kind analog, which requires zero DRC errors in Magic and in
the kit's KLayout deck, an LVS match and its own row on the extracted
netlist. Their results in the CI run of f5ee1f3 (extracted layout) are
listed in the following table, with the area that LVS reports.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 8 8 14 10 12

   * - Cell
     - Row
     - Limit
     - DRC errors
     - LVS
     - Figure, tt / ss / ff
     - Area (µm²)
     - Layout plot
   * - whirl_vco_core
     - core_c2_ratio, C2 over C1 from the extracted capacitors
     - 3.95 to 4.05
     - 0
     - match
     - 3.994 / 3.994 / 3.993
     - 12 424
     - Section 8
   * - whirl_vco_tail
     - tail_steering, share of the tail current in the half whose opposite
       tank node is high (%)
     - ≥ 90
     - 0
     - match
     - 98.52 / 98.75 / 99.36
     - 43 776
     - Section 8
   * - whirl_varactor
     - varactor_span, capacitance change from vtune 0.4 to 1.3 V (fF)
     - ≥ 85
     - 0
     - match
     - 137.8 / 128.3 / 135.8
     - 74 892
     - Section 8
   * - whirl_cap_bank
     - bank_step_dnl, largest departure of a code step from the mean step
       (LSB)
     - ≤ 0.5
     - 0
     - match
     - 0.032 / 0.056 / 0.020
     - 21 427
     - Section 8

Every row is met. A missing contact in the tail pair, planted as a fault, is
caught by LVS. The extraction adds 366 fF to each tank net in the bank, so
the bank's units and fixed capacitance were resized on the drawn bank (note
"Drawn capacitor bank", section 5). Against the schematic, Kvco at the lock
point fell from 92.3 / 90.4 / 104.5 to 89.7 / 88.7 / 97.8 MHz/V at tt / ss /
ff, and the lock points moved to band 9 at 0.943 V, band 5 at 0.864 V and
band 13 at 0.865 V (vco bench, CI runs of 4289d04 and f5ee1f3).

7.5 Controller layout
---------------------

whirl_ctrl is taken through the kit's stock OpenROAD flow for sky130hd to a
routed layout, which is extracted with OpenRCX and timed at a slow Liberty
corner (ss, -40 °C, 1.60 V) and a fast one (ff, -40 °C, 1.95 V) with a 5 %
derate. The kit has no standard-cell Liberty at 1.71 V or 1.89 V, so the two
corners bracket the supply from outside. clk_div is timed at 125 MHz, above
the fastest divided clock of the band search, and pclk at 100 MHz. The
figures of the flow bench are listed in the following table. The slacks and
violations come from the CI run of 3b24818, and the cell count and core
area from the CI run of f5ee1f3, whose figures equal those of flow run 3
outside CI (note "Controller flow: whirl_ctrl through OpenROAD on
sky130hd", section 4).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners (ns)
     - 0.321
     - ≥ 0
   * - Worst hold slack, slow and fast corners (ns)
     - 0.139
     - ≥ 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Cells, fill and taps excluded
     - 1834
     -
   * - Core area (µm²)
     - 44 414
     -
   * - Die (µm)
     - 220 × 220
     -

The flow writes no GDS, so no DRC or LVS is run on the controller's layout
(same note, section 6).

8 Plots
=======

The tuning curves of the 16 bands at tt are shown below, drawn by
benches/vco_plots.py from the vco bench on the schematic at commit 2450ceb.
The shaded band is 2.34 to 2.46 GHz. The CI run of 3b24818 gives a coverage
of 2.211 to 2.728 GHz at tt on the extracted VCO blocks.

.. image:: plots/vco_tuning_tt.png
   :alt: Tuning curves at tt

The tail pair steers the tail current into the half whose drain is at its
minimum, as the following plot from the same run shows.

.. image:: plots/vco_tail_steering.png
   :alt: Tail steering at tt

The lock transient below was drawn at commit 95dfba2 from the tt run of the
whole transistor loop in the CI run of 2026-12-22, on the schematic with the
first pump and filter (200 µA, 19 kΩ, 40 pF). It shows the form of an
acquisition after a 200 ps phase step. Its settled offset of about -35 ps
belongs to that design, and the present settling run settles at +3.65 ps
(extracted VCO blocks, CI run of 3b24818).

.. image:: plots/loop_lock_tt.png
   :alt: Lock transient at tt

Phase noise by source at tt is shown below, an estimate from simulated
sensitivities and device noise on the schematic, drawn by benches/jitter.py
at commit 90a4b86. It predates the present pump and filter and the bias
lines' share of the estimate and the injected reading of the tail pair's
gate line, and its total of 0.491 ps compares with 0.820 ps now (model
bench's jitter stage by hand on the fit of the CI run of 3b24818,
/work/runs/i22/s2_tt).

.. image:: plots/phase_noise_tt.png
   :alt: Phase noise by source at tt

The four drawn blocks are shown below, rendered from the built GDS by make
layout-plots at commit 9e62dea, whose layout is that of 43238d8. The drawn
VCO core comes first.

.. image:: plots/layout_whirl_vco_core.png
   :alt: Drawn VCO core

The drawn tail pair and tail source are shown below.

.. image:: plots/layout_whirl_vco_tail.png
   :alt: Drawn tail pair

The drawn varactor pair with its decoupling array is shown below.

.. image:: plots/layout_whirl_varactor.png
   :alt: Drawn varactors

The drawn capacitor bank is shown below.

.. image:: plots/layout_whirl_cap_bank.png
   :alt: Drawn capacitor bank

9 Limitations
=============

The following limitations are known, each with its figure and run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Limitation
   * - Temperature span
     - A calibrated part holds lock over 62 to 115 K of the 165 K range
       (section 2.3). A steeper bias on the varactors' vbvar group gains
       little, and one that also moves the other group flattens the tuning
       curve at 125 °C (note "Logic: temperature span held after
       calibration").
   * - VCO figure of merit
     - 167.1 / 167.4 / 165.5 dBc/Hz at 3 MHz at tt / ss / ff (estimate,
       model fitted to the extracted VCO blocks in the CI run of 3b24818,
       jitter stage by hand on that fit, /work/runs/i22/s2_*) against the
       design's aim of 182, set by the unfiltered noise on the tail pair's
       gate bias, which also takes 0.671 / 0.963 / 0.734 ps of the jitter
   * - Gate stress at the crossings
     - The tail pair's peak gate voltage reaches 2.059 V at ss devices
       with low resistors and capacitors, 1.71 V and 125 °C, against
       1.95 V (2.070 V before the kick run held tail_fast high), and
       1.928 V at ff devices, 1.71 V and 125 °C (vco bench, extracted
       core, tail pair, varactors and bank, notes "Shortest benches at the
       crossings", section 8, and "VCO: tail pair gate stress with low
       passives at 125 °C"). An amplitude detector that lowers the itail
       code is the intended fix. The clock buffer, whose drive stage is
       fed through a gate resistor, peaks at 1.894 and 1.905 V at the sf
       and fs processes at 1.89 V and -40 °C (vco bench, extracted VCO
       blocks, note "VCO: clock buffer gate stress at ff", section 4).
   * - Kvco at the lock point
     - 89.7 / 88.7 / 97.8 MHz/V at tt / ss / ff against 56 to 84 (section
       7.3), and up to 107.2 MHz/V at ff devices with high resistors and
       capacitors (vco bench, extracted VCO blocks, note "Shortest benches
       at the crossings", section 8). As a what-if, larger varactor groups
       with one of them on a channel 0.35 V below vbvar give 76.4 / 78.5 /
       82.5 MHz/V at the corners. With itail code 11 at ff devices with
       high resistors and capacitors alone, they give 73.2 / 81.1 / 82.3
       MHz/V at ss devices at -40 °C, at that crossing and at sf devices
       at 125 °C (note "VCO: Kvco at the lock point", sections 4 and 5).
       Neither is adopted, since the varactor is a drawn block and nothing
       in the IP tells that crossing from ss devices at -40 °C.
   * - Loop peaking at a crossing
     - 1.84 dB against 1.5 dB at ff devices with high resistors and
       capacitors, -40 °C and 1.89 V, at the pump step's lower edge (icp
       code 00, Kvco about 100 MHz/V), where R1 and C1 sit 33 % and 26 %
       above those of the fast corner (model's short run, extracted VCO
       blocks, /work/runs/i21/n_phf). The fast and hot cases and the other
       crossings hold (note "Loop: peaking at fast transistors and
       125 °C", section 4).
   * - Band step at the crossings
     - 21.47 to 41.36 MHz against 22 to 40 (vco bench, extracted VCO
       blocks, note "Shortest benches at the crossings", section 8). A
       thermometer bank of 15 graded units gives 26.08 to 33.86 MHz as a
       what-if (note "VCO: band step at the crossings", section 3), but it
       needs a drawn bank of 15 units and a decoder and is not adopted. The
       fine range is 1.876 band steps or more at the crossings and at the
       sf and fs processes at 1.71 V and 125 °C.
   * - Realignment residual
     - Up to +312 ps at ss against ±210 ps (section 5.3), and -312 ps
       at ff devices with high resistors and capacitors (divider bench,
       schematic, note "Shortest benches at the crossings", section 7).
       Relock from standby still meets 2 µs at the residuals of the
       corners.
   * - Late realignment syncs
     - A sync that only just meets the releasing reference edge can
       release the divider whole tank periods late, and the PFD or the
       first comparison then differs from that of an early sync in 4 / 13 /
       5 of 15 cases at tt / ss / ff (section 7.3). Sampling the request on
       the falling reference edge by a static flip-flop gives none at any
       corner as a what-if (note "pfd: clear and realignment with a sync
       that only just meets the releasing edge", section 6). It is not
       adopted, because the loop bench and the model time the realignment
       from the first reference edge after the sync and were not rerun on
       it.
   * - Static offset with device mismatch
     - The ten mismatch samples of the spur bench read settled offsets
       from -34.4 to +50.5 ps at tt (spur bench's log, extracted VCO
       blocks, CI run of f5ee1f3), against the 10 ps budget, which the
       benches judge without mismatch. The PFD's kit cells set nearly all
       of it. With their devices at sixteen times the kit width, two
       samples of the CI run of fe750c3 settle at -8.17 and +12.75 ps in
       place of -40.82 and +54.44 ps (what-if, note "PFD: static offset
       from device mismatch", section 4). This is not adopted, since such
       a flip-flop is no kit cell and the kit's pass-gate device cannot be
       widened.
   * - Loss and return of the reference
     - The drain of C1 before a loss is declared, up to 226 mV at ff at
       the stepped pump code, is simulated on the pump, filter and hold
       alone (section 5.1), and the time from a return of the reference to
       lock is not measured (section 5.3).
   * - Spur over mismatch
     - The bench reads each mismatch sample 24 cycles after a start 3 ps
       from lock, so a sample that settles far from that start reads its
       spur high by up to 22 dB (section 7.2)
   * - Layout
     - Only the four VCO blocks and the controller are laid out. The
       controller's layout has no DRC or LVS (section 7.5).
