# Leakage replica

The leakage replica is the coarse compensation path on vi. It follows the self-compensation scheme of "A Leakage-Compensated PLL in 65-nm CMOS Technology" (Hung and Liu), Section II.A. A replica of the integrating node at 1/50 scale leaks as the main node does, and the current that holds it is copied 50 times into vi.

The replica node vr carries an nfet MOS capacitor of Cint/50 (1.32 um x 15 um, the same length as Cint), off copies of the integral pump's steering and preset switches, and one off unit of each 50x output array. A servo amplifier holds vr at vf, which is vi through a 1.6 MOhm xhigh_po resistor and a 2 pF MOS capacitor (about 50 kHz). The servo drives vr through a push-pull pair of low-threshold followers. The nfet follower draws its current from a pfet diode, and a 50-finger copy of it sources into vi. The pfet follower returns its current to an nfet diode, and a 50-finger copy of it sinks from vi. Each diode, each array finger and each off unit on vr is the same 7.5 um finger (6 um long for the pfets, 3 um for the nfets). The block contains 28 MOSFETs. Any standing current in the pair appears in both copies and cancels on vi, so only the replica current reaches vi, apart from mirror mismatch.

The filter keeps the replica from following vi at loop frequencies. If it did, 50 times its displacement current would cancel Cint ("Design review of the bearclk plan", R1, and "bearclk architecture", Leakage compensation). At nanoamp and lower replica currents the two mirrors add poles of their own, far below 50 kHz, so the path is slower still. When you model the loop, treat the path as a low-pass admittance on vi with a corner near 50 kHz or lower.

## Ports

| Port | Direction | Description |
|---|---|---|
| vi | inout | integrating node |
| ib | in | 10 uA bias, sunk by the bias block |
| en | in | 1 enables the path, and 0 cuts the servo bias and clamps both mirrors off |
| vdda, vssa | supply | analog supply |

## Results

