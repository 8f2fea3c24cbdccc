# Trim bench

The trim bench (`benches/trim.py`, bench `trim` of `signoff/bearclk.toml`) gives the static phase error of the locked loop before and after the SAR trim, at every corner and mismatch sample. It prints `trim.error_before_ps` (code 64, trim not yet set) and `trim.error_after_ps` (the code and trial unit the SAR leaves at LOCK), both as magnitudes at the PFD inputs. Sign-off runs the command once for each corner and sample, with the sample's seed in the kit header. You can run one corner with `signoff sim signoff/bearclk.toml trim --corner tt -j 2`, which runs the case without mismatch and the five samples.

## Circuit

The proportional pump, integral pump, leakage replica, trim DAC, PFD and sampler are kit transistors from the sign-off netlist (`$SIGNOFF_NETLIST`), wired as in `circuits/bearclk.sp` and fed by the bias block at the corner. `benches/pump_deck.py` takes that wiring from the top netlist and leaves out the VCO, output buffer and divider. REF_CLK comes from a 100 ps edge source through `sky130_fd_sc_hd__clkbuf_4`. The oscillator and divider are the Verilog-A phase integrator of `model/divided_oscillator.va` at N = 20, tuned by

    f = 1.0 GHz + Kp (vp - v_pref) + Ki (vi - vi_lock)

with Kp, Ki, v_pref and vi_lock of N = 20 from the corner's fit (`model/fits/CORNER.json`). Its divided edge drives fb through a second `clkbuf_4`, so both PFD inputs see real edges and the wire loads of the top netlist. The divided clock is high for `FB_HIGH` in `benches/pump_deck.py`, 0.88 ns, which is the divider's pulse at N = 20 (0.88 clk periods at 1.0 GHz), so the sampler sees the pulse it gets in the core. When the divider's pulse changes (the design review, "Review of the built design", R24), you must change `FB_HIGH` with it. The trim and spur benches both take fb from this constant. The oscillator's and the output buffer's bias outputs end in their bias diodes, vp and vi carry 30 fF for the oscillator's inputs, and the sampler's outputs carry 5 fF. The pump codes are the N = 20 entry of `rtl/pump_codes.svh`. Since the refit on the drawn VCO the entry is Ip 5, Ii 5, the lowest legal Ii, and the Results below use it. The older tables were taken with the schematic VCO's fits and the table of that time (Ip 6, Ii 6).

## Why two runs

The SAR in the test setting (CONTROL.sar_test) decides one bit every 128 reference cycles, so the SAR and its confirmation take about 1000 to 1200 cycles from lock. On this circuit the free loop costs about 2.3 CPU-seconds a reference cycle (200 ps largest step, reltol 1e-4), so one bit period costs about 5 CPU-minutes and the whole SAR about 40, while a run in CI may take about 1.5. The bench therefore uses the two-run method of the specification, and the whole SAR on transistors is a make target (see Whole SAR on transistors).

## Method

Run a, run b and the SAR model below make up one run of the bench.

