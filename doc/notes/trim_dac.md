# Trim DAC

The trim DAC is the fine path of the leakage compensation (Hung and Liu, "A
Leakage-Compensated PLL in 65-nm CMOS Technology", Section II). It sources a signed
current into the integrating node vi:

    I(vi) = ((code - 63.5) - 0.5 * trial) * LSB,   LSB = Ii / 1456 (0.0687 % of Ii)

The reference is the integral pump's copy of Ii, sunk out of i_trim and terminated
in a pfet diode of seven 7 um fingers. Two fingers of the same pfet copy 2Ii/7 into
a cascoded nfet diode of 26 fingers (vgn), so every 7 um nfet finger on vgn
carries Ii/91 and a segment of two fingers carries 32 LSB. The array sinks
current from vi, and a 64 LSB source sources current into vi, so the array is
driven with the inverted code.

## Structure

| Part | Contents |
|---|---|
| Segments | 4 nfet devices of two 7 um by 20 um fingers, each with a weak-inversion cascode. Each segment is steered to vi, to the splitter (t2) or to the dump node. |
| Splitter | 5 binary elements (16, 8, 4, 2 and 1 LSB) of units made of four 7 um by 19.6 um fingers, and two half units of two such fingers, all with common source t2 and common gate vc2. code4..code0 steer the elements, trial steers one half, and the other half always goes to vi. |
| Leakage dummies | One off nfet per binary element on its own node, switched to vdump while the element is on vi and to vi while it is dumped. |
| Offset source | Two segments on vgn with their cascode, turned around by a pfet mirror into vi through a switch that opens when en is low. |
| Dump follower | 5-transistor follower (nfet pair, lvt pfet mirror, 1.4 uA tail) that holds the dump node vdump at vi. |
| Decoder | Static CMOS on vdda. code6 and code5 become a 3-step thermometer (on0, on1, on2) with en folded in, and three inverters give the complements. The fine bits need only one inverter each. |

Segment i (numbered from the inverted code) is on when it is below the inverted
code6..code5, feeds t2 when it equals it, and is dumped above it. Each segment has
a switch to vi and a pass switch to a node y. The state of the segment below
(on(i-1), with en in its place for segment 0) sends y to t2 or to the dump node,
so exactly one segment feeds the splitter and no extra gates are needed. The
splitter then takes the next segment's current, so a segment carry moves only
about one LSB of current and the segments' own mismatch only scales the steps
inside them.

The units and the offset source hang on the same vgn, so the zero tracks the
array over process and temperature. The pfet mirror length (4 um) puts the diode
voltage nearest the output's drain voltage at vi = 1.0 V.

Every switch that touches vi has L = 0.5 um. The dump switches are the same
device, and vdump follows vi within about 20 mV, so an element sees the same drain
voltage whether it is in use or dumped. With en low every segment is dumped, the
offset switch opens and vc2 is pulled to vssa.

### Devices

The netlist has 112 MOSFET instances. Identical units that share all four
terminals are merged into one device with nf fingers of 7 um. With the kit's
models, the bin is chosen from the total width and evaluated at the finger width,
and only the bin for 7 um and wider fingers holds both. Units whose ratio sets the
LSB (pfet reference and copy, nfet diode, segments, offset units, splitter units
and half units) are 7 um fingers. Every splitter element has at least two
fingers, so the extra current of a single-finger device does not enter the
binary weights, and the half units are exactly half a unit.

Each splitter element carries, besides its share of the segment current, its
own drain junction's leakage and its share of the leakage of the junctions on
t2. Both follow the element's switch, so at 125 C every element is about 5 %
heavy and the segment carries are short. The leakage dummies cancel that. A
dummy's finger count (72, 34, 16, 6 and 2 for the 16, 8, 4, 2 and 1 LSB
elements) was set by simulation at ss, 125 C, because a dummy at 0.95 V leaks
per finger a little less than what its element moves, and each dummy has a
fixed part of about 0.03 LSB.

## Ports

| Port | Direction | Notes |
|---|---|---|
| vi | inout | integrating node, 0.75 to 1.25 V |
| code6..code0 | in | offset binary, code6 is the MSB, 1.8 V CMOS |
| trial | in | 1 subtracts half an LSB during SAR trials |
| i_trim | in | the integral pump sinks Ii from this node (about 0.6 V at 8 uA, tt) |
| en | in | 0 turns the output off |
| vdda, vssa | supply | analog supply |

