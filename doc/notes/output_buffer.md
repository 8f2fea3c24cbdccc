# Output buffer

The output buffer turns the ring's differential outputs (outp, outn) into two CMOS
clocks: clk_out for the CLK_OUT pad load and clk_div for the divider. Each input is
AC coupled through a 34 fF cap_mim_m3_1 capacitor into a small inverter. A 400 kOhm
xhigh_po resistor biases that inverter's gate at the voltage of a shorted replica
inverter (vtrip), so each side is sliced at its own trip point whatever the ring's
common mode is. Two pseudo-differential inverter stages follow, and each has a weak
cross-coupled inverter pair between its two rails. The pairs force the rails to be
complements, which removes duty error that is common to both sides (unequal rise and
fall, or a distorted single-ended waveform). Matched drivers on both rails give
clk_out and clk_div. The input inverters, replica and ib termination run on
vdda/vssa and the rest on vddd/vssd.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | ring outputs, about 8 to 9 fF each at 1 GHz (small signal) |
| ib | in | 10 uA sunk by the bias block, terminated in a diode pfet |
| clk_out | out | in phase with inp, drives 50 fF |
| clk_div | out | complement of clk_out, drives the divider (10 fF) |
| vdda, vssa | supply | input stage and replica |
| vddd, vssd | supply | later stages and drivers |

Note that clk_div is inverted with respect to clk_out. The divider counts rising
edges, so only a fixed half-period offset between CLK_OUT and fb results.

## Assumptions about the ring

You can drive the buffer from any ring whose outputs meet these conditions:

- inp and inn are complementary and each swings at least 0.3 Vpp below 2 GHz
  (0.16 Vpp at 3.14 GHz was enough at ff_cold).
- The common mode can sit anywhere the ring puts it (0.18 to 0.62 V was run) but
  must move slowly compared with the 10 MHz coupling corner.
- A second harmonic common to both sides of up to 0.2 of the fundamental is
  tolerated. Duty is set by where each side crosses its own average, so a shape that
  differs between outp and outn will show up as duty error.

The ib port carries no signal current. It is only terminated, so the bias block's
branch keeps its compliance (ib sits at 0.72 V at tt and 0.50 to 0.99 V across the
corners run).

## Results

The testbench (output buffer testbench) drives inp and inn from two sines through
2 kOhm each, 0.65 Vpp per side at 0.4 V common mode, 1.0 GHz, with 50 fF on clk_out
and 10 fF on clk_div. It also runs 2.0 GHz, 0.4 GHz, common mode 0.3 and 0.5 V,
0.3 and 0.5 Vpp, and two waveforms with a second harmonic. Figures are from the
schematic with estimated wire loads.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| duty_pct (1 GHz) | 49.6 | 49.1 | 49.8 | 49.9 |
| duty_div_pct (1 GHz) | 49.6 | 49.1 | 49.8 | 49.8 |
| duty over every case, both outputs | 49.3 to 50.7 | 48.3 to 50.4 | 49.6 to 50.8 | 49.7 to 50.9 |
| duty_fast_pct (2 GHz) | 49.4 | 48.4 | 49.7 | 49.9 |
| buf_power_mw (1 GHz) | 1.41 | 1.33 | 1.64 | 2.32 |
| vdda, vddd current (mA, 1 GHz) | 0.30, 0.48 | 0.31, 0.47 | 0.36, 0.51 | 0.60, 0.63 |
| buf_power_fast_mw (2 GHz) | 2.33 | 2.16 | 2.63 | 3.46 |
| delay_ps (input crossing to clk_out) | 282 | 348 | 222 | 233 |
| clk_out rise, fall 10-90% (ps) | 50, 44 | 64, 57 | 41, 35 | 48, 46 |
| cin_ff | 8.5 | 8.7 | 8.0 | 7.9 |
| CPU time (s) | 147 | 139 | 145 | 129 |

The table was run with the second stage at 1.5 times the input inverter. The same
testbench with the earlier second stage, at tt, gave 49.56 and 49.55% duty, 1.39 mW and
8.8 fF, so the change moved the duty by 0.03 points, the power by 0.03 mW and the
input capacitance by 0.3 fF.

No edge is lost in any case at these corners (clk_out frequency equals the input's
within 0.02%). At ss_cold (the ss_hot corner at -40 C) the 1 GHz duty is 50.7%, 2 GHz
gives 55.0%, and 2 GHz with 0.5 Vpp at 0.3 V common mode reaches 64.2% on clk_div,
against 50.1, 51.6 and 56.9% with the earlier second stage in the same testbench. The
larger second stage loads the input inverter, whose trip current is lowest there. No
edge is lost at ss_cold either (within 0.04%), and the loop runs at 1 GHz and below.
The ff_hot_low run (48.9 to 50.0% in every case) was made with the earlier second stage
and was not repeated.

## On the ring

