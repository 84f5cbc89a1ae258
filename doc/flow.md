# Controller flow

The calibration controller (rtl/lpf_cal_ctrl.sv) is taken from its
SystemVerilog to a routed GDS by the stock OpenROAD-flow-scripts (ORFS) on the
ihp-sg13g2 platform. `make flow` runs flow/run.sh, which runs ORFS under
build/flow, times the routed block at the slow and the fast corner and counts
its routing and antenna violations. Signoff runs the same script as the
command bench `flow` of signoff/lpf.toml, with the ORFS run in its own run
folder, and holds its three figures to the rows flow_setup, flow_hold and
flow_routing. The RTL is used as it is, and nothing in the ORFS install is
changed.

## Results

| figure | value | limit |
|---|---|---|
| setup_slack_ns, worst of slow and fast | 13.752 ns | at least 0 |
| hold_slack_ns, worst of slow and fast | 0.1231 ns | at least 0 |
| violations (routing DRC plus antenna) | 0 | 0 |

The figures were printed by `make flow` (doc/runs/flow.txt) on the
controller whose window's second half is a high phase of the clock, and the
CI run of `signoff run signoff/lpf.toml` printed the same. They come from
the routed layout with extracted parasitics.

| corner | Liberty | R and C | setup slack (ns) | hold slack (ns) |
|---|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | nominal +10% | 13.752 | 0.3645 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | nominal -10% | 14.369 | 0.1231 |

- The worst setup path at both corners runs from COMP to CODE[4], and most of
  the period is taken by the 35 ns input budget (below).
- The worst hold path at both corners is the loop of settle_count[5] through
  one XOR gate back to its own D.
- ORFS's own final report, with both corners in one session and nominal R and
  C, gave 13.76 ns and 0.12 ns on the same layout.

## Layout

| item | value |
|---|---|
| cells after synthesis | 134, 2569 um^2 |
| cells after routing, fillers aside | 160, 2774 um^2 |
| flip-flops (sg13g2_dfrbpq_1) | 30 |
| clock tree | 9 sg13g2_buf_4 and 3 inverters for the falling-edge registers |
| repair buffers | 17, no hold delay cell |
| fillers | 1570 |
| die | 127.54 um x 127.54 um, core 8361 um^2, 33% utilised |
| routing | 3537 um of wire on Metal2 to Metal4, 962 vias |

## Run time

`make flow` took 91 s of wall time on 2 cores, 90 s of it in ORFS. The
stages' own logs add up to 50 s, of which detailed routing took 22 s, and the
rest is spent by make between the stages. The signoff run of the layout
before took 142 to 175 s of wall time over three runs on the shared machine.

## Constraints

flow/constraint.sdc names ports only. Its clock and derates:

- CLK at 20 MHz (50 ns).
- A 5% derate, early 0.95 and late 1.05, on cells and nets.
- Clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.
- Inputs driven by sg13g2_buf_2, and 20 fF on every output.

The controller sits beside the analog block, which takes the same bench
clock. The port delays therefore count from the mean clock arrival at the
registers, through the `at_mean_arrival` procedure of the sign-off tool's SDC
helper. Before the tree is built this is the plain clock, and after it a
register's clock pin is named as the reference.

| port | max (ns) | min (ns) | reason |
|---|---|---|---|
| COMP | 35 | 0 | launched by the strobe on the falling edge, half a period, plus 10 ns for the StrongARM and its SR latch |
| RSTN | 10 | 0 | from the bench, in step with the clock |
| outputs | 10 | 0 | the analog block's buffers and switches get 10 ns before the next rising edge, so RSTI, STROBE and INTEG's falling-edge register keep 15 ns in the controller |

No minimum delay is credited on any port, so every input's hold check stands
on the controller's own paths.

## Settings

flow/config.mk sets the following. Every other variable keeps the platform's
or the flow's default.

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | a full SystemVerilog front end (Yosys's own reader also takes this RTL) |
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty | the corners we time at |
| CORE_UTILIZATION | 30% | |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| PLACE_PINS_ARGS | pins on the top and bottom edges only | see below |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on clock nets |
| CTS_ARGS | the flow's own arguments plus -dont_use_dummy_load | see below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | see below |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| OR_SEED | 1 | a fixed seed for detailed routing |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing | no decap cells |

- The stock flow repairs timing right after the tree is built, with the port
  delays of the ideal clock. We skip that repair, and flow/post_cts.tcl sets
  `::clock_tree_built`, reads the SDC again (SDC_FILE is unset by then, so
  config.mk passes it on as LPF_SDC), estimates parasitics and runs the
  flow's own repair_timing_helper and detailed placement. The repair found
  no hold violation in the last run (an earlier one inserted one hold delay
  cell on COMP).
- In a first run with pins on all four edges (and with dummy loads and a
  placement density of 0.6), CLK and RSTN landed on the left edge, where the
  Metal1 rails rise to the ring in via stacks. Two Metal3 spacing violations
  between CLK and VDD there took 16 iterations and 168 s of detailed routing
  to clear. With the pins on the top and bottom edges the router is clean
  after 3 iterations.
- With dummy loads the tree builder left seven cells (clkload0 to clkload6)
  with floating outputs, each reported under Liberty's minimum capacitance.
  The tree has none now.

## Timing after routing

flow/timing.tcl runs once for each corner in its own openroad session, with
only that corner's Liberty loaded. It reads the routed database 6_final.odb
(its netlist is the one ORFS writes as 6_final.v), extracts it with the
platform's OpenRCX rules (rcx_patterns.rules), scales R and C by 1.1 at the
slow corner and 0.9 at the fast one with adjust_rc, and writes that SPEF to
the run folder. The rules have one nominal model, so the scaling is our own
estimate of the corners of the interconnect. The SPEF is read, then the SDC
with `::clock_tree_built` set, then the SPEF again, because a load set after
the parasitics is timed wrongly until they are read again. check_setup
reports nothing, and no check (slew, capacitance, fanout) has a violator at
either corner.

Setup and hold slack are the worst over every path group, including the
recovery and removal checks of RSTN. The script stops with no figure when
ORFS fails, when a result or a report is missing, when a slack cannot be read
or is longer than the period (an untimed design), or when a count cannot be
read.

## Violations

The routing DRC count is the number of violations in the detailed router's
last report (5_route_drc.rpt), which sees the fillers because they are placed
before it. The antenna count is check_antennas on 6_final.odb. Both are 0.

We also ran the flow's KLayout deck once on the final GDS (the ORFS target
`drc`, sg13g2_minimal.lydrc). It reported 15 items, every one a global density
rule over the whole die (Metal1 to Metal5, TopMetal1 and TopMetal2, Activ and
GatPoly density and fill coverage). A block this small has no fill of its
own, and density is met at the chip's top level. In an earlier run with the
flow's density fill (USE_FILL = 1), 13 of them remained. This check is not
part of the figure.

## Not done

- No LVS. The flow's `make lvs` fails as installed.
- No gate-level simulation of the routed netlist. The controller is simulated
  from its RTL in d_cosim by the filter's benches.
- No typical corner is timed.
