# Controller flow: whirl_ctrl through OpenROAD on sky130hd

## 1 Design

whirl_ctrl is taken from rtl/*.sv to a routed layout by the stock OpenROAD-flow-scripts flow in $FLOW_HOME for platform sky130hd. flow/flow.py empties its work folder, runs the flow's make up to the final report with flow/config.mk and flow/whirl_ctrl.sdc, and reads the figures. Yosys reads the sources with its built-in read_slang (SYNTH_HDL_FRONTEND = slang), and abc runs with TMPDIR=/tmp. The arithmetic is built from plain gates, without the kit's full adders, which are too slow at the slow corner (flow-slow-cold-adders.md). The flow runs synthesis, floorplan, placement, clock tree, global and detailed routing and fill, and its final report extracts the routed layout with OpenRCX. flow/figures.tcl then writes the slack at each corner, the electrical rule counts, the antenna count and the size, and the detailed router's own count of violations is read from its metrics and checked against its report. The script exits with 1 when the flow fails or when any report is missing, garbled or disagrees with another, so it never prints a figure it did not read.

The bench's three figures are listed in the following table.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup, recovery and path-delay slack over the slow and fast corners |
| hold_slack_ns | worst hold and removal slack over both corners |
| violations | detailed routing violations, antenna violations, and max slew, capacitance and fanout violations over both corners, summed |

The floorplan is set by the values in the following table.

| Setting | Value |
|---|---|
| Core utilisation at floorplan | 40 %, aspect ratio 1, 4 µm margin |
| Placement density | 0.60 |
| Setup and hold margins of the repair | 0.1 ns each |
| Flow threads (NUM_CORES) | 1 |

One thread is used because CI runs many benches side by side. The clock-tree repair and the post-tree re-read of the SDC that signoff's notes describe for port budgets against the mean clock arrival are not used, since every port delay here counts from the clock port and the stock repair after the tree serves.

## 2 Constraints

The clocks are listed in the following table.

| Clock | Port | Period | Reason |
|---|---|---|---|
| clk_div | clk_div | 8 ns | the band search runs the VCO up to about 2.8 GHz (band 0 at ff), 117 MHz once divided |
| pclk | pclk | 10 ns | the register map gives no rate, so 100 MHz, twice the logic bench's 50 MHz and a usual APB rate |
| reference | ref | 10 ns | 100 MHz reference, clocking only the 2-bit counter of whirl_refmon |

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. Cell and net delays are derated by 5 %, 1.05 late and 0.95 early. Inputs are driven by sky130_fd_sc_hd__buf_2 and every output is loaded with 20 fF. The APB inputs and prdata have 3 ns (30 % of pclk) outside the block, and the analog controls have 2 ns (25 % of clk_div).

The crossings are bounded rather than cut. Paths from pclk and from reference into clk_div are held to 8 ns, and paths from clk_div into pclk to 10 ns, with set_max_delay -ignore_clock_latency, and their hold checks are removed. The register fields and the status word cross as buses whose bits are synchronised apart (whirl_sync), so one period of the capturing clock keeps a changing word to one mixed sample, which the status word's two-sample agreement and the fields' level crossing both tolerate. The bound also covers the asynchronous set and clear of the cold-start and standby flops, which ctrl_enable and ctrl_standby reach from pclk. The asynchronous inputs (rst_n, en, stby, wide, vt_lo, vt_hi, vt_above) are held to 2 ns into their first flop, so each synchroniser keeps most of a period to settle, and have no hold check. They carry a zero input delay on clk_div only so that check_setup finds no unclocked input (flow-async-input-clock.md).

## 3 Corners

The kit has no standard-cell Liberty at 1.71 V or 1.89 V, so the corners bracket the specification's supply from outside, as listed in the following table.

| Corner | Liberty | Against the specification |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 0.11 V under the lowest supply, at the coldest |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 0.06 V over the highest supply, at the coldest |

The slow corner is the cold one, because at 1.60 V the cells are slower at -40 °C than at 100 °C (flow-slow-corner-inversion.md). The kit has no view at 125 °C. Both corners are timed in one session on one extraction with the platform's nominal OpenRCX rules.

## 4 Results

The figures of the run `python3 flow/flow.py --dir /work/runs/flow/run3` are from the extracted routed layout and are listed in the following table.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Setup slack (ns) | 0.779 | 1.717 | ≥ 0 |
| Hold slack (ns) | 0.455 | 0.138 | ≥ 0 |

The bench therefore prints setup_slack_ns = 0.7794, hold_slack_ns = 0.1383 and violations = 0. `signoff sim signoff/whirl.toml flow` ran the same flow from a clean folder (build/signoff/whirl.sim.flow), printed the same figures, and judged the rows logic_setup, logic_hold and logic_route met. Detailed routing left no violation (985 after its first iteration, none after its fifth), and no antenna, slew, capacitance or fanout violation remained. The repair inserted 126 buffers, and the clock tree holds 55 buffers and 38 inverters. The same layout timed against the two views at 100 °C gave 1.204 ns of setup slack with ss_100C_1v60 and 0.151 ns of hold slack with ff_100C_1v95, both above the corners' own figures.

The size of the routed block is listed in the following table.

| Quantity | Value |
|---|---|
| Cells (fill and taps excluded) | 1834, of which 407 flip-flops |
| Cells after synthesis | 1685, 18 019 µm² |
| Standard-cell area after routing | 21 413 µm², 48 % of the core |
| Core area | 44 414 µm² |
| Die | 220 µm × 220 µm |

## 5 Run time

The run of section 4 took 371 s of user and 9 s of system time, 6.2 core-minutes, in 6 minutes 27 s of wall time on one thread (`/usr/bin/time -v`, load average 3 to 6). Global routing took 89 s and detailed routing 238 s of it, each with its own pin access of about 40 s. An earlier configuration (the hot slow corner and full adders) gave the same placement and routing with one and with two threads, 342 s of user time in 5 minutes 51 s against 359 s in 3 minutes 41 s (/work/runs/flow/run1 and try1), so a second thread buys wall time only. The bench's time-out in signoff/whirl.toml is 15 minutes.

## 6 Not covered

The flow stops at the final report and writes no GDS, so no Magic or KLayout DRC and no LVS are run on the controller. The flow's make lvs fails as installed and is not used. signoff's own timing check does not read this layout, since the configuration is of kind models, so the figures are the flow's.
