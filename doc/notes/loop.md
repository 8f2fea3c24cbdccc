# Closed loop

The closed loop is checked in two ways. At every corner the loop bench
(`benches/loop.py`, bench `loop` of `signoff/bearclk.toml`) uses two runs: the
behavioural loop fitted at that corner settles from preset codes with a phase error,
and then the whole core on transistors runs twelve reference cycles, started in lock,
with a reference phase step. At tt the full closure on transistors from a 1 ns phase
error is run by `make loop` (`benches/closure.py`), which takes about an hour on one
core.

## Loop bench at a corner

Both runs use N = 20 (1.0 GHz) and the pump codes of the logic's reset table
(`rtl/pump_codes.svh`).

Run a, the model, works in three steps.

1. `model.fit.fit_corner` measures every block through the sign-off netlist at the
   corner and returns its fitted parameters.
2. `model.behavioural.settle` runs the behavioural loop in the band that the fit keeps
   for N = 20, from vi at v_preset and vp at v_pref, with REF_CLK 1 ns ahead of fb, for
   4 us. The band's curve is moved to pass through the fit's lock point with the fitted
   Ki (loop model notes, Divided oscillator), and the trim code is the one that returns
   the fitted leakage and the pumps' net charge on vi of a cycle in phase.
3. Its locked-cycle count and the means of vi and vp over its last ten reference cycles
   are kept. The mean vi less the fit's lock vi must be within 2 mV (row
   `model_lock_point`).

Run b, the transistors, runs the whole core of `circuits/bearclk.sp` with every block
as kit transistors.

1. vi is preset by `.ic` to run a's mean vi, and vp starts at its DC level (v_pref).
   The divider is held in reset through the operating point and released at 10 ns, once
   the ring runs. The PFD stays off.
2. A 60 ns pre-run gives the fb edges, the clk_div frequency over its second half, the
   delay of the REF_CLK buffer and the mean of the VCO's tail gates (`tailbias`) less
   their diode (`ib_vco`) over its second half. The pre-run is repeated, up to five
   times in all, until the oscillator is within 1 MHz of 1.0 GHz and the tail gates
   within 0.3 mV of their diode. Each repeat moves vi (by the fitted Ki, or on a secant
   when the last two runs started the tail gates alike) and starts the tail gates by
   `.ic` at their start level in the run before, less the offset that run left.
3. The same deck runs again with REF_CLK, from a source with 100 ps edges through
   `sky130_fd_sc_hd__clkbuf_4`, placed on the second fb edge after the reset, and the
   PFD enabled half a reference period before it. After two reference cycles every
   reference edge moves 200 ps later. The run stops 12 reference cycles after the
   first edge (about 285 ns in all). It ran 20 cycles until the drawn VCO landed, and
   was cut to twelve to keep CI within its CPU budget, which the specification's ten
   reference cycles allow.

The bench prints, for every reference cycle, the clk_div cycles between consecutive
fb edges (which must be 20), the error fb - REF_CLK at the PFD and the mean of vp. It
then prints the model's response to the same step, started from run b's vi, first
error and oscillator offset, beside run b's.

| Figure | Run | Meaning |
|---|---|---|
| `locked_cycles` | a | Run a's locked cycles (error within 100 ps and moving less than 5 ps), kept only when every cycle of run b holds 20 clk_div cycles and the correction sign is right, otherwise 0 |
| `model_locked_cycles` | a | Run a's locked cycles as run a gave them |
| `fb_cycles_min`, `fb_cycles_max` | b | Fewest and most clk_div cycles in a reference cycle |
| `correction_sign` | b | 1 when the error of the cycle after the step is smaller than the step and the mean of vp over that cycle moves from the cycle before with the sign of the error, otherwise -1 |
| `model_vi_offset_mv` | a | Run a's mean vi over its last ten cycles less the fit's lock vi |
| `model_vp_offset_mv` | a | Run a's mean vp over its last ten cycles less v_pref |
| `tail_start_mv`, `tail_end_mv` | b | Tail gates less their diode, mean over the first and the last reference cycle of the step run |
| `static_error_ps` | b | Mean error of the two cycles before the step |
| `duty_pct`, `fout_ghz` | b | CLK_OUT over the last 100 ns |
| `power_mw` | b | Both supplies, from the first REF_CLK edge to the end |
| `step_mismatch_pct` | a and b | Largest difference of the per-cycle error after the step, model against transistors, each less its mean before the step, as a share of the 200 ps step |
| `transistor_cpu_s` | b | CPU of the pre-runs and the step run |

