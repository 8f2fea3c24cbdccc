# Closed loop on transistors

The loop bench (`benches/loop.py`, bench `loop` of `signoff/bearclk.toml`) runs the
whole analog core of `circuits/bearclk.sp` at N = 20, with every block as kit
transistors. It works in three steps, each a separate ngspice run in the bench's run
folder.

1. Band and vi are chosen as the band search does. The bias block, the VCO, the output
   buffer and the divider run open loop with vi forced by a source. A binary search at
   vi = 1.0 V is followed by a comparison with the neighbouring band, and vi is then
   found on a secant through two points 10 mV either side of the first estimate. Each
   point is a separate run.
2. The core runs open loop with the PFD disabled and vi preset by `.ic`, and the first
   fb edge after 60 ns is found.
3. The same core runs again with REF_CLK placed 1 ns ahead of that fb edge, driven from
   a 100 ps-edge source through `sky130_fd_sc_hd__clkbuf_4`, and the PFD enabled half a
   reference period before it. The loop then runs for 1.5 us.

The bench prints `locked_cycles` (the reference cycles at the end of the run whose
ref-to-fb error at the PFD stays within 100 ps and moves less than 5 ps from the cycle
before), `duty_pct` and `fout_ghz` over the last 100 ns, and `power_mw` (both supplies,
last 500 ns), with the band, the preset vi and the CPU time. It writes
`lock_transient.png` beside its waveforms.

## Design failures

### Simulation time

The first closure took 30 CPU-minutes for 0.64 us of simulated time. The sky130 BSIM4
model costs 6 to 9 us for each device and Newton iteration, and the core then held
about 1250 MOSFET instances, most of them unit devices of matched arrays. Identical
units that share all four terminals were merged into multi-finger devices (fingers of
7 um or more, so that the model bin holds both the finger and the total), and the trim
DAC and the divider were rewritten with fewer devices.

### Preset vi off by 20 mV

The first tuning step interpolated vi linearly between 0.75, 1.0 and 1.25 V. The tuning
curve bends, so the preset oscillator ran at 0.983 GHz instead of 1.0 GHz, and the
loop spent its first microsecond pulling 17 MHz through the integral path with a
nanosecond of phase error. The preset vi is now refined on a secant close to the target.

### fb edge inside the enable window

With the PFD enabled at a fixed time, an fb edge could fall between the enable and the
first reference edge and start a 20 ns dn pulse. The enable now leads the chosen fb edge
by half a reference period, so the fb edge before it always falls outside.

### Operating point at ff_cold

At ff_cold the initial operating point of the whole core failed gmin and source
stepping, with an overflow in a kit model expression. A 1 TOhm shunt on every node
(`rshunt=1e12`) lets it converge. The shunt adds 1 pA at vi, far below the leakage the
compensation handles.

### Tuning run that stalled

At ss_hot a tuning deck that altered vi and ran a second transient in the same process
ran for over 25 CPU-minutes on a 40 ns transient, where the same point alone takes one
minute. Each tuning point now runs in a fresh ngspice process.

### Loop run time at the corners

In two whole sign-off runs the transistor loop ran past 60 minutes at every corner,
so the loop bench had no value. The bench now runs the transistor loop at tt only, with
a 110-minute limit, and exits with its reason at the other corners. Those corners wait
for the two-run method (a behavioural settling run fitted at the corner, then ten
reference cycles on transistors started in lock).
