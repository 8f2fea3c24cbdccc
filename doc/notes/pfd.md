# Phase-frequency detector

The pfd is a tri-state detector built from two true single-phase flip-flops with their
D input tied high. The ref flip-flop sets up and the fb flip-flop sets dn on the
rising edge of its clock. When both are set, a NAND of the two states drives the
shared reset (rst), which clears both flip-flops, so up and dn overlap by the delay of
that loop. The loop contains no separate delay line. Its delay comes from five gate
stages, and the slow part is placed on pfet rising edges because those moved least
over the corners in simulation. Each output pair is generated from the flip-flop
state by an inverter branch and a pass-gate branch of equal delay, with a weak
cross-coupled inverter pair between them, so up and upb (and dn and dnb) switch
together. When en is low, rst is held high, which keeps up and dn low and upb and dnb
high.

The set devices, the inverting and pass branches and the weak cross-coupled pairs are
larger than speed alone needs, because their threshold mismatch sets the detector's
timing zero, which must stay within 5 ps of the sampler's (see Mismatch below).

| Port | Direction | Description |
|---|---|---|
| ref | in | reference clock, 50 MHz |
| fb | in | divided clock from the divider |
| en | in | 1 enables the detector, 0 holds it in reset |
| up, upb | out | high (upb low) while ref leads fb, 20 fF of pump switch gates each |
| dn, dnb | out | high (dnb low) while fb leads ref, 20 fF of pump switch gates each |
| vddd, vssd | supply | 1.8 V digital supply |

Note that the flip-flop states are dynamic while their clock is low (up to 10 ns at
50 MHz). Their hold time against leakage has not been simulated, and the block is not
meant to run from a stopped clock with en high.

## Results

The pfd testbench drives ref and fb from 50 MHz pulse sources with 100 ps edges,
each through an inverter of kit devices, and loads every output with 20 fF plus 3 fF
of wire. It sweeps the ref-to-fb skew (positive when fb is late) over +-1 ns and from
-50 to +50 ps in 5 ps steps, and measures the second cycle. The figures are from the
schematic with estimated wire loads (signoff sim runs of the pfd bench).

| Figure | Limit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| overlap_ps (up and dn width at zero skew) | 150 to 250 | 202.1 | 242.8 | 161.9 | 174.6 |
| gain (slope over +-50 ps) | 1.0 | 1.101 | 1.138 | 1.073 | 1.121 |
| gain_wide (slope over +-1 ns) | 1.0 | 1.005 | 1.009 | 1.003 | 1.006 |
| zero_ps | 0 | 0.068 | 0.064 | 0.070 | 0.059 |
| pair_skew_ps | a few ps | 2.0 | 4.9 | 1.0 | 5.3 |
| disabled_ok (en = 0) | 1 | 1 | 1 | 1 | 1 |

Before the resizing the same bench gave an overlap of 194.8, 240.0, 160.4 and 174.0 ps
and a gain of 1.028, 1.045, 1.017 and 1.032 at tt, ss_hot, ff_cold and ff_hot. One run
of the testbench takes 57 to 85 s of CPU time.

## Mismatch

The pfd's zero is measured with mismatch in the saff mismatch testbench, five seeded
draws at each corner (see the saff note for the method and the offsets). The pfd zero
ranged from -3.45 to +1.98 ps at ss_hot and from -2.36 to +1.61 ps at tt. Before the
resizing one draw (tt, sample 4) put it at -5.79 ps.

The sensitivities below were found at tt without mismatch by shifting one gate at a
time by 10 mV through a series source, in a run made for this purpose and not kept in
the repository. The sigma is the kit's threshold sigma at the earlier size, which for
short and narrow devices is well above A/sqrt(WL). Each device has its mirror on the
fb side, and the shared reset devices moved the zero by less than 0.001 ps/mV.