1. **Run a (transistors, vi held).** vi is held at vi_lock through 1 Ohm. Operating points at codes 64 and 96 give the static current into vi (leakage, replica, trim DAC and the pumps' off currents) and the trim LSB. Two open-loop transients with the oscillator at exactly 1.0 GHz place fb about 20 ps before and after REF_CLK at the PFD, and give the pumps' net charge on vi a cycle and vp's mean against v_pref. The second skew is placed from the first one's measured skew, because the two kit buffers differ by up to 37 ps in a mismatch sample. A straight line through the two charges gives the charge at zero skew and its slope, and the balance error at a code is the skew at which that charge and the static current leave vi no net charge.
2. **SAR model (Icarus through d_cosim).** The logic (`rtl/`, top `benches/trim_cosim.sv`) runs with CONTROL.sar_test and band_override set, BAND at the fit's band for N = 20, SETTLE at 1 (16 cycles) and the pump register of N = 20, around the behavioural loop of `model/behavioural.py` (fitted PFD and proportional path). In the integral path, run a's slope stands for the integral pump current, and run a's static current plus its charge at zero skew becomes a current into vi, which the trim code moves by run a's LSB. The loop starts from vi at v_preset, and the run stops when LOCK rises, after CONFIRM. The bench keeps the SAR's own result and the code and trial unit at LOCK.
3. **Run b (transistors, free loop).** The loop runs 8 reference cycles at code 64 and then 8 at the code and trial unit of step 2, each started in lock at its balance error from run a, with vi placed so that the mean frequency is exact with vp's mean from run a. The static error is the mean error at the PFD over the last six cycles. When the error after trim still moves by more than 0.5 ps a cycle, that setting is held again for 24 cycles in a second ngspice run, and the figure fails if it still moves. The figure before trim is printed with its drift and never held longer.

The model's short settle wait is allowed because run a's figures are operating points and settled open-loop cycles, so the coarse path's tail ("Review of the first loop", R16) is not in them. The whole transistor SAR starts in lock with the coarse path at its operating point for the same reason.

| Figure | Run | Meaning |
|---|---|---|
| `error_before_ps` | b | Static error at code 64, magnitude |
| `error_after_ps` | b | Static error at the code and trial unit at LOCK, magnitude |
| `signed_error_before_ps`, `signed_error_after_ps` | b | The same two with their sign (positive when fb is late) |
| `drift_before_ps`, `drift_after_ps` | b | Slope of the error over the last six cycles, ps a cycle |
| `balance_before_ps`, `balance_after_ps` | a | Balance error from run a at the same two settings |
| `static_current_na` | a | Static current into vi at code 64 and vi_lock |
| `cycle_charge_fc` | a | Pumps' net charge on vi a cycle at zero skew |
| `sar_code` | model | SAR result, before the confirmation |
| `final_code`, `final_trial` | model | Code and trial unit at LOCK |
| `sampler_agree_pct` | a and b | Share of the transistor sampler's decisions that agree with the sign of the edge error, in cycles beyond 5 ps |
| `sampler_cycles` | a and b | Decisions that share is taken over |
| `cpu_s` | all | CPU of the ngspice runs |

The error measurement (`benches/pump_measure.py`) pairs each REF_CLK edge at the PFD with the nearest fb edge, and the balance fails when the charge does not rise as fb gets later. `tests/test_pump_measure.py` checks a known offset, the swapped edge order, a moving error, a known charge balance and its sign, and a missing and a garbled waveform file. For the sampler it checks a known set of decisions, a swapped sampler (0%), one wrong decision on either side of zero, the moment q is read, the resolution, an undecided q, too few decisions, and a missing or garbled q. It also checks that the two stop messages of the whole SAR run pass, while an interrupted run without a stop or a later error still fails.

## Sampler agreement

The SAR model decides from the sign of the error at the PFD, so the bench reads the transistor sampler (saff) in its own transistor runs. For each rising REF_CLK edge that has an fb edge within half a period, the bench reads the sampler's q (net `sample`) at the next falling REF_CLK edge, which is where `bearclk_ctrl` takes it, and compares it with the sign of that cycle's edge error at the PFD. q high means that fb came first, so q must be high when the error is negative and low when it is positive. Only cycles whose error lies beyond 5 ps are counted, because that is the sampler's resolution against the PFD in its own rows (`sampler_zero_offset` and `sampler_zero_offset_mismatch`). A q between 20% and 80% of the supply at the sampling edge counts as a wrong decision.

The decisions come from run a's two open-loop transients, three cycles each at about 20 ps either side of REF_CLK, and from every cycle of run b beyond 5 ps. A cycle whose falling REF_CLK edge lies past the end of a run is left out. The bench prints `sampler_agree_pct` and `sampler_cycles`, and it fails when fewer than 3 decisions are counted, when REF_CLK does not fall within a period of a rising edge, or when q is missing, not finite or outside the supply.

The row `sampler_agreement` of `signoff/bearclk.toml` asks for 100% at every corner, on the run without mismatch. Every decision beyond the resolution must be right, because the SAR and the lock detector take each one as it comes. The planted fault `tests/faults/sampler_swap.patch` swaps sample and sampleb at the sampler's instance in `circuits/bearclk.sp`. `benches/pump_deck.py` builds its deck from that file's wiring, so the patch reaches the bench, and the row must then fail. The fault reruns the bench at the four corners, which costs about 5.5 CPU-minutes (the runs below took 61 to 107 CPU-seconds each). Reading q adds only one saved vector to each run.

The runs below are `signoff sim signoff/bearclk.toml trim --samples 0 -j 1` on this revision (schematic transistors, fb high for 0.88 ns, no mismatch, Ip code 7 and Ii code 5 from the present pump table for N = 20).

| Corner | Run a (agree of counted) | Run b at code 64 | Run b after trim | sampler_agree_pct | Error before and after trim (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 6 of 6 | 6 of 6 | 0 of 0 (code 64, trial 1) | 100 | -6.95, -3.05 | 107 |
| ss_hot | 6 of 6 | 8 of 8 | 7 of 7 (code 72, trial 1) | 100 | +70.19, -8.27 | 61 |
| ff_cold | 6 of 6 | 7 of 7 | 5 of 5 (code 64, trial 1) | 100 | -9.26, -5.65 | 90 |
| ff_hot | 6 of 6 | 8 of 8 | 7 of 7 (code 72, trial 1) | 100 | +68.66, -8.91 | 74 |

Every decision agreed at every corner. With the patch applied, the same bench printed 0% at tt (12 decisions) and at ss_hot (21 decisions), and every other figure was unchanged. At tt the bench was also run with fb at 50% (`FB_HIGH` at 10 ns). The sampler agreed in 12 of 12 decisions there too, and the error was -6.51 ps before trim and -2.88 ps after, so the 0.88 ns pulse moves the static error by about 0.4 ps. Run b at tt after trim sits within 5 ps, so it adds no decision. Run b of the loop bench prints the same figure, with the divider's own fb. Its run at tt (`signoff sim signoff/bearclk.toml loop --corner tt`, extracted VCO) agreed in 11 of 11 decisions.

## Results

Schematic transistors with estimated wire loads and the trim DAC with leakage dummies, on the fits of the extracted VCO (Ip 5, Ii 5 at N = 20). Each corner is one run of `signoff sim signoff/bearclk.toml trim --corner CORNER -j 1`, ff_cold after the change that lets a run through a recovered gmin step (see Design failures). Nominal is the run without mismatch, and samples 1 to 5 use seeds 1 to 5. Errors are at the PFD inputs, positive when fb is late. Hold is the length of the last hold after trim.

| Corner | Sample | Static current at code 64 (nA) | Charge at zero skew (fC) | Balance at code 64 (ps) | Before trim, magnitude (ps, and drift in ps a cycle) | SAR result | Code, trial at LOCK | Balance after trim (ps) | After trim (ps, and drift) | Hold (cycles) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | 1.057 | 0.0457 | -7.90 | 8.40 (-0.251) | 64 | 64, 1 | -3.90 | -4.65 (-0.182) | 8 | 90 |
| tt | 1 | -3.799 | 0.0249 | 5.51 | 4.66 (0.449) | 65 | 65, 0 | -2.56 | -3.15 (0.129) | 8 | 83 |
| tt | 2 | -3.573 | 0.0178 | 5.71 | 5.32 (-0.208) | 65 | 65, 0 | -2.21 | -2.34 (0.129) | 8 | 102 |
| tt | 3 | 16.675 | 0.1159 | -60.93 | 61.51 (-0.024) | 57 | 57, 0 | -2.85 | -2.21 (-0.072) | 8 | 80 |
| tt | 4 | -2.609 | 0.0049 | 5.46 | 4.04 (-0.405) | 65 | 65, 0 | -2.85 | -4.54 (-0.142) | 8 | 86 |
| tt | 5 | 10.272 | 0.1271 | -34.99 | 35.62 (0.185) | 60 | 60, 0 | -6.10 | -6.01 (-0.052) | 8 | 89 |
| ss_hot | nominal | -1.787 | -0.4981 | 72.22 | 90.98 (4.280) | 72 | 72, 1 | -3.90 | -6.94 (-0.391) | 8 | 87 |
| ss_hot | 1 | -6.138 | -0.5871 | 84.51 | 109.54 (5.449) | 73 | 74, 1 | -7.90 | -10.06 (-0.081) | 8 | 94 |
| ss_hot | 2 | -5.917 | -0.6665 | 90.91 | 118.24 (5.661) | 74 | 74, 0 | -4.26 | -8.75 (-0.077) | 8 | 90 |
| ss_hot | 3 | 12.262 | -0.4064 | 24.46 | 20.91 (-0.391) | 67 | 67, 0 | -6.63 | -15.18 (-0.106) | 24 | 153 |
| ss_hot | 4 | -5.063 | -0.5750 | 93.78 | 126.13 (6.819) | 73 | 73, 0 | -6.05 | -8.44 (-0.250) | 8 | 99 |
| ss_hot | 5 | 6.275 | -0.4876 | 49.02 | 57.66 (2.602) | 69 | 70, 1 | -7.46 | -9.59 (-0.167) | 8 | 86 |
| ff_cold | nominal | 0.148 | 0.0799 | -9.93 | 11.97 (-0.298) | 63 | 64, 1 | -5.82 | -8.52 (-0.332) | 8 | 95 |
| ff_cold | 1 | -6.075 | 0.0735 | 5.04 | 2.54 (0.125) | 65 | 65, 0 | -3.03 | -6.29 (-0.031) | 8 | 85 |
| ff_cold | 2 | -5.782 | 0.0536 | 6.35 | 5.29 (-0.044) | 66 | 66, 1 | -5.26 | -6.94 (0.104) | 8 | 92 |
| ff_cold | 3 | 19.949 | 0.1350 | -69.93 | 73.53 (1.450) | 56 | 56, 1 | -1.17 | -2.44 (0.082) | 8 | 111 |
| ff_cold | 4 | -4.469 | 0.0554 | 3.88 | 0.15 (-0.612) | 65 | 65, 0 | -4.41 | -8.43 (-0.374) | 8 | 106 |
| ff_cold | 5 | 11.745 | 0.1446 | -45.30 | 34.38 (-0.230) | 59 | 59, 0 | -3.68 | -4.44 (-0.202) | 8 | 104 |
| ff_hot | nominal | -8.838 | -0.3897 | 46.02 | 54.68 (1.407) | 70 | 70, 1 | -3.02 | -4.98 (-0.071) | 8 | 79 |
| ff_hot | 1 | -19.819 | -0.4409 | 62.97 | 80.26 (2.656) | 71 | 72, 1 | -3.64 | -6.04 (-0.113) | 8 | 89 |
| ff_hot | 2 | -17.054 | -0.5015 | 60.52 | 76.97 (2.696) | 72 | 72, 1 | -3.96 | -5.98 (0.058) | 8 | 83 |
| ff_hot | 3 | 19.870 | -0.2767 | -10.61 | 11.58 (-0.033) | 63 | 63, 0 | -1.77 | -2.89 (0.368) | 8 | 113 |
| ff_hot | 4 | -15.761 | -0.4768 | 59.08 | 75.61 (2.219) | 71 | 71, 0 | -2.13 | -5.36 (-0.121) | 8 | 114 |
| ff_hot | 5 | 1.087 | -0.3705 | 28.27 | 29.83 (0.235) | 68 | 68, 1 | -3.13 | -5.07 (-0.179) | 8 | 81 |

Every run gives its figure. After trim the error lies between -2.2 and -15.2 ps, and the worst is 15.18 ps (ss_hot, sample 3), against the 25 ps limit. Only that run needed the longer hold. Sample 3 sources 12 to 20 nA into vi at code 64 at every corner, so its SAR ends 7 to 8 codes below 64 at tt and ff_cold. Adding the dummies changed the mismatch draw of every instance after them, so the samples here are not the draws of the table below. A run costs 79 to 114 CPU-seconds, and 153 with the longer hold, about what the same bench cost before the DAC change (85 to 108 s at ss_hot).

## Results on the schematic VCO's fits

Schematic transistors with estimated wire loads. Each row is one run of `signoff sim signoff/bearclk.toml trim --corner CORNER`. The tt rows come from the bench as committed. The other corners were run before the `.nodeset` on vp and the start check were added, which change nothing in a run whose operating point converges. Nominal is the run without mismatch, and samples 1 to 5 use seeds 1 to 5. Errors are at the PFD inputs, positive when fb is late.

| Corner | Sample | Static current at code 64 (nA) | Charge at zero skew (fC) | Balance at code 64 (ps) | Before trim, magnitude (ps, and drift in ps a cycle) | SAR result | Code, trial at LOCK | Balance after trim (ps) | After trim (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | 1.242 | -0.0657 | 3.89 | 2.21 (-0.041) | 64 | 65, 1 | 0.04 | -1.46 | 120 |
| tt | 1 | -0.645 | -0.0859 | 9.23 | 9.00 (0.465) | 66 | 66, 1 | -2.96 | -4.08 | 119 |
| tt | 2 | 2.176 | -0.1107 | 6.05 | 5.07 (0.075) | 66 | 66, 1 | -5.42 | -6.54 | 121 |
| tt | 3 | -0.614 | 0.0302 | -1.81 | 1.62 (0.292) | 64 | 64, 0 | -1.81 | -1.62 | 112 |
| tt | 4 | -0.523 | -0.1015 | 11.76 | 11.46 (-0.381) | 66 | 66, 0 | -4.36 | -5.46 | 120 |
| tt | 5 | -8.200 | 0.0125 | 12.94 | 14.66 (0.081) | 67 | 67, 1 | -5.00 | -5.66 | 123 |
| ss_hot | nominal | 3.729 | -0.7694 | 66.28 | 73.85 (1.611) | 72 | 72, 0 | -2.25 | -4.36 | 117 |
| ss_hot | 1 | 2.111 | -0.8204 | 72.31 | 81.05 (1.833) | 73 | 73, 1 | -2.67 | -4.77 | 97 |
| ss_hot | 2 | 4.615 | -0.8380 | 68.37 | 76.13 (1.495) | 73 | 73, 1 | -4.72 | -6.43 | 78 |
| ss_hot | 3 | 2.210 | -0.6344 | 58.67 | 63.46 (0.983) | 71 | 72, 1 | -7.28 | -8.79 | 92 |
| ss_hot | 4 | 2.115 | -0.8143 | 76.75 | 89.31 (2.337) | 74 | 74, 1 | -3.91 | -6.22 | 93 |
| ss_hot | 5 | -4.711 | -0.7291 | 72.99 | 84.07 (2.677) | 73 | 74, 1 | -5.15 | -7.08 | 88 |
| ff_cold | nominal | 0.100 | 0.1629 | -17.25 | 18.33 (-0.417) | 62 | 63, 1 | -4.36 | -6.95 | 128 |
| ff_cold | 1 | -2.276 | 0.1610 | -11.01 | 12.96 (-0.061) | 63 | 64, 1 | -6.76 | -8.93 | 122 |
| ff_cold | 2 | 1.210 | 0.1622 | -17.69 | 18.91 (0.094) | 62 | 63, 1 | -5.41 | -7.45 | 129 |
| ff_cold | 3 | -2.140 | 0.2351 | -20.13 | 21.26 (0.091) | 62 | 62, 0 | -3.37 | -4.43 | 119 |
| ff_cold | 4 | -2.010 | 0.1372 | -10.35 | 12.08 (-0.274) | 63 | 64, 1 | -6.22 | -8.21 | 118 |
| ff_cold | 5 | -11.673 | 0.2643 | -3.12 | 2.48 (-0.003) | 64 | 64, 0 | -3.12 | -2.48 | 96 |
| ff_hot | nominal | -4.112 | -0.4201 | 33.89 | 36.30 (0.735) | 68 | 69, 1 | -5.96 | -7.58 | 111 |
| ff_hot | 1 | -11.404 | -0.4637 | 44.26 | 51.08 (0.985) | 69 | 70, 1 | -3.98 | -6.26 | 110 |
| ff_hot | 2 | -5.412 | -0.5033 | 39.17 | 44.68 (1.382) | 69 | 69, 1 | -0.19 | -1.81 | 97 |
| ff_hot | 3 | 2.596 | -0.3206 | 18.18 | 18.12 (-0.031) | 67 | 67, 1 | -3.85 | -5.18 | 103 |
| ff_hot | 4 | -8.671 | -0.4590 | 44.83 | 52.65 (1.362) | 69 | 70, 1 | -3.92 | -5.74 | 116 |
| ff_hot | 5 | -17.369 | -0.4012 | 48.80 | 58.80 (1.772) | 70 | 70, 0 | -4.12 | -6.02 | 110 |

Every run passes. After trim the error lies between -1.5 and -8.9 ps at every corner and sample, so the worst is 8.9 ps (ff_cold, sample 1), against the 25 ps limit. It is negative everywhere and 1 to 2.5 ps below run a's balance at the same setting. The cause of that offset between the held and the free loop has not been traced. The SAR ended within 10 codes of 64 in every run (codes 62 to 74), so it used less than a sixth of the trim range each way.

Before trim, the error is 2 to 15 ps at tt, 2 to 21 ps with fb early at ff_cold, 18 to 59 ps at ff_hot and 63 to 89 ps at ss_hot. At ss_hot and ff_hot it is set by the net charge that the pumps leave on vi in a cycle in phase (-0.3 to -0.8 fC), which is several times what the static current gives (under 18 nA, or 0.35 fC a cycle). At ss_hot and in five of the six ff_hot runs the error was still rising by 0.7 to 2.7 ps a cycle at the end of run b, so those figures before trim are lower bounds. The drift of every figure after trim was below 0.5 ps a cycle.

In the first run at tt, sample 4 failed, because the operating point of its second run b segment landed on a false state with vp at 2.85 V (see Design failures). The tt rows above are from the run after the fix. In that run sample 2 ended at code 66 with the trial unit on, against 65 with it off in the first run, because the SAR model decided one trial the other way, and the rounding left 0.7 LSB of error.

The CPU times were taken with about seven loaded cores on the machine. The same run at tt took 89 CPU-seconds on a quiet machine, of which about 28 are run a, 11 the SAR model and 48 run b. Sign-off runs the bench at 4 corners with a run without mismatch and 5 samples each (24 runs), which is about 36 to 43 CPU-minutes.

## Whole SAR on transistors

`make trim` runs `benches/trim_sar.py` at tt without mismatch through `signoff sim benches/trim_long.toml trim_sar`. It does run a and the SAR model as above, then runs the logic itself in d_cosim inside the transistor deck, fed from REF_CLK, fb and the sampler's q and driving the trim DAC's code and trial inputs through 1 kOhm. The loop starts in lock at run a's balance for code 64. So that the run reaches the SAR quickly, the wrapper `benches/trim_sar_cosim.sv` cuts the bias wait to 4 cycles and the acquisition to one exact window, and SETTLE is 1. The run stops 60 cycles after LOCK.

The script also reads the sampler's q in the same run and prints `sampler_agree_pct` over every cycle beyond 5 ps, as the trim bench does. It prints the code and trial unit at LOCK (`lock_code`, `lock_trial`) and at the end of the run (`final_code`, `final_trial`).

The last run (`make trim` at tt without mismatch, schematic transistors, fb high for 4 clk periods, Ip code 4 and Ii code 5 from the pump table refitted on the pumps' gains) ran end to end in 2326 CPU-seconds over 1118 reference cycles, about 2.1 CPU-seconds a cycle. The two-run column is the trim bench's own run at tt on the same revision (`signoff sim signoff/bearclk.toml trim --corner tt --samples 0`).

| Step | Transistors, whole SAR | Two runs, bench at tt |
|---|---|---|
| Error at code 64 before the SAR (magnitude) | 9.69 ps | 7.11 ps (run b) |
| Largest mean error over 50 cycles during the search | +375.7 ps (cycles 250 to 299) | |
| SAR result | 63 | 64 (model) |
| Code and trial unit at LOCK | 63 and 0, LOCK 21.18 us after reset | 64 and 0 (model) |
| Error after LOCK (magnitude) | 0.47 ps, moving by -0.004 ps a cycle | 7.11 ps at code 64 (run b) |
| Sampler decisions beyond 5 ps that agree | 880 of 880 (100%) | 18 of 18 |

The SAR on transistors ended one code below the SAR model, on the other side of the balance, and its error after trim is the smaller. Both lie well inside the 25 ps limit. The model decides from the sign of the phase at its PFD and the transistor run from the sampler, whose zero lies within 0.1 ps of the PFD's at tt (`saff` bench), so the sampler is not the first suspect. The difference has not been traced. The first suspect is the SAR model's balance and integral gain, which come from run a's line through two charges (trim_balance_curve in `signoff/pending`).

One run at ff_hot without mismatch (`signoff sim benches/trim_long.toml trim_sar --corner ff_hot --samples 0`, commit bece7af with the DAC's cascode cancellers, schematic transistors) ran 1375 reference cycles in 2812 CPU-seconds. The SAR decided by the transistor sampler ended at code 71, the same code as the SAR model, and LOCK rose 26.32 us after reset with code 71 and the trial unit on (the model had it off). The error at code 64 before the SAR was 60.84 ps and after LOCK 0.59 ps, moving by -0.001 ps a cycle, and 859 of 859 sampler decisions beyond 5 ps agreed with the edge error (100%). The trim bench's two runs at ff_hot in the clean-clone CI run of the same commit gave 65.75 ps before trim without mismatch, and 5.6 to 8.7 ps after trim over five samples.

An earlier run on the previous pump table (Ip code 7) stopped after its transient on the interrupted-run message that ngspice prints at each `stop` (see Design failures). Its figures, taken from the finished waveform, were SAR result 63, code 63 at LOCK and -0.12 ps after trim, with 890 of 890 decisions agreeing.

## Lowest legal Ii at ff_hot

`make trim-low-ii` runs the trim bench with Ii code 5 at ff_hot without mismatch ("Design review of the bearclk plan", R10).

One run without mismatch (`make trim-low-ii`, schematic transistors) gave the following, beside the bench's own run at the same corner with Ii code 6.

| Figure | Ii code 5 | Ii code 6 |
|---|---|---|
| Static current at code 64 (nA) | -4.44 | -4.11 |
| Charge at zero skew (fC) | -0.36 | -0.42 |
| Trim LSB (nA) | 5.49 | 6.56 |
| Before trim (ps) | 39.3, still rising 0.9 ps a cycle | 36.3 |
| SAR result, code and trial at LOCK | 68, then 69 and 1 | 68, then 69 and 1 |
| After trim (ps) | -5.4 | -7.6 |
| CPU (s) | 119 | 111 |

At the lowest legal Ii the trim ends 5 codes above 64, so the residual at ff_hot is far inside the range, and the error after trim meets the limit with margin. The kit's models give the integrating node only nanoamps of leakage at 125 C (see the leakage replica notes), so this run checks the range against the pumps' own charge rather than against junction leakage.

## Tracking on transistors

`make trim-track` runs `benches/trim_track.py` without mismatch through `signoff sim benches/trim_long.toml trim_track`, at the corner given by CORNER (tt by default) and into its own folder, so that several runs can go at once. It shows the half-LSB tracking of CONFIRM and LOCKED on the circuit of the trim bench. The logic has no register setting that skips the SAR and keeps tracking, so the logic runs under the test wrapper `benches/trim_track_cosim.sv`, which skips the SAR. When the sequencer first reaches ACQUIRE, the wrapper forces it into CONFIRM for one reference cycle with the start code and trial unit, cleared vote counters and an in-range SAR, and then releases it. From there the unchanged RTL tracks on its own in the SAR test setting (votes of 32 decisions, a move after 8 agreeing votes). The wrapper prints every vote as the run goes.

The bench does run a and the SAR model as the trim bench does, and takes the balance from run a as a DAC setting in half LSB. By default the run starts one LSB from the nearest half step to that balance, so that tracking must walk two half steps back to it, from the side that keeps all three settings on one side of the carry from code 63 to 64. START sets the start setting instead, in half LSB from code 64 with the trial unit off (-2 is code 63 and -1 is code 64 with the trial unit on). The code reaches the DAC pins a cycle after the wrapper places the sequencer, so the step from the reset setting to the start setting can read as a change of the trim. Only a change after the first vote counts as a move. The loop starts in lock at run a's balance for the start setting and runs for 640 reference cycles. The error before a move is the mean error at the PFD over the 64 cycles before it, and the error after is the mean over 64 cycles from one vote after it. A move goes the right way when it is half an LSB toward less current with fb early, or toward more current with fb late. The excursion of a move is the largest departure of the error from its mean after the move, from the move to the end of that mean's window or to the next move, so it holds the move's own step as well as any kick. The bench prints `right_way_moves`, each move's excursion, `carry_moves` (the moves between codes 63 and 64) and `track_excursion_ps`, the largest excursion. The rows `trim_tracking_moves` and `trim_track_excursion` of `benches/trim_long.toml` ask for 2 moves and at most 25 ps, the static error limit.

The runs in this and the next paragraph were made on the DAC before its segment cascodes (see the trim DAC's note, Carry kicked the loop). One run at tt without mismatch (`make trim-track`, schematic transistors, oscillator with the gain of the fit on the extracted VCO, Kp 0.659 GHz/V and Ki 1.340 GHz/V at N = 20) gave the following. Run a put the balance at -1.29 half LSB from code 64 with the trial unit off, nearest to code 64 with the trial unit on, so the run started at code 65 with the trial unit on. The SAR model ended at code 64 with the trial unit off.

| Setting | Cycles | Run a balance (ps) | Mean error (ps) | Votes |
|---|---|---|---|---|
| Code 65, trial unit on (start) | 10 to 266 | -8.71 | -10.80 | 8, all 32 of 32 early after the first |
| Code 64, trial unit off (move 1 at cycle 267) | 267 to 522 | -4.91 | -7.07 after, -6.74 before move 2 | 8, all 32 of 32 early |
| Code 64, trial unit on (move 2 at cycle 523) | 523 to 640 | -1.12 | -3.16 after, -3.08 over the last 40 cycles | 3, all 32 of 32 early |

Both moves went the right way, toward less current with fb early, and each moved the error by 3.6 to 3.7 ps against the 3.8 ps that run a gives for half an LSB. The error settled within about 30 cycles of each move and drifted by less than 0.002 ps a cycle before each one. The free loop sat about 2 ps earlier than run a's balance at every setting, the same offset as in the trim bench's run b. At -3.1 ps the votes were still all early, so the sequencer stayed in CONFIRM and would next move to code 63 with the trial unit off, across the carry. The run took 2505 CPU-seconds, 2469 of them in the 640-cycle transient (3.9 CPU-seconds a cycle with the logic in the deck, on a loaded machine).

Note that the carry from code 63 to 64 kicks the loop. A second run of the bench with the start at code 63 and the trial unit off (`benches/trim_track.py --start -2 --cycles 120`, same header and netlist, 612 CPU-seconds) placed the logic there from code 64 at cycle 10. The kick pulled vi down by 1.2 mV within three cycles, and the error rose from +28 ps to +150 ps at cycle 18. It was back within 5 ps of its settled value by cycle 40 and settled at +1.1 ps, with all three votes 0 of 32 early. Move 1 above, which changes bit 0 and the trial unit, overshot its static step by only 2 ps for about 15 cycles. On transistors at tt the error is therefore +1.1 ps at code 63 with the trial unit off and -3.1 ps at code 64 with it on, so the tracking at tt was expected to dither across this carry in LOCKED, with a kick of over 100 ps at each crossing.

### Tracking across the carry

The runs below were made on the present DAC, schematic transistors without mismatch, the oscillator with the fit's gain (Kp 0.539 GHz/V and Ki 1.036 GHz/V at tt), 640 reference cycles, each with `make trim-track START=S CORNER=C`. The moves and excursions of the two tt runs and of the ff_hot run from code 63 were read again from each run's own waveform and log with the script's placement rule, which was added after they had started (their own figures counted the placement as move 1). Run a now puts the tt balance at -2.96 half LSB, next to code 63 with the trial unit on, because the segment cascodes moved the current at code 64 to +2.90 nA.

| Run | Move | Cycle | From, to (code, trial) | Error before, after (ps) | Excursion (ps) |
|---|---|---|---|---|---|
| tt, START=-1 | 1 | 267 | 64 1 to 63 0, the carry | -8.10, -4.39 | -6.92 |
| tt, START=-1 | 2 | 523 | 63 0 to 63 1 | -4.51, -1.04 | -5.26 |
| tt, START=-2 | 1 | 267 | 63 0 to 63 1 | -4.47, -1.03 | -5.21 |
| tt, START=-2 | 2 | 523 | 63 1 to 62 0 | -1.00, +2.52 | -3.11 |
| ff_hot, START=-2 | 1 | 267 | 63 0 to 64 1, the carry | +74.13, +67.90 | +7.03 |
| ff_hot, START=-2 | 2 | 523 | 64 1 to 64 0 | +68.32, +61.90 | +8.68 |
| ff_hot, START=-1 | 1 | 267 | 64 1 to 64 0 | +68.37, +61.93 | +8.73 |
| ff_hot, START=-1 | 2 | 523 | 64 0 to 65 1 | +62.28, +57.10 | +4.85 |

Every move went the right way. After a move toward less current the error first runs about 2 ps further from its new mean for some ten cycles and then settles, so the excursion holds the move's own step of about 3.5 ps. Across the carry the error ran to -11.3 ps from -8.1 ps before the move, against -6.3 ps from -4.5 ps for the move that only switched the trial unit, so the carry added about 1.5 ps. On the DAC before the change the same carry had taken the error from +28 to +150 ps. At ff_hot run a puts the balance at +12.97 half LSB, next to code 71, so both runs walk up from far below it with the error near +60 to +75 ps, and only the run from code 63 crosses the carry, upward. There the error ran 0.8 ps the wrong way before it settled, against 2.3 ps for the moves that only switched the trial unit. The largest excursion over the four runs is 8.73 ps (ff_hot, a move of the trial unit), and the largest at a carry is 7.03 ps. The runs took 1366, 1353, 1420 and 1162 CPU-seconds. The tt balance no longer lies at the carry, so the tt run from code 63 did not cross it, and at either corner the carry is crossed only once, in one direction. A loop that dithers across the carry, and mismatch samples, have not been run.

## Limitations

- The sampler's own offset against the PFD is not in the SAR model, whose sampler decides on the sign of the error at the PFD, so it does not enter `error_after_ps`. The sampler's mismatch is measured by its own bench, the transistor sampler's decisions are checked in the same runs (see Sampler agreement), and the whole SAR on transistors decides from it at tt.
- Run a holds vi at the fit's vi_lock, while a mismatch sample's own v_pref moves the lock point by a few millivolts. The replica and the trim DAC change little over that range.
- The balance is a straight line through two skews near zero, so it is least accurate far from zero. Before trim at ss_hot, where the error is 60 to 100 ps, run b started at the balance and the error still rose by 1.2 to 2.2 ps a cycle at the end, so `error_before_ps` there is a lower bound.
- The integral pump's charge rises by 9 to 12 uA x skew near zero skew, against an Ii of 6 uA, so a trim LSB moves the static error by about 7.5 ps instead of the 13.7 ps that Ii alone gives.

## Design failures

**False operating point with mismatch.** In a clean-clone CI run, run b of ff_cold sample 4 started its second setting (code 65) with vp at 3.30 V and v_pref at -1.40 V, and under the planted pump slip the spur bench's run a started at 2.92 V and -0.89 V. Gmin stepping reached these states in spite of the `.nodeset` on both nodes, and source stepping alone did not converge. Holding both nodes at vp_level through every operating point (`.ic`) removed the false states but moved run b of ff_cold sample 3 by about 70 ps in its first cycle, because v_pref then relaxes from the held level over many cycles. The benches now keep the `.nodeset` and run a deck again with the `.ic` hold only when a start is false (`checked_run` in `benches/pump_deck.py`). In run b vp_level is the sample's own v_pref from run a. With the retry, ff_cold sample 4 gave 8.26 ps after trim, and the planted slip's spur run gave -19.38 dBc at tt, so the fault is caught (`signoff sim` of the trim bench at ff_cold, and of the spur bench on a patched copy).

**False operating point in run a's DC points.** With the trim DAC's vi cascode cancellers the mismatch draws of the bias block and the proportional pump changed, and the first operating point of run a in ff_cold sample 4 converged with v_pref at -1.787 V and vp at 3.699 V. dc_64 read -129 uA and the bench gave no figure, because only the transients' start was checked and they started correctly. `open_loop_run` in `benches/pump_deck.py` now prints v_pref, vp and the current into vi after each operating point, and a point fails when v_pref lies more than 0.3 V from the fit's, vp more than 0.1 V from v_pref or the current beyond 1 uA. On such a point the bench runs a 10 ns transient with v_pref and vp held and the PFD in reset, sets a `.nodeset` on every node of the pump core from its last point, and runs run a again with plain Newton first at each operating point (`optran 1 1 1 0 1u 0`). The usual steps skip plain Newton, and gmin stepping keeps the nodesets only for its first step, so nodesets on the bias block and the pump, and then on the whole core, both landed on the same state before plain Newton was turned on. A point that is still false fails the run. In sample 4 the seeded run gave +0.612 nA at code 64 and a trim LSB of 3.383 nA, and the sample gave -8.79 ps after trim in a `signoff sim signoff/bearclk.toml trim --corner ff_cold -j 3` run (schematic, 78 CPU-seconds for that sample). A run without a false point is unchanged. `tests/test_pump_deck_log.py` checks a true and a false point, each false level alone, the point at code 96, a missing and a garbled level, the seeded nodes and a false seed.

**Biased start after a held retry.** On the trim DAC with segment cascodes, run a of ff_cold sample 2 landed on the false operating point above (vp 3.726 V, v_pref -1.812 V). The retry held both nodes at the fit's v_pref (1.0468 V), about 20 mV below the sample's own level, and on release v_pref swung to 1.165 V and vp to 1.220 V within the first cycle before both settled near 1.067 V. Run a's three cycles then read v_pref 0.86 mV high and a biased vp offset, run b started about a megahertz off, its error ran to +115 ps, still moved by 6 ps a cycle after 24 cycles, and the bench failed (`signoff sim` of the trim bench at ff_cold). After a held retry `checked_run` in `benches/pump_deck.py` now runs the deck a third time, held at the level where v_pref settled at the end of the retry (1.0673 V in that sample). The same sample then gave 4.24 ps after trim.

**Retries ran past signoff's time-out.** In the clean-clone CI run of 1d6e657 the trim bench at tt sample 1 gave no figure: signoff stopped it after 10 minutes. That sample's first run a lands on the false state (v_pref -0.884 V, vp 2.842 V) in its DC points as well as at the start of its transients, and run b starts false too. `checked_run` first ran run a twice more with the transients held, which cannot move a DC point, before the seeded run that solves it, and then ran run b a third time at a "settled" level that run b's own commands set again to run a's v_pref before each transient, so that run repeated the second. `checked_run` now checks the DC points after a false start and goes to the seeded run at once when they are false too, and skips the third run where the commands set vp_level themselves (run b, and so the spur bench's hold). In `signoff sim signoff/bearclk.toml trim --corner tt --samples 2 -j 3` (schematic) every printed figure of the nominal run and both samples was the same as before the change, and sample 1 took 256 CPU-seconds against 395.

**Each stop of the whole SAR run reads as a failure.** The first `make trim` after the resume fix ran its whole transient and wrote its waveform, but the script failed on "tran simulation interrupted", which ngspice prints at every `stop` it meets. At the LOCK stop ngspice also printed "doAnalyses: Too many iterations without convergence", and the run still resumed from that point to the second stop without a step in vi or vp. `benches/trim_sar.py` now removes exactly these two stop messages from the log before the check, fails unless it finds both, and measures the waveform in a function of its own. The fixed script has been run only on that run's log and waveform, not end to end.

**fb pulse read back from lag broke the operating point.** The first 0.88 ns fb was made by a B source from the oscillator's lag output. With any dependence on v(lag) in that source, gmin and source stepping both failed at tt, even with a far softer pulse. The pulse is now shaped inside the Verilog-A model by its `high` parameter, so the matrix has the same structure as before, and the operating point converges.

**Edges blurred by the time step.** With the default tolerances and a 200 ps largest step, ref and fb edges less than 3 ps apart fell into one time step, the up and dn widths came out equal, and the charge against skew had a dead band of 6 ps. A 20 ps step removed it at four times the cost. reltol = 1e-4 with the 200 ps step put the balance within 0.2 ps of the 20 ps run at twice the cost of the default, and the decks use it.

**Code changes lost at reset.** The first run b changed the trim code with `alter` and then ran `reset`, which restores the sources' deck values, so the second segment ran at code 64. The codes are now deck parameters set by `alterparam` before `reset`.

**Kit resistor overflow after reset.** `reset` brings back plain Newton for the operating point, and its first iterations overflowed the power in the filter resistor's model ("out of range for ^") in four of five samples at tt. `optran 0 1 1 0 1u 0` is now repeated after every reset.

**Start state of the free loop.** The first run b started vp at v_pref and vi at vi_lock, so the oscillator ran 0.4 MHz fast while vp settled, and the error jumped by 20 ps and took more than 30 cycles to return. vi now starts where the mean frequency is exact with vp's mean from run a, and the first fb edge is moved by the phase that vp gains while it settles (Kp times vp's mean offset times R Cr). An `.ic` on vp was tried first and overflowed the filter resistor's model in the operating point.

**Mismatch moves v_pref.** In a mismatch sample at tt v_pref sat 7.5 mV below the fit's, which the linear oscillator read as 4.5 MHz slow, and the error ran to 280 ps. The sample's own v_pref is now taken from run a. Its first estimate was a plain mean of unevenly spaced samples, which the PFD kicks pulled 0.4 mV low, so it is now a time average over whole cycles.

**False operating points of v_pref and vp.** In one sample at ss_hot, gmin stepping converged with v_pref at -0.91 V and vp at 2.97 V, and run a returned a charge of -473 fC a cycle. In tt sample 4 the second run b segment started with vp at 2.85 V, and the loop never locked. A `.nodeset` of v_pref and vp at the fit's v_pref now steers the operating point, both samples converge, and each run checks that vp starts within 0.1 V of v_pref.

**Hold after trim still settling at ss_hot.** Two clean-clone CI runs on the refitted loop (Ip 5, Ii 5) gave no figure for two of the 20 runs, one of them ss_hot sample 3. The line that signoff quoted, "run b, code 64 trial 0: the error still moves by +2.61 ps a cycle", is the last line of the bench's log and not its failure, because the figure before trim is never judged on its drift. The run failed on the hold after trim (code 71, trial 1), whose error still moved by -0.52 ps a cycle against the 0.5 ps limit. The two CI runs did not differ. Both stopped at the same run with the same drift, and a run of `signoff sim` at ss_hot repeated both drifts to the last digit. The bench has no unseeded or timing-dependent input: the mismatch seed is in the header, the SAR model's seed is fixed and every ngspice run uses one thread. No logged CI run on the refitted loop gave all 20 figures. The README row that calls the row met at every corner and sample agrees in its other rows with the first of the two runs (trim_step 0.0772 % at tt, model_agreement 28.9 % at ss_hot), which printed 18 of the 20 figures, so it was most likely taken from those. After trim the free loop settles 2 to 5 ps below run a's balance, where it starts, and at ss_hot that approach still has a tail after 8 cycles. `locked_run` in `benches/pump_deck.py` now holds a strict setting that still moves for 24 cycles in a second ngspice run, and the spur bench uses the same hold instead of its own. On the DAC of that time sample 3 then settled at -13.56 ps, moving by 0.02 ps a cycle, where the 8-cycle hold had read -11.6 ps.

**Expression overflow in a gmin step.** With the leakage dummies in the DAC, run b of ff_cold sample 3 stopped on "Error: 5.37461e+259, 2 out of range for ^" in the filter resistor's model. The error came from a dynamic gmin step that ngspice then dropped, and true gmin stepping converged, so the run itself was sound. `benches/pump_deck.py` now lets exactly that sequence pass, an overflow followed by the failed dynamic stepping and a completed true gmin stepping, and still fails on any other error line. The run then gave -2.44 ps after trim.