## Testbench

benches/trim_dac.sp takes Ii from the integral pump at code 8, idle with its
output held at 1.0 V, and the pump takes ib and v_preset from the bias block,
whose other outputs end in their consumers' input devices. Include
circuits/bias.sp, integral_pump.sp and trim_dac.sp when you run it. The bench
holds vi at 1.0 V and solves an operating point for every code, then codes 64 to
79 with trial high, codes 60 to 67 at vi = 0.75 V and 1.25 V, and en low at both
window edges. Each code starts from the previous solution with gmin stepping,
because plain Newton steps do not converge across a code change in this circuit.
Every figure in % of Ii is taken against the i_trim current the bench measures.

An operating point per code is used rather than a transient with one code every
100 ns. t2 settles with a time constant of the order of a microsecond after a
segment carry, so a 100 ns step would read the settling.

| Figure | Meaning | Limit |
|---|---|---|
| step_pct | largest code-to-code step, % of Ii | 0.075 max |
| range_pct | smaller of the two full scales, % of Ii | 4 min |
| lsb_pct | average step, % of Ii | 0.0635 to 0.075 |
| dnl_max_lsb | largest step error, in average LSB | |
| step_min_pct | smallest step, % of Ii | |
| trial_lsb | trial step at codes 64 to 79, in LSB | -0.5 |
| zero_na | code 64 with trial high, nA | |
| zero63_na, zero64_na | codes 63 and 64 with trial low, nA | |
| off_na | current on vi with en low | |

## Results

With the bias block and the pump, the bench has been run once, at tt (schematic
with estimated wire loads, no mismatch), where Ii came out at 7.825 uA:

| Figure (tt) | Bench sink, 8 uA | Pump and bias block |
|---|---|---|
| step_pct | 0.0698 | 0.0703 |
| range_pct (+ / -) | 4.35 (4.35 / 4.38) | 4.35 (4.35 / 4.38) |
| lsb_pct | 0.0688 | 0.0688 |
| dnl_max_lsb | 0.014 | 0.022 |
| step_min_pct | 0.0680 | 0.0675 |
| trial_lsb | -0.497 | -0.497 |
| zero_na | -1.17 | -1.14 |
| zero63_na, zero64_na | -3.94, 1.56 | -3.85, 1.53 |
| off_na | 0.02 | 0.02 |
| Codes 60 to 67 at vi = 0.75 V | 0.0696, +0.014 | 0.0702, +0.014 |
| Codes 60 to 67 at vi = 1.25 V | 0.0704, -0.127 | 0.0704, -0.127 |
| CPU | 15 s | 75 s |

The largest step grew by 0.0005% of Ii and stays inside 0.075%. The bias block's
spread of ib (about 6.7 to 15.6 uA over the corners) scales Ii and the LSB with
it. Figures in % of Ii then move only through what does not scale, such as the
splitter's junction leakage at 125 C (see Known limitations). The other corners
have not been run with the bias block. A later run of the same netlist at tt,
after the larger-splitter attempt was undone, repeated every figure of the
pump and bias block column and took 88 s.

The tables below come from the earlier form of the bench, which sank exactly
8 uA from i_trim with an ideal source. That deck also set vdd to 1.8 V after the
corner header, which overrides the corner's supply, so its corner runs were at
the corner's process and temperature but at 1.8 V. The line is gone from the
current deck. Schematic with estimated wire loads, vi = 1.0 V, no mismatch. CPU
is the ngspice user time of the whole bench.

| Corner | step_pct | range_pct (+ / -) | lsb_pct | dnl_max_lsb | step_min_pct | trial_lsb | zero_na | zero63_na, zero64_na | off_na | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0698 | 4.35 (4.35 / 4.38) | 0.0688 | 0.014 | 0.0680 | -0.497 | -1.17 | -3.94, 1.56 | 0.02 | 15 s |
| ss_hot | 0.0703 | 4.35 (4.35 / 4.39) | 0.0688 | 0.365 | 0.0437 | -0.527 | -2.56 | -3.17, 0.34 | 1.08 | 8 s |
| ff_cold | 0.0703 | 4.37 (4.37 / 4.44) | 0.0693 | 0.055 | 0.0655 | -0.483 | -2.68 | -5.43, 0.00 | 0.02 | 12 s |
| ff_hot | 0.0711 | 4.40 (4.40 / 4.46) | 0.0698 | 0.306 | 0.0484 | -0.553 | -3.43 | -4.24, -0.35 | 1.19 | 11 s |

