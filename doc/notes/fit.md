# Model fit

The model fit measures every block of the loop at one corner and fills the `Fit` record (model/params.py) that the linear loop, the behavioural loop and the loop bench read. `fit_corner(environment, folder)` in model/fit.py does the measuring. It includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so it always sees the netlist that signoff makes of the listed cells at the corner, and every block takes ib, v_pref and v_preset from a real bias block. It writes its decks, logs and waveforms into the folder it is given and keeps no cache. The model bench (`model` in signoff/bearclk.toml, command `python3 model/fit.py`) calls it at each corner, prints the fitted values and the four linear loop figures, and writes the record as `fit_CORNER.json` in its run folder.

## Measurements

Five ngspice processes load the kit models once each and loop inside. Two run at a time.

| Quantity | Run | Method |
|---|---|---|
| Tuning curve of each band | fit_tune | Bias block, VCO and output buffer (clk_out 50 fF, clk_div 20 fF standing for the divider's clock gates), vp following v_pref, vi forced to 0.75 V, v_preset and 1.25 V in turn. Each band is its own transient from its own operating point, so the band bank starts from its DC state. The ring is kicked by a 10 fC differential pulse at the start of every segment, and the frequency is read from the zero crossings of outp - outn over the last 3 ns of each 5 ns segment. Slower bands get proportionally longer segments and time steps. |
| Band and vi for N x 50 MHz | (from fit_tune) | The band whose frequency at v_preset is nearest the target, as the band search with its neighbour check keeps it. vi comes from a quadratic through the band's three points. |
| Kp, Ki at N = 10 and 20 | fit_lock | At the band and vi of that N: vi - 20 mV, vi + 20 mV, then vp raised 50 mV. Ki is the vi slope, Kp the vp slope, and vi is moved onto the target on the Ki line. |
| Kp, Ki at N = 11 to 19 | (interpolated) | Ki is the slope of the band's own quadratic, scaled by the measured-to-curve ratio interpolated between N = 10 and 20. Kp over fout is interpolated in N. |
| Ip of every code | fit_blocks | The proportional pump drives vp held at v_pref by a 0 V source. A gear transient steps the code through 0 to 15, each held 150 ns idle, then 60 ns with up and 60 ns with dn asserted. Ip is the change from idle, read at the end of each state. |
| Ii of every code | fit_blocks | Operating points with up, dn and neither asserted, at the code in use for N = 20 and at code 15 (code 5 if the code in use is 12 or more), with vi held at v_preset. The other codes are on the line through those two. |
| Pump mismatch | fit_blocks | (up - dn) / mean at the codes in use for N = 20 |
| Cint | fit_blocks | AC admittance of vi at 0.4 and 2 MHz, with integral_pump, leak_replica and trim_dac on transistors and vi held at v_preset ("Design review of the bearclk plan", R1). The loop uses the 2 MHz value. |
| R, Cr | fit_blocks | AC current into vp of an idle proportional pump on a second bias block. Cr is the susceptance at 20 MHz over omega. R is the real part of the remaining series branch at 2 MHz, so it includes v_pref's own resistance near the crossover ("Design review of the bearclk plan", R11). |
| v_pref's impedance | fit_blocks | AC current into v_pref of the same block at 0.4, 2 and 10 MHz, printed only |
| Leakage | fit_blocks | Net current out of vi at the operating point, pumps idle, trim code 64 (which itself adds half an LSB into vi) |
| Trim LSB | fit_blocks | Current into vi at trim codes 96 and 32, over 64 |
| PFD overlap and delay | fit_pfd | PFD driving both pumps, ref and fb in phase from 100 ps-edge sources through `sky130_fd_sc_hd__clkbuf_4`. The second cycle gives the mean width of up and dn, and the time from the ref edge at the PFD to the up edge. |
| Charge of a cycle in phase | fit_pfd | The same run, with vp held at v_pref and vi held at the lock point of N = 20. The charge into each held node over the second cycle, less its idle current and less the fitted up and dn currents over the overlap. Printed only. The behavioural loop does not use it ("Closed loop", Step mismatch, second attempt) |
| Bias current, v_pref, v_preset | fit_blocks | Current into the proportional pump's ib, and the two levels, at the operating point |
| Coarse-path settling | fit_coarse | Integral pump, replica and trim DAC at the codes in use, vi stepped 250 mV up from v_preset in 10 ns. The time from the step until the current into vi stays within one trim LSB of its value 30 us later. Gear integration with a 10 ns step. |

The pump codes in use come from rtl/pump_codes.svh, which the control logic includes as the reset values of its pump registers.

Ii is taken from two codes because the integral pump takes over 200 ns to settle after a code step, so a stepped transient read it 3% low, and every operating point of this circuit costs about 2.5 CPU-seconds. A DC sweep of the code at tt confirmed that the code is linear: up currents of 1.002, 4.925, 7.849 and 14.640 uA at codes 1, 5, 8 and 15, so a line through codes 6 and 15 (the code in use at N = 20 and the top code) is within 0.11% at every legal code (5 to 15) and 4.4% high at code 1.

## Linear loop

The model bench evaluates the open loop of the bearclk architecture ("bearclk architecture", Loop), with the sampling delay, at N = 10 and 20. Ip and Ii are those of the codes in use for that N, Kp and Ki are measured at that N's lock point, R includes v_pref's resistance at 2 MHz, and Cint is the capacitance vi shows at 2 MHz with the replica and the trim DAC connected. It prints bw_n10_mhz, bw_n20_mhz, pm_n10_deg and pm_n20_deg, which the specification holds to 1 to 4 MHz and at least 50 deg.

## Fitted values

The values below are from the extraction of the drawn VCO after its fast-end change (a tail diode of 3.2 um and degenerated `vi` loads, see the VCO notes) and the schematics of the other blocks, each from one run of the model bench. tt, ff_cold and ff_hot come from the model bench as `make fits` runs it, and ss_cold from `make fit-crossing`, each in its own scratch copy of the tree so that they could run side by side. Kp and Ki at N = 11 to 19 are interpolated, the others measured. The records themselves are in model/fits.

At ss_hot the unchanged fit stops in its tuning run. Its operating point puts every ring node at 3.30 V, above the 1.71 V supply, where the ring stays without oscillating, so band 1 gives fewer than three crossings. The short xhigh_po source resistors of the `vi` loads make that point reachable, because the kit's model lowers their resistance steeply at a few volts across 0.7 um. The ss_hot record was therefore taken with one line added to the tuning deck of model/fit.py, `.ic` on the six ring nodes at 0.45 V, which holds them while the operating point is found (the kick then starts the ring as before). That line is not part of this revision of model/fit.py, so `make fits` does not yet reproduce the ss_hot record.

| Quantity | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| v_pref, v_preset (V) | 0.997, 0.997 | 0.946, 0.946 | 1.047, 1.047 | 1.048, 1.048 | 0.946, 0.946 |
| Bias current to a consumer (uA) | 9.84 | 10.92 | 9.89 | 15.62 | 6.68 |
| Band 0 at v_preset (GHz) | 1.174 | 0.860 | 1.814 | 1.377 | 0.976 |
| Band 15 at v_preset (GHz) | 0.263 | 0.197 | 0.483 | 0.425 | 0.176 |
| Band and vi at N = 10 (V) | 7, 0.890 | 4, 1.046 | 14, 0.995 | 12, 1.114 | 5, 0.921 |
| Band and vi at N = 20 (V) | 2, 1.032 | 0, 1.157 | 6, 1.031 | 3, 0.978 | 0, 0.950 |
| Kp, Ki at N = 10 (GHz/V) | 0.295, 0.489 | 0.135, 0.317 | 0.350, 0.585 | 0.090, 0.221 | 0.413, 0.684 |
| Kp, Ki at N = 20 (GHz/V) | 0.548, 1.054 | 0.274, 0.674 | 0.757, 1.313 | 0.278, 0.579 | 0.805, 1.325 |
| Ip at code 8 (uA) | 79.4 | 88.0 | 79.5 | 118.5 | 53.6 |
| Ii at code 5 / 8 / 15 (uA) | 4.95 / 7.87 / 14.70 | 5.48 / 8.72 / 16.28 | 4.98 / 7.93 / 14.80 | 7.91 / 12.57 / 23.44 | 3.31 / 5.28 / 9.88 |
| Ip, Ii up/dn mismatch (%) | -0.70, -0.94 | -0.50, -0.33 | -0.77, -1.51 | 0.18, -0.18 | -0.81, -1.93 |
| R with v_pref at 2 MHz (kOhm) | 8.012 | 9.097 | 6.812 | 6.777 | 9.176 |
| Cr (pF) | 2.010 | 2.270 | 1.765 | 1.763 | 2.268 |
| Cint at 0.4 / 2 MHz (pF) | 8.35 / 8.29 | 8.28 / 8.17 | 8.42 / 8.37 | 8.34 / 8.28 | 8.13 / 7.98 |
| PFD overlap, delay (ps) | 204, 169 | 249, 222 | 158, 127 | 170, 153 | 275, 200 |
| Net leakage out of vi, trim 64 (nA) | -1.83 | 0.84 | -0.97 | 8.72 | -1.42 |
| Trim LSB (nA) | 3.385 | 3.751 | 3.433 | 5.487 | 2.219 |
| Coarse-path settling to one LSB (us) | 12.8 | 13.6 | 11.5 | 9.9 | 15.5 |

With the pump table of the fit before, the model bench gave at N = 10 0.959 MHz and 47.0 deg at ff_hot, below the rows, and the new table below restores them. Each model bench run took 329 to 489 CPU-seconds of user time (the whole `signoff sim` command, timed with `/usr/bin/time`) on a machine shared with other simulations, the behavioural lock run included.

## Centring

model/pump_codes.py evaluates the linear loop for every Ip code from 1 to 15 and every legal Ii code (5 to 15) at each N and each kept corner. It keeps the pair that best holds the specification's rows with a little room (at least 51 deg and 1.05 to 3.8 MHz), then comes nearest the centring targets of at least 55 deg and 1.5 to 3 MHz (5 deg are counted against each MHz outside the window), then has the largest worst margin. The table was generated from the fits at tt, ss_hot, ff_cold, ff_hot and ss_cold.

| N | Ip code | Ii code | tt (MHz, deg) | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| 10 | 7 | 6 | 2.63, 58.5 | 1.61, 58.3 | 2.69, 60.6 | 1.22, 55.1 | 2.79, 54.0 |
| 11 | 7 | 5 | 2.61, 58.9 | 1.58, 60.7 | 2.71, 61.1 | 1.24, 59.0 | 2.77, 54.6 |
| 12 | 7 | 5 | 2.59, 58.8 | 1.60, 59.1 | 2.71, 61.8 | 1.28, 61.6 | 2.77, 54.4 |
| 13 | 7 | 6 | 2.59, 58.2 | 1.62, 57.8 | 2.77, 59.5 | 1.38, 57.1 | 2.75, 55.2 |
| 14 | 7 | 6 | 2.58, 57.5 | 1.59, 60.5 | 2.80, 59.0 | 1.45, 56.9 | 2.75, 54.8 |
| 15 | 7 | 5 | 2.55, 58.7 | 1.59, 60.9 | 2.79, 60.4 | 1.46, 60.8 | 2.73, 55.8 |
| 16 | 7 | 5 | 2.51, 60.5 | 1.60, 59.9 | 2.82, 59.8 | 1.50, 62.7 | 2.73, 55.6 |
| 17 | 7 | 5 | 2.50, 59.9 | 1.58, 62.1 | 2.81, 61.7 | 1.54, 63.9 | 2.72, 55.7 |
| 18 | 7 | 5 | 2.49, 59.6 | 1.59, 61.1 | 2.84, 61.0 | 1.61, 62.8 | 2.72, 55.6 |
| 19 | 7 | 5 | 2.47, 59.8 | 1.60, 60.3 | 2.87, 60.5 | 1.67, 62.2 | 2.71, 55.6 |
| 20 | 7 | 5 | 2.45, 59.8 | 1.61, 59.9 | 2.88, 60.6 | 1.72, 62.9 | 2.70, 55.6 |

Every corner holds the specification's rows (1 to 4 MHz, at least 50 deg) with these codes, but no code pair meets the centring targets at every corner. ff_hot sits at 1.22 to 1.50 MHz for N = 10 to 16, below the 1.5 MHz target, because Kp there is about a third of its tt value at N = 10 (0.090 against 0.295 GHz/V). ss_cold reaches only 54.0 to 55.8 deg, with about 1.4 times the tt gains and two thirds of the bias current. The targets can be closed by circuit changes only:

- Reduce the VCO's gain spread between ff_hot and the cold corners. The cause of the low gain at ff_hot was not traced; the fixed 2.3 kOhm load share, which dilutes Kp and Ki, is the first candidate.
- Flatten the bias. Ip and Ii follow the bias current, which runs from 6.7 uA (ss_cold) to 15.6 uA (ff_hot), and at ss_cold the lowest legal Ii code gives only 3.3 uA.
- One code pair can hold 1.5 to 3 MHz only if Ip R Kp varies by less than 2:1 over the corners.

Run `make fits fit-crossing pump-codes` again after any change to the VCO, the pumps or the bias, and commit the fits with the table.

## Running

| Command | Does | CPU |
|---|---|---|
| `signoff sim signoff/bearclk.toml model --corner tt` | the fit and the loop figures at one corner | 3 to 4 minutes |
| `make fits` | the model bench at tt, ss_hot, ff_cold and ff_hot, copying each record to model/fits/CORNER.json | about 13 minutes |
| `make fit-crossing` | the same at ss, -40 C and 1.71 V (model/crossing.toml), copied to model/fits/ss_cold.json | 3 minutes |
| `make pump-codes` | the pump codes per N from the kept fits, written to rtl/pump_codes.svh | 10 s |
| `python3 -m pytest tests/test_fit.py` | the measurement functions on known signals | 1 s |

The files in model/fits are generated by `make fits` and `make fit-crossing`, and rtl/pump_codes.svh by `make pump-codes`. The model bench then runs the behavioural loop from reset release with the control logic (model/behavioural.py, `lock_time`) and prints lock_time_us with the band, trim code and static error it reached.

## Planted fault

tests/faults/filter_resistor_length.patch draws the last 2 kOhm unit of the proportional filter resistor 13.2 um long instead of 1.32 um. The fault entry of signoff/bearclk.toml expects the phase_margin_n10 row to fail. Run by hand on a patched copy at tt, the model bench fitted R = 25.6 kOhm and gave 4.66 MHz and 15.0 deg at N = 10 (4.80 MHz and 13.7 deg at N = 20), so all four loop rows failed there.

## Limitations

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
