# Integral pump

The integral pump charges the integrating node vi with Ii = 1 uA x code[3:0] and holds the integrating capacitor Cint. The bias current on ib (10 uA, sunk by the bias block) ends in a pfet diode of ten 1 uA fingers (8 um x 2.5 um each). Code-weighted copies with 1, 2, 4 and 8 of the same fingers are summed through low-threshold code switches into an nfet reference diode. That diode sets the dn sink, the i_trim copy and, through a second pfet mirror, the up source.

Both output currents are steered, never stopped. Each source always drives its own inner node (pu, nd), and a pair of 0.6 um switches sends the current either to vi or to vbuf. A five-transistor follower holds vbuf at vi, so the inner nodes stay where they are when a switch changes state, and an off switch sees almost no drain-source voltage. The up mirror diode has a copy of the on up switch in its drain, so that it works at the same drain voltage as the up source.

Cint is one nfet_01v8 MOS capacitor of four 16.5 um x 15 um fingers (gate on vi, source, drain and body on vssa). The block contains 49 MOSFETs.

## Ports

| Port | Direction | Description |
|---|---|---|
| up, upb | in | up request and its complement from the PFD |
| dn, dnb | in | dn request and its complement from the PFD |
| code3..code0 | in | Ii in 1 uA steps, legal 5 to 15 |
| ib | in | 10 uA bias, sunk by the bias block |
| preset | in | 1 connects vi to v_preset and steers both currents into vbuf |
| v_preset | in | preset level, 1.0 V |
| vi | inout | integrating node |
| i_trim | out | sinks a 1:1 copy of Ii from the trim DAC's diode |
| vdda, vssa | supply | analog supply |

## Operation

With preset low, up sources Ii into vi and dn sinks Ii from vi. While a request is low, its current flows through vbuf instead, so the follower carries the difference of the two currents (up to 15 uA) for the length of a pulse. The 0.5 pF capacitor on vbuf holds it during the pulse. You can expect vbuf to dip by 33 to 39 mV during a 2 ns pulse (measured at ff_cold and ss_hot) and to recover within a few nanoseconds.

With preset high, both currents go to vbuf and a low-threshold transmission gate ties vi to v_preset. The gate is 1 to 2.3 kOhm over the vi window. Fed from the bias block, whose v_preset output is 10 kOhm and 2 pF, it brings vi from either end of the window to within 5 mV of v_preset in 176 and 195 ns at tt, because Cint then recharges through the 10 kOhm.

## Results

The table gives schematic runs of benches/integral_pump.sp with the kit's models at each corner, an ideal 10 uA on ib and v_preset from a 1.0 V source through 200 Ohm, at code 8 unless a row says otherwise, with vi held by the testbench source (1.0 V unless stated). Leakage is the current into vi with up and dn low, and a positive sign means current flowing into vi from the block. Cint is taken from a 1 MHz AC run. The inversion capacitance is Cint at vi equal to the supply.