Codes 60 to 67 at the edges of the vi window (largest step in %, mean shift from
vi = 1.0 V in LSB):

| Corner | vi = 0.75 V | vi = 1.25 V |
|---|---|---|
| tt | 0.0696, +0.014 | 0.0704, -0.127 |
| ss_hot | 0.0702, +0.040 | 0.0698, -0.196 |
| ff_cold | 0.0701, +0.013 | 0.0705, -0.070 |
| ff_hot | 0.0710, +0.051 | 0.0711, -0.147 |

With the integral pump supplying i_trim from an ideal 10 uA on ib at tt, Ii came
out at 7.958 uA and the figures matched the bench sink within 0.0001 % (step_pct
0.0698, range_pct 4.35, dnl_max_lsb 0.014, zero_na -1.17). That run took 21 s.

At the crossings (ss at -40 C and ff at 125 C, meant for 1.71 V, but run from
the same deck and so at 1.8 V) step_pct was 0.0697 and 0.0710, range_pct 4.30 and 4.38, and trial_lsb -0.45 and -0.55.

Mismatch samples (the kit's mismatch switched on, seeds 1 to 5 at each corner,
vi = 1.0 V), as the spread over the five seeds:

| Corner | step_pct | range_pct | lsb_pct | zero_na |
|---|---|---|---|---|
| tt | 0.0708 to 0.0732 | 4.21 to 4.41 | 0.0681 to 0.0704 | -8.7 to +6.2 |
| ss_hot | 0.0713 to 0.0731 | 4.23 to 4.40 | 0.0682 to 0.0701 | -8.7 to +3.4 |
| ff_cold | 0.0705 to 0.0739 | 4.20 to 4.43 | 0.0685 to 0.0711 | -11.9 to +6.4 |
| ff_hot | 0.0706 to 0.0732 | 4.28 to 4.45 | 0.0692 to 0.0711 | -9.6 to +2.6 |

Most of the spread in step_pct is the LSB itself, which moves with the pfet copy
and the nfet diode. The steps inside one segment move with that segment's
mismatch.

## Sign-off bench

