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
| Setting every tail (bias block, the ring's own mirror diode, the tail bias filter resistor) | tail sensitivity times the tail noise, with the three stages in phase | the same |

C_p and C_n are the device's noise into s1p and s1n at that phase. Stages 2 and 3 are taken as copies of stage 1, so a device of stage 1 counts three times. Slow tail noise uses the steady tail sensitivity, because the ISF's mean weighted by the pair's steering is a small difference of large terms and came out about 20 times too small in amplitude against a direct step of the bias current. Noise shared by all tails is counted near DC only, because the tail bias filter and the ring's tail mirror gates filter it at the carrier and its harmonics.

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
| `jitter_vco_ps` | Share of the ring's own devices, its mirror diode and the tail bias filter resistor included |
| `jitter_tail_bias_ps` | Share of the bias block's noise in the ring's tail current |
| `jitter_vpref_ps` | Share of v_pref's buffer and reference, seen through R |
| `jitter_resistor_ps` | Share of the filter resistor R |
| `jitter_pumps_ps` | Share of both pumps, on-state and idle |
| `jitter_replica_ps` | Share of the leakage replica and its 50x mirror ("Design review of the bearclk plan", R9) |
| `jitter_dac_ps` | Share of the trim DAC at code 64 |
| `jitter_bias_vi_ps` | Share of the bias block's noise that reaches vi through the pump, replica and DAC references |
| `vco_free_l_1mhz_dbc` | L(1 MHz) of the free ring with its tail bias |
| `band`, `vi_v`, `kp_ghz_per_v`, `ki_ghz_per_v` | Lock point |
| `ip_ua`, `ii_ua`, `r_kohm`, `cr_pf`, `cint_pf`, `overlap_ps`, `bw_mhz`, `pm_deg` | Loop at the corner, with the pumps' charge per unit skew near zero as their gains |
| `ip_static_ua`, `ii_static_ua` | The pumps' static currents, for comparison |
| `isf_s1p_rms_ps_per_fc`, `isf_s1n_rms_ps_per_fc`, `isf_s1p_mean_ps_per_fc` | ISF of stage 1, in ps per fC |
| `tail_sensitivity_ppm_per_ua` | Period change for 1 uA added to one stage's tail |
| `kick_fit_residual_ps` | rms residual of the fit of the zero crossings |
| `cpu_s` | CPU of every ngspice run |

## Results

The ring's tail gates are fed through the tail bias filter, a 13.7 um xhigh_po resistor of about 100 kOhm at tt that forms a pole near 230 kHz with the gates (see the VCO design notes, Tail bias filter). Each column is one `signoff sim signoff/bearclk.toml noise --corner CORNER` run of this revision: the extracted VCO from `make layout`, the other blocks as schematics, pump codes 7 and 5 at N = 20 from the pump table of the refit on the mended ring. doc/plots/phase_noise_tt.png is drawn from the tt column's run by benches/noise_plot.py, as `make noise-plot` does. Every jitter and phase noise figure is a model estimate.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| `jitter_ps` (limit 12, stretch 9) | 7.05 | 5.78 | 8.33 | 4.10 |
| `jitter_vco_ps` | 3.75 | 3.21 | 4.11 | 2.27 |
| `jitter_tail_bias_ps` | 4.22 | 3.07 | 5.78 | 0.48 |
| `jitter_vpref_ps` | 3.36 | 2.65 | 3.64 | 2.46 |
| `jitter_resistor_ps` | 0.93 | 0.76 | 0.92 | 0.63 |
| `jitter_pumps_ps` | 1.28 | 1.31 | 1.12 | 0.89 |
| `jitter_replica_ps` | 0.28 | 0.36 | 0.26 | 0.84 |
| `jitter_dac_ps` | 1.95 | 2.07 | 1.91 | 1.86 |
| `jitter_bias_vi_ps` | 0.25 | 0.23 | 0.28 | 0.21 |
| `vco_free_l_1mhz_dbc` | -90.6 | -95.4 | -87.0 | -100.4 |
| Band, vi (V) | 2, 1.034 | 0, 1.167 | 6, 1.032 | 3, 0.979 |
| Kp, Ki (GHz/V) | 0.529, 1.017 | 0.281, 0.692 | 0.719, 1.228 | 0.271, 0.559 |
| Ip, Ii (uA) | 69.4, 4.95 | 77.1, 5.48 | 69.6, 4.99 | 109.1, 7.91 |
| R (kOhm), Cr (pF), Cint (pF) | 8.01, 2.01, 8.29 | 9.10, 2.27, 8.17 | 6.81, 1.76, 8.37 | 6.78, 1.76, 8.28 |
| `bw_mhz`, `pm_deg` | 2.37, 60.3 | 1.65, 59.8 | 2.74, 61.5 | 1.68, 63.0 |
| `overlap_ps` | 204 | 249 | 156 | 171 |
| ISF rms of s1p, s1n (ps/fC) | 0.66, 0.78 | 0.51, 0.54 | 0.62, 0.71 | 0.42, 0.44 |
| `tail_sensitivity_ppm_per_ua` | 91.3 | 49.7 | 108.1 | 5.5 |
| `kick_fit_residual_ps` | 0.026 | 0.017 | 0.042 | 0.006 |
| `cpu_s` (ngspice) | 194 | 202 | 263 | 209 |
| CPU of the whole run (s) | 210 | 217 | 278 | 225 |

The CPU of the whole run is the user time of `signoff sim`, taken on the shared 8-core machine. It stays under 5 CPU-minutes a corner.

The row and the stretch goal of 9 ps hold at every corner. ff_cold remains the worst corner, because its tail sensitivity is the highest and its loop is the widest, and there the bias block's share (5.8 ps) is still the largest, ahead of the ring's own devices (4.1 ps) and v_pref (3.6 ps). A longer filter resistor lowers it further (9.17 ps in all at ff_cold with 17.5 um against 10.04 ps with 13.7 um, both with the earlier pump codes, see below), but it leaves the tails less settled when the band search starts. The replica's 50x mirror adds at most 0.84 ps, at ff_hot, so the coarse path's filter keeps it small ("Design review of the bearclk plan", R9).

### Before the filter

The same bench on a copy of the revision before the filter, with the diode's gate node driving the tail gates directly, gave these figures. That revision also predates the latest PFD, sampler and trim DAC changes and the refitted pump table, and ran pump codes 5 and 5 at N = 20. With the filter added, that revision gave 8.42 ps at tt, 6.88 at ss_hot, 10.04 at ff_cold and 4.92 at ff_hot, and the PFD, sampler and DAC changes alone moved these to 8.50, 6.94, 10.15 and 4.93 ps. The new pump codes widen the loop (1.65 to 2.74 MHz against 1.27 to 2.03 MHz), which removes more of the ring's and the tail's noise. At ss_hot that copy stopped at its lock point, because the first of the three tuning runs around the probed vi showed fewer than three crossings between 15.5 and 18.5 ns. On the ring before the changes for its fast end (VCO design notes, Changes to the circuit for the drawn ring), the same bench gave 15.37 ps at tt, 13.98 at ss_hot, 22.67 at ff_cold and 7.32 at ff_hot.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| `jitter_ps` | 18.08 | stopped | 23.03 | 5.02 |
| `jitter_vco_ps` | 5.39 | | 6.47 | 2.66 |
| `jitter_tail_bias_ps` | 16.52 | | 21.48 | 1.19 |
| `tail_sensitivity_ppm_per_ua` | 88.9 | | 106.7 | 3.8 |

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
| The row was missed at tt, ss_hot and ff_cold, with 22.7 ps at ff_cold, of which 20.9 ps came from the bias block | The ring's tail mirror copies the bias current's noise about 90 times into every tail. The tail gates alone filter it only above a few MHz, and the loop removes it only below its 1.5 to 2.5 MHz crossover | A 13.7 um xhigh_po resistor between the mirror diode's gate and the tail gates puts a pole near 230 kHz. With the same pump codes the bias block's share at ff_cold fell from 21.5 to 7.0 ps, and the row holds at every corner |
| The loop of the estimate crossed over at 1.50 MHz at tt, against 2.15 MHz in the model bench's fit at N = 20, and the estimate rose to 9.57 ps | The bench took the pumps' static currents (39.7 and 4.9 uA) as their loop gains, while a pump's charge per unit skew near zero is 1.4 to 1.8 times its static current ("Review of the built design", R27) | The bench runs the fit's skew sweep (`fit.skew_deck`) for the PFD overlap and takes each pump's gain from its slope within 10 ps of zero skew (57.0 and 8.9 uA at tt). The tt run then crossed over at 2.12 MHz and gave 6.75 ps (`signoff sim signoff/bearclk.toml noise --corner tt`, extracted VCO) |
