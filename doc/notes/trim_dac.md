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
| Segments | 4 nfet devices of two 7 um by 20 um fingers. Each feeds three switched cascodes, to vi, to the splitter (t2) and to vdda, and only the one in use has its gate at vcas. |
| Splitter | 5 binary elements (16, 8, 4, 2 and 1 LSB) of units made of four 7 um by 19.6 um fingers, and two half units of two such fingers, all with common source t2 and common gate vc2. code4..code0 steer the elements, trial steers one half, and the other half always goes to vi. |
| Carry cancellers | One nfet of 0.55 um by 0.15 um on vi for each vi cascode, with its gate on the complement of that cascode's enable. |
| Leakage dummies | One off nfet per binary element on its own node, switched to vdump while the element is on vi and to vi while it is dumped. |
| Offset source | Two segments on vgn with their cascode, turned around by a pfet mirror into vi through a switch that opens when en is low. |
| Dump follower | Two stages (nfet pair with an lvt pfet mirror on a 1.4 uA tail, then an lvt pfet output on a 4Ii/7 sink, 1.5 pF Miller capacitor) that hold the dump node vdump at vi. |
| Decoder | Static CMOS on vdda. code6 and code5 become a 3-step thermometer (on0, on1, on2) with en folded in, and three inverters give the complements. The fine bits need only one inverter each. nfet pass switches on the thermometer set each cascode gate to vcas or vssa. |

Segment i (numbered from the inverted code) is on when it is below the inverted
code6..code5, feeds t2 when it equals it, and is dumped above it. Its vi cascode
is on with on(i), its t2 cascode with on(i-1) and not on(i), and its vdda
cascode without on(i-1), with en in place of on(-1) for segment 0. The gates are
set by nfet pass switches from vcas or to vssa, so exactly one cascode of each
segment conducts and no logic gates are needed. The cascode drains sit on vi, t2
and vdda and never move, and the segment's own node (c, near 0.23 V at tt)
shifts by only a few millivolts between them. A segment that changes sides
therefore recharges no node from its own current (see Carry kicked the loop).
The splitter then takes the next segment's current, so a segment carry moves
only about one LSB of current and the segments' own mismatch only scales the
steps inside them.

The units and the offset source hang on the same vgn, so the zero tracks the
array over process and temperature. The pfet mirror length (4 um) puts the diode
voltage nearest the output's drain voltage at vi = 1.0 V.

Every switch that touches vi has L = 0.5 um. The dump switches are the same
device, and vdump follows vi within 0.1 mV at tt, so an element sees the same
drain voltage whether it is in use or dumped. The follower's output width (32 um)
was set by simulation so that its first stage's output sits at the mirror node at
tt, which cancels its systematic offset there. With en low every segment is
dumped to vdda, the offset switch opens and vc2 is pulled to vssa.

### Devices

The netlist has 141 MOSFET instances and one MIM capacitor. Identical units that share all four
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

The segment cascodes are 0.84 um by 2 um. A narrower vi cascode moves less
channel charge onto vi when it switches, but the segment current then depends on
which cascode carries it, through the cascodes' mismatch and the 20 um segment's
drain conductance. vcas comes from a 0.42 um by 6 um diode, which puts c near
0.23 V at tt, and a 2 pF MOS capacitor holds vcas while the cascode gates charge.

Each vi cascode has a canceller, an nfet of 0.55 um by 0.15 um with source and
drain on vi and its gate on on(i)b. When the cascode turns off it draws channel
charge out of vi, while on(i)b rises and the canceller puts its overlap and
channel charge into vi, and the other way when the cascode turns on. The
canceller carries no DC current. Its width balances the charge left at ss_hot
against the one at ff_cold (see Carry kicked the loop, Attempt 2).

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
window edges. Under the hsa reading of the kit each code is solved as a new
operating point with gmin stepping (see Tolerances and convergence).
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

The block testbench figures below were taken on the 7 um splitter without leakage dummies and have not been repeated on the present netlist, whose sign-off figures are under Sign-off bench.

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