benches/dac.sp is the dac bench of the sign-off configuration, and it holds the rows trim_step and trim_range. The DAC takes its reference from the integral pump as in the core. The pump runs at Ii code 5, which is the code the loop uses at N = 20 (PUMP_CODE_N20 = 8'h55 in the pump table since the refit on the drawn VCO), and it takes ib and v_preset from the bias block. The per-sample tables below were taken at Ii code 6, the table's entry before that refit. The bias block's other outputs end in their consumers' input devices, as in the block testbench. signoff runs the deck once for each of 5 mismatch samples at every corner, and each run keeps its own draw for all of its analyses.

The bench first solves the bias point and holds vi (the DAC's and the pump's output) at the v_preset that the bias block gives. The loop presets vi there, and the fitted models put the locked vi at N = 20 between 0.79 V (ss_hot) and 1.09 V (ff_cold). The window edges were checked outside the configuration (see Fine MSB step long in one mismatch sample). Ii is the mean of the pump's up and dn currents, each measured at that vi with one request asserted. One DC sweep then solves all 128 codes with trial low, and a second one repeats codes 0 to 112 in steps of 16 with trial high, which puts the trial unit on every segment twice.

| Figure | Meaning | Row |
|---|---|---|
| step_pct | largest magnitude of the 127 code-to-code steps, % of Ii | trim_step, at most 0.075 |
| range_pct | smaller of range_pos_pct (code 127) and range_neg_pct (code 0), % of Ii | trim_range, at least 4 |
| lsb_pct | average step, % of Ii | |
| dnl_max_lsb | largest step error, in average LSB | |
| step_min_pct | smallest signed step, % of Ii | |
| trial_lsb, trial_min_lsb, trial_max_lsb | trial step at the eight codes, in average LSB (mean, lowest, highest) | |
| zero_na | mean of codes 63 and 64, nA | |
| ii_ua, i_trim_ua | Ii and the pump's copy on i_trim, uA | |
| up_dn_pct | up less dn current, % of Ii | |
| vi_v | held vi, V | |

Note that the figures are taken against Ii, not against the i_trim copy that sets the LSB. The copy differs from Ii by up to 2.8 % in a mismatch sample, and that difference moves every figure with it.

### Tolerances and convergence

The deck sets reltol = 1e-5, abstol = 1e-14 and vntol = 1e-8. A step is the difference of two currents of up to 260 nA that differ by about 4 nA, and the largest step must be resolved well inside the 9 % between the nominal LSB and the limit. At tt the 128 codes at default tolerances and at reltol = 1e-6 differed by at most 0.5 pA a code (0.0001 LSB), so the setting is far finer than the figures need.

Plain Newton steps do not converge from one code's solution to the next, and not even to the same code, so every point of the sweep falls back on dynamic gmin stepping. The bias block alone and the DAC alone (with an ideal 6 uA sink on i_trim) show the same. In the bias block it goes away without the v_pref follower, and in the DAC without the dump follower or without the offset source. It also goes away in both when the kit is read without the hsa compatibility mode that signoff sets, so the failure comes with that reading of the kit's models, which the bench cannot change. The gmin stepping sets the cost. A transient that steps the code every second, with large time steps so that the capacitors drop out, needed about two thirds of the Newton iterations but left errors of up to 2 pA a code, and up to 50 pA with a code every millisecond. The bench therefore stays with the DC sweep.

The DAC's share of the fallback was traced with the DAC alone on an ideal 6 uA sink, sweeping codes 60 to 67 at tt. It comes from the drain junction of the dump follower's tail (mn_tail). With that device's ad and pd set to zero, or with an ideal 1.4 uA source in its place, every code converged by Newton steps in about a third of the time, while the source junction and the device's size made no difference. The layout will have that junction, so the netlist keeps it. The bias block falls back on its own as well, and in the full bench a code costs about four times what it costs in the DAC alone. None of these settings removed the fallback: the default tolerances, itl2 up to 1000, rshunt of 1e9 or 1e12 Ohm, gmin = 1e-10, klu, gear and bypass = 0. Without the hsa reading the DAC alone still fell back at half of the codes. A transient with one code every 20 us, read at the end of each code, cost 73 s at tt and gave step_pct 0.0856 % against 0.0771 % from the DC sweep (previous splitter, sample 4), so the DAC had not settled.

### Results

The table gives the figures of the last run of signoff sim on the dac bench (all four corners in one call with -j 2), schematic with estimated wire loads, 5 mismatch samples a corner. They repeat the earlier runs of the same netlist to the last digit. Both figures are in % of Ii. CPU is each run's ngspice user and system time, read from the process while it ran on a shared machine.

| Corner | Sample | step_pct | range_pct (+ / -) | lsb_pct | dnl_max_lsb | step_min_pct | trial_lsb | zero_na | ii_ua | vi_v | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.0688 | 4.15 (4.15 / 4.42) | 0.0675 | 0.019 | 0.0664 | -0.492 | -7.98 | 6.158 | 1.006 | 106 s |
| tt | 2 | 0.0726 | 4.35 (4.35 / 4.38) | 0.0687 | 0.057 | 0.0669 | -0.495 | -1.14 | 6.300 | 1.005 | 108 s |
| tt | 3 | 0.0718 | 4.35 (4.35 / 4.39) | 0.0688 | 0.044 | 0.0662 | -0.494 | -1.95 | 6.097 | 0.988 | 79 s |
| tt | 4 | 0.0771 | 4.27 (4.27 / 4.39) | 0.0682 | 0.130 | 0.0662 | -0.490 | -2.69 | 5.868 | 0.996 | 102 s |
| tt | 5 | 0.0715 | 4.32 (4.32 / 4.43) | 0.0689 | 0.037 | 0.0668 | -0.498 | -3.26 | 5.994 | 0.991 | 104 s |
| ss_hot | 1 | 0.0695 | 4.19 (4.19 / 4.43) | 0.0679 | 0.457 | 0.0368 | -0.524 | -7.64 | 6.783 | 0.955 | 90 s |
| ss_hot | 2 | 0.0733 | 4.35 (4.35 / 4.39) | 0.0689 | 0.431 | 0.0392 | -0.526 | -1.53 | 6.994 | 0.954 | 64 s |
| ss_hot | 3 | 0.0724 | 4.35 (4.35 / 4.40) | 0.0689 | 0.443 | 0.0384 | -0.526 | -2.16 | 6.711 | 0.937 | 67 s |
| ss_hot | 4 | 0.0768 | 4.29 (4.29 / 4.40) | 0.0684 | 0.464 | 0.0367 | -0.524 | -2.94 | 6.445 | 0.944 | 85 s |
| ss_hot | 5 | 0.0721 | 4.33 (4.33 / 4.43) | 0.0690 | 0.448 | 0.0381 | -0.530 | -3.41 | 6.650 | 0.940 | 50 s |
| ff_cold | 1 | 0.0691 | 4.12 (4.12 / 4.48) | 0.0678 | 0.061 | 0.0636 | -0.477 | -10.95 | 6.244 | 1.057 | 115 s |
| ff_cold | 2 | 0.0715 | 4.36 (4.36 / 4.43) | 0.0693 | 0.072 | 0.0642 | -0.481 | -2.48 | 6.343 | 1.055 | 139 s |
| ff_cold | 3 | 0.0726 | 4.36 (4.36 / 4.45) | 0.0693 | 0.074 | 0.0642 | -0.480 | -3.38 | 6.178 | 1.038 | 123 s |
| ff_cold | 4 | 0.0758 | 4.26 (4.26 / 4.45) | 0.0686 | 0.105 | 0.0634 | -0.474 | -4.37 | 5.953 | 1.047 | 135 s |
| ff_cold | 5 | 0.0715 | 4.33 (4.33 / 4.49) | 0.0695 | 0.032 | 0.0673 | -0.485 | -5.03 | 6.042 | 1.041 | 150 s |
| ff_hot | 1 | 0.0702 | 4.25 (4.25 / 4.49) | 0.0688 | 0.254 | 0.0513 | -0.546 | -11.58 | 9.755 | 1.058 | 81 s |
| ff_hot | 2 | 0.0714 | 4.39 (4.39 / 4.45) | 0.0696 | 0.234 | 0.0534 | -0.548 | -3.10 | 10.087 | 1.054 | 66 s |
| ff_hot | 3 | 0.0721 | 4.39 (4.39 / 4.46) | 0.0697 | 0.241 | 0.0529 | -0.548 | -3.99 | 9.633 | 1.039 | 77 s |
| ff_hot | 4 | 0.0735 | 4.33 (4.33 / 4.47) | 0.0693 | 0.256 | 0.0516 | -0.545 | -4.95 | 9.251 | 1.049 | 104 s |
| ff_hot | 5 | 0.0714 | 4.38 (4.38 / 4.49) | 0.0698 | 0.242 | 0.0529 | -0.551 | -5.71 | 9.630 | 1.043 | 83 s |

trim_range holds at every corner and sample, with 4.12 % (ff_cold, sample 1) as its lowest value. In every run the positive full scale is the smaller one, because the output between codes 63 and 64 lies 1.1 to 11.6 nA below zero.

trim_step is missed in sample 4 at tt, ss_hot and ff_cold (0.0771, 0.0768 and 0.0758 %) and holds at ff_hot, whose largest value is 0.0735 %. In that sample the step from fine code 15 to 16 (code4 rising) is 1.12 to 1.13 LSB long in each of the four segments at tt, while every other step lies between 0.97 and 1.03 LSB. The 16 LSB element of the splitter carries about 0.8 % more than the four lower elements together with one LSB. This is a mismatch draw of the splitter and not of the segments, because the step repeats in all four segments and the segment carries stay within 0.004 LSB of the average step. The splitter units run at about 4 nA each, deep in weak inversion, so their mismatch follows the threshold spread almost in full. At ss_hot and ff_hot the shortest step is 0.43 to 0.46 and 0.23 to 0.26 LSB short, which sets dnl_max_lsb there. The runs do not show which codes these are, and the short segment carries at 125 C (see Known limitations) are the likely cause.

### CPU cost

A run costs 79 to 108 s at tt, 50 to 90 s at ss_hot, 115 to 150 s at ff_cold and 66 to 104 s at ff_hot. The 20 runs took 1944 CPU-seconds (32 CPU-minutes, 16 minutes on two cores). An earlier pass took 60 to 124 s a run on average over a corner. Either way a run costs several times the 25 s it is allowed, and almost all of it goes into the gmin stepping at each of the 136 DC points (see Tolerances and convergence).

## Known limitations

- In mismatch sample 4 the step at fine code 15 to 16 is 0.11 to 0.13 LSB long, and the largest step exceeds 0.075 % of Ii at tt, ss_hot and ff_cold (see Sign-off bench). Larger splitter units shorten that step at 27 C, but their junction leakage reverses the segment carries at 125 C (see Fine MSB step long in one mismatch sample).
- At 125 C every segment carry is 0.30 (ff) to 0.37 (ss) LSB short. The
  splitter's junction leakage, about 20 pA per 7 um finger at ff_hot, is drawn
  through t2 and moves with the elements' drains at a carry. Short steps do not
  raise step_pct, but the error grows as Ii falls.
- The splitter elements are binary, so the trial step and the largest step
  depend on how well the kit's multi-finger models scale (see Devices).
- The settling of t2 after a segment carry has not been simulated on this
  netlist. The first netlist settled with about 0.8 us at tt.

## Design notes

### Loop simulation too slow
The first netlist had 491 MOSFET instances: 12-unit series stacks per segment,
32 single splitter halves, 53 pfet offset units and a 15-step fine thermometer.
The kit's BSIM4 model costs about 6 to 9 us per device per Newton iteration
whatever its size, so the DAC was 40 % of the closed loop's devices and most of
its run time. The units are now merged into multi-finger devices, the segments
are four 32 LSB devices, the fine part is binary, and the decoder is a 3-step
thermometer of three gates. The count fell to 97 and the bench from 100 to 185 s
to 8 to 15 s a corner.

### Zero drifted at ff_cold
The first offset source was a pfet string on i_trim and did not track the nfet
array, so the zero moved to -23 nA at ff_cold and the positive full scale fell
to 4.16 %. The offset is now drawn by nfet segment units on vgn and mirrored once,
which holds the zero within -1.2 to -3.4 nA at every corner.

### Steering pfets did not conduct at t2
Pass switches as pfets on the thermometer outputs would have saved the
complements, but with t2 near 0.5 V and the body at vdda they cannot carry the
segment current, and the feeding segment collapsed. Every steering switch is an
nfet.

### Steps 20 % off at segment carries
With the unused current dumped to vdda, the largest step was 0.076 % and the
differential nonlinearity 0.2 LSB at vi = 0.75 V. A dumped splitter half saw 1.8 V
on its drain and a half in use saw vi, so drain-induced barrier lowering shifted
the split, and each segment carry multiplied that error. The dump node is held at
vi by a follower and the dump switches match the vi switches.

### Follower latched at 0.08 V
The first follower had its inputs swapped, which made the loop positive. The vi
input drives the mirror side and vdump the output side.

### Slow settling hides in transient benches
A transient bench with 2 us per code on the first netlist read steps up to
0.085 % and 42 nA with en low. After a segment carry t2 recovered with a time
constant of about 0.8 us at tt, because the splitter gates loaded it against a few
microsiemens of source transconductance. With en low the fixed half kept draining
t2, so vc2 is pulled to vssa when en is low.

### Fine MSB step long in one mismatch sample
The first sign-off runs of the dac bench missed trim_step in sample 4 at three corners, with the step from fine code 15 to 16 at 1.12 to 1.13 LSB in every segment at tt. The cause is the match of the splitter's 16 LSB element against the lower elements, whose 4 nA units are deep in weak inversion. The nominal LSB (0.0687 % of Ii) leaves only 9 % to the 0.075 % limit, while the range row needs at least 0.063 %. Two runs of sample 4 at tt outside the configuration bear on the fix. With vi held at 0.75 and 1.25 V instead of v_preset, step_pct was 0.0778 and 0.0739 % (0.0771 % at v_preset), so the low end of the window is the worst. With four times the fingers in every splitter element and both half units as two 7.6 um fingers (a copy of the netlist, not committed), step_pct fell to 0.0746 % and dnl_max_lsb to 0.094, which only just holds at v_preset and leaves the trial step at -0.54 LSB. The circuit has not been changed, because a fix must also trade the range margin against the step margin and keep t2's settling after a segment carry.

The second attempt made every splitter unit larger. In the kit, mismatch is a threshold shift drawn once for each instance and scaled by 1/sqrt(W L), with W the total width. A change of size that keeps the instances therefore keeps each sample's draws, and sample 4 shows directly what a size buys. The unit cannot leave weak inversion at 4 nA, because that would need W/L near 0.007 and the kit's nfet bins end at L = 20.2 um. The LSB and the range stay as they were. Every row below is the dac bench deck run outside the configuration at tt, seed 4, with the half units scaled with the unit.

| Splitter unit (W by L) | Gate area per unit | step_pct | dnl_max_lsb | trial_lsb |
|---|---|---|---|---|
| 7 um by 16 um (present) | 112 um2 | 0.0771 | 0.130 | -0.490 |
| 14 um by 19.6 um | 274 um2 | 0.0745 | 0.092 | -0.479 |
| 28 um by 19.6 um | 549 um2 | 0.0730 | 0.071 | -0.484 |
| 28 um by 19.6 um, element switches 2 um by 2 um | 549 um2 | 0.0732 | 0.073 | -0.484 |
| 42 um by 19.6 um | 823 um2 | 0.0723 | 0.060 | -0.500 |
| 56 um by 19.6 um | 1098 um2 | 0.0720 | 0.055 | -0.487 |

The error falls more slowly than the inverse square root of the area, so about 0.03 to 0.05 LSB of it does not come from the splitter's units. The larger element switches did not change it. Without mismatch at tt the 42 um splitter gave step_pct 0.0700 %, dnl_max_lsb 0.023 and trial_lsb -0.503.

The 42 um splitter then went through signoff sim at tt and ss_hot, 5 samples each. At tt step_pct was 0.0691 to 0.0723 % and trial_lsb -0.500 to -0.503. At ss_hot every segment carry reversed, with step_pct 0.096 to 0.110 %, dnl_max_lsb 2.4 to 2.6 and step_min_pct equal to minus step_pct. The splitter's junction leakage at 125 C grows with its width, and at six times the width it moves each carry by about 2.5 LSB instead of 0.45 LSB. Two runs of sample 4 at ss_hot with an extra off nfet whose drain sits on t2 (16 and 32 fingers of 42 um) made it worse (dnl_max_lsb 3.1 and 3.7), so the t2 side of the splitter is part of the cause. The 14 um unit in sample 4 at ss_hot gave step_pct 0.0738 %, but its carry fell to 0.08 LSB (step_min_pct 0.0058 %), and turning its fingers so that the inner strips sit on t2 left that unchanged (0.0723 %, 0.0054 %). A wider unit trades the step at 27 C against monotonic carries at 125 C, so the splitter was left at 7 um by 16 um. A fix needs the splitter's leakage kept off the carries, for example by drawing the same leakage on both sides of each switch, before its units can grow.

The third attempt first balanced the leakage and then grew the units. Each binary element got a dummy node, switched to vdump while the element is on vi and to vi while it is dumped, which carries an off nfet with its drain and source on that node. vi then draws the same junction leakage in either state. The units became four 7 um by 19.6 um fingers (549 um2 of gate a unit, 4.9 times the old area), and the half units two such fingers, so every element is made of the same finger. The dummies' finger counts came from three runs at ss_hot without mismatch, which gave each element's weight from a least-squares fit of the 128 codes. Without dummies the elements were 5.3 to 5.8 % heavy and every segment carry was -0.72 LSB. With dummies copied from their elements the carries were 0.92 LSB but the step from fine code 15 to 16 was 1.09 LSB, because a dummy draws about 0.012 LSB a finger and 0.034 LSB on top, while its element moves about 0.014 LSB a finger. The committed counts (72, 34, 16, 6 and 2) leave every element within 0.01 LSB of its weight at ss_hot.

Every row below is the dac bench deck run outside the configuration on the committed splitter and dummies, with the header of the corner and seed written as signoff writes it.

| Corner | Seed | step_pct | dnl_max_lsb | step_min_pct | trial_lsb | Fine 15 to 16 (LSB) | Segment carries (LSB) | range_pct |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 4 | 0.0697 | 0.022 | 0.0668 | -0.526 | 1.012 to 1.021 | 0.995 to 1.002 | 4.28 |
| ff_hot | 4 | 0.0703 | 0.030 | 0.0671 | -0.521 | 1.006 to 1.016 | 1.008 to 1.011 | 4.36 |
| tt | 4 | 0.0719 | 0.053 | 0.0665 | -0.497 | 1.041 to 1.053 | 1.007 to 1.014 | 4.26 |
| ff_cold | 4 | 0.0724 | 0.055 | 0.0658 | -0.500 | 1.039 to 1.055 | 1.024 to 1.033 | 4.29 |

At tt without mismatch the same netlist gave step_pct 0.0693 %, dnl_max_lsb 0.013 and trial_lsb -0.501. Sample 4 now holds at every corner, and its step from fine code 15 to 16 fell from 1.12 to about 1.05 LSB at 27 C and below. The dummies add 15 instances, so the DAC has 112.
