# Loop model

The model of the loop has two parts. `model/loop_gain.py` gives the bandwidth and phase margin of the linear loop, and `model/behavioural.py` closes the loop in ngspice on behavioural blocks fitted at the corner (below). `model/fit.py` measures the blocks and feeds both.

## Loop gain

`model/loop_gain.py` evaluates the open-loop gain

L(s) = (Ip R Kp / (1 + s R Cr) + Ii Ki / (s Cint)) / (N s) exp(-s Tref / 2)

with Kp and Ki in Hz/V. The PFD gain of I/(2 pi) per radian and the oscillator gain of 2 pi K rad/s/V cancel, so no 2 pi appears. The crossover is found by bisection in log frequency, and the margin is summed from the phases of the filter, the integrator and the delay to avoid wrapping once the delay takes the phase below -180 degrees. `python3 model/loop_gain.py` prints the figures of the plan's first-cut values (2.107 MHz and 60.17 deg at N = 10 and 20), and tests/test_loop_gain.py holds it to the closed form of the proportional path.

## OpenVAF

OpenVAF handles only continuous-time constructs correctly. `cross`, `timer`, `transition`, `idtmod` and `absdelay` compile but give wrong results, and `$bound_step` is not supported, so the oscillator model avoids all of them. In ngspice 45 you load the compiled model with `pre_osdi FILE` at the top of the `.control` block, or `osdi FILE` in `.spiceinit`. A plain `osdi FILE` inside `.control` runs after the netlist has been parsed, so the model is reported as unknown, and a failed `pre_osdi` does not stop the run. OpenVAF also uses the initial value of `idt(x, ic)` at the operating point only and restarts the transient integral from zero, so a start phase must be added outside the integral.

## Fitted behavioural loop

`model/behavioural.py` builds the loop of one corner from its fitted parameters (`Fit` in `model/params.py`) and runs it in ngspice. The loop bench and the model bench call it. It has three runs: a settling run from preset codes, a phase step from a locked state, and the lock from reset with the control logic in the loop. Each run writes its deck, log and waveforms into the folder you give it, runs ngspice with one thread, and raises `SimulationError` when openvaf, iverilog or ngspice fails, when a figure is missing, repeated or garbled, or when an edge cannot be paired.

### Divided oscillator

The oscillator (`model/divided_oscillator.va`, module `divided_oscillator`) integrates its phase in output cycles and puts out only the divided clock, so the deck has no 1 GHz node. Its frequency comes in as the voltage of a tuning node, in GHz, which a B-source sets from the band curve and the proportional gain:

f = f_band(vi) + Kp (v(vp) - v_pref)

f_band is a cubic in vi, fitted by least squares to the measured points of the band about their middle. A band whose cubic misses one of its points by more than 1% is refused. Kp is the fitted Kp at the lock point of N (`kp_hz_per_v[n]`).

In the settling and step runs the lock band's curve is moved by a straight line, so that it gives exactly N x 50 MHz at the fit's lock vi (`lock_vi[n]`) with the fitted Ki there (`ki_hz_per_v[n]`) as its slope (`lock_polynomial`). This is needed because the band curves come from three short tuning segments, while the lock vi and Ki come from the fit's own runs at the lock point, and the two put 1.0 GHz up to 24 mV apart (band 6 at ff_cold). The loop settles where its tuning law gives N x 50 MHz, so without the line it ends at the curve's point and not at the fit's. The lock run keeps the plain band curves, because the logic chooses among all of them.

| Port | Direction | Meaning |
|---|---|---|
| tune | in | oscillator frequency in GHz |
| reset | in | divider reset, 0 to vdd |
| div | out | divided clock, 0 to vdd, rising when the divided phase crosses an integer |
| lag | out | fb lag behind ref in ns, wrapped to half a reference period |

| Parameter | Default | Meaning |
|---|---|---|
| n | 20 | division ratio |
| vdd | 1.8 | output high level |
| phase0 | 0 | start phase in output cycles |
| sharpness | 5 | edge slope of div, scaled by n |
| fref | 50 MHz | reference frequency for lag |
| ref_edge | 10 ns | first reference crossing for lag |
| hold | 0.02 | divided phase held during reset |
| relax | 2e9 /s | rate at which reset pulls the phase to the hold point |

