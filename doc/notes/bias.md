# bias

The bias block is a beta multiplier with a start-up circuit, five cascoded current outputs, and the 1.0 V references v_pref and v_preset. The core pair runs in weak inversion (W/L = 40, K = 4) over a 7.9 kOhm xhigh_po resistor, so each branch carries about 10 uA at tt. A 1:1 copy feeds a unit nfet diode (vbu), and every output and the follower tail mirror from it. Each output is an nfet drain that sinks its current from the consumer's diode-connected pfet, with a low-threshold cascode biased from a quarter-W/L diode (vcas).

v_pref comes from a 5/9 tap of a 450 kOhm xhigh_po divider on vdda, filtered by 2 pF and buffered by a two-stage follower. Its output stage is push-pull. The pfet is driven by the first stage, and the nfet carries 20 times the part of a fixed 10 uA that a 1/8 sense copy of the pfet leaves over, so the stage sinks up to about 200 uA while idling near 55 uA. A 10 pF capacitor in series with 600 Ohm damps the follower's inductive output. v_preset is v_pref through 10 kOhm, held by 2 pF. When en is low, every current and both references go to 0 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | in | 1 enables, 0 powers down |
| ib_pp, ib_ip, ib_rep, ib_vco, ib_buf | out | 10 uA sunk from the consumer's node |
| v_pref | out | 1.0 V buffered, sinks and sources 150 uA |
| v_preset | out | v_pref through 10 kOhm |
| vdda, vssa | supply | |

## Results

The testbench is `benches/bias.sp`, run with the kit's models at the corner and `circuits/bias.sp` included. The follower is loaded with 8 kOhm and 2 pF, as the proportional pump loads it. The ib figure is taken with the output node at 1.0 V. The vdda current excludes the five output currents, which the consumers supply.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| ib (uA) | 9.84 | 10.91 | 9.87 | 15.61 |
| ib change over 0.5 to 1.3 V (%) | 0.15 | 0.28 | 0.15 | 0.67 |
| v_pref, v_preset (V) | 0.997 | 0.946 | 1.047 | 1.048 |
| Output impedance at 0.4 MHz (Ohm) | 22 | 27 | 20 | 53 |
| Output impedance at 2 MHz (Ohm) | 45 | 60 | 35 | 65 |
| Output impedance at 10 MHz (Ohm) | 215 | 296 | 154 | 212 |
| v_pref shift for +-150 uA DC (mV) | 5.4 | 5.9 | 4.8 | 13.0 |
| vdda current (uA) | 136 | 153 | 133 | 207 |
| vdda current with en low (uA) | 0.002 | 0.046 | 0.0002 | 1.48 |
| Start-up from a 1 us ramp and from en | yes | yes | yes | yes |
| ib at 90% after en rises (ns) | 38 | 53 | 26 | 29 |

The bench also runs once at ss_cold and at ff_hot with 1.71 V. Both start from the ramp and from en. ib is 6.68 uA at ss_cold and 15.25 uA at ff_hot with 1.71 V, and the output impedance stays below 240 Ohm at 10 MHz. These two corners were last run with the two-device follower tail described under design failures.

## Limitations

- The output current follows T/R of the xhigh_po resistor, so it spans 6.7 uA (ss_cold) to 15.6 uA (ff_hot). Because the loop resistor is the same material, Ip x R varies only with absolute temperature, but the integral current and every other consumer see the whole spread.
- v_pref is a fixed fraction of vdda, so it reads 0.945 V at 1.71 V and 1.047 V at 1.89 V, and supply noise below the 700 kHz divider pole reaches vp.

## Design failures

**Core out of headroom with the standard pfet.** The first core used pfet_01v8 mirrors, whose |Vgs| is 1.4 V at 10 uA for W/L = 2. The degenerated nfet was pushed into triode, the core settled at 14.7 uA, and vcas sat at 1.57 V. The core mirrors, the follower load and the output pfet now use pfet_01v8_lvt (about 0.78 V at 10 uA).

**Current doubled at ff_hot.** With the pair in moderate inversion the current went as 1/(mu R^2), and xhigh_po falls by 15% at the low corner and by a further 23% at 125 C there. ib reached 19.9 uA at ff_hot. The pair was widened to W/L = 40 to reach weak inversion, which gives 15.6 uA. The remaining spread is listed above.

**Start-up left on in weak inversion.** After the pair moved to weak inversion, vbn fell to 0.61 V. The start-up sense device could no longer overpower its pull-up, so the start-up node stayed at 1.49 V and kept injecting current, giving 13.5 uA instead of 9.6 uA. The sense device now looks at the unit diode vbu (0.79 V) and is W/L = 4.

**v_pref rang after fast load steps.** With only wiring capacitance, a 150 uA step with 1 ns edges moved v_pref by +-300 mV for about 10 ns. A bare 4 pF capacitor made it worse, because it resonated with the follower's inductive output at 50 MHz (1.07 kOhm peak). A 10 pF capacitor in series with 600 Ohm gives a 470 Ohm peak at 28 MHz and +-110 mV for the same step.

**Corners ran at 1.8 V.** A `.param vdd=1.8` line in the testbench came after the corner header and overrode its supply, so the first corner runs were all at 1.8 V. The line was removed. Note also that `<` and `>` in an ngspice `let` line are taken as file redirection, so use `lt` and `gt`.

**Instance count in the closed loop.** The BSIM4 model costs about the same simulation time per instance whatever its size, so devices that share all four terminals are drawn as one. The follower tail was two W/L = 4/2 units and is now a single 8/2 device. Its current does not need to match vbu, so a single finger was used even though 8 um falls in a different model bin from the 4 um unit. The tail current rose slightly, which lowered the output impedance at 10 MHz by about 3% and raised the vdda current by 1 uA. The block has 43 MOSFETs. The other devices carry distinct nodes and could not be merged.