| Figure | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Up current (uA) | 7.98 | 8.00 | 7.97 | 8.10 | 7.85 |
| Dn current (uA) | 8.05 | 8.04 | 8.08 | 8.10 | 7.98 |
| Up/dn mismatch (%) | -0.87 | -0.40 | -1.26 | -0.06 | -1.61 |
| Up change over vi 0.75..1.25 V (%) | 0.19 | 0.54 | 0.06 | 0.35 | 0.10 |
| Dn change over vi 0.75..1.25 V (%) | 0.70 | 0.48 | 1.07 | 1.00 | 0.32 |
| i_trim (uA) | 7.96 | 7.99 | 7.96 | 8.08 | 7.83 |
| Up / dn current at code 5 (uA) | 5.01 / 5.05 | 5.02 / 5.04 | 5.01 / 5.08 | 5.09 / 5.09 | 4.91 / 5.00 |
| Up / dn current at code 15 (uA) | 14.89 / 15.01 | 14.90 / 14.97 | 14.90 / 15.06 | 15.09 / 15.11 | 14.64 / 14.87 |
| Up / dn change over the window at code 15 (%) | 0.21 / 0.54 | 0.68 / 0.42 | 0.07 / 0.80 | 0.35 / 0.84 | 0.16 / 0.24 |
| Leakage into vi at 1.0 V (pA) | -0.4 | -24 | -0.2 | -24 | -0.6 |
| Leakage at 0.75 / 1.25 V (pA) | +0.6 / -1.4 | -23 / -25 | +0.8 / -1.2 | -23 / -25 | +0.4 / -1.6 |
| Cint at 0.75 / 1.0 / 1.25 V (pF) | 7.13 / 7.52 / 7.68 | 7.01 / 7.42 / 7.61 | 7.25 / 7.60 / 7.74 | 7.08 / 7.44 / 7.61 | 7.16 / 7.60 / 7.73 |
| Lowest Cint in the window, % of inversion | 91.0 | 90.3 | 91.9 | 90.7 | 91.2 |
| Charge of a 2 ns up pulse (fC) | 15.77 | 15.71 | 15.89 | 16.03 | 15.46 |
| Net charge of a 200 ps up/dn overlap (fC) | -0.43 | -0.52 | -0.29 | -0.48 | -0.33 |
| Preset resistance at 0.75 / 1.25 V (kOhm) | 1.35 / 1.62 | 2.00 / 2.13 | 0.84 / 1.10 | 1.16 / 1.29 | 2.30 / 2.16 |
| Preset settling from 0.75 / 1.25 V (ns) | 46 / 50 | 66 / 70 | 28 / 31 | 36 / 38 | 108 / 103 |
| Supply current without i_trim (uA) | 73.4 | 73.6 | 73.3 | 74.6 | 72.8 |
| Testbench CPU time (s) | 13.4 | 12.4 | 15.8 | 13.3 | 13.8 |

The bench now takes ib and v_preset from the bias block (circuits/bias.sp included), with the block's other outputs ending in their consumers' input devices and two more bias blocks feeding the two preset pumps. It has been run once, at tt, where the bias gives ib = 9.84 uA and v_preset = 0.997 V. The figures that moved are below. Leakage, Cint, the compliance and the up/dn mismatch did not change to the digits in the table above.

| Figure (tt) | Ideal 10 uA | Bias block |
|---|---|---|
| Up / dn current (uA) | 7.98 / 8.05 | 7.85 / 7.92 |
| i_trim (uA) | 7.96 | 7.83 |
| Up / dn current at code 5 (uA) | 5.01 / 5.05 | 4.92 / 4.97 |
| Up / dn current at code 15 (uA) | 14.89 / 15.01 | 14.64 / 14.76 |
| Charge of a 2 ns up pulse (fC) | 15.77 | 15.51 |
| Net charge of a 200 ps up/dn overlap (fC) | -0.43 | -0.42 |
| Preset resistance at 0.75 / 1.25 V (kOhm) | 1.35 / 1.62 | 1.26 / 1.53 |
| Preset settling from 0.75 / 1.25 V (ns) | 46 / 50 | 176 / 195 |
| Supply current without i_trim (uA) | 73.4 | 72.2 |
| Testbench CPU time (s) | 13.4 | 136 |

Every pump in the bench now ends i_trim in a trim DAC at code 64 (circuits/trim_dac.sp), as in the core. The DAC of the measured pump has its own supply and its output on vi, and the pump's figures are read in a meter in series with the pump's own vi pin, so neither the DAC's current nor its capacitance enters them. The supply figure still leaves i_trim out, because the DAC draws that current from its own supply. With the DACs in place (run at tt only) the preset settling grew to 180 and 197 ns, because the preset pumps' DACs add their capacitance on vi_lo and vi_hi. Every other figure in the bias block column stayed within its last digit, and the run took 326 s of CPU time.

The currents follow ib down by 1.6%. The preset resistance is taken from the pin voltages. With vi held 250 mV away, the gate's DC current now pulls v_preset about 220 mV toward vi through the 10 kOhm, so the gate is measured nearer vi, where it has more drive. The preset check (preset_up_na) holds vi at the measured v_preset, so that the offset of v_preset from 1.0 V does not read as pump current. The bias spread reaches every figure that scales with Ii (about 6.7 to 15.6 uA of ib over the corners, "Design review of the bearclk plan", R14), and the other corners have not been run with the bias block.

At ff_hot_low (ff, 1.71 V, 125 C) the same testbench gave up 8.03 uA, dn 8.06 uA, -24 pA of leakage and a lowest Cint of 91.1% of inversion.