While reset is high the divided phase relaxes to the hold point instead of counting, and div stays high. The first rising edge of div comes 0.98 of a divided period after reset falls, as the divider's first fb edge comes one reference period after the logic releases it on a REF_CLK edge. When reset rises, the relaxation can give one extra edge on its way to the hold point. The lag node is the reference phase minus the divided phase, computed at every time point, so a decision taken from it does not depend on where the time points fall.

### Deck

| Part | Model |
|---|---|
| Reference | PWL with 100 ps edges (settling and step runs), pulse source (lock run) |
| PFD | ref and fb each through 1 kOhm and 20 fF, adc_bridge, two d_dff with D high, d_and reset. The flip-flop delay is the fitted PFD delay less 10 ps, and the reset gate's rising delay makes the up and dn overlap equal the fitted overlap |
| Proportional pump | B-sources of the fitted Ip gain (the charge per unit skew near zero skew, see the model fit notes) at the code in use, up and dn split by the fitted mismatch, R to v_pref, Cr to ground |
| Integral pump | the same with Ii, into Cint, with a constant sink of the fitted leakage (taken at trim code 64) |
| Cycle charge (settling and step runs, when asked) | the fit's net charge on vi of a cycle in phase, as a constant current into vi. The fit's charge on vp is not used, because with vp held by a source it also counts current that circulates through that source while both pumps switch (236 fC at ff_cold in a model bench run, against -2.6 fC at tt), which moved vp's mean by 80 mV in the model and never in the core |
| Preset (lock run) | 1.5 kOhm from vi to v_preset while preset is high, integral pump switched off |
| Trim DAC | ((code - 64) - 0.5 trial) times the fitted trim LSB into vi, constant at the start code in the settling and step runs |
| Sampler (lock run) | d_dff clocked by ref, fed with the sign of the lag node. Its inverted output is `sample`, 1 when the fb edge came first, as the saff gives it |