benches/dac.sp is the dac bench of the sign-off configuration, and it holds the rows trim_step and trim_range. The DAC takes its reference from the integral pump as in the core. The pump runs at Ii code 5, which is the code the loop uses at N = 20 (PUMP_CODE_N20 = 8'h55 in the pump table since the refit on the drawn VCO), and it takes ib and v_preset from the bias block. The per-sample table below was taken at Ii code 5. The bias block's other outputs end in their consumers' input devices, as in the block testbench. signoff runs the deck once for each of 5 mismatch samples at every corner, and each run keeps its own draw for all of its analyses.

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

Under the hsa reading of the kit that signoff sets, ngspice's dc sweep solves every point as a new operating point: plain Newton from the initial junction guesses, then dynamic gmin stepping from zero, instead of Newton from the previous point. That is why every point of the first form of the bench fell back on gmin stepping, at about 430 Newton iterations a point, and why nothing that was tried on the circuit or the options removed it (default tolerances, itl2 up to 1000, rshunt, gmin, klu, gear, bypass, noopiter, gminfactor and spice3 gmin stepping). Without the tail junction of the dump follower, or without the v_pref follower, the fresh operating point happened to converge by plain Newton, which is what the earlier traces saw.

The bench therefore gives every operating point a start state. 100 nodes of the bias block, the integral pump and the DAC carry `.nodeset` values from the parameters seed1 to seed100, whose defaults are the bias point at tt. The 128 codes fall into four segment states of 32 codes. For each state the bench solves the operating point at the state's middle code, copies its node voltages into the seed parameters with `alterparam`, and runs `reset`, which keeps the sample's mismatch, before it sweeps the state's 32 codes and its two codes with trial high. Each point then converges by Newton steps in about 15 iterations. The run fails when the operating point of a state moves i_trim by more than 0.1 % from the first one, which would show a false state of the bias block. Seeding all four states from code 64 was tried first. It converged at tt, ss_hot and ff_hot, but at ff_cold in sample 4 every code from 96 to 127, where no segment is on, fell back, and seeding only the DAC, only the bias block and the pump, or only the three followers did not help.

The seeded bench gives the same figures as the unseeded sweep within the solver tolerance. In sample 4 at ss_hot (same netlist) step_pct was 0.0697195 % against 0.0697195 %, dnl_max_lsb 0.021552 against 0.021551 and trial_lsb -0.52583 against -0.52583. In sample 4 at ff_cold step_pct was 0.0723960 % against 0.0723959 %. A transient sweep was also tried (gear, one code every 100 to 200 us). It agreed within 1 to 20 pA but needed 300 to 770 Newton iterations a code, because every code change still asks Newton for a large step.

### Results

The table gives the figures of one `signoff sim signoff/bearclk.toml dac --corner CORNER -j 1` run a corner on the committed netlist (switched segment cascodes, two-stage dump follower, leakage dummies, four-finger splitter units), schematic with estimated wire loads, 5 mismatch samples a corner, Ii code 5. Both row figures are in % of Ii.

| Corner | Sample | step_pct | range_pct (+ / -) | lsb_pct | dnl_max_lsb | step_min_pct | trial_lsb | zero_na | ii_ua | vi_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.0686 | 4.15 (4.15 / 4.35) | 0.0669 | 0.024 | 0.0656 | -0.498 | -5.55 | 4.955 | 1.005 |
| tt | 2 | 0.0706 | 4.30 (4.30 / 4.38) | 0.0683 | 0.033 | 0.0676 | -0.498 | -2.29 | 5.177 | 1.003 |
| tt | 3 | 0.0699 | 4.28 (4.28 / 4.39) | 0.0683 | 0.024 | 0.0669 | -0.504 | -2.29 | 4.768 | 0.981 |
| tt | 4 | 0.0706 | 4.18 (4.42 / 4.18) | 0.0677 | 0.042 | 0.0667 | -0.497 | 7.48 | 5.498 | 0.992 |
| tt | 5 | 0.0706 | 4.19 (4.19 / 4.48) | 0.0683 | 0.079 | 0.0629 | -0.496 | -8.42 | 5.511 | 0.993 |
| ss_hot | 1 | 0.0685 | 4.08 (4.08 / 4.45) | 0.0671 | 0.040 | 0.0645 | -0.528 | -10.63 | 5.452 | 0.954 |
| ss_hot | 2 | 0.0698 | 4.21 (4.21 / 4.46) | 0.0683 | 0.031 | 0.0661 | -0.526 | -7.66 | 5.742 | 0.952 |
| ss_hot | 3 | 0.0694 | 4.18 (4.18 / 4.49) | 0.0682 | 0.038 | 0.0656 | -0.534 | -7.68 | 5.260 | 0.931 |
| ss_hot | 4 | 0.0697 | 4.30 (4.31 / 4.30) | 0.0678 | 0.029 | 0.0664 | -0.524 | 1.06 | 6.034 | 0.941 |
| ss_hot | 5 | 0.0697 | 4.12 (4.12 / 4.54) | 0.0682 | 0.082 | 0.0626 | -0.523 | -13.13 | 6.116 | 0.942 |
| ff_cold | 1 | 0.0702 | 4.12 (4.12 / 4.40) | 0.0671 | 0.047 | 0.0647 | -0.501 | -7.94 | 5.031 | 1.056 |
| ff_cold | 2 | 0.0728 | 4.30 (4.30 / 4.44) | 0.0688 | 0.059 | 0.0672 | -0.501 | -3.93 | 5.216 | 1.053 |
| ff_cold | 3 | 0.0716 | 4.27 (4.27 / 4.45) | 0.0687 | 0.043 | 0.0662 | -0.509 | -3.82 | 4.819 | 1.031 |
| ff_cold | 4 | 0.0728 | 4.19 (4.45 / 4.19) | 0.0681 | 0.070 | 0.0663 | -0.500 | 8.33 | 5.591 | 1.043 |
| ff_cold | 5 | 0.0728 | 4.16 (4.16 / 4.56) | 0.0687 | 0.108 | 0.0613 | -0.498 | -11.60 | 5.562 | 1.043 |
| ff_hot | 1 | 0.0699 | 4.17 (4.17 / 4.50) | 0.0683 | 0.038 | 0.0656 | -0.523 | -13.84 | 7.842 | 1.057 |
| ff_hot | 2 | 0.0713 | 4.29 (4.29 / 4.51) | 0.0693 | 0.029 | 0.0673 | -0.521 | -9.72 | 8.284 | 1.052 |
| ff_hot | 3 | 0.0709 | 4.26 (4.26 / 4.53) | 0.0693 | 0.041 | 0.0664 | -0.528 | -9.65 | 7.559 | 1.033 |
| ff_hot | 4 | 0.0713 | 4.36 (4.39 / 4.36) | 0.0688 | 0.035 | 0.0673 | -0.520 | 2.37 | 8.665 | 1.045 |
| ff_hot | 5 | 0.0712 | 4.21 (4.21 / 4.59) | 0.0693 | 0.083 | 0.0635 | -0.518 | -17.54 | 8.863 | 1.044 |

trim_step holds in every run, with 0.0728 % (ff_cold, samples 2, 4 and 5) as its largest value, and trim_range holds with 4.08 % (ss_hot, sample 1) as its smallest. Before the segment steering and the follower changed (see Carry kicked the loop) the same bench gave 0.0724 % and 4.16 % at worst. In sample 5 one segment carry is short at every corner (step_min_pct 0.061 to 0.064 %, dnl_max_lsb 0.08 to 0.11), because a segment's current now depends slightly on which of its cascodes carries it. At 125 C the dummies still leave the other carries within a few hundredths of an LSB of the average step. vi draws the junction leakage of every element or its dummy at every code, so the zero moves negative at 125 C. Note that every added instance changes the mismatch draw of every instance that follows it in the netlist, so a sample number before and after a change is not the same draw.

### CPU cost

On the netlist before the segment cascodes a run cost 11 to 12.6 CPU-seconds (55 to 63 s for the 5 runs of a corner, 224 s for all 20), and a run on the present one took 14 CPU-seconds at tt. The unseeded sweep of the earlier netlist cost 104 to 143 s a run (518 s at ss_hot and 713 s at tt for 5 runs, on a shared machine). Most of a run is now the four parses of the deck (one at the start and one after each `reset`) and the six operating points that still fall back on gmin stepping, two at the start and one for each segment state.

## Start bench

The start bench (`benches/dac_start.sp`, bench `dac_start`) starts the DAC the way the logic does. The bias block, the integral pump at Ii code 5 and the DAC take en from one pin, which rises at 1 us with a 200 ps edge through 1 kOhm. The pump's preset is high, as in the BIAS state, and vi is held at v_preset. The code is 64 with the trial unit off, where the logic leaves the trim after reset. The bench first solves the running state with en high, which gives the final current and the LSB (i_trim/1456). It then runs a 150 us gear transient from the operating point with en low.

| Figure | Meaning |
|---|---|
| settle_us | time after en rises at which the current at code 64 was last more than half an LSB from its running value |
| error_vote_lsb | error 12.28 us after en rises, in LSB |
| tail_lsb | error at the end of the run, in LSB |
| lsb_na, ifinal_na, i_trim_ua, vi_v | LSB, running current, i_trim and the held vi |

A run fails when the current is still more than half an LSB off at the end. The row `trim_dac_start` holds settle_us to at most 12 us, which is the earliest first MSB decision the logic allows. That comes with the band search skipped, SETTLE at 0 and sar_test set, and the table counts it from the cycle at which the sequencer enters BIAS and raises en.

| State | Reference cycles |
|---|---|
| BIAS | 256 |
| SEARCH with band_override | 1 |
| ALIGN | 4 |
| ACQUIRE, four lock windows without their count handshake | 256 |
| SETTLE at 0 | 1 |
| TRIM, up to the first decision counted with sar_test | 96 |
| Total | 614 (12.28 us at 50 MHz) |

### Results

Each row below is one `signoff sim signoff/bearclk.toml dac_start --corner CORNER` run on the netlist before the segment cascodes, schematic with estimated wire loads and no mismatch. The ss_cold row (ss, 1.71 V, -40 C) ran the same bench in a configuration that held that crossing corner as written in `benches/crossing.toml`. That configuration is not committed. A run costs about 12 CPU-seconds.

| Corner | settle_us | error_vote_lsb | lsb_na | i_trim_ua | vi_v |
|---|---|---|---|---|---|
| tt | 59.43 | 51.3 | 3.372 | 4.910 | 0.9995 |
| ss_hot | 50.07 | 52.9 | 3.749 | 5.458 | 0.9904 |
| ff_cold | 57.12 | 46.7 | 3.389 | 4.935 | 1.0051 |
| ff_hot | 40.08 | 49.9 | 5.413 | 7.882 | 1.0063 |
| ss_cold | 83.62 | 34.1 | 2.248 | 3.272 | 0.9860 |

On the present netlist the same run at tt gave settle_us 59.97, error_vote_lsb 50.9 and lsb_na 3.372, so the segment cascodes and the two-stage follower leave the start as it was, and the other corners were not run again. t2 is still the slow node.

The row is missed at every corner. Until the DAC starts faster, SETTLE must hold the first MSB decision back until the DAC has settled. The first decision comes at the earliest 614 + 16 SETTLE reference cycles after en rises, so SETTLE must be at least 148 for the sign-off corners and at least 223 for ss_cold. The reset value of 255 puts the first decision at 93.9 us, 10.3 us after the ss_cold figure. None of these runs has mismatch.

## Carry bench

The carry bench (`benches/dac_carry.sp`, bench `dac_carry`) measures the charge
that a segment carry puts on vi. The bias block, the integral pump at Ii code 5
and the DAC run as in the dac bench, but the pump is idle with its preset off, as
in lock, so vi carries the pump's own Cint (7.5 pF). A 2 kOhm kit resistor from vi
to a source at v_preset takes up the DAC's DC current, and a 0 V source meters
the DAC's current into vi. Sources on the code pins step through codes 31, 32,
31, 63, 64, 63, 95, 96 and 95 with 100 ps edges, 40 us apart, after 40 us at
code 31. The trial unit stays off.

For each of the six measured moves the bench integrates the metered current over
the move's 40 us window and subtracts the new DC current times the window. The DC
current is the mean over the last 5 us. The run fails when the 5 us before that
differ from it by more than 0.05 LSB, before or after a move, or when a move does
not change the current by at least half an LSB the right way. The charge is given
in steps, where one step is one LSB over a reference cycle (20 ns times
i_trim/1456, 0.067 fC at tt). One step of charge moves vi as much as an LSB does
in one cycle, so the row `trim_carry_charge` holds the largest of the six to at
most 1 step at every corner.

| Figure | Meaning |
|---|---|
| carry_charge_ratio_max | largest magnitude of the six moves, in steps |
| carry_up_31_32, carry_down_32_31 | charge of the carry between codes 31 and 32, in steps, positive into vi |
| carry_up_63_64, carry_down_64_63 | the same between codes 63 and 64 |
| carry_up_95_96, carry_down_96_95 | the same between codes 95 and 96 |
| lsb_na, vi_v | LSB and the held vi |

Three settings of the deck matter for its accuracy. Every millivolt on vi
charges the DAC's own capacitance on vi (about 1.5 pF) through the metered pin,
so the hold resistor is small. A first form with 1 MOhm moved vi by 3.4 mV a step,
which is about 75 steps of such charge a move. The kit's charge
tolerance (10 fC) is 150 steps, so the deck sets chgtol = 1e-17 and trtol = 1.
With the default, two runs of the same netlist at tt that differed only in trtol
read the same move up to 5 steps apart. On an intermediate netlist at tt every
figure with 1e-17 agreed within 0.3 steps with a run at 1e-18, and 1e-18
stopped on a time step too small at ss_hot and ff_cold. The deck also gives the dump follower a start state (`.nodeset`),
because without it the first operating point fell into a false state with vi at
-1.5 V.

### Results

Each row is one `signoff sim signoff/bearclk.toml dac_carry --corner CORNER -j 1`
run, schematic with estimated wire loads and no mismatch. The rows marked before
ran the same deck on the DAC before the change (segments steered by switches
and a one-stage follower), from a copy of the tree without the follower's start state,
which that netlist does not have. The rows marked cascodes are the present netlist
without the vi cascodes' cancellers. The rows marked present ran all four corners
in one run (130 CPU-seconds), and a later run at tt repeated its row to the
printed digits. Charges are in steps, positive into vi.

| Corner | Netlist | 31 to 32 | 32 to 31 | 63 to 64 | 64 to 63 | 95 to 96 | 96 to 95 | carry_charge_ratio_max |
|---|---|---|---|---|---|---|---|---|
| tt | before | +47.7 | -137.8 | -42.8 | -279.0 | -137.7 | -429.5 | 429.5 |
| ss_hot | before | -9.0 | -129.2 | -138.6 | -308.9 | -276.6 | -500.1 | 500.1 |
| ff_cold | before | +79.3 | -135.5 | +6.5 | -243.3 | -68.3 | -355.9 | 355.9 |
| ff_hot | before | +38.2 | -40.8 | -41.3 | -145.7 | -122.0 | -255.7 | 255.7 |
| tt | cascodes | -7.8 | +8.5 | -8.3 | +8.5 | -8.8 | +8.3 | 8.8 |
| ss_hot | cascodes | -8.1 | +10.4 | -10.0 | +10.3 | -10.8 | +10.1 | 10.8 |
| ff_cold | cascodes | -4.7 | +6.4 | -5.2 | +6.1 | -5.4 | +5.8 | 6.4 |
| ff_hot | cascodes | -4.8 | +9.4 | -6.1 | +9.3 | -6.6 | +9.1 | 9.4 |
| tt | present | +0.24 | +0.46 | -0.98 | +0.50 | -0.74 | +0.06 | 0.98 |
| ss_hot | present | -1.32 | +3.73 | -3.24 | +3.60 | -4.29 | +3.20 | 4.29 |
| ff_cold | present | +3.95 | -2.26 | +3.12 | -2.60 | +2.88 | -2.73 | 3.95 |
| ff_hot | present | +1.13 | +3.57 | -0.82 | +3.30 | -0.63 | +3.21 | 3.57 |

The cascodes took the largest carry charge down by a factor of 27 to 55, and the
cancellers took it down again by a factor of 1.6 to 9. `trim_carry_charge` holds
at tt, by less than the bench's numerical spread of about 0.2 steps, and is
missed at ss_hot, ff_cold and ff_hot, by 3.6 to 4.3 steps. A run costs 30
CPU-seconds at tt and 48 at ff_cold, which is what the bench adds to CI at each
corner.

## Known limitations

- After en rises the DAC takes 40 to 60 us at the sign-off corners, and 84 us at ss, 1.71 V, -40 C, to come within half an LSB at code 64, so `trim_dac_start` is missed and SETTLE must not be set below 223 (see Slow start from enable).
- trim_step leaves 2.3 % of the limit at ff_cold (0.0733 % in sample 5 with the cancellers, 0.0728 % without them).
- A segment carry still puts 3.6 to 4.3 steps of charge on vi at ss_hot, ff_cold and ff_hot, so `trim_carry_charge` is missed there, and 0.98 steps at tt, within the bench's spread of the limit (see Carry kicked the loop). The carry bench runs without mismatch. The follower's own mismatch offset draws its value times about 1 pF from vi at every carry and at every change of a fine bit, and that has not been measured.
- The follower's output width was set at tt, and its systematic offset at the other corners has not been read out. The carry bench's figures include it.
- On the netlist before the change, the current at code 64 after the carry from code 63 was 0.79 LSB short 0.3 us after the code change, 0.50 LSB at 3 us and 0.20 LSB at 10 us (gear transient at tt, one code every 100 us, outside the configuration). The present netlist has not been measured in that form. The carry bench only checks that the current is within 0.05 LSB of its final value 35 us after each carry.
- The splitter elements are binary, so the trial step and the largest step depend on how well the kit's multi-finger models scale (see Devices).
- The dummies' finger counts were set at ss_hot. At ff_hot they leave the segment carries within 0.01 LSB as well, but their match at other leakage levels was not checked.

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

### Slow start from enable

While en is low every bias in the DAC is off and vc2 is pulled to vssa. After en rises the current at code 64 was 40 to 52 LSB high from 10 to 25 us at tt and came within half an LSB only at 59 us (Start bench). vc2 recharges from Ii/7 through the splitter's gates and was still at 0.77 V, against 0.91 V running, 39 us after en rose. The design review ("Review of the built design", R23) proposed keeping the splitter bias up while disabled or precharging vc2. The first cannot work as drawn, because en also turns off the bias block and i_trim.

The slow node is the splitter's common source t2. In the kit's model the splitter is deep in weak inversion, yet its source node carries about 25 pF at tt (12.8 pF on the 16 LSB element, which is half the splitter's width). Only the feeding segment's 32 LSB (108 nA at tt) moves it. While vc2 rises, the gate charge pulls t2 above its running value and the splitter turns off, so the segment has to pull t2 down alone. Near its running value t2 settles with the splitter's C/gm, about 8 us at tt with gm near 3 uS. A millivolt of t2 is worth about 1.5 LSB at code 64.

The runs below were scratch copies of the tt run deck of the start bench, with ideal sources placed inside the DAC, outside the configuration and not committed.

| Case | settle_us | error_vote_lsb |
|---|---|---|
| As drawn | 59.4 | 51.3 |
| vgn and vc2 forced to their running values within 0.3 us of en rising | 65.0 | 48.8 |
| vgn forced at en, vc2 forced from 2 to 2.5 us after en | 65.4 | 49.0 |
| vgn forced at en, vc2 ramped to its running value over 4, 8 or 16 us | 65.3 | not read |
| vgn and vc2 forced, t2 held at its running value until 2 us after en | 2.5 | 0.34 |
| the same, t2 held 2 mV low | 12.2 | -0.50 |
| the same, t2 held 2 mV high | 23.6 | 1.19 |
| the same, t2 held 10 mV low | 23.5 | -3.72 |
| the same, t2 held 10 mV high | 35.6 | 4.70 |

A fast vc2, or a fast vgn, leaves the start as slow as before, because t2 still has to settle through the splitter. A start within 12 us needs t2 placed within about 2 mV of its running value by the time the bias is up, which a small replica of the splitter cannot promise against mismatch. The circuit has therefore not been changed. An amplifier that holds t2 by driving vc2 was tried later and left the start at 64.1 us at tt (see Carry kicked the loop, Attempt 3), because most of vc2's capacitance couples to t2 and vgn itself takes about 9 us to come up. A smaller splitter settles faster (the 7 um unit settled a carry by 10 us) but gives back the trim_step margin, and it has not been tried.

### Carry kicked the loop

A tracking move across the carry from code 63 to 64 kicked the loop from +28 to
+150 ps on transistors at tt (the trim bench's note, Tracking on transistors),
and the carry bench read 256 to 500 steps of charge on vi at the worst carry of
the netlist of that time (Carry bench). Meters on the groups of devices that
touch vi, in a scratch copy of the tt deck with a 1 MOhm hold and outside
signoff's compatibility mode, showed three causes of about that size.

| Cause | Charge (steps, tt) |
|---|---|
| A segment moving from t2 to vi charged its own drain node (about 9 fF) by 0.55 V from vi | 65 to 91 |
| vdump sat 2 to 26 mV from vi, because the follower also carried the dumped segments' current, and each node that changed sides drew its capacitance times that difference from vi (the dummies alone hold about 1 pF) | up to 275 |
| A segment entering t2 brought its drain charge into t2, which settles over about 10 us through the elements on vi | 20 to 60 |

Each segment now feeds three cascodes whose drains never move, dumped segments
go to vdda instead of vdump, and a two-stage follower holds vdump within 0.1 mV
of vi at tt. The cascode gates are charged from vcas, which dipped by 30 mV at a
carry until a 2 pF MOS capacitor was added. The carry charge fell to 6.4 to 10.8
steps, and a small canceller on each vi cascode (Attempt 2) then took it to 0.98
steps at tt and 3.6 to 4.3 steps at the other corners (Carry bench). The dac
bench still holds trim_step and trim_range at every corner and sample.

The attempts on the way are listed here with their figures (dac_carry and dac
benches through `signoff sim`, schematic).

| Attempt | Result |
|---|---|
| Cascodes 0.42 um by 0.5 um | the segment current followed the cascodes' mismatch. With c at 0.12 V trim_step was missed at tt in all 5 samples (0.078 to 0.130 %, segment carries of 0.89 to 1.09 LSB in sample 5), and with c raised to 0.22 V still in 3 of 5 (0.071 to 0.078 %) |
| vi cascodes 0.42 um by 1 um, c at 0.23 V | carry 4.5 steps at tt, 2.9 at ss_hot, 11.8 at ff_cold and 6.0 at ff_hot, but trim_step 0.0761 % at ff_cold in sample 4 |
| A half-size off device on vi driven by the t2 gate, to take back the vi cascode's gate charge | changed the charge by less than 1.5 steps, because most of the vi cascode's charge is channel charge. Removed |
| A 20 kOhm kit resistor in series with the Miller capacitor | the first operating point fell into a false state with vi at -1.5 V. Removed |
| A vcas capacitor four times larger | no change at ff_cold |

The remaining charge is negative for carries up and positive for carries down,
and its sign flips with the vi cascode's area, so two parts of similar size
cancel. One is the vi cascode's channel charge, about 4 steps for 0.42 um by
1 um and four times that for 0.84 um by 2 um. The other comes from the fine
switches and from a slow recovery of t2 after carries up (10 to 20 steps at
ff_cold on the meters), whose source has not been found. By these figures a vi
cascode of about 1 um2 would leave a few steps at every corner, but its mismatch
lies between the two sizes tried, one of which missed trim_step. That size has
not been run.

The benches that hold the DAC in the loop were run again on the present netlist
through `signoff sim`, 5 samples a corner for the trim bench. static_error_trimmed
came out at 0.18 to 3.74 ps at tt, 7.44 to 10.82 ps at ss_hot, 1.18 to 8.25 ps
at ff_cold and 3.45 to 6.17 ps at ff_hot. The spur bench gave -56.2 dBc at tt,
and -19.36 dBc with the planted slip of the proportional pump applied to a copy,
so that fault is still caught. core_op converged at tt with the VCO's schematic,
because the drawn VCO was not built in this tree. The loop and noise benches were
not run. Two operating points fell into false states on the way. On the netlist
with the half-size devices, run a of tt sample 2 put vp at -0.99 V and v_pref at
2.87 V in its first DC operating point, which no check catches, and on the present
netlist run a of ff_cold sample 2 landed on the false start that the trim bench
retries. That retry then biased run b, which is described and fixed in the trim
bench's note (Biased start after a held retry).

#### Attempt 2

The second attempt metered the netlist above once more and then cancelled the vi
cascodes' charge with small devices on vi. It cut the carry charge at every
corner, held every dac row and is kept. Every charge below is in steps, positive
into vi, for the moves from 31 to 32 and back.

Meters in a scratch copy of each corner's carry deck (0 V sources in series with
each group of devices on vi and on t2, outside the configuration and not
committed) split the charge of the netlist before this attempt as follows.

| Group | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| vi cascodes | -11.0, +9.2 | -11.4, +11.1 | -10.1, +6.9 | -8.1, +7.9 |
| fine switches and leakage dummies | +2.8, -0.3 | +3.2, -0.1 | +4.9, 0.0 | +3.2, +1.9 |
| offset switch, fixed half unit and follower input | +0.4, -0.2 | +0.1, -0.5 | +0.6, -0.4 | 0.0, -0.4 |
| whole DAC | -7.8, +8.7 | -8.1, +10.6 | -4.7, +6.6 | -4.8, +9.4 |
| t2 cascodes, charge left on t2 | +2.2, +5.0 | +1.1, +2.9 | +4.0, +8.1 | +0.9, +2.1 |

The vi cascode's part arrives within a nanosecond of the code edge (-10.3 steps
0.3 ns after the edge at tt), so it is charge that the switching cascode moves,
not settling. The fine switches and their dummies cancel each other's gate
charge. What is left of them on carries up is the slow recovery of t2, and at
125 C also the follower's offset (see below).

The recovery of t2 has a plain cause. A segment's node c sits at a different
level behind each of its cascodes, because the drain voltage of the 2 um cascode
reaches its source. Behind the t2 cascode c is 3.5 mV lower than behind the vi
cascode at tt (2.4 mV at ss_hot, 4.5 mV at ff_cold and 2.8 mV at ff_hot), and
behind the vdda cascode it is 6.5 to 9.0 mV higher. When a segment moves from
vi to t2 at a carry up, its c node falls by that step, and the segment itself
supplies that charge, so the t2 cascodes draw less than their DC current from
t2. The splitter returns the difference over some microseconds, and after a
carry up every fine element is on vi. After a carry down the fine elements are
dumped and t2's charge goes to vdump. The step is largest at ff_cold, where t2
is lowest (0.37 V against 0.46 V at tt). It was not removed. A t2 cascode 0.9 um
wide, which lowers its gate-source voltage by about that step, added 0.35 to
0.8 steps in the vi cascodes' direction at every corner instead (scratch copy,
with the cancellers below). A longer cascode would lower the step but move more
channel charge, and it was not tried.

