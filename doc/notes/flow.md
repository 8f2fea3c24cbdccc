# Control logic through OpenROAD

The control logic (rtl/, top module `bearclk_ctrl`) is taken from RTL to a routed,
extracted layout by the stock OpenROAD-flow-scripts Makefile on the sky130hd platform.
flow/run.py drives it with the design's own flow/config.mk and flow/constraint.sdc, and
two small hook scripts. You run it with `make flow`, or as the flow bench of
signoff/bearclk.toml (`signoff sim signoff/bearclk.toml flow --corner tt`).

## Running the flow

The script looks for the flow in `$FLOW_HOME` and falls back to /opt/orfs/flow, where
it is installed on this machine. It stops with a plain message when neither holds the
flow's Makefile, when `PDK_ROOT` is unset, or when openroad or yosys is not on the PATH.
It then clears the design's folders under build/flow, so that no report of an earlier
run can be read, and runs the stages synth, floorplan, place, cts and route and the
final report as separate make targets. Each stage name is printed as it starts, and the
flow's own output goes to build/flow/flow.log. The GDS merge and the flow's `make lvs`
are not run, because no figure needs them.

The flow runs on one thread, because pin access took 5.5 CPU-minutes on two threads
against 4 on one. Where /lib/x86_64-linux-gnu/libjemalloc.so.2 exists it is preloaded,
because the router spends about half of its pin access in glibc's malloc.

The script prints six figures as `name = value` and exits non-zero when a stage fails,
a report is missing or a line it needs cannot be read.

| Figure | Read from | Rule |
|---|---|---|
| route_violations | logs/.../5_2_route.log, reports/.../5_route_drc.rpt | last "Number of violations" of the detailed router, which must equal the entries of its DRC report, plus the nets of the last antenna check |
| setup_slack_slow_ns, hold_slack_slow_ns | reports/.../6_corners.rpt | worst slack at the slow corner after routing |
| setup_slack_fast_ns, hold_slack_fast_ns | reports/.../6_corners.rpt | worst slack at the fast corner after routing |
| derate_pct | results/.../6_1_fill.sdc | smallest early or late derate over cell and net delays, clock and data, rise and fall, in the SDC the final report times with |

flow/corners.tcl writes 6_corners.rpt in the final report step, after the flow has read
the SPEF that OpenRCX extracted from the routed design. A corner whose slack is infinite
has no constrained path, and the script fails on it. The parsing is tested in
tests/test_flow_reports.py on reports kept under tests/cases/flow.

## Constraints

| Item | Setting |
|---|---|
| ref_clk | 20 ns (50 MHz) |
| fb | 5 ns (200 MHz, the fastest fb at ff_cold during the band search) |
| Uncertainty | 0.1 ns setup, 0.05 ns hold, both clocks |
| Derate | early 0.95 and late 1.05 on cell and net delays |
| Inputs | driven by sky130_fd_sc_hd__buf_2 |
| reg_addr, reg_wdata, reg_write, rst_n | 4.0 ns max, 0.5 ns min after ref_clk |
| sample | 2.0 ns max, 0.2 ns min after ref_clk |
| Outputs | 20 fF, 2.0 ns max and 0 ns min against ref_clk |
| Max transition | 1.0 ns |
| ref_clk to fb and fb to ref_clk | at most 5 ns with clock latency ignored, no hold check |
| fb to outputs | at most 10 ns with clock latency ignored |

Every crossing between the two clocks goes through a two-flop synchroniser or through the
count handshake, which holds its data, so a crossing is bounded rather than cut. The
watchdog drives LOCK, preset and the status read straight from the fb domain, because
REF_CLK may have stopped, and those outputs are given half a reference period.

## Floorplan and settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | ABC builds the fb counter's incrementer |
| CORE_UTILIZATION | 30% | square core of 56,400 um2, 36% used after CTS |
| PLACE_DENSITY | 0.50 | |
| CORNERS | slow, fast | timing repair and reports at both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the kit has no hd Liberty at 1.71 V and 125 C, and this is its slowest ss view at the hot end |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the fastest ff view, at -40 C and above the 1.89 V of ff_cold |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the change from estimated to extracted parasitics |
| PRE_GLOBAL_ROUTE_TCL | flow/pin_access.tcl | one access point a pin in pin access before global routing |
| DETAILED_ROUTE_ARGS | -droute_end_iter 64 -min_access_points 1 -verbose 1 | the same in the detailed router |

Synthesis gives 1794 cells (17,071 um2). CTS builds a tree of 34 buffers for the 258
registers on ref_clk and 5 for the 38 on fb. The stock CTS timing repair is kept, because the SDC has no port budgets that
change once the clock tree is built.

## Results

`signoff sim signoff/bearclk.toml flow --corner tt` in a clean environment
(`env -i PATH HOME PDK_ROOT PDK`, FLOW_HOME unset) printed every row met:

| Figure | Value | Limit | Worst path |
|---|---|---|---|
| route_violations | 0 | at most 0 | |
| setup_slack_slow_ns | 0.666 | at least 0 | fb counter, counter.edges[0] to counter.edges[3] |
| hold_slack_slow_ns | 0.217 | at least 0 | |
| setup_slack_fast_ns | 0.995 | at least 0 | rst_n to the fb reset synchroniser, 5 ns bound |
| hold_slack_fast_ns | 0.111 | at least 0 | removal of counter.count[9] after the fb reset synchroniser |
| derate_pct | 5 | at least 5 | |

The run took 369 CPU-seconds (350 user, 19 system) and 6 min 11 s of wall time on a
loaded machine, measured with `/usr/bin/time -v`. Three earlier runs with the same
settings printed the same six figures and took 387 to 477 CPU-seconds.

## Failures met

**Flow over its CPU budget.** The first run at 40% utilisation, with two threads and the
router's defaults, took 1621 CPU-seconds, 1095 of them in detailed routing and 357 in
global routing. Pin access alone took 5 CPU-minutes in each of the two steps, and every
routing iteration took about 2 minutes. A profile of pin access showed about half of its time in malloc
and free under the router's design-rule checks. One thread, jemalloc, 30% utilisation and
the incrementer left to ABC gave 1245 CPU-seconds. Looking for one access point a pin instead of three cut pin access from
214 to 40 CPU-seconds and each early routing iteration from about 2.3 to 1 minute, and
the route still ends with 0 violations. The whole run then took 369 to 477 CPU-seconds.

**Routing without met1 was worse.** On one placed design, routed outside the flow with one
access point a pin, global routing on met2 to met5 alone left 1972 violations at 70% of
the first detailed-route iteration, against 994 after the whole iteration with met1, so
MIN_ROUTING_LAYER stays at met1.

**fb counter close to its period.** With the kit's half-adder cells mapped for the
incrementer, the fb domain's minimum period after CTS was 4.89 ns at the slow corner.
With the adder left to ABC it was 4.40 ns.

**Status read bounded by the fb period.** The status bits that the watchdog drives reach
reg_rdata through the register mux, and under the 5 ns crossing bound less the 2 ns output
delay they had 0.12 ns of slack after CTS. They now have their own bound of half a
reference period.

**Antenna repair reruns the router.** In one run the antenna check after detailed routing
found one net, inserted one diode and ran the detailed router again, pin access included,
for another 4 CPU-minutes. The runs with the committed settings found no antenna net
after routing.
