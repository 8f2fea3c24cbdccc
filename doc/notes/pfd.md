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
schematic with estimated wire loads.

| Figure | Limit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| overlap_ps (up and dn width at zero skew) | 150 to 250 | 194.8 | 240.0 | 160.4 | 174.0 |
| gain (slope over +-50 ps) | 1.0 | 1.028 | 1.045 | 1.017 | 1.032 |
| gain_wide (slope over +-1 ns) | 1.0 | 1.001 | 1.002 | 1.001 | 1.001 |
| zero_ps | 0 | 0.006 | 0.011 | 0.008 | 0.023 |
| pair_skew_ps | a few ps | 1.8 | 5.9 | 1.0 | 6.6 |
| disabled_ok (en = 0) | 1 | 1 | 1 | 1 | 1 |

One run of the testbench takes 60 to 80 s of CPU time.

The pfd has not been run alone with mismatch. In the one mismatch draw of the saff
mismatch testbench (tt), its zero moved to +3.07 ps, so the clocked devices of the
flip-flops will need to be larger to meet the 5 ps budget shared with the sampler.

The gain is the least-squares slope of the up width minus the dn width over the
fine sweep. gain_wide is the same slope between -1 ns and +1 ns. zero_ps is the skew
at which the up and dn widths are equal. pair_skew_ps is the largest time between
the 50% crossings of up and upb, or dn and dnb, at zero skew.

## Design issues met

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