The waveforms also show vdump 0.1 to 0.23 mV above vi at ff_hot, against
0.07 mV or less at the other corners. The element and dummy nodes that change
sides at a carry hold of the order of 1 pF, so at ff_hot every carry draws about
+2 steps with the same sign in both directions (half the sum of a move up and
the move back).

Resizing only the vi cascodes moves c behind them, so the segment current
depends on the cascode in use. In scratch copies at tt a vi cascode of 0.84 um
by 1 um made every segment carry 1.058 LSB and one of 0.42 um by 2 um made it
0.932 LSB, against 1.008 LSB as drawn. All three cascodes of a segment would
have to shrink together, with more mismatch between them, and that was not run.

The attempt added a canceller to each vi cascode, an nfet of 0.55 um
by 0.15 um with source and drain on vi and its gate on on(i)b, which rises as
the cascode turns off. Its overlap and channel charge go into vi while the
cascode draws its charge out, and the other way when the cascode turns
on. Per 0.84 um of width the cancellers gave back 11.2 steps a move at tt (from
a run at 0.42 um), 10.4 at ss_hot, 13.4 at ff_cold and 9.1 at ff_hot, while the
charge to cancel was about 8.4, 9.9, 5.6 and 7.5 steps. 0.55 um balances the
largest charge left at ss_hot against the one at ff_cold. The cancellers carry
no DC current. With the kit's mismatch switched off in a scratch copy of the dac
bench at ff_cold, every figure agreed with the netlist without them within
0.0001 % of Ii, and zero_na moved by 6 pA.

