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

The script then simulates the routed netlist (see Glitch check below), prints seven
figures as `name = value` and exits non-zero when a stage fails, a report is missing or
a line it needs cannot be read.

| Figure | Read from | Rule |
|---|---|---|
| route_violations | logs/.../5_2_route.log, reports/.../5_route_drc.rpt | last "Number of violations" of the detailed router, which must equal the entries of its DRC report, plus the nets of the last antenna check |
| setup_slack_slow_ns, hold_slack_slow_ns | reports/.../6_corners.rpt | worst slack at the slow corner after routing |
| setup_slack_fast_ns, hold_slack_fast_ns | reports/.../6_corners.rpt | worst slack at the fast corner after routing |
| derate_pct | results/.../6_1_fill.sdc | smallest early or late derate over cell and net delays, clock and data, rise and fall, in the SDC the final report times with |
| glitches | build/flow/glitch_slow.log, glitch_fast.log | sum over the two gate-level runs of the pulses on the outputs into the core and the changes on the held ports |

flow/corners.tcl writes 6_corners.rpt in the final report step, after the flow has read
the SPEF that OpenRCX extracted from the routed design. A corner whose slack is infinite
has no constrained path, and the script fails on it. The same hook then writes the gate
netlist (6_gate.v) and one SDF for each corner (6_gate_slow.sdf, 6_gate_fast.sdf) from
the routed design and its extracted parasitics. The parsing is tested in
tests/test_flow_reports.py on reports and logs kept under tests/cases/flow.

## Glitch check

Every control into the analog core must change from a flip-flop, with no pulse. The
flow bench checks this on the routed netlist in Icarus, with the kit's sky130_fd_sc_hd
Verilog models and the delays of the flow annotated by `$sdf_annotate`: the late (max)
delays of the slow corner in one run and the early (min) delays of the fast corner in
the other. Both the cell delays and the wire delays are applied (`-gspecify
-ginterconnect`). Icarus does not simulate the timing checks in the SDF, so setup and
hold remain the job of the slack rows.

tb/glitch_tb.sv drives REF_CLK at 50 MHz, a free-running fb and an alternating sampler
decision, and reads the state through the STATE register in the middle of each cycle.
It takes the sequencer through the three transitions that the decoded outputs got
wrong, and then through the phase check:

| Step | fb period | Transition checked | Ports that must change once |
|---|---|---|---|
| Two failed acquisitions at band 8 (band_override) | 18 ns | FAILED to SEARCH, after a write of N | div_reset |
| Acquisition, one-step settle wait, SAR at 128 cycles, a tied vote | 20 ns | CONFIRM to LOCKED | lock |
| Write of the pump register in use | 20 ns | LOCKED to SETTLE | lock |
| SAR again, with the sampler held high for its first bit so that it ends in range | 20 ns | CONFIRM to LOCKED | lock |
| phase_flag held high in LOCKED until the 17th flagged cycle of a window | 20 ns | LOCKED to SEARCH | pfd_en, preset, div_reset (band_override) and lock |

A glitch is counted for every change of a bit into the core (en, pfd_en, preset,
div_reset, lock, band, trim, trial, p, ip_code, ii_code) that comes less than one
REF_CLK period after that bit's last change, and for every change more or less than
expected on the five held ports (en, pfd_en, preset, div_reset, lock) within 1.5
periods of a checked transition. The run prints `glitches`, `transitions` and
`lock_delay_ns`, the time from the last REF_CLK edge to the rise of LOCK. The script
fails when a run does not check all five transitions, when LOCK rose with no delay
(the SDF was not applied), or when Icarus reports anything on the SDF other than the
timing checks it skips. The two runs cost about 4 CPU-seconds each, compilation of the
kit's models included.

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
| phase_flag | 6.0 ns max, 0.2 ns min after ref_clk, taken on the falling edge |
| Outputs | 20 fF, 2.0 ns max and 0 ns min against ref_clk |
| Max transition | 1.0 ns |
| ref_clk to fb and fb to ref_clk | at most 5 ns with clock latency ignored, no hold check |
| fb to outputs | at most 10 ns with clock latency ignored |

