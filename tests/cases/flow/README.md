# Flow report cases

The reports under routed/ are taken from one run of flow/run.py at the first committed
configuration: the end of the detailed-route log from its first iteration on, the
(empty) DRC report, the corner report and the SDC the final report timed with. Absolute
paths in the log were cut to the project's root.

The reports under unfinished/ come from a detailed route on the same placed design that
was stopped after its second iteration with `detailed_route -droute_end_iter`. Its log
ends at 392 violations and its DRC report lists all 392. It has no antenna check, so it
must fail unless a test adds one.

The logs under glitch/ come from the gate-level glitch check of flow/run.py, with all but
the first three of Icarus's warnings about the SDF timing checks it skips cut, and the
paths cut to the project's root. decoded_slow.log is the slow-corner run on the routed
netlist of the logic that decoded its outputs from the state, which pulsed pfd_en and
preset at CONFIRM to LOCKED. registered_fast.log is the fast-corner run on the netlist
with an output flop on every control. Both come from the testbench of three transitions.
phase_check_slow.log is the slow-corner run of the testbench that also locks a second
time and leaves LOCKED through the phase check, five transitions in all.