The bench fails (exit 1) when an ngspice run reports an error, a failed operating
point or the transient fallback, and when a figure can't be measured.

## Operating point

The core's DC operating point must converge without ngspice's hidden transient
operating point, which at ss_hot took 3830 CPU-seconds of an 85 ns run and ignored
the vi preset. Every deck of the bench and of the closure therefore has
`optran 0 1 1 0 1u 0` in its control block, so the operating point starts from gmin
stepping and a failure stops the run. The divider reset gives every dynamic node of
the divider a DC state. The decks use KLU and no node shunt, and follow the rules in
Operating point of the core below.

## Full closure at tt

`make loop` installs the Python packages and runs `benches/closure.py --corner tt`.
It writes the kit's combined model section for the corner, the cell netlists of the
loop bench and a `.spiceinit` with the same settings as sign-off (except
`norefvalue`, so that ngspice reports the simulated time) into `build/closure/tt/`.
It then chooses band and vi on transistors as the band search does (a binary search at
vi = 1.0 V, the nearer neighbour, a secant 10 mV either side), runs the 60 ns pre-run,
and closes the loop with REF_CLK 1 ns ahead of the second fb edge for 1.5 us
(`--settle` sets another time). It prints the simulated time every 100 ns, the same
figures as before (`locked_cycles`, `static_error_ps`, `fout_ghz`, `duty_pct`,
`power_mw`, `loop_cpu_s`) from that one run, and copies `lock_transient.png` to
`doc/plots/lock_transient_tt.png`.

## Results

Each figure comes from the schematic with kit transistors (run b) or from the
behavioural loop fitted to the schematic blocks at the same corner (run a), in one
`signoff sim ... loop --corner CORNER` run (ff_cold and ff_hot from a copy of the
configuration holding the loop bench alone, so that two corners could run together).
Every run uses the pump codes centred on the corner fits (Ip code 7, Ii code 6 for
N = 20), the decks without the node shunt and the release at 10 ns.

| Figure | Run | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `locked_cycles` | a, held by b | 141 | 94 | 127 | 151 |
| Band, vi of run a | a | 3, 0.969 V | 0, 0.784 V | 8, 1.101 V | 4, 1.023 V |
| Oscillator at run a's vi | b | -2.1 MHz | -7.6 MHz | +25.8 MHz | -2.5 MHz |
| vi after refining | b | 0.971 V | 0.801 V | 1.084 V | 1.028 V |
| `fb_cycles_min`, `fb_cycles_max` | b | 20, 20 | 20, 20 | 20, 20 | 20, 20 |
| `correction_sign` | b | 1 | 1 | 1 | 1 |
| `static_error_ps` | b | 2.02 | -3.19 | 10.11 | -1.88 |
| `duty_pct` | b | 50.56 | 50.43 | 50.47 | 50.78 |
| `power_mw` | b | 6.23 | 6.30 | 8.63 | 11.81 |
| Largest overshoot after the step, transistors / model (ps) | b / a | 65 / 19 | 72 / 12 | 35 / 42 | 63 / 43 |
| `step_mismatch_pct` | a and b | 23.9 | 30.1 | 20.1 | 12.6 |
| CPU of the fit | a | 123 s | 161 s | 231 s | 189 s |
| CPU of the behavioural runs | a | 7.6 s | 13.6 s | 13 s | 12.5 s |
| CPU of run b (pre-runs and step run) | b | 776 s | 767 s | 940 s | 817 s |

A corner costs about 15 to 20 CPU-minutes in all, most of it in the step run, which
takes about 1.2 to 1.5 CPU-seconds a simulated nanosecond with KLU. The fit runs two
ngspice processes at once for about two minutes.

At tt, ss_hot and ff_hot the transistors overshoot further than the model after the
step (1.5 to 6 times as far). At ff_cold the model overshoots a little further, and
the transistor error then falls through zero to -15 ps while the model's stays near
25 ps. `model_agreement` is missed at tt, ss_hot and ff_cold. The model's integral
path (Ii, Ki and Cint) must be compared with the transistors before the model can
stand in for them.

### Step mismatch, second attempt

