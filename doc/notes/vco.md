# VCO design notes

The VCO is a three-stage differential ring. Each stage has a pfet input pair on a pfet tail, which is mirrored from the current that the bias block sinks from `ib` (10 uA nominal, 6.7 to 15.6 uA over the corners). The stage output is pulled to vssa by four elements in parallel: an nfet_01v8_lvt load gated by `vp`, a wider one gated by `vi`, a fixed xhigh_po resistor and a weak cross-coupled nfet. Frequency follows the load conductance over the node capacitance, so it rises with `vp` and with `vi`. The resistor carries about three quarters of the load conductance at the balance point, which keeps Kp and Ki within a factor of two of their plan values.

Each stage output pair carries a 4-bit bank of cap_mim_m3_1 capacitors. Each bit places one capacitor from each output to its own plate node, and one nfet switch joins the two plate nodes. For the differential signal the middle of the switch is a virtual ground, so each side sees only half of the switch resistance. Two weak nfet pull-downs hold the plates at vssa while the bit is on, and two pfets gated by the same bit hold them at vdda while it is off. The holders are minimum width and 4 um long, near 250 kOhm at tt, so an off bit adds under 5 uS to a ring node. The model puts about half of an on holder's channel capacitance on its plate, some 7 fF, so each off bit also adds that much to its node, and the top band steps are sized with it. Band 0 adds no capacitance and is the fastest.

The band code also steps the tail current. `band2` adds 25% and `band3` adds 50% through pfet switches. In this ring more tail current gives more swing, pushes the loads out of triode and lowers the frequency, so the steps stretch the slow end of the range without widening the top steps.

## Ports

| Port | Direction | Use |
|---|---|---|
| vp | in | proportional control, rests at v_pref (5/9 of vdda, 0.946 to 1.048 V) |
| vi | in | integral control, window 0.75 to 1.25 V, preset to v_preset |
| band3..band0 | in | binary band code, 1 = added capacitance |
| ib | in | bias current sunk by the bias block, terminated in a pfet diode |
| outp, outn | out | ring output to the output buffer, 0.9 to 1.9 V peak to peak differential in band 7 across corners, common mode near 0.35 V |
| vdda, vssa | supply | analog supply |

## Results

The table gives the VCO testbench on the schematic with estimated wire loads, run with `signoff sim signoff/bearclk.toml vco --corner C`. The ss_cold column is the ss_hot corner with `--at temp=-40`, that is ss at -40 C and 1.71 V. `ib` and `v_pref` come from the bias block at the corner, and the lock points use the band that the search keeps (the one whose frequency at v_preset is nearest the target). Kp and Ki are taken by steps of 10 mV on either side of the lock point.

| Figure | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| ib_ua | 9.81 | 10.91 | 9.89 | 15.61 | 6.67 |
| v_pref_v | 0.996 | 0.946 | 1.046 | 1.048 | 0.945 |
| fmin_ghz | 0.248 | 0.188 | 0.445 | 0.408 | 0.165 |
| fmax_ghz | 2.052 | 1.369 | 3.131 | 1.958 | 2.090 |
| overlap_min_pct | 64.5 | 47.9 | 76.1 | 44.8 | 74.6 |
| reach_up_min | 1.64 | 1.18 | 1.51 | 0.70 | 3.14 |
| reach_down_min | 0.96 | 0.57 | 1.46 | 0.88 | 1.01 |
| band_1g0 | 3 | 0 | 8 | 4 | 2 |
| vi_1g0_v | 0.972 | 0.807 | 1.085 | 1.033 | 0.981 |
| kp_1g0_ghz_per_v | 0.557 | 0.295 | 0.730 | 0.248 | 0.881 |
| ki_1g0_ghz_per_v | 1.148 | 0.486 | 1.585 | 0.502 | 2.075 |
| band_0g5 | 9 | 4 | 15 | 13 | 7 |
| vi_0g5_v | 1.000 | 0.887 | 0.859 | 1.062 | 0.925 |
| kp_0g5_ghz_per_v | 0.289 | 0.166 | 0.354 | 0.095 | 0.349 |
| ki_0g5_ghz_per_v | 0.623 | 0.327 | 0.532 | 0.198 | 0.737 |
| idd_1g0_ma | 2.27 | 2.54 | 3.26 | 4.56 | 1.46 |
| startup_swing_v (band 7) | 0.72 | 1.21 | 0.40 | 0.99 | 0.57 |
| startup_f_ghz (band 7) | 0.612 | 0.350 | 1.093 | 0.770 | 0.441 |
| CPU minutes | 11.2 | 10.6 | 7.7 | 6.6 | 7.5 |

