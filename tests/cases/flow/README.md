# Flow report cases

The reports under routed/ are taken from one run of flow/run.py at the first committed
configuration: the end of the detailed-route log from its first iteration on, the
(empty) DRC report, the corner report and the SDC the final report timed with. Absolute
paths in the log were cut to the project's root.

The reports under unfinished/ come from a detailed route on the same placed design that
was stopped after its second iteration with `detailed_route -droute_end_iter`. Its log
ends at 392 violations and its DRC report lists all 392. It has no antenna check, so it
must fail unless a test adds one.
