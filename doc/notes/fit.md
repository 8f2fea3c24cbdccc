# Model fit

The model fit measures every block of the loop at one corner and fills the `Fit` record (model/params.py) that the linear loop, the behavioural loop and the loop bench read. `fit_corner(environment, folder)` in model/fit.py does the measuring. It includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so it always sees the netlist that signoff makes of the listed cells at the corner, and every block takes ib, v_pref and v_preset from a real bias block. It writes its decks, logs and waveforms into the folder it is given and keeps no cache. The model bench (`model` in signoff/bearclk.toml, command `python3 model/fit.py`) calls it at each corner, prints the fitted values and the four linear loop figures, writes the record as `fit_CORNER.json` in its run folder and compares it with the record kept in model/fits (see Kept records).

## Measurements

Five ngspice processes load the kit models once each and loop inside. Two run at a time.

| Quantity | Run | Method |
|---|---|---|
| Tuning curve of each band | fit_tune | Bias block, VCO and output buffer (clk_out 50 fF, clk_div 20 fF standing for the divider's clock gates), vp following v_pref, vi forced to 0.75 V, v_preset and 1.25 V in turn. Each band is its own transient from its own operating point, so the band bank starts from its DC state. The ring is kicked by a 10 fC differential pulse at the start of every segment, and the frequency is read from the zero crossings of outp - outn over the last 3 ns of each 5 ns segment. Slower bands get proportionally longer segments and time steps. |
| Band and vi for N x 50 MHz | (from fit_tune) | The band whose frequency at v_preset is nearest the target, as the band search with its neighbour check keeps it. vi comes from a quadratic through the band's three points. |
| Kp, Ki at N = 10 and 20 | fit_lock | At the band and vi of that N: vi - 20 mV, vi + 20 mV, then vp raised 50 mV. Ki is the vi slope, Kp the vp slope, and vi is moved onto the target on the Ki line. |
| Kp, Ki at N = 11 to 19 | (interpolated) | Ki is the slope of the band's own quadratic, scaled by the measured-to-curve ratio interpolated between N = 10 and 20. Kp over fout is interpolated in N. |
| Static Ip of every code | fit_blocks | The proportional pump drives vp held at v_pref by a 0 V source. A gear transient steps the code through 0 to 15, each held 150 ns idle, then 60 ns with up and 60 ns with dn asserted. Ip is the change from idle, read at the end of each state. |
| Static Ii of every code | fit_blocks | Operating points with up, dn and neither asserted, at the code in use for N = 20 and at code 15 (code 5 if the code in use is 12 or more), with vi held at v_preset. The other codes are on the line through those two. |
| Pump charge against skew | fit_skew | PFD driving both pumps from ref and fb through `sky130_fd_sc_hd__clkbuf_4`, with vp held at v_pref and vi held at the lock point of N = 20, at the codes in use for N = 20. After one cycle in phase, fb is placed 0, -200, -100, -50, -20, -10, -5, -2, 2, 5, 10, 20, 50, 100 and 200 ps from ref, one reference cycle each. The skew is read at the PFD's inputs, and the charge into each held node over the cycle is taken less its idle current. |
| Pump gains (Ip, Ii of the loop) | (from fit_skew) | The slope of a line through the charges within 10 ps of zero skew, for each pump. Other codes take the ratio of gain to static current at the code in use (see Pump gains). |
| Pump mismatch | fit_blocks | (up - dn) / mean at the codes in use for N = 20 |
| Cint | fit_blocks | AC admittance of vi at 0.4 and 2 MHz, with integral_pump, leak_replica and trim_dac on transistors and vi held at v_preset ("Design review of the bearclk plan", R1). The loop uses the 2 MHz value. |
| R, Cr | fit_blocks | AC current into vp of an idle proportional pump on a second bias block. Cr is the susceptance at 20 MHz over omega. R is the real part of the remaining series branch at 2 MHz, so it includes v_pref's own resistance near the crossover ("Design review of the bearclk plan", R11). |
| v_pref's impedance | fit_blocks | AC current into v_pref of the same block at 0.4, 2 and 10 MHz, printed only |
| Leakage | fit_blocks | Net current out of vi at the operating point, pumps idle, trim code 64 (which itself adds half an LSB into vi) |
| Trim LSB | fit_blocks | Current into vi at trim codes 96 and 32, over 64 |
| PFD overlap and delay | fit_skew | The cycle in phase gives the mean width of up and dn, and the time from the ref edge at the PFD to the up edge. |
| Charge of a cycle in phase | fit_skew | The charge of the cycle in phase into each held node, less the model's own up and dn difference (the gain times the static mismatch) over the overlap. The loop bench's trimmed runs carry it as a DC current. |
| Bias current, v_pref, v_preset | fit_blocks | Current into the proportional pump's ib, and the two levels, at the operating point |
| Coarse-path settling | fit_coarse | Integral pump, replica and trim DAC at the codes in use, vi stepped 250 mV up from v_preset in 10 ns. The time from the step until the current into vi stays within one trim LSB of its value 30 us later. Gear integration with a 10 ns step. |

The pump codes in use come from rtl/pump_codes.svh, which the control logic includes as the reset values of its pump registers.

Ii is taken from two codes because the integral pump takes over 200 ns to settle after a code step, so a stepped transient read it 3% low, and every operating point of this circuit costs about 2.5 CPU-seconds. A DC sweep of the code at tt confirmed that the code is linear: up currents of 1.002, 4.925, 7.849 and 14.640 uA at codes 1, 5, 8 and 15, so a line through codes 6 and 15 (the code in use at N = 20 and the top code) is within 0.11% at every legal code (5 to 15) and 4.4% high at code 1.

## Pump gains

The loop sees each pump through the charge it delivers per unit of phase error, not through its static current. The fit therefore measures both pumps' charge against skew at the codes in use for N = 20 (fit_skew) and takes each pump's gain as the slope within 10 ps of zero skew, where a trimmed loop locks. The Fit record keeps the gain of every code in `ip_a` and `ii_a`, which the linear loop, the pump code choice and the behavioural loop use. The static currents stay in `ip_static_a` and `ii_static_a`, and the measured curve in `pump_skew_s`, `pump_charge_vp_c` and `pump_charge_vi_c`.

Close to zero skew both pumps deliver far more charge per picosecond than their static current. The slope falls back towards the static current beyond about 100 ps, so a large phase step sees a smaller gain than a locked loop does. The cause inside the pumps was not traced.

The table gives each pump's gain and static current at the codes in use for N = 20, from the model bench runs of `make fits` and `make fit-crossing` on this revision (extracted VCO, schematic pumps, PFD and bias).

| Pump at the codes in use for N = 20 | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Ip gain, code 5 (uA) | 72.9 | 89.9 | 71.9 | 120.2 | 53.2 |
| Ip static, code 5 (uA) | 49.6 | 55.0 | 49.7 | 76.2 | 33.6 |
| Ip gain over static | 1.47 | 1.63 | 1.45 | 1.58 | 1.58 |
| Ii gain, code 5 (uA) | 8.83 | 8.38 | 8.79 | 13.33 | 5.76 |
| Ii static, code 5 (uA) | 4.95 | 5.48 | 4.98 | 7.91 | 3.31 |
| Ii gain over static | 1.78 | 1.53 | 1.76 | 1.69 | 1.74 |

The charge of a cycle against skew at tt (the same run, Ip code 5, Ii code 5, vi held at 1.036 V) shows the steeper slope near zero:

| Skew at the PFD (ps) | -202 | -102 | -50 | -20 | -10 | -5 | -2 | 0 | +2 | +5 | +10 | +20 | +50 | +101 | +201 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge into vp (fC) | -13.34 | -8.26 | -5.55 | -3.88 | -3.27 | -2.92 | -2.73 | -2.56 | -2.48 | -2.22 | -1.84 | -1.06 | 0.97 | 3.69 | 8.81 |
| Charge into vi (fC) | -1.400 | -0.774 | -0.377 | -0.121 | -0.031 | 0.015 | 0.043 | 0.059 | 0.073 | 0.101 | 0.141 | 0.216 | 0.404 | 0.678 | 1.226 |

The ratio of gain to static current depends little on the code. Hand runs of the skew deck at tt (the model bench's netlist, outside signoff) gave an Ip ratio of 1.50, 1.47 and 1.44 at codes 3, 7 and 15, and an Ii ratio of 1.78, 1.84 and 1.81 at codes 5, 10 and 15. Other codes therefore take the ratio measured at the code in use. Scaled from Ip code 5, the gain of code 4 came out 0.4 to 4.8% away from its own measurement over the five corners (4.8% at ss_hot).

## Linear loop

The model bench evaluates the open loop of the bearclk architecture ("bearclk architecture", Loop), with the sampling delay, at N = 10 and 20. Ip and Ii are the pump gains of the codes in use for that N, Kp and Ki are measured at that N's lock point, R includes v_pref's resistance at 2 MHz, and Cint is the capacitance vi shows at 2 MHz with the replica and the trim DAC connected. It prints bw_n10_mhz, bw_n20_mhz, pm_n10_deg and pm_n20_deg, which the specification holds to 1 to 4 MHz and at least 50 deg.

## Fitted values

The values below come from one run of the model bench at each corner on this revision, with the drawn VCO's extraction (its fast-end change and tail bias filter, see the VCO notes) and the schematics of the other blocks. tt, ss_hot, ff_cold and ff_hot were run by `make fits` and ss_cold by `make fit-crossing`, one after the other, with the pump table below in rtl/pump_codes.svh. Kp and Ki at N = 11 to 19 are interpolated, the others measured. The records themselves are in model/fits.

The tuning deck holds the six ring nodes near their balance with `.ic` while the operating point is found (`ring_start` in model/fit.py, 0.41 to 0.49 V, the same start state as the VCO benches), and a kick then starts the ring. Without it the operating point at ss_hot put every ring node at 3.30 V, above the 1.71 V supply, where the ring never started. The short xhigh_po source resistors of the `vi` loads make that point reachable, because the kit's model lowers their resistance steeply at a few volts across 0.7 um.

| Quantity | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| v_pref, v_preset (V) | 0.997, 0.997 | 0.946, 0.946 | 1.047, 1.047 | 1.048, 1.048 | 0.946, 0.946 |
| Bias current to a consumer (uA) | 9.84 | 10.92 | 9.89 | 15.62 | 6.68 |
| Band 0 at v_preset (GHz) | 1.189 | 0.861 | 1.814 | 1.389 | 0.977 |
| Band 15 at v_preset (GHz) | 0.290 | 0.198 | 0.534 | 0.425 | 0.202 |
| Band and vi at N = 10 (V) | 8, 1.092 | 4, 1.044 | 15, 0.976 | 12, 1.102 | 5, 0.924 |
| Band and vi at N = 20 (V) | 2, 1.036 | 0, 1.157 | 6, 1.039 | 3, 0.963 | 0, 0.963 |
| Kp, Ki at N = 10 (GHz/V) | 0.252, 0.489 | 0.147, 0.327 | 0.278, 0.453 | 0.097, 0.236 | 0.386, 0.628 |
| Kp, Ki at N = 20 (GHz/V) | 0.539, 1.036 | 0.274, 0.674 | 0.725, 1.235 | 0.265, 0.541 | 0.783, 1.303 |
| Ip static at code 8 (uA) | 79.4 | 88.0 | 79.5 | 118.5 | 53.6 |
| Ii static at code 5 / 8 / 15 (uA) | 4.95 / 7.87 / 14.70 | 5.48 / 8.72 / 16.28 | 4.98 / 7.93 / 14.80 | 7.91 / 12.57 / 23.44 | 3.31 / 5.28 / 9.88 |
| Ip gain and static at code 5 (uA) | 72.9, 49.6 | 89.9, 55.0 | 71.9, 49.7 | 120.2, 76.2 | 53.2, 33.6 |
| Ii gain and static at code 5 (uA) | 8.83, 4.95 | 8.38, 5.48 | 8.79, 4.98 | 13.33, 7.91 | 5.76, 3.31 |
| Ip, Ii up/dn mismatch (%) | -0.70, -0.94 | -0.50, -0.33 | -0.77, -1.51 | 0.18, -0.18 | -0.81, -1.93 |
| R with v_pref at 2 MHz (kOhm) | 8.012 | 9.097 | 6.812 | 6.777 | 9.176 |
| Cr (pF) | 2.010 | 2.270 | 1.765 | 1.763 | 2.268 |
| Cint at 0.4 / 2 MHz (pF) | 8.34 / 8.29 | 8.28 / 8.17 | 8.41 / 8.37 | 8.33 / 8.28 | 8.13 / 7.99 |
| PFD overlap, delay (ps) | 197, 166 | 237, 221 | 157, 125 | 166, 152 | 268, 198 |
| Cycle charge into vp, vi (fC) | -2.46, 0.075 | -0.99, -0.488 | -3.23, 0.126 | -3.65, -0.601 | -0.92, 0.235 |
| Net leakage out of vi, trim 64 (nA) | -3.68 | -1.22 | -3.13 | 6.24 | -3.03 |
| Trim LSB (nA) | 3.356 | 3.720 | 3.398 | 5.452 | 2.194 |
| Coarse-path settling to one LSB (us) | 12.8 | 13.7 | 11.5 | 9.9 | 15.6 |

The records kept before this revision had gone stale against the same netlist, which the kept-record rows below now catch. The fresh fits moved Kp at N = 10 from 0.295 to 0.252 GHz/V at tt and lock vi at N = 20 by 3.7 mV at tt and 15 mV at ff_hot. Each model bench run took about 250 to 300 CPU-seconds, of which the behavioural lock run took 56 to 82.

## Centring

model/pump_codes.py evaluates the linear loop for every Ip code from 1 to 15 and every legal Ii code (5 to 15) at each N and each kept corner. It keeps the pair that best holds the specification's rows with room (at least 53 deg at the sign-off corners, 51 deg at ss_cold, and 1.05 to 3.8 MHz), then comes nearest the centring targets of at least 55 deg and 1.5 to 3 MHz (5 deg are counted against each MHz outside the window), then has the largest worst margin. The sign-off corners keep 3 deg because the margin bench's loop on transistors lies under the fit's (see the loop margin notes), and ss_cold keeps 1 deg for the run-to-run spread of a fit. The table was generated from the fits at tt, ss_hot, ff_cold, ff_hot and ss_cold (`make pump-codes`).

| N | Ip code | Ii code | tt (MHz, deg) | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| 10 | 5 | 5 | 2.46, 55.0 | 2.00, 56.4 | 2.28, 58.8 | 1.47, 52.2 | 2.96, 51.2 |
| 11 | 5 | 5 | 2.46, 55.8 | 1.98, 56.8 | 2.36, 57.7 | 1.52, 52.3 | 2.98, 50.7 |
| 12 | 5 | 5 | 2.48, 55.2 | 1.99, 55.2 | 2.44, 57.1 | 1.56, 52.7 | 2.99, 50.2 |
| 13 | 5 | 5 | 2.50, 55.2 | 1.97, 56.1 | 2.48, 57.8 | 1.61, 53.0 | 2.95, 52.1 |
| 14 | 5 | 5 | 2.52, 54.9 | 1.97, 55.0 | 2.56, 56.9 | 1.64, 53.7 | 2.96, 51.6 |
| 15 | 5 | 5 | 2.55, 53.9 | 1.93, 56.9 | 2.63, 56.4 | 1.68, 54.6 | 2.97, 51.4 |
| 16 | 5 | 5 | 2.52, 56.4 | 1.94, 55.8 | 2.70, 55.7 | 1.69, 56.8 | 2.98, 51.1 |
| 17 | 5 | 5 | 2.55, 55.4 | 1.89, 58.1 | 2.78, 55.1 | 1.76, 55.2 | 2.98, 51.2 |
| 18 | 5 | 5 | 2.58, 54.6 | 1.90, 57.0 | 2.79, 57.3 | 1.79, 56.6 | 2.99, 50.9 |
| 19 | 5 | 5 | 2.59, 54.8 | 1.90, 56.2 | 2.87, 56.5 | 1.85, 55.7 | 2.99, 50.9 |
| 20 | 5 | 5 | 2.61, 54.4 | 1.89, 55.7 | 2.93, 56.2 | 1.87, 57.1 | 3.00, 50.7 |

Ip code 5 and the lowest legal Ii code hold at every N. On the fits every sign-off corner holds the specification's rows (1 to 4 MHz, at least 50 deg) by 2.2 deg at the least (ff_hot, N = 10), and ss_cold, which is not a sign-off corner, falls to 50.2 deg at N = 12. The 53 deg room is not reached at ff_hot for N = 10 to 12, where no pair does better without taking ss_cold under 51 deg. No code pair meets the centring targets at every corner. ff_hot sits at 1.47 MHz at N = 10, and the phase margin is 50.2 to 52.1 deg at ss_cold, 52.2 to 57.1 deg at ff_hot and 53.9 to 56.4 deg at tt. Ii is already at its lowest legal code, which gives 1.5 to 1.8 times its static current in the loop. A larger Ip lifts the margin at ff_hot but costs it at ss_cold, where the sampling delay dominates. Ip code 6 at N = 10 gives about 57 deg at ff_hot, and about 3.5 MHz and 48 deg at ss_cold. The targets can be closed by circuit changes only:

- Lower the integral pump's gain at its lowest legal code, or its excess over the static current near zero skew.
- Reduce the VCO's gain spread between ff_hot and the cold corners. The cause of the low gain at ff_hot was not traced, and the fixed 2.3 kOhm load share, which dilutes Kp and Ki, is the first candidate.
- Flatten the bias. Ip and Ii follow the bias current, which runs from 6.7 uA (ss_cold) to 15.6 uA (ff_hot).

Run `make fits fit-crossing pump-codes` again after any change to the VCO, the pumps or the bias, and commit the fits with the table. When the table's N = 20 codes change, run `make fits fit-crossing` once more, because the fit measures the pumps at those codes.

## Kept records

The trim, spur and tracking benches do not fit the loop themselves. They read the record of their corner from model/fits (`corner_fit` in benches/pump_deck.py) for the oscillator's Kp, Ki, band and lock vi at N = 20, v_pref, v_preset, the Ip gain of the code in use, the filter, Cint and the PFD timing. The model bench fits the loop at every sign-off corner in CI, so it compares its fresh fit with the kept record on exactly those fields and prints the largest differences.

| Figure | Fields | Row | Limit |
|---|---|---|---|
| `record_drift_pct` | Kp, Ki, Ip gain, R, Cr, Cint, PFD overlap and delay (relative change), and the Ip mismatch (change in percent of Ip) | `record_drift` | at most 5% |
| `record_drift_mv` | lock vi at N = 20, v_pref, v_preset | `record_drift_levels` | at most 2 mV |
| `record_band_changes` | band kept for N = 20 | `record_band` | 0 |

The limits follow from what those benches can bear. The steady static error in the trim bench is set by the charge balance on vi, which Kp and Ki do not enter, while the spur scales with them, so 5% moves the spur figure by 0.4 dB and the loop's crossover in those benches by about 5%. Lock vi sets where the trim bench measures the pumps' charge and the static current. The charge into vi of a cycle in phase moved by about 2.4 fC a volt at ss_hot (closed loop notes, Step mismatch, second attempt), so 2 mV moves the measured balance by about 0.5 ps, under a tenth of a trim step. 2 mV is also the agreement that the design review asks between the fit's lock vi and the transistors ("Review of the first loop", R20).

The same bench prints which field differs most, and `make fits` then renews the records. A run of `make fits` reports the rows as missed while it compares with the records it is about to replace, which is expected.

The pump code table is checked by its own bench, `pump_table` (`python3 model/pump_codes.py --check`), which evaluates the choice on the kept fits of tt, ss_hot, ff_cold, ff_hot and ss_cold and prints `pump_table_changes`, the number of N whose codes in rtl/pump_codes.svh differ. Its row allows none. One run evaluates every corner's fit in about 4 CPU-seconds. The ss_cold record, which only the pump table reads, is compared with a fresh fit only when `make fit-crossing` runs the model bench at that corner.

## Running

| Command | Does | CPU |
|---|---|---|
| `signoff sim signoff/bearclk.toml model --corner tt` | the fit, the loop figures, the kept-record comparison and the lock run at one corner | about 5 minutes |
| `signoff sim signoff/bearclk.toml pump_table` | the pump table against the kept fits | 4 s |
| `make fits` | the model bench at tt, ss_hot, ff_cold and ff_hot, copying each record to model/fits/CORNER.json | about 20 minutes |
| `make fit-crossing` | the same at ss, -40 C and 1.71 V (model/crossing.toml), copied to model/fits/ss_cold.json | about 4 minutes |
| `make pump-codes` | the pump codes per N from the kept fits, written to rtl/pump_codes.svh | 10 s |
| `python3 -m pytest tests/test_fit.py` | the measurement functions on known signals, the record comparison and the table check | 8 s |

The skew run takes 25 to 35 CPU-seconds of the fit. The loop bench calls the same fit, so it pays the same.

The files in model/fits are generated by `make fits` and `make fit-crossing`, and rtl/pump_codes.svh by `make pump-codes`. The model bench then runs the behavioural loop from reset release with the control logic (model/behavioural.py, `lock_time`) and prints lock_time_us with the band, trim code and static error it reached.

## Planted faults

tests/faults/filter_resistor_length.patch draws the last 2 kOhm unit of the proportional filter resistor 13.2 um long instead of 1.32 um. The fault entry of signoff/bearclk.toml expects the phase_margin_n10 row to fail. Run by hand on a patched copy at tt, the model bench fitted R = 25.6 kOhm and gave 4.66 MHz and 15.0 deg at N = 10 (4.80 MHz and 13.7 deg at N = 20), so all four loop rows failed there.

tests/faults/integral_load_resistor.patch draws the source resistors of the ring's integral loads 0.77 um long instead of 0.7 um in layout/vco.tcl, and its fault entry rebuilds the layout (`make layout`) so that the extraction sees it. It expects the record_drift row to fail. Run by hand on a patched copy at tt against the kept records of this revision, the model bench fitted Ki at N = 10 5.4% low in the same band (0.462 against 0.489 GHz/V). The slower ring moved N = 20 from band 2 to band 1, where Ki is 0.812 GHz/V against the kept 1.036 and lock vi 104 mV lower, so record_drift (27.6%), record_drift_levels and record_band all failed while the loop rows held. With 0.9 um the same run moved Ki at N = 20 by 27% and also failed all three. The fault reruns the model bench at every sign-off corner, which adds about 20 CPU-minutes and a layout build to a whole sign-off run.

## Limitations

- The pump gains are measured at the codes in use for N = 20 only, and at that N's lock vi. Other codes take the same ratio to their static current, which can be about 5% off (Pump gains). The table uses Ip code 5 and Ii code 5 at every N, which the kept fits measure.
- The gain window is taken on the skew at the PFD's inputs. At ff_cold the nominal 10 ps steps arrive as 11.1 ps there, so the slope comes from the five points within 5.2 ps.
- Kp and Ki are measured only at N = 10 and 20. The other N take interpolated gains, and the centring at those N is as good as that interpolation.
- The tuning frequency creeps by about 0.03% a nanosecond after each step, so Ki and Kp from 5 ns segments carry an error near 2 to 3%.
- ff_cold needs vi at 0.857 V for N = 10 in band 15, 190 mV from v_preset, because the slowest band at v_preset is 0.596 GHz.

## Design notes

| What failed | Cause | Fix |
|---|---|---|
| Each DC sweep point of the pumps took about 3 CPU-seconds, 180 s for the whole fit | Newton never converged from the previous point in this circuit, so every point fell back to gmin stepping (about 640 iterations a point) | The proportional pump is stepped in a transient, and the integral pump and trim DAC use a few operating points |
| Integral pump currents 3% low, and i(vi) ringing by 1 uA | The integral pump takes over 200 ns to settle after a code step, and trap rings on the forced node | Ii from operating points at two codes, and the stepped transient uses gear |
| Tuning runs read 2% apart for the same band and vi | With the band bank's off plates floating, the frequency depended on the bands run before | Every band runs from its own operating point |
| The coarse path seemed to leave about 1 uA on vi for over 40 us after a 250 mV step, with the opposite sign at a 1 us step | Trap rang on the forced vi node at long time steps | Gear with a 10 ns step gives a clean decay (-146 nA after the step, -83 nA 2 us later at tt) |
| Slow bands at ss_cold gave fewer than three crossings in a window | Segments were too short for a 0.2 GHz ring | Segment length and time step scale with the band (1 + 0.15 x band) |
| The linear loop, the pump code table and the behavioural loop took the pumps' static currents as their gains ("Review of the built design", R27). With the gains the old table gave 4.01 MHz at N = 20 at ff_cold, above the bandwidth row | Near zero skew both pumps deliver 1.4 to 1.8 times their static current per unit skew | The fit measures the charge against skew and takes the slope near zero (Pump gains), and the table was chosen again on those gains |
| Pulse charges of the in-phase cycle 0.22 fC (vp) and 0.014 fC (vi) away from a 5 ps step, in a hand run at tt with a 20 ps maximum step | ngspice's default truncation tolerance let the step grow across the pump's fast current edges | `trtol=1` with a 50 ps maximum step, within 0.05 and 0.002 fC of the 5 ps run at 15% of its CPU |
| At ff_cold the skew run started with v_pref at -0.98 V and 2.7 mA into the held vp | Under sign-off's start-up settings gmin stepping found a false state, which `.nodeset` did not avoid | v_pref is held by `.ic` through the operating point, three cycles in phase come before the measured ones, and the fit fails when more than 1 uA flows into a held node before the pulses |
| The in-phase cycle, measured first, read 0.6 to 1 fC into vp off its neighbours at ss_hot and ff_cold | The bias was still settling from the `.ic` release. At ff_cold the idle current into vp drifted from +11 to -6 nA across that cycle | The skews run in ascending order, so zero skew is measured in the middle of the sweep |