The least reach down is always the step from band 3 to band 4, where `band2` adds both capacitance and tail current (0.57 at ss_hot). The least reach up is the step from band 4 to band 3 (0.70 at ff_hot). Every band meets the 0.55 rule at the five corners with the bias block's levels, so no device was changed for it. The vi needed for 1.0 GHz stays inside the window at every corner, the lowest being 0.807 V in band 0 at ss_hot.

Note that Kp and Ki spread widely over the corners. At 1.0 GHz Ki runs from 0.49 GHz/V (ss_hot) to 2.08 GHz/V (ss_cold), and at 0.5 GHz from 0.20 GHz/V (ff_hot) to 0.74 GHz/V (ss_cold). The bias current follows the corner (6.7 uA at ss_cold, 15.6 uA at ff_hot), and more tail current lowers this ring's gains. At ss_cold the review of the first loop (finding R14) measured Kp 0.76 and Ki 1.78 GHz/V with an ideal 10 uA against 0.92 and 2.07 GHz/V with the bias block, so flattening the bias would remove only about a fifth of the spread there. The VCO holds its rows with the real current at every corner, so the bias is left as it is, and the loop is centred on these measured gains through the fitted model.

The output buffer testbenches were run once at tt with the bias block in place of the ideal current. With sine drive at 1.0 GHz the duty is 49.56% on clk_out and 49.55% on clk_div. Driven by the ring in band 3 at `vi` = 0.972 V (1.004 GHz with the buffer as its load) the duty is 50.66% and 50.70%, and in band 0 at `vi` = 1.25 V (2.06 GHz) it is 49.80% and 49.73%.

## Using the testbench

You run the testbench with `signoff sim` at one corner. It instantiates the bias block and terminates its other outputs in the input diodes of their consumers. `vp` rests at v_pref through the proportional pump's 8 kOhm filter resistor and its 2 pF ripple capacitor, and `vi` sits on a copy of Cint fed from v_preset. Small series sources on both paths set the steps and are 0 V at rest.

The testbench first ramps the supply and the enable from rest in band 7 and reports the swing and frequency after 1 us. It then reads `ib` and v_pref, and sweeps the 16 bands at `vi` = 0.75 V, v_preset and 1.25 V, from which it reports range, overlap and reach. It takes 5.5 CPU minutes at tt (schematic), against 7.8 before the lock points were dropped.

The lock points, Kp, Ki and the ring's supply current at 1.0 and 0.5 GHz in the table above came from an earlier form of the testbench, which found `vi` by secant steps and stepped vp and vi by 10 mV. That part was dropped to halve the testbench's CPU time in CI, because the model fit (`model/fit.py`) measures the lock point and both gains at every N itself.

The first operating point of the band sweep still converges only through ngspice's transient fallback at every corner, which `signoff/pending` lists. A nodeset at the ring's balanced point (0.38 V on the stage outputs, 1.27 V on the tails) with `optran 0 1 1 0 1u 0` after every `reset` (a reset clears it) converged every point at tt without the fallback, but at ss_hot dynamic gmin stepping then landed on a solution with the ring nodes at 4.8 V for 36 sweep points, and spice3 gmin stepping and source stepping failed there in every setting tried (1 or 40 steps each). So the bench keeps the fallback for its first point.

Note that every sweep run starts from the dc operating point and is started by a 10 fC differential kick, because the testbench is perfectly symmetric and the ring would otherwise sit at its balance point. Periods are measured after ten estimated cycles, because numerical noise around the balance point makes false zero crossings before the kick has grown. A run whose operating point lies above the supply is counted as not oscillating.

The plate testbench (`benches/vco_plates.sp`) runs bands 0 and 6 with every band plate started at vssa and then at vdda, and prints the frequency difference after 600 ns as `plate_shift_band0_pct` and `plate_shift_band6_pct`. It is not in the sign-off configuration. It was run with plain ngspice, the kit's models at the corner included as signoff includes them, and signoff's .spiceinit, at 7.5 to 8.5 CPU minutes a corner.

## Design failures met

**Loads saturated and the ring stopped at high vi.** With triode loads alone the output swung nearly to vdda, the tails went into triode and the ring stopped at `vi` = 1.25 V. Kp plus Ki was near 3 fout/V, because a triode load's relative gain is 1/(Vgs - Vt). A fixed xhigh_po resistor now carries most of the load conductance, which sets the swing and dilutes the gains.

**Tuning bunched at the top of the window.** With nfet_01v8 loads at L = 0.3 um, `vi` = 0.75 V was close to threshold, so almost all of the tuning lay between 1.0 and 1.25 V. The loads are now nfet_01v8_lvt at L = 0.35 um, which conduct across the whole window.