Much of the difference at tt and ss_hot is explained by a net charge that both pumps
leave on vp and vi in every reference cycle, even with ref and fb in phase, beyond
what their static currents give over the PFD overlap. The fitted model has no such
term, so the transistor loop drifts towards its own static error while the model does
not, and the step response rides on that drift. The transistor runs show it
directly. At ss_hot vi fell by 100 uV a cycle from the PFD enable on, with errors of
only 2 to 4 ps, while it stayed within 10 uV over the 27 ns before the enable, and
vp's mean fell by 0.5 mV at the enable. A transistor loop at trim code 64 therefore
settles near the error at which the up pulse returns the charge on vi, about +100 ps
at ss_hot. Its error was still rising through 80 ps at the end of the step run.

The fit now measures these charges in its PFD run, which drives both pumps from the
PFD as the core does, with vp held at v_pref and vi held at the lock point of N = 20.
The charge of the second cycle, less the fitted currents over the overlap, is kept as
`cycle_charge_vp_c` and `cycle_charge_vi_c` of the fit record and printed by the model
bench. The records in model/fits predate the two fields and load them as zero.

| Charge of a cycle in phase (fC) | tt | ss_hot | ss_hot, Ip code 7 | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Into vp, vp at v_pref | -2.00 | -0.85 | -1.12 | -2.50 | -2.38 |
| Into vi, vi held | -0.09 | -0.82 | -0.81 | +0.09 | -0.48 |

The tt and ss_hot columns are the fit's own values in the loop bench runs below, less
the fitted currents over the overlap, with vi at the fit's lock point (0.976 and
0.789 V). The other columns are the whole charge from the fit's PFD deck of an
earlier run, run by hand with the same change at the vi of run b (0.801, 1.084 and
1.028 V). At ss_hot with Ip code 7 the charge into vi was -0.46 fC with vi at
v_preset (0.946 V), so it depends strongly on vi.

The hypotheses were tested on the behavioural model alone, by editing the step decks
that the loop bench wrote, and on short PFD runs of the pumps.

| Hypothesis | Test | Result |
|---|---|---|
| Start state of the two runs differs | vi, vp, first error and oscillator offset as passed, trim code 64 in both | Ruled out at ss_hot. The first four errors after the step agree within 6 ps, and the difference grows only later |
| Errors read differently | Both at the PFD inputs at 50% of vdd, each less its own mean before the step | Ruled out. A fixed offset cancels, and cycles 0 to 3 agree |
| Net charge on vi each cycle | ss_hot deck (Ip code 7, Ii code 6, 30.1%) with -0.81 fC added on vi | 3.3% |
| Net charge on vp and vi | The same with -1.12 fC on vp as well | 9.4% |
| Integral pulse charge is not Ii x width | Pump runs at ss_hot with fb 200 ps late and early | 8.6 and 7.9 uA a unit of width against 6.57 uA static (up and dn). Added as well, 11.2% |
| Proportional pulse charge is not Ip x width | The same runs, vp held | 86 and 85 uA against 77 uA static, yet vp in the core steps by 6.3 mV after the 200 ps step against 7.0 mV in the model. Not resolved |
| Kp at loop speed | vp's decay over the cycle after the step at ss_hot | 0.40 in the core against 0.39 in the model, so R Cr agrees. Kp itself was not measured at loop speed |

With both charges added to the behavioural loop, the loop bench
(`signoff sim signoff/bearclk.toml loop`, pump codes of this revision, Ip code 6 and
Ii code 6 for N = 20) and the hand-edited step decks of a whole sign-off run of the
same revision gave the following. The transistor runs of both start from the same vi.

| `step_mismatch_pct` | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Fitted model as it is | 25.6 | 33.1 | 20.5 | 12.8 |
| With both cycle charges, loop bench | 13.5 | 8.0 | not run | not run |
| With both cycle charges, step deck only | | | 21.8 | 26.7 |
| With the vi charge alone, step deck only | | | | 17.9 |

The charges help at tt and ss_hot and hurt at ff_cold and ff_hot, so the behavioural
loop does not use them. At the fast corners the core reacts to the PFD enable far
less than the held nodes predict. At ff_hot vp's mean falls by 0.26 mV where the
charge gives 0.80 mV, and the oscillator does not slow. At ff_cold it slows by
0.26 MHz against 0.67 MHz predicted, while at tt it slows by 0.72 MHz against
0.48 MHz and at ss_hot by 0.25 MHz against 0.15 MHz. The first candidate is the
charge that the pumps steer into v_pref itself, which the held deck does not count
and which moves v_pref through the bias block's own impedance. It was not measured.

