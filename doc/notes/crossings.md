# Corner crossings

The sign-off corners pair slow devices with high passives at 125 C and fast devices with low passives at both ends of the temperature range, each at the supply that matches the device speed. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow the crossings below, and every block's shortest testbench has been run once at each of them, apart from two earlier runs at ss_cold that are quoted below. These runs are outside CI and are configured in `benches/crossing.toml`, which carries the library of the sign-off configuration, the drawn VCO's layout key and the rows of the sign-off configuration that the block testbenches print.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ff_rc_high_cold | ff | 1.89 | -40 | high |
| ff_rc_high_hot | ff | 1.89 | 125 | high |
| ss_rc_low | ss | 1.71 | 125 | low |

The case of fast devices against high passives is run at one temperature a block, the one that is harder for it, so it appears as two corners. Cold was taken for the PFD (shortest overlap), the proportional pump (largest locked pulse area at ff_cold), the output buffer and the VCO (fastest ring, and range_low is nearest its limit at ff_cold). Hot was taken for the bias block, the integral pump, the leakage replica, the trim DAC and the sampler, whose worst sign-off figures are at ff_hot, and for the divider, whose testbench clock is fixed at 2.0 GHz, so the slower devices are the harder case.

## Running

You build the VCO's GDS with `make layout` first, because the VCO testbench simulates the drawn VCO's extraction. Each run is one testbench at one crossing:

    signoff sim benches/crossing.toml BENCH --corner CROSSING

Run them one at a time. A whole `signoff run` of this file is never needed.

The runs below took 6251 CPU-seconds (104 CPU-minutes) on a shared machine, measured with `/usr/bin/time` around each command.

| Testbench | CPU a run (s) |
|---|---|
| leak_replica | 30 to 57 |
| trim_dac | 42 to 93 |
| pfd | 62 to 77 |
| saff | 65 to 75 |
| bias | 68 to 94 |
| proportional_pump | 96 to 143 |
| output_buffer | 150 to 199 |
| integral_pump | 250 to 364 |
| vco | 222 to 234 |
| divider | 590 to 698 |

## Results

Every run below is a schematic run with estimated wire loads and no mismatch, except the VCO testbench, which simulates the drawn VCO's capacitance extraction. A figure fails where it misses a row of the sign-off configuration or the target that the block's own notes give. The ff_rc_high column names the temperature that each block was run at.

| Block | Figure and target | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| bias | ib (uA), start-up from a ramp and from en | 6.68, pass | 15.25, pass | 11.49 at 125 C, pass | 14.87, pass |
| pfd | overlap_ps, 150 to 250 | 269.3, fail | 201.8, pass | 161.9 at -40 C, pass | 242.8, pass |
| proportional_pump | worst up/dn mismatch (%), at most 5 | 2.04, pass | 1.15, pass | 1.37 at -40 C, pass | 1.99, pass |
| integral_pump | lowest Cint in the window (% of inversion), at least 90 | 91.2, pass | 91.1, pass | 90.7 at 125 C, pass | 90.3, pass |
| leak_replica | worst settling to half an LSB (us), at most 81.6 | 16.7, pass | 64.3, pass | 82.1 at 125 C, fail | 10.8, pass |
| trim_dac | step_pct at vi = 1.0 V and 0.75 V, at most 0.075 | 0.0688 and 0.0680, pass | 0.0700 and 0.0795, fail | 0.0705 and 0.0702 at 125 C, pass | 0.0694 and 0.1743, fail |
| trim_dac | range_pct, at least 4 | 4.29, pass | 4.32, pass | 4.33 at 125 C, pass | 4.29, pass |
| saff | zero_offset_ps, within +-5 | -0.128, pass | -0.062, pass | -0.058 at 125 C, pass | -0.071, pass |
| output_buffer | duty_pct at 1 GHz, 45 to 55 | 50.7, pass | 49.8, pass | 49.8 at -40 C, pass | 49.1, pass |
| divider | moduli_ok at 2.0 GHz, 22 | 22 (earlier run), pass | 22, pass | 22 at 125 C, run void, fail | 22, pass |
| vco | fmin_ghz, at most 0.5 | 0.156, pass | 0.355, pass | 0.300 at -40 C, pass | 0.271, pass |
| vco | fmax_ghz, at least 1.0 | 1.299, pass | 1.526, pass | 1.740 at -40 C, pass | 1.267, pass |
| vco | overlap_min_pct, at least 10 | 61.9, pass | 48.3, pass | 68.5 at -40 C, pass | 51.7, pass |