Every crossing between the two clocks goes through a two-flop synchroniser or through the
count handshake, which holds its data, so a crossing is bounded rather than cut. The
watchdog clears LOCK and sets preset from the fb domain, through the asynchronous
inputs of their flops, and so reaches the status read, because REF_CLK may have stopped.
Those outputs are given half a reference period.

The lock detector's flag settles up to 5 ns after REF_CLK rises when fb is 5 ns late,
and its own flop adds up to about 1 ns. It is taken on the falling edge, so its 6 ns
input delay leaves 4 ns to that edge. In the routed design at the slow corner the path
from phase_flag to its flop has 4.04 ns of setup slack and 9.38 ns of hold slack
(OpenSTA on 6_final.odb with the final SDC, no parasitics).

## Floorplan and settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | ABC builds the fb counter's incrementer |
| CORE_UTILIZATION | 30% | square core of 56,400 um2, 37% used after CTS |
| PLACE_DENSITY | 0.50 | |
| CORNERS | slow, fast | timing repair and reports at both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the kit has no hd Liberty at 1.71 V and 125 C, and this is its slowest ss view at the hot end |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the fastest ff view, at -40 C and above the 1.89 V of ff_cold |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the change from estimated to extracted parasitics |
| PRE_GLOBAL_ROUTE_TCL | flow/pin_access.tcl | one access point a pin in pin access before global routing |
| DETAILED_ROUTE_ARGS | -droute_end_iter 64 -min_access_points 1 -verbose 1 | the same in the detailed router |

Synthesis gives 1886 cells (18,266 um2). CTS builds a tree of 37 buffers for the 301
registers on ref_clk and 5 for the 38 on fb. The stock CTS timing repair is kept, because the SDC has no port budgets that
change once the clock tree is built.

## Results

`signoff sim signoff/bearclk.toml flow` on the logic with the phase check (the lock
detector's flag counted in LOCKED) printed every row met:

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_slow_ns | 0.973 | at least 0 |
| hold_slack_slow_ns | 0.300 | at least 0 |
| setup_slack_fast_ns | 0.987 | at least 0 |
| hold_slack_fast_ns | 0.132 | at least 0 |
| derate_pct | 5 | at least 5 |
| glitches | 0 | at most 0 |

The run took 220 CPU-seconds and 3 min 45 s of wall time on one core, of which the two
gate-level runs took 4 CPU-seconds each. In the gate-level runs LOCK rose 2.96 ns (slow)
and 1.09 ns (fast) after the falling edge of REF_CLK. Earlier runs of the logic without
the phase check took 386 and 409 CPU-seconds on a loaded machine, with the worst setup
path at the slow corner in the fb counter (counter.edges[0] to counter.edges[5]) and the
worst hold path at the fast corner in the removal of counter.edges[3] after the fb reset
synchroniser.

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

**Gate-level run without delays or without a netlist.** Four things stopped the first
glitch runs. The kit's timing model of sky130_fd_sc_hd__lpflow_bleeder_1 names a VPWR
that it never declares, and Icarus stopped on it, so the script defines that model's
include guard and the model is skipped (the design holds no such cell). Icarus splits
SDF instance names at every dot and does not read escapes, so no flattened name such as
`counter.edges[0]$_DFFE_PN0P_` was found, and the hook now renames every such instance
to `cell_N` before it writes the netlist and the SDFs. The flow's physical-only cell
list removes the antenna diodes, whose wires the SDF still gives, so the diodes are kept
in the netlist. OpenSTA writes each delay as (min::max) with no typical value, and
Icarus picks the typical one by default, so a first trial on a three-cell netlist ran
with zero delays until `-T max` was given. The check on lock_delay_ns catches that case.