The loop bench was not rerun after the charges were taken out of the behavioural
loop again. The PFD deck of the fit now also loads the PFD with the integral pump, as
the core does, which moved the fitted overlap and delay by about 2 ps at ss_hot.

The charges also set the static phase error of a loop that is not trimmed. With them,
the behavioural settling run at ss_hot ended at +115 ps and counted no locked cycle
(error within 100 ps), where it counts 94 to 111 without them. `locked_cycles` is taken
at trim code 64, so it does not stand for the trimmed loop, and the SAR trim must
take up a charge of this size (about 9 LSB at ss_hot).

### Step mismatch, third attempt

Both runs now compare the trimmed loop. The loop bench sets the trim code that returns
the fitted leakage and the pumps' net charge on vi of a cycle in phase, which is where
the SAR settles, and runs the transistors and the model at that code. The behavioural
loop carries both cycle charges as DC currents into vi and vp (`cycle_charges` of its
start state), so at that code its own vi current is zero to within half an LSB. The
codes the bench chose agree with the SAR's results in the trim bench (63 at tt and
ff_cold, 71 at ss_hot, 68 at ff_hot, against 62 to 74 there).

Each figure below is one `signoff sim signoff/bearclk.toml loop --corner C` run on the
extracted VCO of the ring before its fast-end change. The variants without one or both
charges were run on the same transistor runs, by editing only the model's step deck.

| `step_mismatch_pct` | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Trim code 64, no charges (second attempt, CI run) | 18.0 | 28.9 | 18.2 | 11.5 |
| Trimmed, both charges (the bench) | 9.8 | 4.0 | 13.7 | 31.9 |
| Trimmed, vi charge only | 20.3 | 3.0 | 22.8 | 22.3 |
| Trimmed, no charges | 19.7 | 26.4 | 19.1 | 15.1 |

The drift that spoilt tt and ss_hot is gone, and the row holds there and at ff_cold.
At ff_hot the transistors now correct more slowly than the model from the first cycle
after the step (17 ps against 35 ps in that cycle), so a loop gain term, not a drift,
is left. The vp charge makes it worse there, as the held fit predicts a larger vp
shift than the core shows (second attempt). Kp and Ip at loop speed at ff_hot are the
next things to measure. The row stays listed with its figure at ff_hot.

The ring was then mended for its fast end and its tail bias low-passed for the jitter
row (VCO design notes). On that ring the loop bench at ss_hot gave 84.8%. Run b held
20 clock cycles in every reference cycle with the right sign, but after the step its
error rose through zero and kept rising by about 20 ps a cycle to +194 ps, while the
model settled near +24 ps. The ring's start kicks its tail bias, which now relaxes
with a time constant of about 0.69 us against about 0.3 us of settling before the
filter, so the oscillator is still slowing by about 1 MHz through the 290 ns step run.
In the IP the tail bias settles during the logic's bias wait, so the transistor run
must start with it settled before the comparison means anything again.

### Step mismatch, fourth attempt

Run b now starts with the tail gates settled. The ring's start kicks the tail gates
below their diode (-1.19 mV over the second half of the first pre-run at tt), so the
later pre-runs and the step run start them by `.ic` above the diode by the offset left
(see Loop bench at a corner). The model takes the lock band's curve through the fit's
lock point and no vp charge (Settling run away from the lock point). Each column below
is one `signoff sim signoff/bearclk.toml loop --corner C` run of this revision
(schematic blocks with the extracted VCO for run b, the model fitted in the same run
for run a).

| Figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| `model_vi_offset_mv` | -0.05 | -0.04 | 0.00 |
| `model_vp_offset_mv` | +0.090 | +0.080 | +0.015 |
| `vi_offset_mv` | -0.2 | -7.6 | +9.6 |
| Tail gates less diode, first pre-run (mV) | -1.187 | -1.717 | +0.698 |
| `tail_start_mv`, `tail_end_mv` | -0.260, -0.197 | -0.062, -0.049 | +0.100, +0.051 |
| Pre-runs | 3 | 4 | 2 |
| Error in the last cycle after the step, transistors / model (ps) | 58 / 25 | 60 / 23 | 235 / 59 |
| `step_mismatch_pct` | 17.2 | 18.3 | 87.8 |
| `locked_cycles` | 120 | 150 | 102 |
| CPU of the fit, model runs, run b (s) | 243, 7.8, 744 | 324, 7.1, 891 | 140, 7.3, 547 |

