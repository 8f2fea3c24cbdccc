# VCO design notes

The VCO is a three-stage differential ring. Each stage has a pfet input pair on a pfet tail, which is mirrored from the 10 uA that the bias block sinks from `ib`. The stage output is pulled to vssa by four elements in parallel: an nfet_01v8_lvt load gated by `vp`, a wider one gated by `vi`, a fixed xhigh_po resistor and a weak cross-coupled nfet. Frequency follows the load conductance over the node capacitance, so it rises with `vp` and with `vi`. The resistor carries about three quarters of the load conductance at the balance point, which keeps Kp and Ki within a factor of two of their plan values.

Each stage output pair carries a 4-bit bank of cap_mim_m3_1 capacitors. Each bit places one capacitor from each output to its own plate node, and one nfet switch joins the two plate nodes. For the differential signal the middle of the switch is a virtual ground, so each side sees only half of the switch resistance. Two weak pull-downs set the plate dc when the bit is on. Band 0 adds no capacitance and is the fastest.

The band code also steps the tail current. `band2` adds 25% and `band3` adds 50% through pfet switches. In this ring more tail current gives more swing, pushes the loads out of triode and lowers the frequency, so the steps stretch the slow end of the range without widening the top steps.

## Ports

| Port | Direction | Use |
|---|---|---|
| vp | in | proportional control, rests near v_pref = 1.0 V |
| vi | in | integral control, window 0.75 to 1.25 V |
| band3..band0 | in | binary band code, 1 = added capacitance |
| ib | in | 10 uA sunk by the bias block, terminated in a pfet diode |
| outp, outn | out | ring output to the output buffer, 0.9 to 1.9 V peak to peak differential in band 7 across corners, common mode near 0.35 V |
| vdda, vssa | supply | analog supply |

## Results

The table gives the VCO testbench on the schematic with estimated wire loads, with `vp` = 1.0 V and each output loaded with 12 fF. Kp and Ki are taken at the 1.0 GHz point by steps of 25 mV on either side.

| Figure | tt | ss_hot | ff_cold | ff_hot | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| fmin_ghz | 0.247 | 0.190 | 0.424 | 0.409 | 0.158 | 0.398 |
| fmax_ghz | 2.053 | 1.419 | 3.077 | 2.126 | 1.963 | 2.107 |
| overlap_min_pct | 67.1 | 47.5 | 75.5 | 67.6 | 76.0 | 68.6 |
| reach_up_min | 1.66 | 1.17 | 2.13 | 1.40 | 1.69 | 1.42 |
| reach_down_min | 1.00 | 0.60 | 1.18 | 1.05 | 1.10 | 1.07 |
| band_1ghz | 3 | 1 | 7 | 5 | 2 | 4 |
| vi_1ghz_v | 0.985 | 1.057 | 0.990 | 1.051 | 1.039 | 0.957 |
| kp_ghz_per_v | 0.566 | 0.366 | 0.678 | 0.387 | 0.762 | 0.364 |
| ki_ghz_per_v | 1.183 | 0.853 | 1.398 | 0.848 | 1.783 | 0.715 |
| idd_1ghz_ma | 2.31 | 2.38 | 2.77 | 2.98 | 2.22 | 2.92 |

The ss_cold column is ss at -40 C and 1.71 V, and ff_hot_low is ff at 125 C and 1.71 V.

Supply sensitivity at tt in band 3 near 1.0 GHz is about 66 MHz/V (0.994 GHz at 1.71 V, 1.006 GHz at 1.89 V).

## Using the testbench

You run the testbench with the block's own circuit file at one corner. It first ramps the supply from rest in band 7 and reports the settled swing and frequency. It then sweeps the 16 bands at `vi` = 0.75, 1.0 and 1.25 V and reports range, overlap and reach. Finally it picks the band for 1.0 GHz as the band search would, finds `vi` for 1.0 GHz by secant steps and measures Kp, Ki and the supply current there. A run takes 2 to 3 CPU minutes a corner.

Note that every sweep run starts from the dc operating point and is started by a 10 fC differential kick, because the testbench is perfectly symmetric and the ring would otherwise sit at its balance point. Periods are measured after ten estimated cycles, because numerical noise around the balance point makes false zero crossings before the kick has grown.

## Design failures met

**Loads saturated and the ring stopped at high vi.** With triode loads alone the output swung nearly to vdda, the tails went into triode and the ring stopped at `vi` = 1.25 V. Kp plus Ki was near 3 fout/V, because a triode load's relative gain is 1/(Vgs - Vt). A fixed xhigh_po resistor now carries most of the load conductance, which sets the swing and dilutes the gains.

**Tuning bunched at the top of the window.** With nfet_01v8 loads at L = 0.3 um, `vi` = 0.75 V was close to threshold, so almost all of the tuning lay between 1.0 and 1.25 V. The loads are now nfet_01v8_lvt at L = 0.35 um, which conduct across the whole window.

**The ring died in the slow bands.** With each capacitor switched to ground by its own nfet, the bank's series resistance gave a Q near 6 at 1.5 GHz, and its loss ate the loop gain. The bank is now differential with one shared switch a bit, which halves the resistance each side sees and quarters the switch area for the same loss. Its Q is now above 30.

**Loop gain was too low at the balance point.** The output common mode sits near 0.3 V, so the cross-coupled nfets are off there and the input pair alone must give a stage gain above 2. The pair is 96 um wide at minimum length, which gives gm/Id near 12 and a small-signal stage gain near 4 at tt. In band 3 at tt the ring barely runs with `ib` at 5 uA and stops at 4 uA, so the bias current must stay above about 0.6 of nominal.

**Sweeps measured the bias start-up.** The tail gates hold several pF, and the 10 uA diode takes about 200 ns to charge them. Sweep runs now start from the dc operating point, and only the start-up check ramps the supply, over 300 ns.

**The ff_cold models failed on one geometry.** An nfet_01v8 at L = 0.15 um with 3 um fingers and nf of 2 or more gives a negative mobility at ff and -40 C, and ngspice stops. The bank switches now use 4 um fingers.

**The top and middle band steps missed the reach rule at ss_hot.** The tuning range at ss_hot is about 60% of that at tt, because the resistor falls with temperature while the loads weaken. The unit capacitor was reduced to bring the top step to about 20% at ss_hot, the `vi` load was widened, and the tail steps on `band2` and `band3` restore the slow end that the smaller unit gave up.

## Open issues

- Ki is about twice the planned 0.6 fout/V (1.18 GHz/V at tt), and Kp is about 1.4 times the planned 0.4 fout/V. With Ii from 5 to 15 uA, the integral path needs a larger Cint or a lower Ii range to keep fz, because the ss_hot reach rule does not leave room to lower Ki.
- fmax at ff_cold is 3.08 GHz (band 0, `vi` = 1.25 V), well above the 2 GHz the divider is planned for.
- At `vi` = 1.0 V a band moves by 1.9 times (band 0) to 2.6 times (band 15) from ss_hot to ff_cold, far more than the +-25% assumed in the frequency plan. The split of this spread between the lvt loads and the input pair's output conductance has not been worked out.
- With all band bits set, the tails sit at about 0.18 V of drain-source voltage at the dc balance point, because of the input pair's body effect. Tying each pair's n-well to its tail node or using pfet_01v8_lvt inputs would give the tails headroom.
- Ki spreads from 0.72 GHz/V (ff_hot_low) to 1.78 GHz/V (ss_cold) at the 1.0 GHz point, which the per-corner pump codes must absorb.
- Mismatch and phase noise have not been simulated.