All figures are from benches/leak_replica.sp, a schematic run with the kit's models at each corner and circuits/bias.sp, integral_pump.sp and leak_replica.sp included. The pump is idle at code 8, and vi is held by the testbench source at 1.0 V unless stated. The bias block supplies ib to the pump and to the replica and v_preset to the pump, and its other outputs end in their consumers' input devices (the proportional pump's unit source with its R and Cr on v_pref, and the oscillator's and output buffer's bias diodes). The pump's i_trim copy ends in the trim DAC at code 64, as in the core. The DAC's output sits on vi, and its current is measured on its own and taken out of every figure, so the figures stay those of the pump and the replica. The residual is the net current into vi (positive into the node) and is given as a percentage of 8 uA. The capacitance is taken from AC runs at vi. The replica node error is vr minus vi.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Residual, replica enabled (nA) | +0.032 | +3.56 | +0.031 | -3.59 |
| Residual, replica enabled (% of Ii) | +0.0004 | +0.044 | +0.0004 | -0.045 |
| Residual at vi 0.75 / 1.25 V (nA) | -0.064 / +0.114 | +3.61 / +3.53 | -0.059 / +0.121 | +0.49 / -7.43 |
| Residual, replica disabled (nA) | +0.077 | +3.05 | +0.001 | +158 |
| Residual, replica disabled (% of Ii) | +0.001 | +0.038 | +0.00002 | +1.98 |
| Replica node error at 0.75 / 1.0 / 1.25 V (mV) | +12 / +6 / -5 | +9 / +3 / -5 | +15 / +1 / -6 | +18 / +12 / +7 |
| Capacitance on vi at 0.4 MHz (pF) | 7.84 | 7.76 | 7.91 | 7.75 |
| Capacitance on vi at 2 MHz (pF) | 7.81 | 7.73 | 7.87 | 7.70 |
| Capacitance on vi at 0.4 / 2 MHz, replica disabled (pF) | 7.85 / 7.82 | 7.77 / 7.74 | 7.91 / 7.87 | 7.76 / 7.72 |
| Capacitance on vi at 50 kHz / 10 Hz (pF) | 8.81 / 11.81 | 8.59 / 7.70 | 9.02 / 11.39 | 9.11 / 7.38 |
| Filter corner (kHz) | 49.8 | 43.9 | 58.0 | 59.2 |
| Supply current, ib included (uA) | 12.3 | 13.5 | 12.5 | 19.6 |
| Ii from the pump's i_trim copy (uA) | 7.83 | 8.70 | 7.86 | 12.54 |
| Testbench CPU time, step runs included (s) | 49 | 20 | 20 | 26 |

Only the tt column was run with the trim DAC on i_trim. The other corners were run with a single pfet diode (14.4 um by 1.8 um) in its place and have not been repeated. At tt the DAC moved no figure in the results and settling tables by more than 0.01 nA, 0.1 mV, 0.01 pF or 0.1 us, Ii read 7.825 uA from the pump's copy, and the run took 49 s of CPU time against 21 s with the diode.

Against the earlier runs with an ideal 10 uA on both ib pins and v_preset from a 1.0 V source, the residuals, node errors, capacitances and filter corners moved by no more than 0.02 nA, 2 mV and 0.01 pF. The supply current follows ib, which the bias block sets to 9.8 uA at tt, 10.9 uA at ss_hot and 15.6 uA at ff_hot, so it rose from 12.7 to 19.6 uA at ff_hot. The path's error hardly depends on ib, because the servo's tail, a tenth of ib, sets only its speed.

At ff_hot_low (ff, 1.71 V, 125 C) the residual was -3.42 nA enabled and +156 nA disabled, and vi showed 7.77 and 7.71 pF at 0.4 and 2 MHz. At ss_cold the residual was +0.041 nA enabled, and vi showed 7.93 and 7.90 pF. These two corners were run with the ideal 10 uA bias and have not been repeated.

The residual limit is +-2.5% of Ii at every corner. At 0.4 and 2 MHz the enabled replica changes the capacitance on vi by no more than 0.02 pF. Note that the drains of the two 50x arrays add about 0.25 pF to vi whether the path is enabled or not, so vi shows about 0.3 pF more than Cint alone. Below the filter corner, vi also sees the filter capacitor through its resistor, and at 10 Hz the 50x copy of the replica capacitance is subtracted. The capacitance stays positive at every corner run (7.38 pF at ff_hot), so no right-half-plane pole appears.

With the trim DAC also connected at code 64 (benches/leak_replica_dac.sp, with bias, integral_pump, leak_replica and trim_dac included, bias block as above) at tt, vi shows 8.00 pF at 0.4 MHz and 7.97 pF at 2 MHz, and the net current into vi is +1.56 nA, which includes the DAC's own midscale current. That run took 7 s of CPU time. With the ideal bias the same figures were 8.02 pF, 7.98 pF and +0.96 nA at tt, and the other corners (not repeated with the bias block) gave 7.96, 8.08 and 7.95 pF at 0.4 MHz, 7.93, 8.03 and 7.89 pF at 2 MHz, and +13.7, -20.2 and +5.7 nA at ss_hot, ff_cold and ff_hot.

Note that the kit models give very little leakage on vi (tens of picoamps from the pump at ff_hot), so these benches check the path's own error and its dynamics more than its cancelling power. Mismatch was not simulated.

## Settling after a vi step

When vi moves, the path draws the filter capacitor's charging current from vi through the 1.6 MOhm resistor, which decays with the filter's RC time constant. The measured tail is that current alone (250 mV over 1.6 MOhm is 156 nA, against 145 nA at tt, and the time constant is the filter's). The 50x copy of the replica capacitor's displacement current does not reach vi at this speed, because the two mirrors carry only nanoamps and their poles lie far below the filter corner. At ff_hot, where the mirrors carry the most standing current, part of it arrives later as a small rebound of the opposite sign, which decays with a time constant of about 60 us. The rebound is largest after vi falls.

The SAR reads any tail as leakage, so it must start only after the tail has fallen below half a trim LSB (Ii/2912). The testbench steps vi from 1.0 V to 1.25 V, 0.75 V and 1.1 V, each in 250 ns (the integral pump's fastest slew), holds it for 200 us, and steps back in the same way. The tail is the path's current into vi less its DC value at the new level, from 50 ns after the ramp, so the displacement current of the 0.3 pF the path adds to vi is left out. The peak is the largest magnitude, with its sign (negative means current drawn from vi). The time constant is taken between 1/e and 1/e^3 of the peak. The settling time runs from the start of the ramp to the last crossing of half an LSB.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Half LSB (nA) | 2.69 | 2.99 | 2.70 | 4.31 |
| Peak, 1.0 to 1.25 V / back (nA) | -145 / +145 | -128 / +129 | -169 / +169 | -197 / +195 |
| Peak, 1.0 to 0.75 V / back (nA) | +145 / -145 | +128 / -128 | +169 / -168 | +198 / -200 |
| Peak, 1.0 to 1.1 V / back (nA) | -58.2 / +58.2 | -51.2 / +51.5 | -67.6 / +67.6 | -78.5 / +78.2 |
| Time constant, 250 mV steps (us) | 3.07 to 3.25 | 3.44 to 3.75 | 2.66 to 2.80 | 1.88 to 2.31 |
| Time constant, 100 mV steps (us) | 3.23 / 3.20 | 3.56 / 3.74 | 2.79 / 2.76 | 2.03 / 1.92 |
| Largest rebound (nA) | -0.10 | +0.68 | +0.08 | -8.85 |
| Rebound time constant, falling vi (us) | - | - | - | 60.4 / 62.4 |
| Settling, 1.0 to 1.25 V / back (us) | 13.5 / 13.2 | 13.6 / 14.7 | 12.0 / 11.8 | 8.8 / 61.7 |
| Settling, 1.0 to 0.75 V / back (us) | 12.8 / 13.1 | 13.5 / 13.3 | 11.5 / 11.6 | 56.7 / 8.8 |
| Settling, 1.0 to 1.1 V / back (us) | 10.3 / 10.3 | 10.5 / 10.9 | 9.3 / 9.2 | 6.8 / 6.5 |
| Worst settling (us) | 13.5 | 14.7 | 12.0 | 61.7 |

The bench prints each figure as tail_peak_na_STEP, tail_tau_us_STEP, tail_rebound_na_STEP and settle_us_STEP, with STEP one of up250, down250 and up100 and a _back suffix for the return, and the worst as settle_us and settle_cycles (in 20 ns reference cycles). Where the rebound exceeds half an LSB, tail_rebound_tau_us_STEP gives its time constant, taken between 1/2 and 1/(2e) of its extreme. That happens only at ff_hot, after vi falls by 250 mV (1.25 to 1.0 V and 1.0 to 0.75 V). One longer run at ff_hot held vi at 0.75 V for 400 us after the down step, with the bias's spare outputs loaded by a whole idle proportional pump rather than its input devices (its step figures matched this bench within 0.3 nA). There the tail crossed zero about 9 us after the step, reached -7.6 nA at 18 us, and fell to -3.9 nA at 58 us and -0.3 nA at 198 us.

Start the SAR at least 62 us after acquisition ends. The default settle wait of 4080 reference cycles (81.6 us, the largest the SETTLE register holds) leaves 1.32 times the ff_hot figure and over 5 times the others. If the wait is cut to 1024 cycles (20.5 us), every corner but ff_hot has settled, and at ff_hot the rebound is still about 7.5 nA, or 0.9 LSB, which half-LSB tracking must then remove.

## Design notes

- With a standard-threshold OTA load and pfet mirror, the servo lost vr at vi = 1.25 V (55 mV low at tt, 100 mV low at ff_cold). The OTA output could not rise far enough, and the pfet mirror diode sat below vr, so the nfet follower had no drain voltage left. The OTA load and the pfet mirror are now low-threshold devices, and the error at 1.25 V is within 8 mV at every corner run.
- The low-threshold pfet array then leaked 100 nA into vi at ff_hot with the path disabled. The replica's own off unit cancels most of it when enabled, but it loads the mirror matching. The pfet mirror length went from 3 um to 6 um, which brought the disabled figure to 41 nA and the enabled residual to -2.0 nA.
- The testbench first set `.param vdd=1.8` after the corner header, which overrode the corner supply, so the first corner runs were all at 1.8 V. The line was removed.
- The two 50x arrays were drawn as 100 repeated 0.6 um units, which made a transistor-level closed loop too slow to simulate. Each array is now one 50-finger device, and the block went from 126 to 28 MOSFETs. A 0.6 um finger cannot be used in a 50-finger device, because the kit would pick the bin of the 30 um total width and evaluate it at 0.6 um, which moved the current of such a device by about 9% from 50 single units. The unit is therefore a 7.5 um finger at the old lengths, so the diode, the array and the off unit on vr all fall in the same bin and the ratio is exactly 50 in the model. The wider unit adds about 0.25 pF to vi and a larger off current from the arrays (158 nA into vi at ff_hot with the path disabled). The mirror gate area grows 12.5 times, so the replica cancels less of Cint at 10 Hz (11.8 pF instead of 5.8 pF remains at tt). The enabled residual stays below 0.1% of Ii at every corner run, and the testbench runs in 3.2 s of CPU time instead of 9.2 s at tt.
- Each array was also tried as one 30 um device with nf = 1, at the old unit width. That keeps the old capacitance on vi (7.59 pF at tt), but the diode and the array then fall into different bins, and the enabled residual at ff_hot grows to -27 nA (-0.34% of Ii). If you need the lower capacitance more than the closer match, that form can be used instead.
- The settling statement first given here was wrong. The step figure took the maximum of the path's current, which is negative while vi rises, so it reported +0.04 nA where the path drew 82.6 nA from vi at the end of a 1 us, 100 mV ramp (tt, ideal bias), decaying with a 3.2 us time constant. The bench now takes the largest magnitude with its sign, measures the tail against half an LSB at each corner, and holds each level for 200 us so that the slow rebound at ff_hot is seen. The path was left as it is, and the SAR's start is delayed instead (see Settling after a vi step).
