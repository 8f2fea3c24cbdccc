# Jitter estimate

The noise bench (`benches/noise.py`, bench `noise` of `signoff/bearclk.toml`) estimates the integrated jitter of the locked loop at 1.0 GHz (N = 20) from 10 kHz to 25 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure it prints is an estimate built from simulated sensitivities and device noise, and the bench's log says so. The VCO is its Magic extraction from the sign-off netlist. Every other block is its schematic with estimated wire loads, fed by the bias block at the corner. You can run it at one corner with `signoff sim signoff/bearclk.toml noise --corner tt`, and `make noise-plot` runs it at tt and draws doc/plots/phase_noise_tt.png.

## Method

The bench measures everything it needs at the corner and keeps no cache. Two chains of ngspice runs go in parallel, each run in its own process.

| Step | Run | What is measured |
|---|---|---|
| Band search | fit_search_B | The logic's binary search at v_preset for 1.0 GHz, then the neighbour on the other side of the target. Bias block, VCO and output buffer (clk_out 50 fF, clk_div 20 fF), vp following v_pref. |
| Lock point | fit_probe, fit_lock | In the kept band, a probe 100 mV from v_preset towards the target gives a first vi. The model fit's three segments around it (vi 20 mV either side, then vp raised 50 mV) give Ki, Kp and the vi for 1.0 GHz, with `fit.run_tuning` and `fit.ki_kp`. |
| Kick response | fit_kicks | The ring at that vi with 24 kicks of 2 fC from 8.5 ns, once the ring has settled from its start kick, alternately into s1p and s1n, 2 periods and 1/24 of a period apart, so each node is kicked at 12 phases. The lasting shift of the output's zero crossings after each kick gives the ISF of both nodes of the first stage. A 20 uA step into the first stage's tail at the end of the run gives the ring's steady tail sensitivity. |
| Frozen ring | fit_frozen | The six ring nodes are held at their voltages at 12 phases of the last period before the first kick, and a .noise run senses the noise current into s1p and into s1n. Every device's contribution is kept. |
| Filter | fit_filter | Both pumps at the N = 20 codes of rtl/pump_codes.svh, the replica and the DAC at code 64 on one bias block. Operating points with up, dn and neither asserted give Ip and Ii. An AC run gives R and Cr of the free filter and Cint at 2 MHz, as the model fit defines them. .noise gives the open-loop voltage noise of vp and the noise current into vi held at v_preset, with the pumps idle and with both pumps on. |
| Pump on-time | fit_pfd | The PFD overlap at zero phase error, from the model fit's PFD run. |

The kicks and the tail step are test stimuli placed on ring nodes by the bench, and are no part of the IP. The kick transient uses trap with 100 steps a period (see Checks outside the bench).

### From device noise to phase noise

The lasting shift per kick charge is the ISF h(θ) of a node in seconds per coulomb. A noise current i into that node moves the ring's time error x at dx/dt = h(θ) i. The phase noise of the free ring is S_φ(f) = (f0/f)^2 S_r(f), where S_r is the PSD of that rate error. Each device's contribution is weighted by the ISF at every sampled phase.

