# VCO design notes

The VCO is a three-stage differential ring. Each stage has a pfet input pair on a pfet tail, which is mirrored from the current that the bias block sinks from `ib` (10 uA nominal, 6.7 to 15.6 uA over the corners). The stage output is pulled to vssa by four elements in parallel: an nfet_01v8_lvt load gated by `vp`, a wider one gated by `vi` with its own xhigh_po resistor in its source, a fixed xhigh_po resistor and a weak cross-coupled nfet. Frequency follows the load conductance over the node capacitance, so it rises with `vp` and with `vi`. The source resistor caps the conductance of the `vi` load near 1.1 mS at ff_cold, so the stage gain stays above what the ring needs however far `vi` rises. The resistor carries about three quarters of the load conductance at the balance point, which keeps Kp and Ki within a factor of two of their plan values.

Each stage output pair carries a 4-bit bank of cap_mim_m3_1 capacitors. Each bit places one capacitor from each output to its own plate node, and one nfet switch joins the two plate nodes. For the differential signal the middle of the switch is a virtual ground, so each side sees only half of the switch resistance. Two weak nfet pull-downs hold the plates at vssa while the bit is on, and two pfets gated by the same bit hold them at vdda while it is off. The holders are minimum width and 4 um long, near 250 kOhm at tt, so an off bit adds under 5 uS to a ring node. The model puts about half of an on holder's channel capacitance on its plate, some 7 fF, so each off bit also adds that much to its node, and the top band steps are sized with it. Band 0 adds no capacitance and is the fastest.

The band code also steps the tail current. `band2` adds 25% and `band3` adds 50% through pfet switches. In this ring more tail current gives more swing, pushes the loads out of triode and lowers the frequency, so the steps stretch the slow end of the range without widening the top steps.

Every tail mirror's gate sits on `tailbias`, which is fed from the diode's gate node `ib` through a 13.7 um xhigh_po_0p35 resistor (`xrfilter`, about 100 kOhm at tt). With the tail gates' own capacitance of some 6 pF it forms a pole near 230 kHz, well inside the loop's crossover. Without it, the noise of the bias block's current and of the diode, which every tail copies about 90 times, reached the ring between the loop's crossover and the few MHz where the tail gates alone filter it, and it set most of the jitter. No dc current flows in the resistor, so the operating point is unchanged.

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

The table was measured before the VCO was drawn, on the schematic with 96 um input devices, full-size band switches and estimated wire loads. The drawn VCO's figures, taken on its extraction, are in Layout below and supersede it where they differ. The table gives the VCO testbench run with `signoff sim signoff/bearclk.toml vco --corner C`. The ss_cold column is the ss_hot corner with `--at temp=-40`, that is ss at -40 C and 1.71 V. `ib` and `v_pref` come from the bias block at the corner, and the lock points use the band that the search keeps (the one whose frequency at v_preset is nearest the target). Kp and Ki are taken by steps of 10 mV on either side of the lock point.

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

## Tail bias filter

The filter resistor's length sets a trade between jitter and the time the tails take to settle after the bias is enabled. The logic waits 256 reference cycles (5.12 us) after enable before the band search starts counting. While the bias is off the tail gates float up to 1.1 to 1.4 V, against 0.47 to 0.66 V in operation, so their first step takes about six time constants to bring the tail current within 1%. Two lengths were compared at ff_cold, the noise bench's worst corner (`signoff sim signoff/bearclk.toml noise --corner ff_cold`, model estimate, with the earlier pump codes 5 and 5 at N = 20), and, for settling, at tt:

| Resistor | R at tt, kit equation (kOhm) | jitter at ff_cold (ps) | ring's own share at ff_cold (ps) | tail current within 1% at tt (us after enable) | error when the search starts at tt |
|---|---|---|---|---|---|
| none | | 23.03 | 6.47 | | |
| 13.7 um | 100 | 10.04 | 4.97 | 4.03 | 0.20% |
| 17.5 um | 128 | 9.17 | 4.67 | 4.99 | 0.86% |