The model bench has run at ss_cold only (`make fit-crossing`), and its phase margins hold there (the fitted model's notes, Fitted values and Centring). The VCO testbench and the divider testbench had also run at ss_cold before this pass (the VCO's notes, Layout, and the divider's notes, Block testbench), and their figures are quoted rather than repeated.

The trim, spur, dac and loop benches were not run at the crossings, because each costs several CPU-minutes a run or more. Mismatch was not simulated at any crossing.

## Figures of the blocks

The tables give the main figures of each testbench at each crossing, from the same runs as above. Each block's own notes describe its testbench and define its figures.

### Bias

| Figure | ss_cold | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|---|
| ib (uA) | 6.68 | 15.25 | 11.49 | 14.87 |
| v_pref (V) | 0.946 | 0.946 | 1.050 | 0.943 |
| ib change over 0.5 to 1.3 V (%) | 0.18 | 0.62 | 0.30 | 0.62 |
| v_pref shift for +-150 uA DC (mV) | 5.1 | 12.3 | 22.7 | 3.9 |
| Output impedance at 2 / 10 MHz (Ohm) | 42 / 206 | 65 / 234 | 98 / 375 | 40 / 183 |
| v_pref swing for a +-150 uA step (mV p-p) | 218 | 182 | 219 | 185 |
| vdda current, en high / low (uA) | 96.7 / 0.00003 | 199 / 1.26 | 151 / 1.43 | 208 / 0.047 |
| Start-up from the ramp and from en | yes | yes | yes | yes |

ff_rc_high_hot gives the highest output impedance met so far (375 Ohm at 10 MHz, against 297 Ohm at ss_hot) and twice the DC shift of ff_hot. At 2 MHz the 98 Ohm is about 1% of the proportional filter's resistance, so the loop's R moves by that much.

### Proportional pump

| Figure | ss_cold | ff_hot_low | ff_rc_high_cold | ss_rc_low |
|---|---|---|---|---|
| Ip up / dn, code 8 (uA) | 53.4 / 54.0 | 114.3 / 114.2 | 57.7 / 58.2 | 118.8 / 119.6 |
| Worst mismatch, vp 0.8 to 1.2 V (%) | 2.04 | 1.15 | 1.37 | 1.99 |
| Locked pattern, pulse area (pV s) | 0.8 | 1.3 | 4.8 | 7.0 |
| Locked pattern, vp ripple (mV p-p) | 2.6 | 2.8 | 2.9 | 4.2 |
| vp with up held on (V) | 1.42 | 1.51 | 1.56 | 1.51 |
| Ip up / dn, code 1 (uA) | 6.65 / 6.71 | 15.15 / 14.37 | 7.26 / 7.32 | 14.86 / 14.92 |

The pulse area at ss_rc_low (7.0 pV s) is the largest met so far, against 5.8 pV s at ff_cold and the 24 pV s that the spur budget allows.

### Integral pump

| Figure | ss_cold | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|---|
| Up / dn current, code 8 (uA) | 5.25 / 5.34 | 12.18 / 12.24 | 9.28 / 9.29 | 11.84 / 11.89 |
| Up/dn mismatch (%) | -1.74 | -0.46 | -0.07 | -0.42 |
| Leakage into vi at 1.0 V (pA) | -0.6 | -24 | -24 | -24 |
| Lowest Cint in the window, % of inversion | 91.2 | 91.1 | 90.7 | 90.3 |
| Net charge of a 200 ps up/dn overlap (fC) | -0.14 | -0.80 | -0.53 | -0.92 |
| Preset settling from 0.75 / 1.25 V (ns) | 273 / 351 | 155 / 195 | 188 / 150 | 238 / 233 |

### Leakage replica

| Figure | ss_cold | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|---|
| Residual, replica enabled (% of Ii) | +0.0005 | -0.043 | -0.045 | +0.044 |
| Residual, replica disabled (% of Ii) | 0.00002 | +1.95 | +1.98 | +0.038 |
| Replica node error at 0.75 / 1.0 / 1.25 V (mV) | +13 / -8 / -30 | +14 / +9 / +3 | +19 / +14 / +8 | +8 / +2 / -6 |
| Capacitance on vi at 0.4 / 2 MHz (pF) | 7.92 / 7.90 | 7.77 / 7.72 | 7.73 / 7.70 | 7.78 / 7.74 |
| Filter corner (kHz) | 42.9 | 59.2 | 43.7 | 59.4 |
| Half LSB (nA) | 1.80 | 4.17 | 3.18 | 4.05 |
| Largest rebound (nA) | +0.14 | -8.75 | -8.43 | +0.68 |
| Worst settling to half an LSB (us) | 16.7 | 64.3 | 82.1 | 10.8 |

At ss_cold the servo lets vr fall 30 mV below vi at 1.25 V, where every sign-off corner stays within 8 mV. The residual does not move, because the replica carries almost no leakage there.

### Output buffer

| Figure | ss_cold | ff_hot_low | ff_rc_high_cold | ss_rc_low |
|---|---|---|---|---|
| duty_pct, duty_div_pct at 1 GHz (%) | 50.7, 50.9 | 49.8, 49.8 | 49.8, 49.8 | 49.1, 49.1 |
| Duty over every case, both outputs (%) | 49.5 to 64.2 | 49.6 to 50.8 | 49.6 to 50.6 | 48.3 to 50.4 |
| Duty at 2 GHz (%) | 55.0 | 49.8 | 49.7 | 48.4 |
| buf_power_mw at 1 GHz | 1.03 | 1.74 | 1.54 | 1.46 |
| delay_ps | 408 | 255 | 221 | 350 |
| Largest frequency error of clk_out (%) | 0.03 | 0.01 | 0.01 | 0.01 |

At ss_cold the 2 GHz cases reach 55.0% and, with 0.5 Vpp at 0.3 V common mode, 64.2% on clk_div, as the output buffer's notes already give. The extracted ring reaches only 1.73 GHz there, and no edge is lost.

### Divider

| Figure | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|
| moduli_ok at 2.0 GHz (of 22) | 22 | 22 (run void) | 22 |
| fb width (clk periods) | 0.89 to 1.90 | 0.90 to 1.91 | 0.85 to 1.85 |
| div_power_mw at 1.0 GHz, N = 20 | 0.32 | 0.41 | 0.30 |

At ss_cold the divider was run earlier, at 2.16 GHz, and divided all 22 moduli (the divider's notes, Block testbench).

### Sampler

| Figure | ss_cold | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|---|
| sign_ok, narrow_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| saff_zero_ps | 0.016 | 0.016 | 0.016 | 0.016 |
| pfd_zero_ps | 0.143 | 0.078 | 0.074 | 0.086 |
| zero_offset_ps | -0.128 | -0.062 | -0.058 | -0.071 |

### PFD

| Figure | ss_cold | ff_hot_low | ff_rc_high_cold | ss_rc_low |
|---|---|---|---|---|
| overlap_ps | 269.3 | 201.8 | 161.9 | 242.8 |
| gain (slope over +-50 ps) | 1.076 | 1.123 | 1.072 | 1.138 |
| gain_wide (slope over +-1 ns) | 1.004 | 1.007 | 1.003 | 1.009 |
| zero_ps | 0.087 | 0.066 | 0.070 | 0.064 |
| pair_skew_ps | 4.6 | 4.0 | 1.0 | 4.9 |
| disabled_ok | 1 | 1 | 1 | 1 |

### Trim DAC

The block testbench takes Ii from the integral pump at code 8 and holds vi at 1.0 V for the full sweep, then sweeps codes 60 to 67 at 0.75 V and 1.25 V.

| Figure | ss_cold | ff_hot_low | ff_rc_high_hot | ss_rc_low |
|---|---|---|---|---|
| Ii from the pump's copy (uA) | 5.23 | 12.15 | 9.26 | 11.80 |
| step_pct | 0.0688 | 0.0700 | 0.0705 | 0.0694 |
| range_pct | 4.29 | 4.32 | 4.33 | 4.29 |
| lsb_pct | 0.0678 | 0.0692 | 0.0695 | 0.0685 |
| dnl_max_lsb | 0.061 | 0.041 | 0.028 | 0.065 |
| trial_lsb | -0.500 | -0.517 | -0.521 | -0.514 |
| zero_na | -0.72 | -9.44 | -8.06 | -7.32 |
| off_na | 0.04 | 4.63 | 4.58 | 4.26 |
| Largest step at vi = 0.75 / 1.25 V (%) | 0.0680 / 0.0701 | 0.0795 / 0.0708 | 0.0702 / 0.0706 | 0.1743 / 0.0695 |
| Shift at vi = 0.75 / 1.25 V (LSB) | +0.01 / -0.11 | -0.21 / -0.20 | +0.04 / -0.14 | -2.67 / -0.20 |

### VCO

The drawn VCO's extraction, with the bias block's schematic, as the sign-off configuration simulates it. A band counts only with a steady swing.

| Figure | ff_hot_low | ff_rc_high_cold | ss_rc_low |
|---|---|---|---|
| ib_ua | 15.24 | 7.21 | 14.85 |
| fmin_ghz (band 15 at vi = 0.75 V) | 0.355 | 0.300 | 0.271 |
| fmax_ghz (band 0 at vi = 1.25 V) | 1.526 | 1.740 | 1.267 |
| Band 0 at vi = 0.75 V (GHz) | 1.153 | 1.153 | 0.922 |
| overlap_min_pct | 48.3 | 68.5 | 51.7 |
| dead_runs | 0 | 0 | 0 |
| swing_min_v | 1.26 | 0.25 | 1.63 |
| idd_fmax_ma | 4.19 | 1.93 | 4.06 |

At ss_cold the same testbench gave 0.156 and 1.299 GHz, 61.9% overlap and at least 0.51 V of swing (the VCO's notes, Layout). ff_rc_high_cold gives the least swing met so far (0.25 V), because the high resistors cut ib to 7.2 uA.

## Failures

**PFD overlap at ss_cold.** The overlap of up and dn at zero skew is 269.3 ps, above the 250 ps that the spur budget assumes. It was 252.6 ps before the PFD's devices were resized for mismatch, so the slow, cold case already sat at the window's top. The pump mismatch there is only 2%, so the overlap term of the spur budget stays below its assumed value, but the window is missed.

**Replica settling at ff_rc_high_hot.** After vi returns from 1.25 V to 1.0 V, the coarse path's tail falls below half an LSB only after 82.1 us, just past the longest settle wait that the logic can hold (4080 reference cycles, 81.6 us). The rebound is as large as at ff_hot (-8.4 nA, time constant 61 us), but the high resistors cut ib to 11.5 uA, so half an LSB is only 3.2 nA. The first SAR decision can then see about half an LSB of tail.

**DAC step at the bottom of the vi window.** With vi at 0.75 V the largest step over codes 60 to 67 is 0.174% of Ii at ss_rc_low (2.5 LSB) and 0.0795% at ff_hot_low, and the output over those codes moves by 2.7 and 0.21 LSB from its value at 1.0 V. At vi = 1.0 V every crossing holds the limit. The same run on the earlier splitter, with 7 um units and no leakage dummies, gave 0.100% and -0.82 LSB at ss_rc_low and 0.0717% at ff_hot_low, so the dummies, whose size was set at 0.95 V, make the low end of the window worse at 125 C.

**Divider run void at ff_rc_high_hot.** The divider testbench printed 22 of 22 moduli, but ngspice reported three overflows in the body expression of the output buffer's 400 kOhm xhigh_po resistors (xr1, xr2) during the Newton steps of three operating points, and one of those fell back from dynamic to true gmin stepping. signoff voids a run with any ngspice error, so the row has no figure there. The same overflow can reach every testbench that holds the output buffer at this crossing.

**Band reach not measured.** The VCO testbench no longer prints the reach of each band towards its neighbours, so the rule that every band reaches 0.55 of the step to each neighbour from v_preset ("Design review of the bearclk plan", R3) was not checked at the crossings on the present ring. On the ring before its fast-end change, the step from band 3 down to band 4 was reached to only 0.540 at ff_hot_low and 0.522 at ss_rc_low, where ss_hot reached 0.58.

## Earlier ring

The drawn ring before its fast-end change (less tail current, no degeneration of the integral load) stopped at ff_rc_high_cold. With ib at 7.2 uA, bands 0 to 7 did not oscillate with vi at 1.25 V, fmax fell to 0.984 GHz (band 8), and the failed period measurements voided the run. The present ring keeps at least 0.25 V of swing in every band there.