| Device | White noise | Flicker noise |
|---|---|---|
| On a ring node of stage 1 (loads, cross-coupled pair, load resistors, band bank) | mean square over the phases of h_p sqrt(C_p) ± h_n sqrt(C_n), the minus sign for the input pair and the band switch | square of the mean of the same |
| In stage 1's tail (tail sources, band current switches) | as on a ring node, with a plus sign | tail sensitivity times the tail noise, squared |
| Setting every tail (bias block, the ring's own mirror diode) | tail sensitivity times the tail noise, with the three stages in phase | the same |

C_p and C_n are the device's noise into s1p and s1n at that phase. Stages 2 and 3 are taken as copies of stage 1, so a device of stage 1 counts three times. Slow tail noise uses the steady tail sensitivity, because the ISF's mean weighted by the pair's steering is a small difference of large terms and came out about 20 times too small in amplitude against a direct step of the bias current. Noise shared by all tails is counted near DC only, because the ring's tail mirror gates (about 7.5 pF, estimated from the device sizes) filter it at the carrier and its harmonics.

The loop is the linear loop of the model (model/loop_gain.py) with the measured Ip, Ii, R, Cr, Cint, Kp and Ki at N = 20, and each source reaches the output through its own path.

| Source | Enters as | Free-running phase PSD |
|---|---|---|
| Ring and tail | rate error S_r | (f0/f)^2 S_r |
| Proportional pump, filter resistor, v_pref | open-loop voltage noise of vp | (Kp/f)^2 S_v |
| Integral pump, replica, DAC, their bias | current noise into vi | (Ki/f)^2 S_i / (2 pi f Cint)^2 |

Every free-running PSD is multiplied by |1/(1 + L)|^2. The pumps' on-state noise counts for the overlap of every cycle, its white part weighted by the duty (overlap / 20 ns) and its flicker part by the duty's square. The idle noise counts for the rest of the cycle. The jitter of a source is the square root of its phase PSD integrated from 10 kHz to 25 MHz (each grid interval taken as a power law, 10 points a decade), divided by 2 pi f0. The total is the sum of the sources in quadrature. The arithmetic is in model/jitter.py and its cases are in tests/test_jitter.py and tests/test_noise_bench.py.

### Kit resistor bodies

The body of the kit's xhigh_po resistor is an expression of its own voltage, which ngspice gives no noise, so a 2.3 kOhm load resistor reads about 16 times too quiet. The bench places a 10 GOhm resistor across every kit xhigh_po resistor in its own copy of the netlist and scales that probe's contribution by the ratio of 10 GOhm to the body's small-signal resistance. The body resistance comes from the kit's own equation with the corner's sheet resistance and its temperature coefficients. The probe loads the 1.6 MOhm replica filter resistor by 0.02%.

## Figures

| Figure | Meaning |
|---|---|
| `jitter_ps` | Integrated jitter at 1.0 GHz, 10 kHz to 25 MHz, estimate |
| `jitter_vco_ps` | Share of the ring's own devices |
| `jitter_tail_bias_ps` | Share of the bias block's noise in the ring's tail current |
| `jitter_vpref_ps` | Share of v_pref's buffer and reference, seen through R |
| `jitter_resistor_ps` | Share of the filter resistor R |
| `jitter_pumps_ps` | Share of both pumps, on-state and idle |
| `jitter_replica_ps` | Share of the leakage replica and its 50x mirror ("Design review of the bearclk plan", R9) |
| `jitter_dac_ps` | Share of the trim DAC at code 64 |
| `jitter_bias_vi_ps` | Share of the bias block's noise that reaches vi through the pump, replica and DAC references |
| `vco_free_l_1mhz_dbc` | L(1 MHz) of the free ring with its tail bias |
| `band`, `vi_v`, `kp_ghz_per_v`, `ki_ghz_per_v` | Lock point |
| `ip_ua`, `ii_ua`, `r_kohm`, `cr_pf`, `cint_pf`, `overlap_ps`, `bw_mhz`, `pm_deg` | Loop at the corner |
| `isf_s1p_rms_ps_per_fc`, `isf_s1n_rms_ps_per_fc`, `isf_s1p_mean_ps_per_fc` | ISF of stage 1, in ps per fC |
| `tail_sensitivity_ppm_per_ua` | Period change for 1 uA added to one stage's tail |
| `kick_fit_residual_ps` | rms residual of the fit of the zero crossings |
| `cpu_s` | CPU of every ngspice run |

## Results

Each column is one `signoff sim signoff/bearclk.toml noise --corner CORNER` run of this revision: the extracted VCO from `make layout`, the other blocks as schematics, pump codes 5 and 5 at N = 20. The tt column is the run that `make noise-plot` made for doc/plots/phase_noise_tt.png. Every jitter and phase noise figure is a model estimate.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| `jitter_ps` (limit 12, stretch 9) | 15.37 | 13.98 | 22.67 | 7.32 |
| `jitter_vco_ps` | 5.02 | 4.69 | 6.70 | 3.35 |
| `jitter_tail_bias_ps` | 13.54 | 12.31 | 20.93 | 4.97 |
| `jitter_vpref_ps` | 4.35 | 3.52 | 4.72 | 3.28 |
| `jitter_resistor_ps` | 1.20 | 1.03 | 1.20 | 0.83 |
| `jitter_pumps_ps` | 1.38 | 1.48 | 1.24 | 0.97 |
| `jitter_replica_ps` | 0.36 | 0.45 | 0.34 | 0.97 |
| `jitter_dac_ps` | 2.33 | 2.48 | 2.34 | 2.09 |
| `jitter_bias_vi_ps` | 0.17 | 0.15 | 0.19 | 0.14 |
| `vco_free_l_1mhz_dbc` | -81.4 | -84.2 | -76.6 | -91.6 |
| Band, vi (V) | 2, 1.020 | 0, 1.164 | 7, 1.030 | 3, 1.016 |
| Kp, Ki (GHz/V) | 0.640, 1.267 | 0.368, 0.938 | 0.882, 1.637 | 0.336, 0.613 |
| Ip, Ii (uA) | 49.6, 4.95 | 55.0, 5.48 | 49.7, 4.99 | 76.2, 7.91 |
| R (kOhm), Cr (pF), Cint (pF) | 8.01, 2.01, 7.98 | 9.10, 2.27, 7.86 | 6.81, 1.76, 8.06 | 6.78, 1.76, 7.92 |
| `bw_mhz`, `pm_deg` | 2.13, 57.8 | 1.62, 54.3 | 2.48, 58.7 | 1.52, 58.5 |
| `overlap_ps` | 199 | 243 | 164 | 176 |
| ISF rms of s1p, s1n (ps/fC) | 0.83, 0.87 | 0.63, 0.64 | 0.76, 0.86 | 0.51, 0.53 |
| `tail_sensitivity_ppm_per_ua` | 99.1 | 67.4 | 141.6 | 21.7 |
| `kick_fit_residual_ps` | 0.023 | 0.018 | 0.051 | 0.009 |
| `cpu_s` (ngspice) | 151 | 144 | 178 | 160 |
| CPU of the whole run (s) | 176 | 158 | 197 | 180 |

The CPU of the whole run is that of `signoff sim` (at tt, of `make noise-plot` with its setup and layout steps), taken with about nine loaded cores on the 8-core machine. It stays under 4 CPU-minutes a corner. The kick transient costs about 35% of it and the frozen .noise runs about 15%.

The row is missed at tt, ss_hot and ff_cold, and the stretch goal of 9 ps holds only at ff_hot. The bias block's noise current dominates at every corner. The ring's mirror copies it about 90 times into every tail, and the tail gates filter it only above a few MHz (in the frozen .noise runs at tt its rate error falls by a factor of 30 in power from 1 to 10 MHz), while the loop removes it only below its 1.5 to 2.5 MHz crossover. ff_cold is worst, because its tail sensitivity is the highest (141.6 ppm per uA) and its loop is widest. A low-pass filter on the ring's tail gate line well inside the loop bandwidth, or a quieter reference, is needed before the row can hold. Without the tail share the estimate would be 8.7 ps at ff_cold. The replica's 50x mirror adds at most 0.97 ps, at ff_hot, so the coarse path's filter keeps it small ("Design review of the bearclk plan", R9).

## What the estimate leaves out

- The ISF is measured on stage 1 only. Stages 2 and 3 are taken as its copies, so the output buffer's load on stage 3 and the buffer's own noise are left out.
- Noise sources are taken as independent. The bias block's noise reaches the ring's tails, v_pref and the pumps' references at once, and that correlation is ignored.
- The pumps' noise is the static noise of their on and idle states. The noise of switching (charge sharing and injection) and the PFD's own timing noise are left out, as are the divider, the output buffer, the sampler and the reference clock.
- The kit's models give no gate current noise (the igs, igd and igb terms read zero), and the xhigh_po body has no flicker noise in them.
- The ring's devices are held at 12 phases of one period, and the ISF is read at those phases by linear interpolation between the kicked phases.
- The filter's noise is taken with vi held at v_preset, not at the lock vi.

## Checks outside the bench

**Time step.** The kick transient at tt in band 2 with vi at 1.019 V was run with 10 ps and with 5 ps steps (100 and 200 steps a period). The ISF's rms over the 24 kicks differed by 0.3% and its mean by 2.5%, and each 5 ps run costs twice the CPU, so the bench uses 100 steps a period.

**Tail sensitivity.** At tt in band 2 with vi at 1.0197 V, drawing 0.1 uA (1%) less through the ring's bias input raised the frequency by 0.32%. That is about 120 ppm per uA of one stage's tail, against the 99.1 ppm per uA that the bench's tail step gives.

**Kick spacing.** A copy of the bench with 3 periods between kicks and 2 periods of settling, run once at ff_cold outside CI with the kicks from 6.5 ns, gave 22.78 ps against the 22.71 ps of the same bench with 2 periods and 1 period, and moved the ring's share from 6.80 to 7.11 ps.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| The first kicks read 2 ps more shift than later kicks at the same phase, and the fit's residual was 0.27 ps at tt | The ring's period was still settling from its start kick (at ff_cold it runs 25% fast for its first 3 ns), which a quadratic drift could not follow. With kicks from 6.5 ns, ff_cold still left 0.21 ps and its two nodes' ISF differed by a factor of 2 | Kicks start at 8.5 ns, the fit starts at 5 ns and allows a cubic drift. The residual is 0.05 ps or less at every corner, and ff_cold's total moved by 0.2% |
| The tail bias share came out 71 ps, then 0.75 ps | White noise shared by every tail was counted at the carrier's harmonics, where the mirror gates filter it, and then the ISF's weighted mean nearly cancelled | Shared noise counts near DC only, and slow tail noise uses the measured tail sensitivity, which agrees with a direct bias step within 20% |
| Load and filter resistors read 16 times too quiet | ngspice gives the kit xhigh_po body no noise | Noise probes across every kit resistor (see Kit resistor bodies) |