The row now holds at tt and ff_cold, where the CI run of commit 25d4380 gave 16.0% and
1134%. At tt the transistor error levels off after the step (57.5 and 57.7 ps in the
last two cycles). The transistors still overshoot about twice as far as the model at
both corners, so a difference in the integral path is left.

At ss_hot the settled tail gates did not help. The tail gates moved by only 0.05 mV
through the step run, yet the transistor error still rose by 15 to 20 ps a cycle at
the end, to +235 ps, after -1.0 and +14.5 ps in the two cycles before the step. The
tail bias drift is therefore not the cause there. A vi current that trim code 72 leaves
unbalanced on transistors, or the coarse path's slow tail, which the model leaves out,
are the next suspects. Neither was measured. ff_hot was not run.

`vi_offset_mv` holds at tt only. With the tail gates settled, the transistors need
7.6 mV less than the fit's lock vi at ff_cold and 9.6 mV more at ss_hot. The fit reads
its lock point from short runs that start the ring as the first pre-run does, so the
kick on its tail gates is the first suspect. One step of the tail start cancelled about three quarters of the kick (from
-1.187 to -0.285 mV at tt), and the reason for the rest was not traced.

The full closure at tt (`make loop` on a fresh clone with an empty HOME, schematic
transistors, pump codes Ip 6 and Ii 6, no shunt) chose band 3 and vi = 0.968 V. From
REF_CLK 1 ns ahead it held 50 reference cycles in lock at the end of 1.5 us, with
8.8 ps of static error, 1.00000 GHz, 50.55% duty and 6.20 mW, in 2568 CPU-seconds
(2229 of them in the closed run). An earlier run with pump codes 8 and 8, the shunt
and a release at 5 ns held 55 cycles with 10.5 ps in 2515 CPU-seconds.

An earlier full closure at ff_hot, before the divider reset and the band plate fix,
held 1.0 GHz with 0 locked cycles while vi drifted from 0.88 to 1.00 V in 1.5 us. Its
cause was not traced, and the full closure has not been rerun at ff_hot.

## Operating point of the core

With div_reset high at t = 0, the DC operating point of the whole core converges at
tt, ss_hot, ff_cold and ff_hot with the transient fallback off and without a shunt.
A deck of the core must follow these rules.

- Options: `.option num_threads=1 method=trap klu`, with no `rshunt`.
- In `.control`, before `tran`: `optran 0 1 1 0 1u 0`. It skips plain Newton from
  the flat start, keeps gmin and source stepping, and turns the hidden transient
  operating point off, so a failed operating point stops the run. ngspice 45 then
  prints `Error: The operating point could not be simulated successfully.` and
  `tran simulation(s) aborted`, and exits with 1 in batch mode. `optran` is a
  control command, so it must stand in `.control`.
- Initial conditions: `.ic v(xcore.vi)=VALUE` only, and no `.nodeset`. div_reset
  must be high at t = 0 (its control source starts at vdd). The runs below hold
  preset low, its value in lock. With preset high the operating point converged at
  the same four corners too, in 1.6 to 4.8 CPU-seconds with either solver.
- The core's port list carries div_reset right after preset, and the tuning decks
  connect the divider as `xdiv clk_div p4 p3 p2 p1 p0 div_reset fb vddd vssd divider`
  with div_reset held high by a control source, and take the same `optran` line.
- Release div_reset after the operating point, once the ring runs. The first fb
  edge comes on the 17th rising edge of clk_out after the release for N = 16 to 31
  (9th for N = 10 to 15), and every later fb period is N. A release while clk_div
  is low counts as the first of those edges, so release while the ring runs
  rather than before it starts.

The ring starts from its own operating point, where every stage sits at the same
level, and the first clk_out edge comes 5.3 to 6.5 ns after t = 0. Place the
release and the reference from the first fb edge, as the open-loop step does now.