A longer resistor lowers the ring's own share too, because the diode's noise passes the same pole, so the resistor's own thermal noise is small against what it removes. The length is therefore set by settling, and 13.7 um was kept. A MOS capacitor on `tailbias` was not added, because it would only lengthen the time constant, and the tail gates give the pole with this resistor alone.

The settling was taken from plain ngspice transients of the bias block and the extracted VCO, with the enable rising at 100 ns, the six ring nodes held at 0.4 V and `vp` and `vi` at v_pref and v_preset. The figures below are for the 13.7 um resistor. The ring's supply current stands for the tail current. ss_cold is ss at -40 C and 1.71 V.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| tail gates with the bias off (V) | 1.42 | 1.42 | 1.34 | 1.14 |
| tail gates in operation (V) | 0.642 | 0.664 | 0.654 | 0.474 |
| supply current within 1% (us after enable) | 4.03 | 4.35 | 3.58 | 4.78 |
| supply current error when the search starts | 0.20% | 0.36% | 0.08% | 0.65% |

Without the filter the same current settles within 1% 0.53 us after enable at ff_cold. With the tail sensitivity that the noise bench measures at tt (91 ppm per uA of one stage's tail), every tail 0.65% low makes the ring about 0.16% slow, far less than a band step.

The band sweep of the bearclk VCO testbench at tt (`signoff sim signoff/bearclk.toml vco --corner tt`) was run on this layout and on a copy of the layout without the filter:

| Figure | without filter | with filter |
|---|---|---|
| fmin_ghz | 0.2340 | 0.2377 |
| fmax_ghz | 1.4714 | 1.4712 |
| overlap_min_pct | 55.77 | 55.91 |
| swing_min_v | 0.758 | 0.760 |
| idd_fmax_ma | 2.712 | 2.716 |

Bands 0 to 3 moved by less than 0.03% at both ends of `vi`. With `vi` at 0.75 V, bands 4 to 7 ran up to 0.44% faster, bands 8 to 11 up to 1.3% and bands 12 to 15 up to 1.56%, and with `vi` at 1.25 V up to 1.2% (band 15). The 17.5 um resistor gave the same shifts within 0.05%. The operating point is the same, but each sweep run lasts only 12 periods from it, and the ring's frequency drifts for a while after it starts. The growing swing of the tails couples charge onto their gates, and through the filter the gates shed it more slowly, so the frequency comes within 0.1% of its settled value about 1.3 us after the start instead of about 0.3 us. The shift grows with the band's tail steps, whose mirrors are then joined to the swinging tails. Longer runs of band 15 with `vi` at 0.75 V at tt (plain ngspice, the bias block and the extracted VCO started as in the testbench, 1.5 us) show that the settled frequency does not move:

| Time after start | without filter (GHz) | with filter (GHz) |
|---|---|---|
| first 50 ns | 0.2435 | 0.2452 |
| 0.5 us | 0.2286 | 0.2314 |
| 1.0 us | 0.2286 | 0.2295 |
| 1.4 us | 0.2286 | 0.2287 |

The sweep's short runs therefore read band 15 2.4% fast without the filter and 4.0% fast with it. The model fit measures its band curves with runs as short, so its slow bands move by about as much as the sweep's.

## Layout

The VCO is drawn by `layout/vco.tcl`, which `make layout` runs in Magic with the kit's rc file. It writes `build/layout/vco.gds` and the Magic cells beside it, and nothing it builds is committed. Every device comes from the kit's generators (`sky130::*_draw`), and the wiring is plain paint. `$PYTHON_EXE layout/render.py` (that Python has the KLayout module) draws `doc/plots/vco_layout.png` from the GDS.

![VCO layout](../plots/vco_layout.png)

### Floorplan

One stage cell is drawn once and placed three times side by side, 100 um wide with a 3 um gap. The tail diode, its filter resistor and the two band inverters sit in a 16 um column at the left, on the same rows as the stages. The resistor stands upright below the plate channel, inside the column's p-tap ring, so the filter adds no area. From the bottom, a stage holds these rows:

| Row | Contents |
|---|---|
| capacitors | the band bank as four slices, one a bit, each with its p and n capacitors side by side |
| plate holders | the eight pfet holders in one n-well strip with its own tap ring |
| plate channel | metal2 tracks for the plates, the band bits and the supplies |
| switches | each bit's switch between its two plate pull-downs |
| loads | the p loads left of the centre, the n loads right of it, the cross-coupled pair in the middle |
| links | the metal4 and metal5 lines from one stage to the next |
| input pair | 16 fingers, drains alternating A B B A so that both halves share one centroid |
| bias channel | metal2 tracks for `ib`, `vp`, `vi`, the tails, the inverted band bits and the supplies |
| tail row | the 28 tail fingers, drains in a T E T A T E T pattern (main tail, band2 step, band3 step), and the two step switches |

A p-tap ring with a bar between the switches and the loads surrounds the nfet rows and the bank, and an n-tap ring with a bar under the tail row surrounds the pfet rows. Each ring is tied to its supply track where its sides cross it.

### Wiring

Bias, supply, band and plate nets run on horizontal metal2 tracks in the two channels. Every terminal reaches its track by its own vertical metal3 drop, and the script stops if two drops of different nets come closer than 0.7 um where they overlap. The plate nets stay inside their bit's slice.

The tail gate track carries `tailbias` through the three stages and is cut 8.2 um from the left edge, where the part left of the cut carries `ib` to the diode and the port label. Each head of the filter resistor reaches its part of the track by its own metal3 line, 7.2 um (`ib`) and 8.8 um (`tailbias`) from the left edge, between the inverters' drops.

The ring nets never enter the channels. The p side of the ring (op of a stage, gb of the next) runs on metal4 and the n side (on, ga) on metal5, so the two never meet. In each stage the p top plates join on a metal4 bus above the capacitors and the n top plates on a metal5 bus below them. A vertical spine on each side carries the bus up through the load row, where the load drains join it, to the input pair's drain bar. A link leaves each spine and runs to the next stage's lower gate bar, the p link over the tap bar under the loads and the n link between the loads and the input pair. The gate landings lie left of the spines, so no link meets its neighbours' links. The third stage returns above the tail row to the first stage's upper gate bars, op to ga and on to gb, so the ring closes without a crossing there. The p link runs 92 um across and rises 16 um to its gate bar, the n link 98.5 um across and 5 um up.

All ports of `.subckt vco` are labelled on metal in the top cell: the supplies, `ib`, `vp`, `vi` and the band bits at the left end of their tracks, `outp` on the metal4 return and `outn` on the metal5 return.

### Changes to the circuit for the drawn ring

The first drawn ring ran at 0.55 of its schematic in band 0 at tt, and its fastest band reached only 0.82 GHz at ss_hot against the 1.0 GHz of `range_high`. Moving the ring nets out of the channels and giving each bit its own slice brought it to 0.91 GHz, which was still short. The input pair and the band switches were therefore made smaller, and the tail mirrors were redrawn in fewer fingers to keep the extraction quick to simulate:

| Device | Before | Now | Reason |
|---|---|---|---|
| input pair (each side) | 96 um, 12 fingers | 72 um, 8 fingers | its gate is the largest load on the previous node |
| band switches | 4, 8, 16, 32 um | 2, 4, 8, 16 um | with its bit off, a switch's junctions load both plates, and through the capacitors the ring |
| tail mirrors | 40, 10, 20 fingers | 16, 4, 8 fingers | the same widths in 22.5 um fingers, so that the extraction holds 275 device instances instead of 425 |

With these changes the extracted band 0 at `vi` = 1.25 V runs at 1.078 GHz at ss_hot (`vco_drawn`, run below) and 1.079 GHz in the bearclk VCO testbench. The narrower pair gives less stage gain, so the start-up was checked where `ib` is lowest, at ss, -40 C and 1.71 V (`--corner ss_hot --at temp=-40`, `ib` 6.68 uA): the extracted ring starts in band 7 with 0.52 V of swing at 0.397 GHz, against 0.57 V on the first schematic. The switches keep their 4 um fingers above one finger (see the ff_cold failure below), and bit 0's switch is one 2 um finger. The schematic Results table above predates these changes, and the model must be refitted on the extraction.

The narrower pair then left the ring without enough gain at ff_cold in band 0 with `vi` at the top of its window, where it stopped (see the design failures below). Two more changes mend that:

| Device | Before | Now | Reason |
|---|---|---|---|
| tail diode | 4 um | 3.2 um | every tail carries 1.25 times the current, for more stage gain |
| `vi` load (each side) | 2.3 um, one finger, source on vssa | 9.2 um, two fingers, source on a 0.7 um xhigh_po resistor | the resistor caps the load's conductance at the top of `vi`, and the wider load gives back at ss_hot the speed that the larger swing costs |

In the drawing the `vi` load sits 10.5 um from the stage's centre with its resistor beside it, and the `vp` load and the load resistor moved out to 15.3 and 17.2 um. The extraction then held 287 device instances.

### Checks and figures

`signoff run signoff/vco.toml` checks DRC (the kit's KLayout deck and Magic's full rules) and LVS (152 devices and 11 ports match), and extracts capacitance only. The bench of that configuration (`benches/vco_drawn.py`) feeds the drawn VCO and its schematic each from its own copy of the bias block, with `vp` at v_pref through the filter and `vi` from v_preset, and loads each output with 12 fF as the bearclk VCO testbench does. Both rings start from held nodes with an 80 mV offset, as in the bearclk VCO testbench, and a run counts only when both keep a steady swing by the same rule. The bench prints `fmax_ghz` for band 0 with `vi` at 1.25 V, `f_over_ghz` and `swing_over_v` for band 0 with `vi` at 1.6 V, beyond the window, and, for bands 0, 7 and 15 at v_preset, the ratio of drawn to schematic frequency. It fails when the drawn ring stops in any of these runs. `VCO_DRAWN_BANDS=all` makes it measure all 16 bands, which is how the band table below was taken.

| Figure | Value | Run |
|---|---|---|
| vco.area_um2 | 34 524 | `signoff run signoff/vco.toml --only drc,lvs,pex` |
| vco.wiring_fF | 3 695 (every net, supplies included) | same run |
| wiring on a ring node | 77 to 105 fF | extraction, s1p 77, s1n 82, outp 94, outn 105 |
| device instances in the extraction | 288 | `signoff extract signoff/vco.toml vco` |

Of each ring node's wiring, 31 fF lies between its top plates and their bottom plates beyond the kit's own model, which matters only while a bit is on. The returns make outp and outn about 20 fF heavier than the other four nodes, and the metal5 side carries about 5 fF more than the metal4 side.

The drawn bench gives these figures on the mended ring with `signoff sim signoff/vco.toml vco --corner C`. fmax is band 0 with `vi` at 1.25 V, the ratio is the drawn ring's frequency over its schematic's, and the swings are differential, peak to peak. CPU time is the user time of the command.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| fmax, drawn (GHz) | 1.471 | 1.061 | 2.069 | 1.566 |
| fmax, schematic (GHz) | 2.234 | 1.669 | 3.082 | 2.439 |
| ratio at fmax | 0.658 | 0.636 | 0.671 | 0.642 |
| swing at fmax (V) | 0.85 | 1.51 | 0.47 | 1.42 |
| band 0 with `vi` at 1.6 V (GHz) | 1.628 | 1.271 | 2.194 | 1.857 |
| swing with `vi` at 1.6 V (V) | 0.68 | 1.09 | 0.36 | 0.99 |
| band 0 at v_preset (GHz, ratio) | 1.186, 0.637 | 0.858, 0.613 | 1.809, 0.658 | 1.387, 0.628 |
| band 7 at v_preset (GHz, ratio) | 0.570, 0.817 | 0.352, 0.831 | 0.958, 0.812 | 0.719, 0.817 |
| band 15 at v_preset (GHz, ratio) | 0.286, 0.892 | 0.197, 0.897 | 0.534, 0.876 | 0.425, 0.888 |
| CPU time of the command (s) | 86 | 82 | 88 | 95 |

The table was taken before the tail bias filter. With the filter the same bench (`signoff sim signoff/vco.toml vco --corner C`, 90 to 121 CPU seconds a corner) gives fmax 1.470 GHz at tt, 1.061 at ss_hot, 2.069 at ff_cold and 1.567 at ff_hot, every swing within 0.01 V of the table, and bands 0 and 7 within 0.3% at v_preset. Band 15 runs 1.3% faster at tt (0.290 GHz) and within 0.2% elsewhere, as the testbench's short runs explain under Tail bias filter.

Before the held start state, the bench stopped at ff_hot at its first run, where band 0 with `vi` at 1.25 V started from ngspice's transient fallback operating point with every drawn ring node at 3.62 V, above the 1.89 V supply. The held nodes remove that operating point at every corner.

The table of all 16 bands below was taken on the mended ring with `VCO_DRAWN_BANDS=all` (3.9 to 4.6 CPU minutes a corner).

At `vi` = v_preset the ratio rises from about 0.64 in band 0 to about 0.89 in band 15, because the added wiring weighs less against a node that carries more bank capacitance:

| Band | tt f (GHz) | tt ratio | ss_hot f (GHz) | ss_hot ratio | ff_cold f (GHz) | ff_cold ratio |
|---|---|---|---|---|---|---|
| 0 | 1.186 | 0.637 | 0.858 | 0.613 | 1.809 | 0.657 |
| 1 | 1.073 | 0.684 | 0.749 | 0.674 | 1.675 | 0.693 |
| 2 | 0.955 | 0.719 | 0.646 | 0.719 | 1.525 | 0.722 |
| 3 | 0.879 | 0.750 | 0.580 | 0.755 | 1.425 | 0.748 |
| 4 | 0.697 | 0.768 | 0.459 | 0.771 | 1.150 | 0.759 |
| 5 | 0.653 | 0.788 | 0.418 | 0.796 | 1.085 | 0.780 |
| 6 | 0.602 | 0.803 | 0.378 | 0.814 | 1.008 | 0.796 |
| 7 | 0.569 | 0.817 | 0.349 | 0.831 | 0.957 | 0.812 |
| 8 | 0.450 | 0.827 | 0.300 | 0.833 | 0.783 | 0.816 |
| 9 | 0.428 | 0.837 | 0.281 | 0.847 | 0.752 | 0.827 |
| 10 | 0.402 | 0.846 | 0.262 | 0.858 | 0.712 | 0.836 |
| 11 | 0.385 | 0.859 | 0.247 | 0.870 | 0.686 | 0.848 |
| 12 | 0.326 | 0.857 | 0.228 | 0.871 | 0.589 | 0.843 |
| 13 | 0.312 | 0.870 | 0.217 | 0.882 | 0.572 | 0.854 |
| 14 | 0.296 | 0.876 | 0.206 | 0.888 | 0.549 | 0.861 |
| 15 | 0.283 | 0.891 | 0.197 | 0.897 | 0.532 | 0.876 |

The bearclk VCO testbench gives these figures on the extraction of the mended ring (`signoff sim signoff/bearclk.toml vco --corner C`). CPU time is the user time of the command on a machine shared with other simulations. The supply current is the ring's own in band 0 with `vi` at 1.25 V.

| Figure | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| ib_ua | 9.83 | 10.91 | 9.88 | 15.60 | 6.67 |
| fmin_ghz | 0.234 | 0.178 | 0.409 | 0.377 | 0.156 |
| fmax_ghz | 1.471 | 1.062 | 2.071 | 1.569 | 1.299 |
| overlap_min_pct | 55.8 | 48.8 | 64.1 | 45.4 | 61.9 |
| dead_runs | 0 | 0 | 0 | 0 | 0 |
| swing_min_v | 0.76 | 1.37 | 0.39 | 1.31 | 0.51 |
| idd_fmax_ma | 2.71 | 3.03 | 2.66 | 4.38 | 1.77 |
| CPU time of the command (s) | 185 | 192 | 176 | 197 | 140 |

ss_cold is ss at -40 C and 1.71 V (`--corner ss_hot --at temp=-40`), where `ib` is lowest. Every band keeps at least 0.51 V of swing there.

Before the fast-end change, the earlier form of the testbench gave these figures on the extraction:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| ib_ua | 9.80 | 10.89 | 9.90 | 6.68 |
| fmin_ghz | 0.229 | 0.172 | 0.412 | 0.155 |
| fmax_ghz | 1.663 | 1.079 | 2.420 | 1.732 |
| overlap_min_pct | 63.6 | 48.3 | 77.0 | 74.5 |
| reach_up_min | 1.64 | 1.20 | 1.44 | 3.17 |
| reach_down_min | 0.95 | 0.58 | 1.44 | 0.98 |
| band_1g0 | 2 | 0 | 7 | 0 |
| vi_1g0_v | 1.022 | 1.171 | 1.029 | 0.939 |
| kp_1g0_ghz_per_v | 0.618 | 0.343 | 0.849 | 0.899 |
| ki_1g0_ghz_per_v | 1.363 | 0.931 | 1.756 | 1.983 |
| band_0g5 | 8 | 4 | 15 | 6 |
| vi_0g5_v | 1.055 | 1.068 | 0.943 | 0.951 |
| kp_0g5_ghz_per_v | 0.277 | 0.188 | 0.288 | 0.406 |
| ki_0g5_ghz_per_v | 0.634 | 0.481 | 0.504 | 0.914 |
| idd_1g0_ma | 2.19 | 2.52 | 2.62 | 1.39 |
| startup_swing_v (band 7) | 0.67 | 1.15 | 0.35 | 0.52 |
| startup_f_ghz (band 7) | 0.546 | 0.316 | 0.982 | 0.397 |

ff_hot was not run with this testbench. At ss_hot 1.0 GHz now lies in band 0 only, at `vi` = 1.171 V, where the first schematic needed 0.807 V, and the least reach down (0.58, from band 3 to band 4) still meets the 0.55 rule.

## Using the testbench

You run the testbench with `signoff sim` at one corner. It instantiates the bias block and terminates its other outputs in the input diodes of their consumers. `vp` rests at v_pref through the proportional pump's 8 kOhm filter resistor and its 2 pF ripple capacitor, and `vi` sits on a copy of Cint fed from v_preset. Small series sources on both paths set the steps and are 0 V at rest.

The testbench reads `ib`, v_pref and v_preset, then runs each of the 16 bands with `vi` at 1.25 V and at 0.75 V, 32 runs in one ngspice process, and reports range and overlap. A run counts only when the ring keeps a steady swing. Its differential swing over periods 8 to 12 must be at least 0.1 V peak to peak and at least 0.95 of the swing over periods 5 to 7, and the frequency is taken from the zero crossings of the later window. A run that fails this is reported with its swing, and the testbench then prints no `fmin_ghz`, `fmax_ghz` or `overlap_min_pct`, so all three rows fail. `dead_runs` and `swing_min_v` (the least late swing of all runs) are printed at every corner. Periods are counted on a guess taken from the band before, and a window that holds too few crossings is run again with a lower guess, which is why `tfirst` and `tlast` are listed as `may_fail`.

Every run starts from its own operating point with the six ring nodes held by `.ic` near their balance (0.45 V), with 80 mV between the two sides of the first and third stages. The held nodes keep the solver away from the points above the supply and from the hidden transient fallback that it used before at every corner, and the offset starts the ring in place of a kick. Keep the offset small, because offsets of 0.3 V left the ring in a static state at ff_hot (outputs near 0.63 V, tails near 1.36 V) while the same ring oscillated when started near balance. A plain `op` ignores `.ic`, so the bias levels are read from the first point of a 2 ps transient.

The start-up check from rest (1 us in band 7) and the sweep at v_preset were dropped, because no row reads them and together they took more than half of the testbench's time. The start-up figures in the tables above were taken with the earlier form of the testbench. The lock points, Kp, Ki and the ring's supply current at 1.0 and 0.5 GHz came from a still earlier form, which found `vi` by secant steps and stepped vp and vi by 10 mV. The model fit (`model/fit.py`) measures the lock point and both gains at every N itself.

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

**An operating point landed above the supply.** At ss_hot, after a run at a lower `vi`, ngspice's default gmin stepping settled on outp at 4.8 V for `vi` = 1.25 V, and the sweep reported no oscillation in every band. Forty gmin steps found the right point for that ring. The testbenches now hold the ring nodes near their balance while the operating point is found (see Using the testbench).

**The ring stayed still when started from rest with the bias block.** v_pref rises through the 2 pF divider filter and the 10 pF decoupling, and it reaches 0.69 V only after 300 ns. Until vp and vi are up, the ring has too little gain to grow from a kick. The start-up check ran 1 us and kicked the ring at 700 ns. It was dropped from the testbench later, because no row reads it.

**The first drawn ring ran at 0.55 of its schematic.** Its ring nets ran on dense metal2 tracks in the channels next to their complements, and each bit's p and n plates lay 40 to 60 um apart across the stage, so the plate nets spanned the channel too. In band 0 every off plate loads its node through its capacitor, so plate wiring costs almost as much as ring wiring. The bank is now cut into slices with each bit's two capacitors, switch and holders together, and the ring nets run on metal4 (p side) and metal5 (n side) outside the channels. That brought band 0 at tt to 0.65 of the schematic, and the circuit changes in Layout did the rest.

**Metal5 and metal4 rules around the ring.** A via4 drawn on a MIM top plate overlaps the capacitor's own contact cut, which Magic refuses, so the n plates reach down past their bottom plate on metal4 before the via. A riser narrower than its via4 left notches next to the plate, which the wide-metal4 spacing rule (0.4 um) flags, so the riser is as wide as the via. Lone metal5 and metal4 landing pads fall under the minimum areas (4 and 0.24 um²) and are enlarged.

**The extracted VCO testbench ran past its time limit.** Magic extracts every finger as its own device, and the first layout held 425 instances against the schematic's 134, so the bearclk VCO testbench took well over its 20 minutes at ss_hot and ff_cold. The tail mirrors now use 22.5 um fingers and the input pair 9 um fingers, which leaves 275 instances. The longer tail fingers put parts of the tail row more than 15 um from an n-tap (rule LU.3), so the n-tap ring has a bar under the tail row. The testbench's sweep also retries a band whose first window holds too few periods, which the drawn ring's lower frequencies now trigger, so `tfirst` and `tlast` are listed as `may_fail` for that bench.

**The drawn ring stopped at ff_cold with vi at the top of its window.** In the divider bench the start kick's 48 mV decayed to 0.9 mV within 6 ns in band 0 with `vi` at 1.25 V, and the old VCO testbench still read 2.42 GHz from the decaying zero crossings. The narrower input pair of the drawn ring left too little stage gain where the `vi` loads conduct hardest. At ff_cold the output common mode fell to 0.16 V there, so the cross-coupled nfets were off and the loads were deep in triode. The remedies were first tried with plain ngspice on the extraction of the earlier layout, with devices edited in its netlist, band 0 run for 20 ns from a kick:

| Change | ff_cold, vi 1.25 V | ff_cold, vi above 1.25 V | ss_hot fmax (GHz) |
|---|---|---|---|
| none | stops | stops at 1.4 V | 1.079 |
| cross-coupled nfets 4 times wider | stops | stops at 1.4 V | not run |
| input pair 96 um | 0.12 V | stops at 1.4 V | not run |
| tail current 1.25 times | 0.28 V | stops at 1.4 V | not run |
| tail current 1.5 times | 0.56 V | 0.22 V at 1.4 V, stops at 1.6 V | 0.973 |
| `vi` load 4 times wider on a 0.7 um xhigh_po source resistor | 0.12 V | stops at 1.5 V | 1.115 |
| both, with 1.25 times the tail current | 0.41 V | 0.32 V at 1.5 V, 0.29 V at 1.65 V | 1.058 |

The figures are the differential swing from 16 to 20 ns. More tail current raises the stage gain but lowers the top frequency at ss_hot, where the swing is already large. A source resistor caps the `vi` load's conductance, and a wider load on it conducts more at ss_hot than the old one, but the resistor's own corners work against it (about 0.67 kOhm at ff_cold and 0.87 kOhm at ss_hot for a 0.5 um length), so it can't do the job alone. The ring now takes both: the tail diode is 3.2 um instead of 4 um, which raises every tail by 1.25 times, and each `vi` load is 9.2 um in two fingers on its own 0.7 um xhigh_po resistor. The ring's supply current in band 0 with `vi` at 1.25 V at ff_cold rises from 2.14 mA in the trial on the old ring to 2.66 mA in the VCO testbench.

**A wide start offset left the ring static at ff_hot.** With `.ic` holding the ring nodes 0.3 V apart, the new ring settled at ff_hot into a static state with its outputs near 0.63 V and its tails near 1.36 V, in every band with `vi` at 1.25 V. Started 40 mV from balance, or from its operating point with a kick, the same ring oscillated at 1.56 GHz with 1.4 V of swing. The testbenches therefore start with 80 mV between the sides. A supply ramp from rest, as the chip starts, is symmetric and was not seen to reach that state, but it was not run at ff_hot.

## Open issues

- Ki at 1.0 GHz is 1.15 GHz/V at tt, about twice the planned 0.6 fout/V, and Kp 0.56 GHz/V is about 1.4 times the planned 0.4 fout/V. Over the corners Ki runs from 0.49 to 2.08 GHz/V at 1.0 GHz and from 0.20 to 0.74 GHz/V at 0.5 GHz, which the pump codes per N and corner must absorb.
- fmax at ff_cold is 2.07 GHz on the extraction (band 0, `vi` = 1.25 V), and the divider bench divides every modulus there.
- fmax at ss_hot is 1.062 GHz on the extraction, 6% above the 1.0 GHz row and short of the 1.1 GHz that the frequency plan asks, so a lock at 1.0 GHz there needs band 0 near the top of the window.
- With 0.3 V between its sides at the start, the ring can settle into a static state at ff_hot (see the design failures). A start from rest with a supply ramp has not been run at ff_hot.
- The ring's supply current in band 0 with `vi` at 1.25 V is 2.71 mA at tt, 3.03 mA at ss_hot, 2.66 mA at ff_cold and 4.38 mA at ff_hot. The loop's power row has not been rerun on the mended ring.
- The sweep and the model fit read the slow bands during the ring's start, 2.4% (without the tail bias filter) to 4.0% (with it) above the settled frequency in band 15 at tt. A band change kicks the tail gates in the same way. In a plain ngspice run at tt that changed from band 7 to band 8 0.6 us after the start, the tail gates stepped by about 4 mV and band 8 stayed within 0.2% of its first frequency over the next 1 us, against the band search's 1.28 us wait and 2.56 us count after each change. Larger steps of the band code have not been run.
- The returns of the third stage make outp and outn about 20 fF heavier than s1p to s2n, and the metal5 side of the ring carries about 5 fF more than the metal4 side. Neither has been balanced with dummy wiring.
- With all band bits set, the tails sit at about 0.18 V of drain-source voltage at the dc balance point, because of the input pair's body effect. Tying each pair's n-well to its tail node or using pfet_01v8_lvt inputs would give the tails headroom.
- At `vi` = v_preset a band moves by 2.2 times (band 0) to 3.0 times (band 15) from ss_hot to ff_cold, far more than the +-25% assumed in the frequency plan. The split of this spread between the lvt loads and the input pair's output conductance has not been worked out.
- A deck that finds its operating point without holding the ring nodes can land on a point with every ring node above the supply (3.30 V at ss_hot in the model fit's tuning run), where the ring stays still. The kit's xhigh_po model lowers the resistance of the 0.7 um source resistors steeply at a few volts across them, which makes that point easier to reach than before. Every deck that holds the VCO should hold its ring nodes near 0.45 V while the operating point is found, as the VCO testbenches do. A longer, wider resistor of the same value (xhigh_po_5p73 about 3 um long) would keep that voltage coefficient as small as the load resistor's, at the cost of redrawing the load row.
- Mismatch and phase noise have not been simulated.