A second testbench (output buffer on the ring testbench) drives the buffer from the
ring itself, with vp at 1.0 V and the same loads. It runs band 3 at vi = 0.944 V and
band 0 at vi = 1.25 V, the ring's fastest setting. The ring was still changing when
these runs were made, so the ring's figures below are a snapshot.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| band 3: ring frequency (GHz) | 0.98 | 0.70 | 1.46 | 1.20 |
| band 3: ring swing, common mode (V) | 0.65, 0.47 | 0.86, 0.62 | 0.42, 0.32 | 0.50, 0.42 |
| band 3: duty, clk_out and clk_div (%) | 50.8, 50.9 | 50.8, 50.9 | 50.6, 50.6 | 50.2, 50.1 |
| band 0: ring frequency (GHz) | 2.07 | 1.43 | 3.10 | 2.14 |
| band 0: ring swing, common mode (V) | 0.44, 0.29 | 0.70, 0.44 | 0.22, 0.18 | 0.37, 0.30 |
| band 0: duty, clk_out and clk_div (%) | 50.3, 50.3 | 50.3, 50.4 | 47.8, 48.5 | 49.5, 49.3 |
| CPU time (s) | 44 | 36 | 40 | 52 |

No edge is lost in any of these runs, including 3.1 GHz at ff_cold with only 0.22 Vpp
on each side. With vp at v_pref (1.046 V at ff_cold) the ring in band 0 runs at
3.14 GHz with 0.16 Vpp on each side, which the earlier second stage could not follow.
The divider testbench on the VCO runs that case at every corner with the present buffer,
and no edge is lost.

The same testbench at tt compares the two second stages on the present ring. Band 3
at vi = 0.972 V runs at 1.00406 GHz with 51.29 and 51.33% duty on clk_out and clk_div,
against 1.00373 GHz and 50.66 and 50.70% with the earlier stage. Band 0 at vi = 1.25 V
runs at 2.0641 GHz with 50.39 and 50.29%, against 2.0639 GHz and 49.80 and 49.73%. The
larger stage therefore moves the ring by 0.03% and the duty on the ring by about
0.6 points at tt. The loop bench and the fitted models were not rerun with it.

## Open points

- Five mismatch samples at tt (kit mismatch switch on, the testbench's 1 and 2 GHz
  cases) gave 48.3 to 50.8% at 1 GHz and 47.7 to 50.8% at 2 GHz. Other corners
  with mismatch, supply noise and jitter have not been simulated.
- The buffer does not use ib for its bias, so it keeps drawing current while the
  bias block is disabled.
- With the ring stopped, every stage rests at its trip point. The buffer then draws
  about 1.9 mW at tt and clk_out and clk_div sit near 0.6 V, so the divider sees an
  undefined level until the ring starts.
- The input capacitance is a small-signal value at the bias point. The MIM model has
  no bottom-plate parasitic, so the drawn capacitor will add some load on inp and inn.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Duty 51.3% at tt, still drifting 10 ns after start | Each input gate was biased through a resistor from its own inverter's output, which sets the output's average to the trip voltage, so the duty settles near vtrip/vdd | Gates biased from a shorted replica inverter |
| Duty 52.4% at 1 GHz and 55% at 2 GHz at tt | Third stage and drivers had pfets only twice the nfet width, so dp and the outputs rose slower than they fell | pfets made three times the nfet width |
| ff_cold and ff_hot runs aborted | An nfet_01v8 of 5 to 7 um total width at L = 0.15 um falls in a model bin that fails the simulator's parameter check at the ff corner (u0 goes negative at -40 C) | Driver nfets moved to 8 um |
| All corners gave the same supply | A `.param vdd=1.8` in the testbench overrode the corner header | Removed from the testbench |
| duty_div_pct 58% at ss_hot, 2 GHz, while clk_out read 49% | The period count started at an edge that sat exactly at the measurement's start time and was counted once too few | Every edge is counted from the input crossing |
| At ss_cold, 2 GHz, duty 74% and reduced swing | The input inverter's trip current was too low for its load, so bp swung only 0.02 to 1.1 V | Input pfet three times the nfet, second stage made smaller, lvt nfets in the input inverters, the replica and the second stage |
| ib sat at 0.31 V | A 1 by 1 um diode pfet needed 1.5 V of Vsg for 10 uA | Diode widened to 8 um at L = 0.5 um |
| clk_div stopped low at ff_cold with the ring in band 0, vi at 1.25 V and vp at v_pref (3.14 GHz, 0.16 Vpp a side) | The second-stage inverters, at 0.75 of the input inverter, could not overturn their cross-coupled pair at that swing and rate, so the pair held its state | Second-stage inverters made 1.5 times the input inverter (4.5 and 1.5 um). At ff_cold 1.25 times was already enough. The larger stage costs duty at ss_cold above 1 GHz (see Results), which was accepted because a lost edge stops the divider |