| Device | Sensitivity (ps/mV) | Sigma before (mV) | Size before | Size after |
|---|---|---|---|---|
| xmnu6, xmpu6 (weak cross-couple on uppass) | 0.023, 0.009 | 55, 107 | 0.42/0.15 | 0.42/0.6 |
| xmnu7, xmpu7 (weak cross-couple on upinv) | 0.002, 0.001 | 55, 107 | 0.42/0.15 | 0.42/0.6 |
| xmpu3 (ends the pulse) | 0.076 | 14 | 6/0.15 | 7.5/0.2 |
| xmnu2 (clocked nfet) | 0.090 | 8 | 3/0.15 | 4.5/0.225 |
| xmnu1 (reset nfet) | 0.059 | 10 | 2.5/0.15 | 3/0.2 |
| xmnu4, xmpu4 (inverting branch) | 0.022, 0.019 | 17, 19 | 1.2/0.15, 3.75/0.15 | 1.8/0.15, 5.6/0.15 |
| xmnu5, xmpu5 (pass branch) | 0.021, 0.024 | 21, 19 | 0.96/0.15, 3.75/0.15 | 1.44/0.15, 5.6/0.15 |
| xmnu8, xmpu8 (up drivers) | 0.063, 0.068 | 10, 14 | 2.5/0.15, 6/0.15 | unchanged |
| xmpu2 (clocked precharge pfet) | below 0.001 | 53 | 0.84/0.15 | unchanged |

The cross-coupled pairs were made longer at the same width, so they are weaker as
well as better matched. xmnu3 was widened from 3 to 4.5 um so the longer clocked nfet
still pulls yu down fast. The drivers were kept, because longer drivers at the same
drive slowed the up edge and raised the gain near zero further. The added load
lengthened the reset loop, so the reset pfet xmpr6 was widened from 2.4 to 9 um, the
NAND nfets from 3 to 6 um and the upset and dnset pfets from 2 to 3 um, which brought
the overlap back to within 7 ps of its old value.

The gain is the least-squares slope of the up width minus the dn width over the
fine sweep. gain_wide is the same slope between -1 ns and +1 ns. zero_ps is the skew
at which the up and dn widths are equal. pair_skew_ps is the largest time between
the 50% crossings of up and upb, or dn and dnb, at zero skew.

## Design issues met

**Zero moved by 5.8 ps in one mismatch draw.** The minimum-length devices of the
set and output paths, above all the weak cross-coupled pairs, moved the zero by
several ps. They were resized as the table in Mismatch shows. The cost is a gain near
zero of 1.07 to 1.14 instead of 1.02 to 1.05, because the larger devices slow the set path and the later pulse has less time
to settle before the reset, while the overlap stayed near its old value.

**Overlap of 457 ps in the first cut.** The reset detect was a NOR of the two
flip-flop states with a series pfet pair, followed by three inverters, and the state
node also drove the output pass gate and the final driver behind it. The NOR and the
loaded state node were slow. The reset detect is now a NAND fed from a separate small
inverter on each state node, and the delay inverters were removed.

**Gain of 1.2 near zero skew.** The output path (three stages, about 170 ps) had not
settled when the reset edge reached it, so a shorter pulse came out shorter still and
the up-minus-dn width grew faster than the skew. The output path was cut to two
stages from the state node with larger drivers (about 95 ps at tt), and the gain near
zero dropped to about 1.03.

**Overlap spread over the corners.** With nfet falling edges carrying much of the
loop delay, the overlap ratio between ss_hot and ff_cold was 1.67, exactly the ratio
of the 150 to 250 ps window. The nfets in the reset loop were widened so their edges
are short, and the delay was moved onto pfet rising edges. The ratio is now about 1.5.
A delay of a poly resistor into a MIM capacitor was tried first and spread more than
the gates (ratio 1.9), because the resistor and the capacitor both rise at ss_hot.

**Testbench pitfalls in the ngspice control language.** A list of negative numbers
given to `compose values` was read as one subtraction, a `>` in a `let` was taken as
output redirection (use `gt`), vectors made after a transient are deleted with its
plot, and a piecewise-linear enable source stopped the transient with "timestep too
small" when an fb edge fell within a few ps of a ref edge. The enable is now a DC
source changed by `alterparam`.