Each row below is one `signoff sim signoff/bearclk.toml dac_carry --corner CORNER`
run with the cancellers (all four corners in one run), schematic with estimated
wire loads and no mismatch. The four corners together took 130 CPU-seconds.

| Corner | 31 to 32 | 32 to 31 | 63 to 64 | 64 to 63 | 95 to 96 | 96 to 95 | carry_charge_ratio_max |
|---|---|---|---|---|---|---|---|
| tt | +0.24 | +0.46 | -0.98 | +0.50 | -0.74 | +0.06 | 0.98 |
| ss_hot | -1.32 | +3.73 | -3.24 | +3.60 | -4.29 | +3.20 | 4.29 |
| ff_cold | +3.95 | -2.26 | +3.12 | -2.60 | +2.88 | -2.73 | 3.95 |
| ff_hot | +1.13 | +3.57 | -0.82 | +3.30 | -0.63 | +3.21 | 3.57 |

The row held at tt, by less than the bench's numerical spread, and was still
missed at the other corners, by 3.6 to 4.3 steps against 6.4 to 10.8 before.
An earlier run of the same devices placed elsewhere in the netlist read up to
0.2 steps apart (4.12 at ss_hot), which is the bench's numerical spread on this
netlist.

The dac bench (one `signoff sim signoff/bearclk.toml dac --corner tt,ss_hot,ff_cold,ff_hot -j 3`
run, 5 mismatch samples a corner, 207 CPU-seconds) held both rows. trim_step was
0.0685 to 0.0733 % (largest at ff_cold, sample 5) and trim_range is 4.07 to
4.36 % (smallest at ss_hot, sample 1). The added instances change the mismatch
draws of the pump and the bias block, so ii_ua and vi_v differ from the
per-sample table under Sign-off bench, while the DAC's own figures (lsb_pct,
dnl_max_lsb, step_min_pct and trial_lsb) repeat it within 0.004 LSB. trim_step
at ff_cold in sample 5 was 0.0733 % against 0.0728 % in that table. The start
bench at tt gave settle_us 60.02 us, against 59.97 us without the cancellers in the same tree.

