# ======================================================================
# whirl_ctrl.sdc  Timing constraints of the WHIRL controller
# ======================================================================

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

# clk_div is timed at 125 MHz rather than 100 MHz, because the band search
# runs the VCO up to about 2.8 GHz (band 0 at ff), 117 MHz once divided.
# pclk has no rate of its own in the register map, so it is timed at
# 100 MHz, twice the logic bench's 50 MHz and a usual rate for APB.
set clk_div_period   8.0
set pclk_period      10.0
set reference_period 10.0

create_clock -name clk_div   -period $clk_div_period   [get_ports clk_div]
create_clock -name pclk      -period $pclk_period      [get_ports pclk]
create_clock -name reference -period $reference_period [get_ports ref]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------
# Register bus
# ----------------------------------------------------------------------

set bus_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready}]

set_input_delay  [expr {0.3 * $pclk_period}] -clock pclk $bus_inputs
set_output_delay [expr {0.3 * $pclk_period}] -clock pclk $bus_outputs

# ----------------------------------------------------------------------
# Analog controls and status
# ----------------------------------------------------------------------

set control_outputs [get_ports {band[*] itail[*] icp[*] vt_code[*] gear cp_en preset
                                vco_en div_sync gate_en lock tail_fast}]

set_output_delay [expr {0.25 * $clk_div_period}] -clock clk_div $control_outputs

# ----------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------

# The loop flags, en, stby and rst_n change at any time and each enters
# through a two-flop synchroniser or an asynchronous set or clear. Their
# wires into the first flop are bounded to 2 ns so that the synchroniser
# keeps most of a period to settle, and they carry no hold check. The
# zero input delay only gives them a clock, since the bound replaces it.
set async_inputs [get_ports {rst_n en stby wide vt_lo vt_hi vt_above}]

set_input_delay 0.0 -clock clk_div $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------
# Clock domain crossings
# ----------------------------------------------------------------------

# Every crossing lands on whirl_sync or on the asynchronous set and clear
# of the cold-start and standby flops. The register fields and the status
# word cross as buses whose bits are synchronised apart, so each crossing
# is held to one period of the capturing clock: a word then changes over
# at most one sample and the two-sample agreement catches it. Hold checks
# between the asynchronous clocks mean nothing and are removed.
set_max_delay $clk_div_period -ignore_clock_latency -from [get_clocks pclk]      -to [get_clocks clk_div]
set_max_delay $clk_div_period -ignore_clock_latency -from [get_clocks reference] -to [get_clocks clk_div]
set_max_delay $pclk_period    -ignore_clock_latency -from [get_clocks clk_div]   -to [get_clocks pclk]

set_false_path -hold -from [get_clocks pclk]      -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks reference] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div]   -to [get_clocks pclk]