The check (`benches/core_op.py`, run as a command bench with every block) writes the
core deck at the corner with div_reset released at 1 ns, the PFD enabled at 8 ns and
the first reference edge at 18 ns, and runs the operating point and 20 ns with each
solver in its own process. CPU times are ngspice's own analysis times on one thread,
from the schematic netlist (runs op_tt, op_ss_hot, op_ff_cold and op_ff_hot).

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Operating point, sparse (s) | 4.67 | 1.99 | 5.25 | 1.35 |
| Operating point, KLU (s) | 2.86 | 1.49 | 3.00 | 2.03 |
| 20 ns transient, sparse (s) | 37.8 | 31.4 | 47.8 | 53.3 |
| 20 ns transient, KLU (s) | 27.5 | 23.8 | 33.0 | 31.5 |
| KLU speed-up | 1.37 | 1.32 | 1.45 | 1.69 |
| Largest clk_out or fb edge shift, KLU against sparse (ps) | 0.37 | 0.02 | 0.00 | 0.03 |
| vi at the operating point (V) | 1.000 | 1.000 | 1.000 | 1.000 |
| First clk_out edge (ns) | 5.62 | 6.21 | 6.48 | 5.26 |

The deck holds band 3 at every corner, so the ring runs between about 0.7 GHz
(ss_hot) and 1.6 GHz (ff_cold) and gives 10 to 22 clk_out edges in 20 ns, with one fb
edge at ff_cold and ff_hot. There clk_div still sat low when div_reset fell at 1 ns,
so the release counted as the first edge and fb rose on the 16th clk_out edge after
the ring started. vp and vi at 20 ns agree between the solvers to 1 uV. The same deck
run for 85 ns at ss_hot, the length of the open-loop run that once stalled there,
took 104 CPU-seconds with KLU and 126 with the sparse solver, and its three fb edges
agree to 0.1 ps.

## Design failures

### Simulation time

The first closure took 30 CPU-minutes for 0.64 us of simulated time. The sky130 BSIM4
model costs 6 to 9 us for each device and Newton iteration, and the core then held
about 1250 MOSFET instances, most of them unit devices of matched arrays. Identical
units that share all four terminals were merged into multi-finger devices (fingers of
7 um or more, so that the model bin holds both the finger and the total), and the trim
DAC and the divider were rewritten with fewer devices.

### Preset vi off by 20 mV

The first tuning step interpolated vi linearly between 0.75, 1.0 and 1.25 V. The tuning
curve bends, so the preset oscillator ran at 0.983 GHz instead of 1.0 GHz, and the
loop spent its first microsecond pulling 17 MHz through the integral path with a
nanosecond of phase error. The preset vi is now refined on a secant close to the target.

### fb edge inside the enable window

With the PFD enabled at a fixed time, an fb edge could fall between the enable and the
first reference edge and start a 20 ns dn pulse. The enable now leads the chosen fb edge
by half a reference period, so the fb edge before it always falls outside.

### Operating point at ff_cold

At ff_cold the initial operating point of the whole core failed gmin and source
stepping, with an overflow in a kit model expression. A 1 TOhm shunt on every node
(`rshunt=1e12`) let it converge. With the divider reset held high, the operating
point converges at every corner without the shunt (see Operating point of the core),
so the decks no longer carry it.

### Plain Newton and KLU

With KLU, plain Newton iteration from the flat start printed
`Error: ... out of range for ^` from a kit resistor expression (a bias resistor of
the output buffer at tt, resistors of the proportional pump at ff_cold) before gmin stepping took over and converged. The
error line stops a bench that reads its log for errors. Plain Newton fails at every
corner anyway, so the deck now skips it with `optran 0 1 1 0 1u 0`.

### Ring outputs forced by .ic

An `.ic` of half the supply on outp and 0 V on outn, tried to start the ring at once,
stored the step on the output buffer's coupling capacitors, whose bias resistors
take over 10 ns to restore the trip point, and clk_out stayed low for the whole 20 ns
run at tt. The ring is now left to start from its own operating point.

### Open-loop run that stalled at ss_hot

At ss_hot an 85 ns open-loop run of the whole core ran for over 25 CPU-minutes where
other corners took two. The DC operating point failed in the divider's floating
dynamic nodes, and ngspice silently ran its 10 us transient operating point, which
also lost the vi preset. With the divider reset and the fallback off, the 80 ns
pre-run at ss_hot converges and takes 118 CPU-seconds.

### Tuning run that stalled

