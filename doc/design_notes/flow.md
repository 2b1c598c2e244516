# Sequencer through the stock OpenROAD flow

The sequencer (rtl/grisar_sequencer.sv) goes through the kit's stock ORFS flow for ihp-sg13g2,
from synthesis through detailed routing, fill and the final report. flow/run_flow.sh runs
`make finish` from $FLOW_HOME with flow/config.mk and puts every result under the folder that it
is given. bench/flow.py runs that script in its own signoff run folder, then times and measures
the routed database, and prints the figures of the rows flow_route_violations, flow_setup_slow,
flow_hold_slow, flow_setup_fast, flow_hold_fast and power_logic. The flow's own `make lvs` fails
as installed, so it is left out of the script.

## Constraints

The SDC (flow/grisar_sequencer.sdc) sets a 100 ns clock on clk with 0.2 ns setup and 0.05 ns hold
uncertainty, 5% early and late derates, a sg13g2_buf_4 driver on clk and the chip pins, a
sg13g2_buf_1 driver on comp (the comparator's output buffer in grisar_core), 10 fF on every output
and a fanout limit of 8. Port delays count from the mean clock arrival at the registers
(`at_mean_arrival` from /opt/signoff/sdc.tcl), so they follow the built tree.

| Ports | Reference edge | Max (ns) | Min (ns) | Reason |
|---|---|---|---|---|
| comp | rising | 70 | 0.1 | resolves in the low half of a latch cycle, resets after the next rising edge |
| rst_n, trim_load, trim_in | rising | 20 | 0.1 | chip pins |
| c1_ref, c1_gnd, c2_ref, c2_gnd, latch | falling | 5 | 0 | gated with the clock's low half in grisar_core |
| copy_next | falling | 2 | 0 | registered on the falling edge in grisar_core |
| share_next | rising | 2 | 0 | registered on the rising edge in grisar_core |
| sample, trim, cal_done, data, valid | rising | 20 | 0 | buffers in grisar_core and chip logic |

## Flow settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the RTL's SystemVerilog (Yosys's own frontend was not tried) |
| CORNERS | slow fast | the flow repairs both Liberty corners, not only the default one |
| HOLD_SLACK_MARGIN | 0.1 ns | hold margin at both corners |
| CORE_UTILIZATION | 55% | shorter clock and signal wires than at 40% |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | known to shorten routing together with the tracks above (not compared here) |
| CTS_ARGS | clusters of 8, 50 um between buffers, sg13g2_buf_1 and sg13g2_buf_2, no dummy loads | Liberty's fanout limit of 8 holds on the tree, and the tree's power |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, then timing is repaired |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |

CTS_ARGS replaces the flow's own tree arguments, so CTS_CLUSTER_SIZE and CTS_BUF_DISTANCE are given
inside it. With 100 um between buffers the root drove 16 buffers against Liberty's limit of 8;
with 50 um every path from the root passes three buffers, and no pin is over the limit.

## Measurements

- Route violations are the detailed router's last count in 5_2_route.log, once the router reports
  that it has completed.
- Slack is taken by openroad's OpenSTA on 6_final.odb with parasitics extracted by OpenRCX from
  the routed database, one Liberty corner loaded per run (sg13g2_stdcell_slow_1p08V_125C and
  sg13g2_stdcell_fast_1p32V_m40C), the SDC read with the tree built, clocks propagated and
  a 5% derate. The figure is the worst slack over all path groups (the asynchronous reset's
  recovery and removal checks included).
- Logic current is report_power's total at sg13g2_stdcell_typ_1p20V_25C divided by 1.2 V. The
  activity comes from a VCD of the routed netlist (6_final.v with the kit's cell models) in
  Icarus, running from reset release through one calibration and 20 conversions (2,370 cycles)
  with seeded random comparator decisions (flow/sequencer_activity_tb.sv). The simulation has
  zero delay, so glitch power is not counted. Every pin of the netlist is annotated from the VCD.

## Results

The flow_dev run of 2026-12-24 22:05 (build/flow_dev_run) gave:

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | max 0 |
| setup_slack_slow_ns | 25.789 ns | min 0 |
| hold_slack_slow_ns | 0.300 ns | min 0 |
| setup_slack_fast_ns | 26.958 ns | min 0 |
| hold_slack_fast_ns | 0.108 ns | min 0 |
| logic_current_ua | 45.4 uA | 10 (stretch) |

The whole bench took 3.7 minutes on two threads, of which detailed routing is about two.

The logic current is over its 10 uA budget. Of the 54.5 uW total, the 70 flip-flops take 41.5 uW,
nearly all of it internal power at their clock pins, which the flow can't change. The clock tree
takes 7.9 uW and the combinational logic 5.1 uW. Earlier runs of the same flow show what the tree
settings gave. All but the last had 100 um between buffers and a root fanout of 16.

| Tree | Logic current (uA) |
|---|---|
| stock buffers, 40% utilization | 65.2 |
| sg13g2_buf_2 and sg13g2_buf_4, 55% utilization | 47.9 |
| the same without dummy loads | 47.3 |
| sg13g2_buf_1 and sg13g2_buf_2 | 44.6 |
| sg13g2_buf_1 and sg13g2_buf_2, 50 um between buffers (kept) | 45.4 |

With power_analog at 32.2 uA, the total of 77.6 uA is within the goal of 80 uA, by a small
margin. Meeting the 10 uA budget needs fewer clocked registers in the RTL, for example gated clocks
on the registers that hold between decisions (sar, data, code, first_result). The platform lists
its clock gate cells as dont_use, so that is a change to the RTL and to the flow together.

## Not covered

- The flow's `make lvs` is not run, and no DRC beyond the detailed router's own is run here.
- The SDC is not yet judged by signoff's timing check, which runs only for a configuration of kind
  block.
- The power figure leaves out glitches and assumes random comparator decisions, and it is taken at
  the Liberty's 25 C typical corner.
