# Loop margin on transistors

The margin bench (`margin` in signoff/bearclk.toml, `python3 benches/margin.py`) builds the
linear loop of the model bench from figures measured on transistors at the corner, and
prints its crossover and phase margin at N = 10 and 20 beside the kept fit's. Its rows
`phase_margin_transistors_n10` and `_n20` ask at least 50 deg, and
`bandwidth_transistors_n10` and `_n20` ask 1 to 4 MHz.

The loop is L(s) = (Gp Kp Zp + Gi Ki Zi) exp(-s Tref/2) / (s N), with K in Hz/V, the
same form and sampling delay that model/loop_gain.py evaluates.

## Measurements

| Quantity | Runs | Method |
|---|---|---|
| Lock vi, Kp, Ki | `n10_pre0`, `n10_pre1`, `n10_0` and on (and the same for N = 20) | Bias block, drawn VCO (capacitance extraction) and output buffer, 50 fF on clk_out, 20 fF on clk_div for the divider's clock input as in the fit, and the core's wire loads on the clock path. Two 40 ns runs at the kept fit's band and lock vi give the tail gates' start kick and its share of the frequency, so the tail gates start on their secant. A level run then holds vi - 20 mV, vi + 20 mV, vp - 20 mV and vp + 20 mV, each between two holds at the centre, every level over 8 periods plus 6 ns. Each step is its level less the mean of the centres either side, so a steady drift cancels. The lock vi comes from the later centres, and the run is repeated there until it lies within 1.5 mV with the tail gates within 1 mV of their diode. |
| Trimmed code | `n10_static`, `n10_codeC` | The static current into vi at code 64 (operating point) and the kept fit's pulse charge in phase give the code for the sweep. The sweep's own cycle in phase then gives the trimmed code, the one that leaves no net charge on vi, where the SAR ends. |
| Gp, Gi | `n10_codeC`, `n20_codeC` | The core's wiring without the oscillator, buffer and divider (PFD, sampler, phase-window detector, both pumps, replica and trim DAC on the bias block), REF_CLK and fb each through a kit clkbuf_4 with 100 ps edges, vp held at v_pref and vi at the lock vi, two cycles in phase and then fb at -10, -5, 0, 5 and 10 ps. Each gain is the slope of the charge into the held node against the skew at the PFD, as in the fit. |
| Zp, Zi | `impedance_n10`, `impedance_n20` | AC into vp and then vi with the bias block, idle pumps at the codes of that N, the replica, the trim DAC at code 64, the drawn VCO and the output buffer. vi is held at the lock vi, and v_pref and vp at the fit's v_pref, each through a 1 MH choke, open at the loop's frequencies. |

The sweep runs again at the trimmed code only when it lies more than 8 codes from the
swept one, because the trim DAC only adds a steady current to the held vi. At ff_hot and
N = 10, sweeps at codes 71 and 67 gave Gi of 14.4963 and 14.4972 uA.

The divider is left out of the oscillator runs. A trial run at ff_hot with the divider
in its place showed the ring's frequency moving by about 1.5 MHz with the divider's state
within each reference cycle, which an 8 ns window reads as noise. It raised the lock vi
at N = 20 by 4.6 mV and lowered the margin by 0.1 deg, and it doubled the CPU of each run.

## Results

From the clean-clone CI run of commit 3e66794 (schematic blocks with the extracted VCO),
with Ip code 5 and Ii code 5 at N = 10 and 20.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Lock vi less the fit's, N = 10 / 20 (mV) | 28.6 / -0.9 | 38.1 / 12.2 | 32.8 / -6.6 | 15.8 / 17.3 |
| Kp, Ki at N = 10 (GHz/V) | 0.240, 0.527 | 0.146, 0.391 | 0.276, 0.488 | 0.090, 0.226 |
| Kp, Ki at N = 20 (GHz/V) | 0.501, 1.041 | 0.271, 0.709 | 0.675, 1.250 | 0.263, 0.588 |
| Gp, Gi at N = 10 (uA) | 78.3, 9.00 | 92.0, 10.32 | 76.1, 9.73 | 127.7, 14.49 |
| Gp, Gi at N = 20 (uA) | 78.2, 9.39 | 93.0, 9.03 | 76.1, 9.43 | 128.0, 14.03 |
| Trimmed code, N = 10 / 20 | 62 / 62 | 67 / 70 | 63 / 62 | 67 / 70 |
| Crossover, N = 10 / 20 (MHz) | 2.53 / 2.63 | 2.12 / 1.96 | 2.42 / 2.92 | 1.47 / 1.99 |
| Phase margin, N = 10 / 20 (deg) | 53.3 / 53.3 | 51.0 / 53.8 | 56.8 / 55.0 | 51.3 / 56.0 |
| Phase margin on the kept fit (deg) | 55.0 / 54.4 | 56.4 / 55.7 | 58.8 / 56.2 | 52.2 / 57.1 |

The transistor loop lies under the fit's at every corner. The fit takes Ki at its own
lock vi, which its 5 ns tuning segments place 16 to 38 mV low at N = 10 because they
carry the ring's start kick on the tail gates, and it takes each pump's gain at the lock
vi of N = 20 only. Where Ki and Gi rise together, as at ss_hot and N = 10, the integral
path is about 45% stronger than the fit's. In the clean-clone CI run of commit 3e66794 one
bench run took 481 to 683 CPU-seconds, 39 CPU-minutes over the four corners.

## Design notes

| What failed | Cause | Fix |
|---|---|---|
| At ff_hot and N = 20 the transistor loop gave 49.85 deg against at least 50, with 51.66 deg on the kept fit (Ip code 4, Ii code 5) | The pump table kept 1.7 deg of room on the fit there, and at the transistors' own lock vi Ki was 10% and Gi 7% above the fit's | The table is chosen with 3 deg of room on the fits at the sign-off corners, which gives Ip code 5 at N = 18 and 20. The transistor loop then gives 56.0 deg at ff_hot and N = 20, and the fits were made again at the new codes |
| Ki from levels one after another came out 0.524 and 0.553 GHz/V for 10 and 20 mV steps at ff_hot | The ring's frequency drifts by several MHz over the first 100 ns after its start, so a step read against the level before it carries the drift | Each step is read against the centres either side of it |
| The first AC run at ff_cold and N = 20 gave Zp of 19 Ohm | Gmin stepping found a state with v_pref at -1.1 V and vp 4.1 V above it | v_pref and vp are held at the fit's v_pref through chokes, and the bench fails when v_pref or vp leaves its window |
| The sweep at the code the kept fit balances was 4 codes off at N = 10 | The pulse charge in phase depends on vi, and the fit measures it at the lock vi of N = 20 | The static current at code 64 is taken at the lock vi, and the sweep's own cycle in phase gives the trimmed code |
