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

All figures are from benches/leak_replica.sp run with the kit's models at each corner and both blocks included, with the pump idle at code 8 and vi held by the testbench source at 1.0 V unless stated. The residual is the net current into vi (positive into the node) and is given as a percentage of 8 uA. The capacitance is taken from AC runs at vi. The replica node error is vr minus vi.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Residual, replica enabled (nA) | +0.032 | +3.56 | +0.031 | -3.57 |
| Residual, replica enabled (% of Ii) | +0.0004 | +0.044 | +0.0004 | -0.045 |
| Residual at vi 0.75 / 1.25 V (nA) | -0.064 / +0.114 | +3.61 / +3.53 | -0.059 / +0.121 | +0.51 / -7.42 |
| Residual, replica disabled (nA) | +0.077 | +3.05 | +0.001 | +158 |
| Residual, replica disabled (% of Ii) | +0.001 | +0.038 | +0.00002 | +1.98 |
| Replica node error at 0.75 / 1.0 / 1.25 V (mV) | +12 / +6 / -5 | +9 / +3 / -5 | +15 / +1 / -6 | +19 / +14 / +8 |
| Capacitance on vi at 0.4 MHz (pF) | 7.84 | 7.76 | 7.91 | 7.75 |
| Capacitance on vi at 2 MHz (pF) | 7.81 | 7.73 | 7.87 | 7.70 |
| Capacitance on vi at 0.4 / 2 MHz, replica disabled (pF) | 7.85 / 7.82 | 7.77 / 7.74 | 7.91 / 7.87 | 7.76 / 7.72 |
| Capacitance on vi at 50 kHz / 10 Hz (pF) | 8.81 / 11.81 | 8.59 / 7.70 | 9.02 / 11.39 | 9.11 / 7.38 |
| Filter corner (kHz) | 49.8 | 43.9 | 58.0 | 59.2 |
| Supply current, ib included (uA) | 12.5 | 12.4 | 12.6 | 12.7 |
| Testbench CPU time (s) | 3.2 | 3.9 | 4.3 | 4.9 |

At ff_hot_low (ff, 1.71 V, 125 C) the residual is -3.42 nA enabled and +156 nA disabled, and vi shows 7.77 and 7.71 pF at 0.4 and 2 MHz. At ss_cold the residual is +0.041 nA enabled, and vi shows 7.93 and 7.90 pF.

The residual limit is +-2.5% of Ii at every corner. At 0.4 and 2 MHz the enabled replica changes the capacitance on vi by no more than 0.02 pF. Note that the drains of the two 50x arrays add about 0.25 pF to vi whether the path is enabled or not, so vi shows about 0.3 pF more than Cint alone. Below the filter corner, vi also sees the filter capacitor through its resistor, and at 10 Hz the 50x copy of the replica capacitance is subtracted. The capacitance stays positive at every corner run (7.38 pF at ff_hot), so no right-half-plane pole appears.

The testbench also ramps vi by 100 mV in 1 us and back. The replica node stays within 32 mV of vf, and the mirrored current settles over tens of microseconds without oscillation.

With the trim DAC also connected at code 64 (benches/leak_replica_dac.sp, with integral_pump, leak_replica and trim_dac included), vi shows 8.02, 7.96, 8.08 and 7.95 pF at 0.4 MHz and 7.98, 7.93, 8.03 and 7.89 pF at 2 MHz at tt, ss_hot, ff_cold and ff_hot. The net current into vi is then +0.96, +13.7, -20.2 and +5.7 nA, which includes the DAC's own midscale current. These runs took 18.1, 19.9, 24.8 and 18.3 s of CPU time.

Note that the kit models give very little leakage on vi (tens of picoamps from the pump at ff_hot), so these benches check the path's own error and its dynamics more than its cancelling power. Mismatch was not simulated.

## Design notes

- With a standard-threshold OTA load and pfet mirror, the servo lost vr at vi = 1.25 V (55 mV low at tt, 100 mV low at ff_cold). The OTA output could not rise far enough, and the pfet mirror diode sat below vr, so the nfet follower had no drain voltage left. The OTA load and the pfet mirror are now low-threshold devices, and the error at 1.25 V is within 8 mV at every corner run.
- The low-threshold pfet array then leaked 100 nA into vi at ff_hot with the path disabled. The replica's own off unit cancels most of it when enabled, but it loads the mirror matching. The pfet mirror length went from 3 um to 6 um, which brought the disabled figure to 41 nA and the enabled residual to -2.0 nA.
- The testbench first set `.param vdd=1.8` after the corner header, which overrode the corner supply, so the first corner runs were all at 1.8 V. The line was removed.
- The two 50x arrays were drawn as 100 repeated 0.6 um units, which made a transistor-level closed loop too slow to simulate. Each array is now one 50-finger device, and the block went from 126 to 28 MOSFETs. A 0.6 um finger cannot be used in a 50-finger device, because the kit would pick the bin of the 30 um total width and evaluate it at 0.6 um, which moved the current of such a device by about 9% from 50 single units. The unit is therefore a 7.5 um finger at the old lengths, so the diode, the array and the off unit on vr all fall in the same bin and the ratio is exactly 50 in the model. The wider unit adds about 0.25 pF to vi and a larger off current from the arrays (158 nA into vi at ff_hot with the path disabled). The mirror gate area grows 12.5 times, so the replica cancels less of Cint at 10 Hz (11.8 pF instead of 5.8 pF remains at tt). The enabled residual stays below 0.1% of Ii at every corner run, and the testbench runs in 3.2 s of CPU time instead of 9.2 s at tt.
- Each array was also tried as one 30 um device with nf = 1, at the old unit width. That keeps the old capacitance on vi (7.59 pF at tt), but the diode and the array then fall into different bins, and the enabled residual at ff_hot grows to -27 nA (-0.34% of Ii). If you need the lower capacitance more than the closer match, that form can be used instead.