The charge that remains has two causes. The cancellers' charge does not follow
the corners as the cascode's does. It is largest at ff_cold
(13.4 steps per 0.84 um, against 9.1 to 11.2 elsewhere), where its gate swings
to 1.89 V, while the charge to cancel is smallest there, because the recovery of
t2 (+4 steps on carries up) already offsets part of the cascode's charge. This leaves -4.3 steps at ss_hot and +4.0 at ff_cold.
At ff_hot the follower's offset adds its +2 steps in both directions. For the
row to hold at every corner, the step of c between the vi and t2 cascodes and
the follower's offset at 125 C must be removed first, so that a canceller that
scales with the cascode's gate charge is left to balance.

The trim bench first gave no figure in ff_cold sample 4. The added instances
change the mismatch draws of the bias block and the proportional pump, and in
that sample the first operating point of run a fell into a false state (v_pref
at -1.79 V, vp at 3.70 V), so dc_64 read -129 uA and the SAR model reached no
lock. The same deck with the cancellers' terminals tied to vssa, which keeps the
new draws, fell into the same state, so it comes with the draw and not with the
cancellers. Holding v_pref and vp with `.ic`, a `reset` before the operating
point and a transient operating point did not leave it. Run a now checks every
operating point and solves a false one again from nodesets taken from a held
transient, with plain Newton first (the trim bench's note, False operating point
in run a's DC points). The cancellers were then put back.

One `signoff sim signoff/bearclk.toml trim --corner tt,ss_hot,ff_cold,ff_hot -j 3`
run with the cancellers and the checked operating points (schematic, 5 mismatch
samples a corner, 1408 CPU-seconds for the 24 runs) measured static_error_trimmed
in every run.

| Corner | static_error_trimmed, samples 1 to 5 (ps) | Without mismatch (ps) |
|---|---|---|
| tt | 2.10 to 6.12 | 3.33 |
| ss_hot | 7.26 to 10.36 | 9.22 |
| ff_cold | 2.37 to 9.74 | 5.47 |
| ff_hot | 5.58 to 8.72 | 6.37 |

The trimmed error was negative in every run, and sampler_agreement held at
100 %. Only ff_cold sample 4 took the seeded start, and it gave -8.79 ps after
trim. The spur bench at tt gave -56.18 dBc (35 CPU-seconds), and a `dac_carry`
run at tt gave 0.98 steps, as in the Carry bench's results.

#### Attempt 3, t2 held by an amplifier

This attempt was run on the netlist without the cancellers of Attempt 2, which the tables below call the present DAC. It replaced the diode that set vc2 with an amplifier that holds t2 by driving the splitter's gate. An lvt nfet of 16 um by 1 um senses t2, with a 35 kOhm kit resistor in its source and a 500 kOhm kit resistor and the Ii/7 copy as its load. Its drain drives vc2 through a native follower (nfet_03v3_nvt, 5 um by 0.9 um) with a 4Ii/7 sink on fsb, and a switch on enb pulls the follower's gate low while the DAC is disabled. The gain from t2 to the follower's gate was 7.3 at tt (AC run), and t2 sat at 0.49 to 0.54 V at the four corners, against 0.46 V with the diode at tt. The change added six devices and two wire loads and removed the diode.

The loop was shown stable with step responses at every corner, in a scratch copy of the start bench with en held high, outside the configuration. A 20 nA current pulse of 0.3 us (6.2 fC) was injected into t2 by an ideal source, which only that scratch deck has. The last column is the integral of the error of the current into vi, at code 64, over the 38 us after the pulse.

| Corner | DAC | Peak rise of t2 (mV) | t2 at 3 us (mV) | t2 at 10 us (mV) | Lowest t2 after the peak (mV) | Charge into vi (fC) |
|---|---|---|---|---|---|---|
| tt | present | 0.479 | 0.417 | 0.072 | -0.014 | 6.05 |
| tt | amplifier | 0.131 | 0.031 | 0.012 | +0.0002 | 6.05 |
| ss_hot | amplifier | 0.150 | 0.035 | 0.014 | +0.0003 | 6.03 |
| ff_cold | amplifier | 0.107 | 0.027 | 0.009 | +0.0001 | 6.08 |
| ff_hot | amplifier | 0.110 | 0.030 | 0.009 | +0.0000 | 6.09 |

Every response with the amplifier decays without undershoot. About 70 % of the jump recovers within 0.2 us, but the rest decays with about 7 us at tt, while without the amplifier t2 decays with about 3.8 us between 5 and 10 us.

Each row below is one `signoff sim signoff/bearclk.toml dac_carry --corner CORNER` run with the amplifier, schematic with estimated wire loads and no mismatch. Charges are in steps, positive into vi.

| Corner | 31 to 32 | 32 to 31 | 63 to 64 | 64 to 63 | 95 to 96 | 96 to 95 | carry_charge_ratio_max | Present DAC |
|---|---|---|---|---|---|---|---|---|
| tt | -8.2 | +9.1 | -9.2 | +8.6 | -8.9 | +8.6 | 9.2 | 8.8 |
| ss_hot | -7.4 | +10.0 | -10.2 | +9.8 | -10.4 | +9.5 | 10.4 | 10.8 |
| ff_cold | -6.0 | +7.8 | -6.0 | +7.4 | -6.8 | +7.2 | 7.8 | 6.4 |
| ff_hot | -4.4 | +8.9 | -6.2 | +8.8 | -6.1 | +8.7 | 8.9 | 9.4 |

The dac bench (`signoff sim signoff/bearclk.toml dac --corner CORNER -j 1`, 5 mismatch samples a corner) held both rows at every corner. step_pct was 0.0692 to 0.0711 % at tt, 0.0692 to 0.0699 % at ss_hot, 0.0707 to 0.0722 % at ff_cold and 0.0708 to 0.0715 % at ff_hot, and range_pct was at least 4.13 % (ss_hot, sample 3). The samples are not the same draws as in the dac bench's results, because the instance list changed. The start bench (`signoff sim signoff/bearclk.toml dac_start --corner tt`) gave settle_us 64.09 and error_vote_lsb 51.7, against 59.97 and 50.9 without the amplifier. The other corners of the start bench were not run.

Scratch runs of the carry and start decks at tt with the load resistor at a quarter, half and twice its value (gain from about 2 to 14) gave carry_charge_ratio_max 9.8, 9.5 and 9.2 and settle_us 63.5, 63.9 and 64.4, so neither figure depends on the loop gain.

Two properties of the splitter explain the result. An AC run at tt on the present DAC, with t2 held by an ideal source in a scratch deck, put 21 pF of vc2's 25 pF between vc2 and t2, against a transconductance of 2.95 uS. The kit's model therefore gives the splitter a gate-source time constant of about 7 us, and its current can change no faster than that, whatever drives the gate. An amplifier that moves vc2 against t2 with a gain A also loads t2 with about (1 + A) times that capacitance, which is the slow tail of the step response. The second property is that t2 has no path other than the splitter and the feeding segment. Every charge that enters t2 leaves through the splitter elements, and those on vi take their full share whatever holds t2 (last column of the step table). A hold on t2 can only change when that charge arrives.

In a scratch run of the tt carry deck the amplifier brought t2 back to within 10 % of its jump at each carry in 0.1 us, against 0.7 to 3 us without it, yet the carry charge stayed within half a step of the present DAC. The recovery of t2 is therefore not the main part of the charge that remains at tt. At ff_cold the charge rose from 6.4 to 7.8 steps, which fits the earlier meters, where the recovery of t2 partly cancelled the vi cascode's channel charge. The start stays slow for the same reason. vgn comes up about 9 us after en rises, and until then no segment current reaches t2, so the splitter's gate-source voltage stays near 0.18 V. It must then rise to 0.46 V through the 7 us time constant, and vc2 reached its running value only about 50 us after en rose.

The amplifier was not kept, because it made the carry charge larger at tt and ff_cold and did not shorten the start. The charge must be kept from reaching vi where it enters, at the cascodes and the fine switches. A faster start needs a splitter with a shorter gate-source time constant, which means less gate area, or its gate-source voltage kept near the running value while the bias comes up.