The leakage limit is 3% of Ii at ff_hot (240 nA at code 8). Note that the kit models carry no gate tunnelling (igcmod and igbmod are 0), so the leakage above holds only junction, GIDL and off-state currents, and Cint itself contributes none.

The overlap charge (-0.42 fC at tt) comes from a skew of roughly 50 ps between the up and dn switch drives. At 50 MHz it is equivalent to about -21 nA (-0.26% of Ii), which the trim DAC removes together with the leakage.

### Charge per unit skew

The loop sees the pump through the charge it delivers per unit of phase error, which near zero skew is larger than the static current. The bench drives up and dn as the PFD does, both ending together 200 ps after the later one rises, with the later one 0, 5 or 10 ps behind, and integrates the current into vi over the second of two 20 ns cycles. `ii_incremental_ua` is the slope of a line through the five charges, printed beside `ii_static_ua` (the mean of the up and dn currents at vi = 1.0 V). A run at tt (bias block, code 8, `signoff sim` on a configuration that holds this bench at tt) gave:

| Skew, fb late (ps) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| Charge into vi (fC) | -0.285 | -0.223 | -0.157 | -0.113 | -0.069 |

| Figure (tt, code 8) | Value |
|---|---|
| `ii_static_ua` | 7.88 uA |
| `ii_incremental_ua` | 10.84 uA |
| `ii_incremental_ratio` | 1.38 |

The model fit measures the same slope with the PFD itself driving the pumps (model fit notes, Pump gains), where the ratio at code 5 is 1.52 to 1.79 over the corners, and the loop uses that figure. The five transients use a 5 ps maximum step and take most of the bench's run time, about 11 minutes at tt. The other corners have not been run with them.

## Design notes

- The first netlist stopped with BSIM4 fatal errors (negative Vsat) on pfets drawn with nf = 2 to 8. The kit picks the model bin from the total width but evaluates it with the finger width, which lay outside that bin. Matched arrays were then drawn as repeated nf = 1 instances, with widths and lengths kept off bin edges.
- At ss_cold, Ii fell to 7.1 uA (-11%). The nfet code switches had 0.89 V of gate drive above a reference diode at 0.82 V and could not pass 8 uA, so the pfet units went into triode. The switches are now low-threshold, the nfet reference is twice as wide, and the pfet units have four times the W/L, which also lifts ib from 0.58 V to 0.66 V at tt.
- The up current was 2 to 3% below the dn current because the up mirror diode ran at 1.2 V drain-source while the up source ran at 0.5 V. A copy of the on up switch in the diode's drain now matches the two, and the mismatch is -0.06 to -1.6% over the corners.
- With a standard-threshold preset gate, vi did not settle to v_preset within 6 us at ss_cold, because both halves of the gate were near threshold at 1.0 V on a 1.71 V supply. Low-threshold devices of twice the width cut the resistance from 24 to 180 kOhm down to about 2 kOhm. The raw leakage did not change.
- The testbench first set `.param vdd=1.8` after the corner header, which overrode the corner supply, so the first corner runs were all at 1.8 V. The line was removed.
- With 72 MOSFETs, most of them repeated units, the block made a transistor-level closed loop too slow to simulate, because each kit BSIM4 instance costs about the same time whatever its size. Every group of units that shares all four terminals is now one device with one finger per unit, which leaves 49 MOSFETs. The remaining devices all have distinct terminals. To keep each finger inside the bin picked by the total width, the pfet unit is now an 8 um x 2.5 um finger (it was 4 um x 2.5 um), and every multi-finger device uses fingers of at least 7 um. The code weights and the follower bias are whole numbers of that finger. Ii, leakage, Cint and the pulse charges moved by less than 0.02 uA, 0.1 pA, 0.005 pF and 0.03 fC at every corner, and the testbench runs in 13.4 s of CPU time instead of 23.4 s at tt. Because the unit W/L doubled, ib sits at 0.70 V instead of 0.66 V at tt.
- The follower bias source had been drawn as a single 80 um device, which the kit put in a different bin from the 4 um units, so the follower tail ran at 15.0 uA instead of 20 uA. Built from the same fingers as the units, the tail now runs at 19.5 uA at tt, and the supply current rose by 7 to 11 uA over the corners (73.4 uA at tt).