**The ring died in the slow bands.** With each capacitor switched to ground by its own nfet, the bank's series resistance gave a Q near 6 at 1.5 GHz, and its loss ate the loop gain. The bank is now differential with one shared switch a bit, which halves the resistance each side sees and quarters the switch area for the same loss. Its Q is now above 30.

**Loop gain was too low at the balance point.** The output common mode sits near 0.3 V, so the cross-coupled nfets are off there and the input pair alone must give a stage gain above 2. The pair is 96 um wide at minimum length, which gives gm/Id near 12 and a small-signal stage gain near 4 at tt. In band 3 at tt the ring barely runs with `ib` at 5 uA and stops at 4 uA, so the bias current must stay above about 0.6 of nominal.

**Sweeps measured the bias start-up.** The tail gates hold several pF, and the 10 uA diode takes about 200 ns to charge them. Sweep runs now start from the dc operating point, and only the start-up check ramps the supply.

**The ff_cold models failed on one geometry.** An nfet_01v8 at L = 0.15 um with 3 um fingers and nf of 2 or more gives a negative mobility at ff and -40 C, and ngspice stops. The bank switches now use 4 um fingers.

**The top and middle band steps missed the reach rule at ss_hot.** The tuning range at ss_hot is about 60% of that at tt, because the resistor falls with temperature while the loads weaken. The unit capacitor was reduced to bring the top step to about 20% at ss_hot, the `vi` load was widened, and the tail steps on `band2` and `band3` restore the slow end that the smaller unit gave up.

**Band plates floated while their bit was off.** With a bit low, its switch and both plate pull-downs were off, so each plate kept whatever level the last state or the simulator left. A plate left near vssa swings below ground, where the switch and its junctions conduct, so the band's capacitance depended on history. The tuning runs and the closed loop started from different plate states, and the closed loop ran 1.6% slower than the tuning search predicted. A pfet gated by the bit now holds each plate at vdda while the bit is off. The plate testbench starts every plate at vssa and then at vdda, and after 600 ns bands 0 and 6 agree within 0.008% at tt and 0.013% at ss_hot, about 0.3 mV of `vi`. Holders 1 um long were tried to cut the off-state capacitance. The check passed with them too (0.003% at ss_hot), but band 0 at ss_hot rose from 1.080 to 1.181 GHz at v_preset and then reached only 0.50 of its step down to band 1, so the 4 um holders were kept.

**Corner supplies were overridden in the testbench.** A `.param vdd=1.8` line in the testbench came after the corner header, so every earlier corner ran at 1.8 V. The line was removed, and the results above are the first at 1.71 and 1.89 V.

**An operating point landed above the supply.** At ss_hot, after a run at a lower `vi`, ngspice's default gmin stepping settled on outp at 4.8 V for `vi` = 1.25 V, and the sweep reported no oscillation in every band. Forty gmin steps find the right point, and a run that still starts above the supply is counted as not oscillating.

**The ring stayed still when started from rest with the bias block.** v_pref rises through the 2 pF divider filter and the 10 pF decoupling, and it reaches 0.69 V only after 300 ns. Until vp and vi are up, the ring has too little gain to grow from a kick. The start-up check now runs 1 us and kicks the ring at 700 ns.

## Open issues

- Ki at 1.0 GHz is 1.15 GHz/V at tt, about twice the planned 0.6 fout/V, and Kp 0.56 GHz/V is about 1.4 times the planned 0.4 fout/V. Over the corners Ki runs from 0.49 to 2.08 GHz/V at 1.0 GHz and from 0.20 to 0.74 GHz/V at 0.5 GHz, which the pump codes per N and corner must absorb.
- fmax at ff_cold is 3.13 GHz (band 0, `vi` = 1.25 V), well above the 2 GHz the divider was run at.
- fmax at ss_hot is 1.37 GHz on the schematic, just under the 1.38 GHz that leaves 10% margin for a layout at 0.8 of the schematic.
- With all band bits set, the tails sit at about 0.18 V of drain-source voltage at the dc balance point, because of the input pair's body effect. Tying each pair's n-well to its tail node or using pfet_01v8_lvt inputs would give the tails headroom.
- At `vi` = v_preset a band moves by 2.2 times (band 0) to 3.0 times (band 15) from ss_hot to ff_cold, far more than the +-25% assumed in the frequency plan. The split of this spread between the lvt loads and the input pair's output conductance has not been worked out.
- Mismatch and phase noise have not been simulated.