At ss_hot a tuning deck that altered vi and ran a second transient in the same process
ran for over 25 CPU-minutes on a 40 ns transient, where the same point alone takes one
minute. Each tuning point now runs in a fresh ngspice process.

### Loop run time at the corners

In two whole sign-off runs the transistor loop ran past 60 minutes at every corner,
so it gave no figure. The loop bench now uses the two runs described above, about
25 CPU-minutes a corner, and the full closure runs at tt only, outside sign-off.

### Main command failed on a missing figure

`make loop` ran the loop bench through `signoff sim`, which exits 2 when a row of the
bench has no figure, so a missing model figure stopped the command before the plot was
copied. The closure now runs outside sign-off from `benches/closure.py`.

### No progress for an hour

ngspice in batch mode prints nothing until a run ends. ngspice reports the simulated
time only in interactive mode and only without `norefvalue`, so the scripts run
ngspice interactively through `stdbuf -o0` and log every 50 or 100 ns of simulated
time. `unset norefvalue` in a control block does not bring the report back.

### Step run started from a pump pulse

Run a's end vp was 0.707 V at tt against a v_pref of 0.997 V, because the last sample
of the behavioural run can fall inside a pump pulse. Preset by `.ic`, it slowed the
transistor oscillator by over 100 MHz for the first 16 ns, and the model, started from
the same vp, drifted by 3 ns. Run b now starts vp at its DC level, which is its mean in
lock to within a microvolt, and the model starts at v_pref.

### Settling run away from the lock point

In the clean-clone CI run of commit 25d4380, run a ended with vi at 0.9734 V at ff_cold,
65 mV below the lock vi of the fit made in the same run. The model's step run, started
from the transistors' vi with vp at v_pref, then left the transistors by 1.2 ns in its
first cycle (-1394 ps against -211 ps), which gave the 1134% `step_mismatch_pct` at
ff_cold ("Review of the built design", R31). Three terms of the behavioural loop held
vi off the fit's lock point.

- The fit's charge on vp of a cycle in phase was +236 fC at ff_cold. As 11.8 uA into
  vp it raised vp's mean by 80 mV through R, so vi settled 65 mV low, and in the step
  run it pulled vp up within the first cycle. The fit holds vp at v_pref with a source,
  and while both pumps switch about 1.5 mA circulates through that source for 150 ps.
  The core's vp never sees that current.
- The tuning law was the lock band's curve through three short tuning segments. It put
  1.0 GHz between 1.4 and 11 mV above the lock vi that the fit measures at the lock
  point.
- The end vi was the last sample of a run whose last fb edge had no reference edge
  after it, so it fell inside an unanswered dn pulse, about 6 mV low.

The behavioural loop now leaves out the vp charge and keeps the vi charge. The lock
band's curve is moved by a line through the fit's lock vi with the fitted Ki as its
slope. The settling run gives reference edges up to its stop, and the bench takes vi
and vp as means over the last ten whole cycles. The row `model_lock_point` holds run
a's mean vi within 2 mV of the fit's lock vi at every corner.

The figures below come from `model.behavioural.settle` run by hand at the bench's trim
code on the fits of `signoff sim signoff/bearclk.toml model --corner C` of this
revision (model, blocks from the schematic with the extracted VCO). Note that the
committed fit records, made before the tail bias filter, put the lock vi at 1.0312 V
at ff_cold and 0.9779 V at ff_hot.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Fit's lock vi (V) | 1.0357 | 1.1568 | 1.0386 | 0.9626 |
| 1.0 GHz on the band curve (V) | 1.0445 | 1.1678 | 1.0400 | 0.9660 |
| Fit's Ki, band curve's slope there (GHz/V) | 1.036, 0.901 | 0.674, 0.715 | 1.235, 1.010 | 0.541, 0.573 |
| Fit's charge on vp of a cycle (fC) | -2.57 | -1.49 | +235.96 | -2.93 |
| Run a's end vi less the lock vi, before (mV) | +3.5 | +4.7 | -65.2 | -5.5 |
| Run a's mean vi less the lock vi, now (mV) | -0.05 | 0.00 | -0.04 | -0.01 |
| Run a's mean vp less v_pref, now (mV) | +0.09 | +0.02 | +0.08 | +0.02 |
| Locked cycles of run a, now | 120 | 102 | 150 | 134 |