The pump codes for N come from `rtl/pump_codes.svh`, either as one 8-bit `PUMP_CODE_N<N>` with the Ip code in the high nibble and the Ii code in the low nibble, or as a `` `define `` of `PUMP_IP_N<N>` and `PUMP_II_N<N>`. The environment variable `BEARCLK_RTL` points the runs at another copy of `rtl/`.

The RC on each PFD input is the same for ref and fb, so it delays both by the same amount. Its purpose is the time step. The truncation error of its capacitor makes ngspice take short steps around each edge, so the bridges see the crossings near zero error within about 2 ps even with a 1 ns maximum step.

### Runs

The error of a reference cycle is the fb edge minus the ref edge, at the 50% crossings of the two PFD inputs, and is positive when fb lags. The settling and step runs write both PFD inputs and measure every cycle with the edge, pairing and locked-cycle functions of `benches/measure.py`. A locked cycle is one whose error is within 100 ps and moves less than 5 ps from the cycle before, and `locked_cycles` counts them back from the end of the run.

| Call | Starts from | Returns |
|---|---|---|
| `settle(fit, n, folder, initial_error_s=1e-9, stop_s=4e-6, trim_code=64, cycle_charges=False)` | vi at v_preset, vp at v_pref, trim at `trim_code`, band `lock_band[n]`, first fb edge `initial_error_s` after the first ref edge | `LoopResult` |
| `step_response(fit, n, folder, start, step_s=200e-12, step_after_cycles=2, cycles=20)` | `StartState(vi, vp, error_s, freq_offset_hz, trim_code=64, cycle_charges=False)` | `LoopResult` with cycles + 1 errors |
| `lock_time(fit, folder, n=20)` | reset released at 1 us, N written once after the release | `LockResult` |

`LoopResult` holds the errors and their reference edge times, `locked_cycles`, the static error (mean of the last ten cycles), the end state (vi, vp, the last error and the fb frequency over the last ten cycles), and the means of vi and vp over the last ten whole reference cycles (`vi_mean`, `vp_mean`). Use the means rather than the end samples to compare with a lock point, because the end samples carry the pump pulse of their cycle. The settling run gives reference edges up to its stop, so that it never ends inside an unanswered dn pulse.

In the step run every ref edge from cycle `step_after_cycles` on comes `step_s` later. A positive step therefore makes the error fall by `step_s` at that cycle, and the loop brings it back. When `freq_offset_hz` is given, a constant is added to the tuning so that the oscillator starts at N x 50 MHz plus that offset at the given vi and vp. This lets the model start from the same frequency as a transistor run whose band curve differs slightly from the fit. Without it, the band curve sets the start frequency.

You can run each from the command line:

```
python3 model/behavioural.py tests/cases/fit_tt_first_cut.json settle --n 20
python3 model/behavioural.py tests/cases/fit_tt_first_cut.json step
python3 model/behavioural.py tests/cases/fit_tt_first_cut.json lock --n 15
```

### Lock from reset

`lock_time` compiles `rtl/*.sv` with `model/bearclk_cosim.sv` in Icarus (`iverilog -g2012`) and runs the logic in the loop through d_cosim. The wrapper's parameter `N` is set from the run's `n`. On the first falling REF_CLK edge after RESET_N rises, the wrapper writes N into the N register (address 0x01) for one cycle, and it leaves the register port idle after that. Every other setting keeps its reset value, which includes the product SAR period of 512 reference cycles. The logic drives preset, div_reset, pfd_en, the band, the pump codes and the trim code with its trial unit. The sampler gives it `sample` on every reference edge, with the sense of the saff and of the top level (1 when the fb edge came first, so 0 while fb lags). A lock detector in the deck gives it `phase_flag`, which is 1 for a cycle whose lag node at the rising REF_CLK edge lies more than 200 ps (`PHASE_WINDOW_S`) from zero and 0 while pfd_en is low, so the logic's phase check acts in the lock run too.

The write is taken while the sequencer is in BIAS. A write to N asks for a restart at the band search, but the sequencer ignores that request in IDLE and BIAS, because the band search that follows BIAS is the first one anyway. The new p reaches the divider half a REF_CLK period after the write, while div_reset is still high, so the first band search already counts at N. The oscillator model takes N from the deck and does not read p. The run therefore reads p back at the end and fails when it differs from N.

The run stops when LOCK rises, and then runs 4 us more. It returns the time from the release of RESET_N to LOCK (`lock_time_us`), the band and trim code at the end, and the static error as the mean of the lag node over the last microsecond. It also returns the pump codes, the trial bit and p that the logic drives at the end, because the logic tracks in half steps with the trial unit once locked. It fails when the fit has no lock point for N, when LOCK never rises within 300 us or falls again, and when p is not N.

The model's divider gives the first fb edge 0.98 of a divided period after div_reset falls at every N, so it stands for a divider whose first period is N. The model bench runs the lock at N = 20 only. In the clean-clone CI run of commit 3b33ba5 it gave lock times of 192.1, 195.9, 199.8 and 192.1 us at tt, ss_hot, ff_cold and ff_hot, and one lock run takes 50 to 100 CPU-seconds. Runs at N = 10 and 15 would add about 3 CPU-minutes a corner, and the model bench runs once more at every corner under its planted filter fault, so those are left to `make lock-times` (below), outside CI.

The maximum time step is 1 ns. The band search counts fb edges, which the RC on the PFD inputs resolves at any step. The sampler reads the continuous lag node, so its decisions do not depend on the time step. The loop itself nulls the error that the PFD's bridges see. Near zero error, where the SAR decides, that differs from the true edge error by less than 2 ps at any maximum step from 20 ps to 1 ns. Settling runs at trim code 68 give -1.9, 0.0 and 0.0 ps at 1 ns, 200 ps and 20 ps, against -0.85 ps from the pump charge balance. Further from zero the difference grows to about 10 ps. With fb leading by 56 ps (trim code 72), maximum steps of 20 ps to 1 ns give -45 to -48 ps, and only a 10 ps step gives -54.5 ps. The settling run therefore uses a 10 ps maximum step and the lock run 1 ns. The same lock run at a 200 ps maximum step reached LOCK at the same time with the same band and trim code.

### Lock time over N

You run the lock at N = 10, 15 and 20 on the kept fits of the four sign-off corners (`model/fits/tt.json`, `ss_hot.json`, `ff_cold.json` and `ff_hot.json`) with `make lock-times`, which calls `model/lock_times.py`. It runs one ngspice at a time, prints each run as it goes, and ends with a table, the longest lock time, the total ngspice CPU and the commit that last changed the fits. It exits non-zero when a fit cannot be read, a run fails or a lock time is over 250 us, and it finishes the other runs after a failure. It is not part of CI, because the twelve runs take about 19 CPU-minutes.

The table comes from one `make lock-times` on the fits of commit 3e66794 (refitted with Ip code 5 at N = 18 and 20) with the logic of the same commit (model, behavioural loop with the RTL through d_cosim). Every run locked in its fit's lock band for that N, and every lock time is within 250 us.

| Corner | N | Lock time (us) | Band | Trim code | Trial unit | Static error (ps) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 199.7 | 8 | 64 | on | -2.7 | 101.3 |
| tt | 15 | 209.9 | 4 | 64 | off | -1.2 | 103.3 |
| tt | 20 | 201.1 | 2 | 64 | on | -0.9 | 88.4 |
| ss_hot | 10 | 201.0 | 4 | 64 | on | 5.9 | 94.7 |
| ss_hot | 15 | 196.0 | 1 | 64 | off | -1.0 | 84.4 |
| ss_hot | 20 | 196.0 | 0 | 65 | on | -0.6 | 108.3 |
| ff_cold | 10 | 195.7 | 15 | 64 | on | 2.1 | 117.4 |
| ff_cold | 15 | 210.0 | 9 | 64 | off | -1.2 | 92.0 |
| ff_cold | 20 | 199.7 | 6 | 64 | on | 3.4 | 122.5 |
| ff_hot | 10 | 198.4 | 12 | 65 | off | 1.1 | 115.3 |
| ff_hot | 15 | 199.7 | 6 | 66 | on | -1.2 | 102.6 |
| ff_hot | 20 | 199.8 | 3 | 66 | on | 0.3 | 102.8 |

The longest is 210.0 us at ff_cold with N = 15. At one corner the lock time moves by at most 14.3 us over N. The bias wait, the settle wait and the SAR periods are counted in reference cycles whatever N is, so the spread comes from the band search and the acquisition. The twelve runs took 1233 CPU-seconds, beside a CI run. The N = 20 figures agree with the model bench's own fits in the clean-clone CI run of commit 3e66794 to 0.1 us.

An earlier run on the fits of commit 3f8ca9d, with div_reset released on a falling edge, gave 189.5 to 202.5 us.

The write of N leaves the N = 20 run unchanged. On the committed tt fit (`python3 model/behavioural.py model/fits/tt.json lock --n 20`) the run gave 201.26 us, band 2, trim code 64 with the trial unit on and 1.7 ps of static error, both before and after the wrapper wrote N. Both decks took 2 592 178 Newton iterations over 891 187 time points, so the bridges added to read p back cost nothing measurable. Six runs of this N = 20 deck, three without and three with the write, took 76.5 to 101.2 CPU-seconds. That spread comes from the load on the shared machine, as the equal iteration counts show. With and without the start-up file that signoff writes (`ngbehavior=hsa`) the figures were the same.

After the change, `signoff sim signoff/bearclk.toml model --corner tt` refitted the blocks and gave 201.261 us, band 2, trim code 64 with the trial unit on and 2.33 ps of static error, with 87.6 CPU-seconds in the lock run, and the lock_time row was met.

### Results on the first-cut fit

The runs below use the first-cut tt fit in `tests/cases/fit_tt_first_cut.json` (N = 20, band 3, pump codes 8 and 8 from the placeholder table). The first-cut fit is not a fitted corner. Its band curves are a smooth family placed through the VCO bench's fmin, fmax, band at 1 GHz, vi at 1 GHz and Ki at tt, and its pump, PFD and leakage values come from the block notes. The fit's leakage of 21 nA is the integral pump's overlap charge at tt expressed as a current. `tests/cases/fit_tt_first_cut.py` writes the file.

| Run | Result | ngspice CPU |
|---|---|---|
| settle, 4 us, 1 ns initial error, 10 ps step | 157 locked cycles, static error 55.4 ps, error inside 100 ps from cycle 27 | 12 s |
| step_response from vi at the lock point with zero error, 200 ps step, 10 ps step | error falls by 193 ps at cycle 2, is back above its value before the step at cycle 6 and settles near 65 ps, because the start is not the locked state | 1.1 s |
| lock_time | LOCK 113.1 us after reset, band 3, pump codes 8 and 8, trim code 68 with the trial unit off, static error 1.1 ps | 64 s |
| lock_time with `sample` 1 while fb lags | LOCK 123.3 us after reset, trim code 0 with the trial unit on, static error 906 ps | 84 s |
| lock_time on an earlier copy of the logic and divider hold point, 200 ps step | LOCK at the same time and trim code as at a 1 ns step, static error 1.8 ps against -0.3 ps | 85 s |

The leakage and the pump overlap call for 67.9 LSB of trim, so code 68 is the right end code. The lock time follows the logic's sequence: 256 cycles of bias wait, six count steps of the band search, the alignment, four acquisition windows, the settle wait, seven SAR periods of 512 cycles and the confirmation votes.

The logic was compiled from `rtl/` as it stood on the logic branch at the time of each run. The second run inverts the sampler in the deck, to show what the opposite sense does to the SAR. It walks away from the leakage and ends at code 0, the end of its range, so a wrong sense shows as a trim code at a rail and a static error of hundreds of ps rather than as a missing LOCK.

The tests in `tests/test_behavioural.py` take about 40 CPU-seconds. They cover the per-cycle measurement on written clocks with fb 37 ps late and early, a missing column, a garbled and a missing file, the band cubic, the pump table, garbled, missing and non-finite figures, 2 us settling runs at trim codes 64 and 72 that must lock at the error the leakage and the trim call for, within 5 ps, the lock band's law moved to a lock point 15 mV off its curve with a tenth more Ki, a 2 us settling run that must end within 1 mV of a lock point moved 12 mV off the curve and within 1 mV of v_pref with 236 fC of vp charge, a step whose jump is -200 ps within 15 ps and which recovers within 40 ps, and an openvaf and an ngspice failure that must raise. The short lock runs use the stand-in logic in `tests/cases/standin_rtl/`, which is not the product logic. It presets the loop for 20 cycles, closes it in band 3 with pump codes 7 and 11 and trim code 68, and raises LOCK after 100 cycles. The runs check that the band, pump and trim codes arrive in the right bit order, that a run without LOCK raises, and that `sample` is 0 while fb lags (with 100 nA of leakage the stand-in picks code 70 only when it sees `sample` low). A copy of the stand-in whose p follows the N register must end with p = 15 after a run at N = 15, the unchanged stand-in (p held at 20) must fail at N = 15, and a run at N = 21, for which the fit has no lock point, must fail. The cases for `model/lock_times.py` replace the lock run with a stand-in that returns known times. They check the table's figures, a time over 250 us, a non-finite time, a failed run that must not stop the others, a missing and a garbled fit, and the longest time picked from unequal times in both orders.

### Limitations

- Kp is the fitted value at the lock point of N in every band and at every vi.
- Cint is the small-signal value at 2 MHz. The coarse compensation path and its slow tail after an acquisition step are not modelled, so the SAR decides on a vi node without that tail.
- The pumps are ideal controlled sources. They have no vbuf dip, no v_pref ripple and no change with vi.
- The pump gain is the slope near zero skew at every skew. The transistor pumps deliver less charge per picosecond beyond about 100 ps, so the model corrects a large phase step faster than they do.
- The bias enable is ignored. The oscillator runs from the start, and the sampler has no aperture offset or noise.
- The preset resistance is a fixed 1.5 kOhm (the integral pump bench gives 1.35 to 1.62 kOhm over the window at tt).
- The divider's first edge after div_reset is placed at 0.98 of a divided period. This has not been compared with the divider bench. The built divider's first fb comes after 9 or 17 counts instead of N (the design review, "Review of the built design", R25), so the model's lock times hold for a divider whose first period is N.
- The oscillator runs at the deck's N from the start. The lock run reads p only at its end and does not follow a change of p during the run.

### Design failures of the fitted loop

| What failed | Cause | Fix |
|---|---|---|
| The d_cosim outputs never changed | Icarus runs a module without a timescale in units of 1 s | The wrapper sets `timescale 1ps/1ps` and is compiled first |
| The lock run took 2.6 CPU-seconds a simulated microsecond, about 650 s for 250 us | A 50 ps maximum step everywhere, and a bridge on every logic output | An equal RC on both PFD inputs lets the step grow to 1 ns between edges, and only the 23 outputs that drive analog parts are bridged. The run now takes about 0.5 CPU-s a microsecond |
| `resume` after the LOCK stop returned at once | The `stop when` condition was still met | `delete all` clears it before the second stop |
| A record written with `linearize` after the LOCK stop was padded with zeros to the stop time | `linearize` uses the analysis stop time | The run prints its figures and writes no record |
| A lock run from the command line with a relative `--folder` could not load the oscillator model | ngspice runs inside the folder and was given the model's path relative to the project root | The folder is made absolute before the run |

