# Divider

The divider is a chain of four 2/3 cells in true single-phase clock (TSPC) logic,
clocked by clk_div from the output buffer. A NOR gate of clk and a delayed reset forms
the internal clock clk0, so the divider counts the falling edges of clk_div (the rising
edges of clk_out). Cell 0 runs on clk0, and each later cell runs on the count output
of the cell before it, buffered by two inverters. A cell holds two positive-edge
flip-flops: a count flip-flop (Q1, the cell's output clock) and a delay flip-flop (Q2,
which is Q1 one cell clock later). The cell divides by 2, or by 3 in a cycle where its
swallow term is true. The swallow term is the AND of Q2, the cell's bit of the modulus
and the modulus window from the cell above, and it is built into the first stage of the
count flip-flop as a three-high nfet stack rather than placed in a separate gate.

The modulus window of a cell is the AND of its own Q2 and the window from the cell
above, formed by a NAND gate and an inverter. Cell 3 has no cell above it, so its
window is its Q2 alone. The window from the cell above is high for one clock period of
that cell and contains exactly one swallow decision of the cell below, so the chain
divides by 16 + 8 p3 + 4 p2 + 2 p1 + p0. When p4 is low, the gate that forms the
window of cell 2 holds it high, cell 3 drops out of the count, and the chain divides by
8 + 4 p2 + 2 p1 + p0. The divide ratio is therefore the binary value of p[4:0] for
every N from 10 to 31.

The window that reaches cell 0 (mod0) is high for two or three clk periods once per
output cycle. A flip-flop clocked by clk0 sets fb when it finds mod0 high while cell 0
is in its delay state (Q2 of cell 0 high), and two inverters drive fb. The rising edge
of fb is therefore one flip-flop after a clk0 edge, and the ripple through the later
cells never reaches it. Note that mod0 rises late in the clk period before it is
sampled (at 3 GHz only just before the next edge), so it must not be sampled on that
edge.

The same flip-flop holds fb high until it finds Q2 of cell 0 and Q2 of cell 1 high
together. fb is then high for 4 + p0 + 2 p1 clk periods, 4 to 7, less the difference
of its edge delays. At N = 20 and 1.0 GHz that is at least 3.9 ns, and every lower N
gives more. The sampler needs 2 ns.
Both edges of fb come from the one flip-flop, and the hold adds nothing to the path of
the rising edge. Q2 of cell 0 falls on the edge that raises fb, well before Q2 of
cell 1 can change, so the hold has no gap after that edge.

The count and delay flip-flops of every cell take their own Q1 back through two
inverters (the clock buffer of the next cell, or an added inverter in cell 3). In each
swallow stack Q2 sits at the ground end, with the static bit at the top and the window
in the middle. A rise of Q2 can then only discharge the stack, and the window from the
cell above changes only after Q1 of the cell has risen, while Q1 holds the first stage
low (see Design failures). The delayed Q1 of cell 0 limits the divider to about
2.6 GHz at ff_cold, against 2.09 GHz for the drawn ring at its fastest.

The netlist holds 199 MOSFETs: 173 for the divider itself and 26 for the reset and its
release. The earlier version, with a modulus flip-flop in every cell, static swallow
gates and static p latches, held 224 without a reset. The version before the fb hold
and the reset from p held 180 (165 and 15).

| Port | Direction | Description |
|---|---|---|
| clk | in | clk_div, full-swing CMOS clock, falling edges are counted |
| p4 .. p0 | in | modulus N in binary, static CMOS levels, legal 10 to 31 |
| reset | in | div_reset, active high, 1.8 V CMOS from the logic, asynchronous |
| fb | out | rises every N clk periods and stays high for 4 + p0 + 2 p1 of them, drives the PFD and the sampler |
| vddd, vssd | supply | digital supply |

## Loading the modulus

p[4:0] passes through five transmission gates onto dynamic nodes (bit0 to bit4). The
gates are open for one clk period in each output cycle, while cell 0 is in its delay
state during the first count state of cell 1 inside the window from cell 2. They
close about one clk period before the edge that raises fb (0.9 at ff_cold and
3.14 GHz). The cells read their bits from that edge on, cell 0 first and cell 3 last,
up to eight clk periods later, and none of them reads a bit while the gates are open.
Every output cycle therefore uses one set of bits, taken at one instant, and a new
value takes effect on the output cycle that starts at the next rising edge of fb.

The strobe takes cell 0's state (q1n_0) through two inverters that delay its rise by
about 170 ps and its fall by about 55 ps at ff_cold. The window from cell 2 (mod1)
falls only after the clk2 edge that ends it has rippled through cell 2, and the delay
keeps the strobe shut while it does.

The bits are held only on wire and gate capacitance between loads. If clk stops, the
bits and the TSPC nodes decay, so you should hold reset whenever clk_div is stopped or
not yet running, and release it once clk_div runs.

A change of N from below 16 to 16 or above is not clean. Cell 3 runs freely while p4
is low, so its phase is unrelated to the other cells when p4 is set, and one output
cycle of the wrong length (18 or 26 clk periods for a change from 10 to 16) can occur.
In a cycle-level model of the logic, every other change gave whole cycles of the old
N followed by whole cycles of the new N. On transistors, the divider testbench on the
VCO steps N up from 16 to 31, down from 31 to 10 and up from 10 to 15 at every corner,
and every first cycle after a change has the new length. The change upward across 16
was not run on transistors. The loop programs N while it is open, so you should write N before the band search
starts or accept one phase error on a change upward across 16.

## Reset

While reset is high the clock gate holds clk0 low and a second NOR gate holds clk1
low. Cell 0 is set to the state that follows an fb edge, Q1 = not p0 and Q2 = 0.
Cells 1 to 3 wait in their delay state (Q1 = 0, Q2 = 1), and the fb flip-flop is
cleared. Every cell clock is low, so each flip-flop output is held only by its own
charge, and a minimum device sets it without a fight (a p0-steered pair on Q1 of cell 0,
pfets on Q2 of cells 1 to 3 and nfets elsewhere). A series pfet and a pull-down on the
load strobe open the modulus latches, so bit0 to bit4 follow p. In reset every storage
node of the divider is therefore driven, fb is low, and the DC operating point has one
solution whatever level clk_div sits at.

The release runs in two steps. clk1 is freed at once, and clk0 200 to 330 ps later,
through an inverter with a 0.5 um pfet and a sharpening inverter (the delay is
330 ps at ss_hot and 200 ps at ff_cold and ff_hot). When p0 is low, Q1 of cell 0 is
high, so the release raises clk1, and cells 1 to 3 ripple into the state that follows
an fb edge. Each cell that sees a clock takes Q1 = not p and Q2 = 0, and the ripple
stops at the first cell whose p bit is high. When p0 is high nothing moves, which is
the state that follows an fb edge already. Cell 1 must see a whole clock pulse before
the first clk0 edge takes Q1 of cell 0 low again, which the delay of clk0 gives it.

From there the first fb rise comes on the Nth counted edge. A cycle-level model of the
logic gives this for every N from 10 to 31, and the transistor runs below agree. The
same model, started without a reset from each of the 512 states of the nine
flip-flops, gave at most two wrong fb periods before settling, so the reset serves the
operating point and the first edge rather than an escape from a lockup.

| After release | Every N from 10 to 31 |
|---|---|
| Counted edges to the first fb rise | N |
| Every later fb period | N |

The first counted edge is the first rise of clk0 once clk0 is freed. If clk_div is low
at that moment, clk0 rises then. Otherwise it rises at the next fall of clk_div. The
first fb edge therefore comes between N - 1 and N clk periods after the release, plus
the release delay and the delay from clk to fb. If clk0 is freed just before clk_div
rises, clk0 carries a short pulse, which the divider may or may not count, so the
first fb edge can move by one clk period. Whether such a pulse can leave cell 0 half
switched was not simulated. The logic should hold div_reset while the loop is preset
and release it on the reference edge from which fb should follow one reference period
later. fb stays low from the release to its first edge.

## Results

### On the fastest VCO

The sign-off testbench (bench `divider`, script `benches/divider_vco.py`) runs the
divider as the core drives it at its fastest, which findings R12 and R17 of the design
review ask for. The bias block feeds the VCO in band 0,
vp rests at v_pref behind the proportional filter, and vi is held at 1.25 V, the fast
end of its window, on a copy of Cint. The VCO drives the divider through the output
buffer, with the core's wire loads and 50 fF on clk_out. fb carries its 12 fF of wire
and a copy of the eight devices whose gates it drives in the PFD and the sampler, with
their sizes and with drain and source on their own rail. The rest of the two blocks is
left out because it would add a fifth to the cost of every step. If you resize the
input devices of either block, you must copy them into the script.

The script makes three runs at each corner. The first times the ring with the divider
in reset. The second releases the reset seven times, with N = 16, 10, 13, 15, 20, 24
and 31. It sets the reset again about three clk periods after each first fb rise and
holds it for 1 ns, changing p while it is set.
These moduli stop the release ripple at every cell or skip it. The first release runs
on to its second fb rise. The third run starts from the same reset with the same first
release and goes through every modulus, 16 to 31 and then 10 to 15, one fb cycle each,
with every change of p placed 2.5 clk periods after an fb rise by the ring period and
the first rise just measured.

For each release the script counts the rises of clk0 from the release up to the rise
of the fb flip-flop's output, both probed inside the divider (xdiv.clk0 and xdiv.fb_q).
The edge that raised fb is thus the last one counted, and its clk-to-Q delay is a small
part of a clk period. A clk0 pulse that does not reach 90% of the supply is reported
and not counted. Such a runt comes from a release just before a rise of clk_div, and
the divider may or may not count it (on the deck described at the end of this note, a
runt to 1.39 V was counted at tt and 0.5 GHz). A release with a runt is therefore right on either count.
first_period_ok is the number of releases whose first fb rise came on the Nth edge.

Each fb period of the third run is then judged from the waveforms alone:

- Its modulus is the value that p held, every bit within 10% of a rail, for the 5 ring
  periods before its first edge. The latches close one to two clk periods before that
  edge, so a period whose p changed later than that is not judged.
- Its length in clk periods is the fb period divided by the mean ring period over it
  (rising zero crossings of outp - outn).
- A modulus divides right when it has at least one judged period and every one is
  within 0.25 clk periods of N. A wrong count is off by at least a whole clk period,
  while a right one differs only by the change in clk-to-fb delay (below 0.015 clk
  periods in every run).

When a cycle is wrong, the later changes of p fall at other points of their cycles and
some moduli get no judged period, so a moduli_ok under 22 is a lower bound. The script
prints moduli_ok = 0 with the ring frequency if fb does not rise twice after the first
release. It also prints the narrowest fb pulse of the third run in clk periods
(fb_width_min) and the median delay from a fall of clk_div to the rise of fb
(fb_delay_ps).

The tables below come from earlier versions of the divider. The present figures are
under "With the fb hold and the reset from p" at the end of this note.

The table gives the schematic VCO (the drawn VCO was not in this configuration yet)
with the current output buffer and divider, each run by
`signoff sim signoff/bearclk.toml divider --corner C`. CPU time is user time of the
whole command on a shared machine with 6 to 7 other simulations running, so it varies
by up to a third from run to run.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| fvco_ghz (band 0, vi 1.25 V) | 2.045 | 1.362 | 3.127 | 1.952 |
| moduli_ok (of 22) | 22 | 22 | 22 | 22 |
| period_error_max (clk periods) | 0.010 | 0.006 | 0.008 | 0.005 |
| First fb rise after release (ns, release at 4 ns) | 12.09 | 16.38 | 9.37 | 12.45 |
| CPU time of the command (s) | 248 | 254 | 247 | 261 |

Every change of N in the run gave a first cycle of the new length at every corner. The
same bench with the real PFD and sampler, before the copy replaced them, gave the same
22 moduli at every corner at 288 to 354 CPU seconds a corner. At ff_cold the first fb
rise moved by 26 ps between the two, together with a step limit of a 25th of a ring
period in place of a 20th.

### Block testbench

The block testbench (`benches/divider.sp`, outside the sign-off configuration) drives
the output buffer from two sines of 0.325 V amplitude at 0.4 V common mode through
2 kOhm, as the output buffer testbench does, so clk is the buffer's clk_div. fb drives
the real PFD and sampler, with REF_CLK at 50 MHz through the kit clock buffer, pfd_en
high and the pump switch gates on the PFD outputs. The bias block feeds the buffer. A
first run times clk_div, and reset is then released in the middle of a clk_div high
phase. A modulus counts as right when the first two fb periods after release are both
N clk periods and the first fb edge comes N + 0.75 clk periods after the release, within
0.4 of a period. Reset falls a quarter period before a clk_div fall, clk0 is freed 200 to
330 ps after the release, so that fall is not counted, and fb follows the Nth counted fall
by about half a period at 2 GHz. The bench also reports the narrowest and widest
fb pulse in clk periods and the divider's own power at 1.0 GHz with N = 20. The
divider, the buffer and the two detectors each have their own vddd source, so the
power is the divider's alone. The deck needs the kit's standard cell netlist loaded with
the models.

The runs are made with `signoff sim` from a configuration, not committed, that lists the
deck as a bench with the divider, output buffer, bias, PFD and sampler as cells and the
standard cell netlist as an include. With the fb hold and the reset from p, the run at
tt (2.0 GHz, schematic netlist) gave 22 of 22 moduli. Every first fb edge came
N + 0.81 to N + 0.82 clk periods after the release, every period after it was within
0.0009 of N, fb was 3.91 to 6.93 clk periods wide (4 + p0 + 2 p1, less the difference of
its edge delays), and the divider drew 0.35 mW at 1.0 GHz with N = 20. Its first run
failed, because the transient stopped 18 + 2.2 N periods after release, before the third
fb edge for N above 22. The stop is now 4 + 3.2 N periods. The other corners were not
rerun.

The table below is the tt run on the netlist before the fb hold and the reset from p,
with the same drive, which took 924 CPU seconds.

| Figure | tt |
|---|---|
| moduli_ok (of 22) | 22 |
| First fb edge after release (clk periods, p4 low and high) | 8.79 and 16.79 |
| fb width (clk periods, p0 = 0 and 1) | 0.88 and 1.89 |
| Largest error of the first two fb periods (clk periods) | 0.0008 |
| div_power_mw at 1.0 GHz, N = 20 | 0.32 |

The first edge comes 0.2 clk periods sooner than in the earlier runs below because the
reset now falls in the middle of a clk_div high phase, a quarter period before the
first counted edge. The other corners were not rerun with this drive.

The earlier runs below drove clk from a pulse source through 200 Ohm and two
inverters and loaded fb with 15 fF, on the netlist before the strobe delay (176
MOSFETs). They sweep all 22 moduli at 2.0 GHz unless the column says otherwise, and
ss_cold is ss at 1.71 V and -40 C. Wall times are for one ngspice thread on a shared
machine whose load varied.

| Figure | tt | ss_hot | ff_cold | ff_hot | ff_cold, 3.07 GHz | ss_cold, 2.16 GHz |
|---|---|---|---|---|---|---|
| moduli_ok (of 22) | 22 | 22 | 22 | 22 | 22 | 22 |
| First fb edge after release (clk periods, p4 low and high) | 8.98 and 16.98 | 9.15 and 17.15 | 8.87 and 16.87 | 8.88 and 16.88 | 9.19 and 17.19 | 9.24 and 17.24 |
| fb width (clk periods, p0 = 0 and 1) | 0.89 and 1.89 | 0.85 and 1.85 | 0.91 and 1.91 | 0.91 and 1.91 | 0.86 and 1.87 | 0.84 and 1.84 |
| div_power_mw at 1.0 GHz, N = 20 | 0.31 | 0.29 | 0.33 | 0.39 | not run | not run |
| Wall time of the run (s) | 555 | 277 | 292 | 548 | 455 | 457 |

The fb widths fall short of whole clk periods by 45 to 80 ps, the difference between
the rising and falling delays from clk to fb.

## Design failures

**fb was narrower than the sampler needs.** The fb flip-flop sampled the window of
cell 0 only, so fb was high for one clk period (two with p0 high), less the difference
of its edge delays (0.85 to 0.91 clk periods). At N = 20 that is 0.88 ns, while the
sampler decides only while ref and fb are both high, and at ss_hot with fb 1 ns early
its output never updated (the design review, "Review of the built design", R24). The
flip-flop now holds fb until Q2 of cells 0 and 1 are both high, 4 to 7 clk periods,
which adds eight devices (an inverter for Q2 of cell 0 and the hold branch).

**A hold on Q1 of cell 0 dropped fb after one period at 3 GHz.** The first hold term
was "Q1 of cell 0 and Q2 of cell 1 not both high". In a cycle-level model it gave 3 to
6 clk periods, but at ff_cold and 3.13 GHz fb was 0.86 clk periods wide. On the edge
that raises fb, Q1 of cell 0 rises at once while Q2 of cell 1 falls only about 160 ps
later, after cell 1 has been clocked, so the hold term was false for that time and the
first stage of the flip-flop was discharged. It could not recharge in the 130 ps of
clk-low time left. The hold now uses Q2 of cell 0, which falls on that edge within one
flip-flop delay and stays low for a clk period.

**The first fb came after 9 or 17 counts.** Reset cleared every Q, which is the state
after the last swallow of a cycle. From there the first fb rise came on the 9th counted
edge (p4 low) or the 17th (p4 high) for every N, so after the logic's alignment fb was
early by up to 8 clk periods (R25). The state that follows an fb edge needs Q1 of cell 0
high when p0 is low, which would hold clk1 high in reset and leave the first two stages
of cell 1 without a DC level. Reset now sets cell 0 from p0, holds clk1 low, and frees
clk1 before clk0, so that the release itself clocks cells 1 to 3 into place (see
Reset). The fb flip-flop sets only in the delay state of cell 0, not in its swallow
state, because with p0 high the swallow state is the reset state and fb would have
risen on the first edge. This added eleven devices.

**The cells lost their swallows at ff_hot below 1.5 GHz.** Found while the above was
checked on a deck made for this purpose (not kept), with an ideal clock of 60 ps edges
into the divider's clk and 25 fF on fb. At ff_hot, with the clock at N x 50 MHz, the
earlier netlist divided by 9, 11, 12, 14 and 15 for N = 11, 13, 15, 17 and 19, and at
2.0 GHz it was right. Each swallow stack had Q2 next to the first stage. While Q2 was low, the nodes below it charged to
about 1.2 V, and when Q2 rose after a clock edge it shared that charge into the first
stage, which floats while the clock is high, lifting it to 0.6 to 0.8 V. At ff_hot the
second stage then discharged within a long clock high phase, and Q1 rose half way. In
cell 0, which took Q1 straight back, this happened every cycle with p0 high. Cells 1 to 3
took Q1 back through two inverters, which held the first stage low only until about
the moment Q2 rose. With only cell 0 changed to take Q1 from clk1, N = 14 and 15 still
failed at 0.70 and 0.75 GHz, through cell 1. The loop runs there (N x 50 MHz), while the
sign-off bench runs at the fastest ring, which is why no row saw it. Q2 now sits at the ground end of every stack,
and cell 0 takes Q1 back from clk1, as cells 1 to 3 do.

**The output buffer stopped at the fastest VCO.** At ff_cold, with the VCO in band 0,
vi at 1.25 V and vp at v_pref (1.046 V), the ring runs at 3.14 GHz with 0.16 V peak to
peak on each side. The output buffer's second stage, at 0.75 of its input inverter,
could not overturn its own cross-coupled pair at that swing and rate, so clk_div sat
low and fb never rose. The second stage is now 1.5 times the input inverter (see the
output buffer notes), and clk_div follows the ring at every corner. At ff_cold 1.25
times was already enough.

**A glitch on the load strobe reloaded p inside a cycle.** With the buffer fixed, the
change of p from 23 to 24 at ff_cold gave one cycle of 31 clk periods, and the later
moduli lost their place in the schedule (15 of 22). The strobe is the AND of q1n_0,
clk2 and mod1, and mod1 falls only after the clk2 rise that ends the window has passed
through cell 2 and its gate, about 350 ps after the clk0 edge that started the ripple.
At 3.14 GHz the next clk0 edge raised q1n_0 about 100 ps before that, so near 3 clk
periods into every cycle all three inputs were high. The NAND's slow pull-up stretched
this into a 1.5 V pulse of about 150 ps that opened the latches, and cell 3, which had
not yet read its bit, took the new p3. A static p hid the fault, because the glitch
loaded the value already held. q1n_0 now reaches the strobe through two inverters with
long devices on the rising path (about 170 ps at ff_cold) and short ones on the falling
path (55 ps), so the glitch is gone and the wanted load still closes about a clk period
before the edge that raises fb. The first cut, with the same delay on both edges, also
removed the glitch but kept the latches open until 0.5 clk periods before that edge.

**The divider had no DC state.** Without a reset, the TSPC storage nodes and the
modulus bits were held by charge alone, and the operating point had no defined
solution for them. At ss_hot a tuning deck (bias, VCO, output buffer and divider, vi
at 1.0 V) failed gmin and source stepping with the transient fallback off, and with
the fallback on it spent 69 of its 87 CPU-seconds in ngspice's hidden 10 us
transient. The reset gate, the nine output clears and the forced load strobe give
every storage node a driven level. The same deck with the divider held in reset
converges in 1.1 CPU-seconds through gmin stepping.

**The closed loop on transistors was too slow to simulate.** The first netlist had
224 MOSFETs: three TSPC flip-flops in each cell, separate static swallow gates and
static latches with keepers. The sky130 model costs about 6 to 9 us per device per
Newton iteration, so a closed-loop run with every block on transistors was far too
slow, and the divider was one of its largest blocks. The modulus flip-flop of each
cell was replaced by a static window gate, the swallow term was moved into the count
flip-flop, and the latches became bare transmission gates. The divider now holds 161
MOSFETs.

**A wider fb sampled the window too early.** A first cut of the lean divider sampled
mod0 on the clk edge right after it rose, which made fb two or three clk periods wide,
and opened the p latches between the rise of mod0 and that edge. At ff_cold and
3.0 GHz mod0 rose only about 35 ps before the edge, so the latches never opened, the
bits stayed near 1 V from the operating point, and N = 10 and 20 both gave 31 clk
periods. fb now samples mod0 one edge later, and the latches open on cell states that
settle a full clk period before they are used. The same first cut gave 3 of the 6
subset moduli at ff_hot and 2.0 GHz, all with p0 = 1, the same pattern as the fault
described next.

**Cells stopped at mid-rail at ff_hot.** With p0 = 1 at ff_hot, the count output of
cell 1 rose half way and fell back, and the divider lost the swallow of cells 1 and 2
(for example 13 clk periods for N = 15). An earlier version showed the same fault in
cell 3. The count flip-flop fed its own Q1 straight back into its first stage, and
when Q1 rose it discharged the first stage before the second stage had fallen. Cells 1
to 3 now take Q1 back through two inverters, which lets the second stage fall
completely first.

**Slow cells lost their state.** An early version placed the clock pfet of every
first stage at the supply end of the pull-up stack. While the clock was high, the
stack node above the data pfet shared its charge into the first-stage node when the
data input fell, lifting it to about 0.65 V. In cells 2 and 3 the clock stays high
for several nanoseconds, so the second stage discharged through that partly-on nfet
and the cells counted wrongly. The clock pfet now sits next to the first-stage node in
every stack, which isolates the node while the clock is high.

**Loading p on the window of a later cell split a cycle.** In the earlier version,
opening the p latches on the modulus pulse of cell 3 or cell 2 gave one wrong cycle
(for example 8 clk periods when N changed from 10 to 12), because the cells read their
bits at different edges and the load fell between two of them. The latches now open
only in a clk period in which no cell reads its bit.

## Drawn VCO at ff_cold

In the last clean-clone CI run before the fix, the divider bench, driven by the drawn VCO's extraction, divided all 22 moduli at tt (1.657 GHz), ss_hot (1.074 GHz) and ff_hot (1.538 GHz), and none at ff_cold. There the drawn ring did not keep oscillating in band 0 with vi at 1.25 V. The start kick gave 48 mV of differential swing, which fell to 28, 11, 4.6, 2.0 and 0.9 mV in the following nanoseconds, so clk_div never toggled and fb never rose. The ring timing run still reported 2.41 GHz, because it took the period from the decaying swing's zero crossings.

The cause was the drawn ring's lower stage gain. Its input pair had been narrowed from 96 to 72 um to reach 1.0 GHz at ss_hot after extraction, and at ff_cold with vi at the top of its window the vi loads conducted so hard that the stage gain fell below what a three-stage ring needs. The ring was mended in the VCO, and vi's window was left as it is. Every tail now carries 1.25 times the current, and each vi load is four times wider on its own source resistor, which caps its conductance at the top of vi (the VCO notes give the trials). The drawn ring then runs at ff_cold up to vi = 1.6 V and beyond, so neither a search nor a loss of lock can drive the loop into a stopped oscillator (R12).

With the mended ring the bench gives these figures (`signoff sim signoff/bearclk.toml divider --corner C`, extracted VCO). CPU time is the user time of the command on a shared machine.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| fvco_ghz (band 0, vi 1.25 V) | 1.478 | 1.052 | 2.092 | 1.554 |
| moduli_ok (of 22) | 22 | 22 | 22 | 22 |
| period_error_max (clk periods) | 0.012 | 0.013 | 0.013 | 0.012 |
| First fb rise after release (ns, release at 4 ns) | 15.07 | 19.98 | 12.24 | 14.82 |
| CPU time of the command (s) | 347 | 355 | 399 | 347 |

The phase detector's and the sampler's fb devices grew after these runs, and the bench's copy of them with them. ff_cold and ss_hot were run again with the larger fb load and still divide all 22 moduli, with a period error of 0.012 and 0.007 clk periods at 345 and 313 CPU seconds.

## With the fb hold and the reset from p

The present netlist (199 MOSFETs) gives these figures on the drawn VCO's extraction,
each from `signoff sim signoff/bearclk.toml divider --corner C`. CPU time is the user
time of the command on a shared machine.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| fvco_ghz (band 0, vi 1.25 V) | 1.477 | 1.050 | 2.092 | 1.553 |
| moduli_ok (of 22) | 22 | 22 | 22 | 22 |
| first_period_ok (of 7) | 7 | 7 | 7 | 7 |
| period_error_max (clk periods) | 0.012 | 0.011 | 0.012 | 0.009 |
| fb_width_min (clk periods) | 3.930 | 3.935 | 3.921 | 3.941 |
| fb_delay_ps (clk_div fall to fb rise) | 242.4 | 310.0 | 193.6 | 206.4 |
| CPU time of the command (s) | 316 | 359 | 403 | 370 |

The release run replaces the earlier start run. The bench took 316 to 403 CPU-seconds
a corner, against 347 to 399 before the change, on the same kind of shared machine.

The divider was also run at the loop's own clock rates on the deck made for this
purpose (ideal clock with 60 ps edges, 25 fF on fb, schematic). For every N from 10 to
20, with the clock at N x 50 MHz, the first fb rise came on the Nth edge and the next
fb period was N clk periods, at tt, ss_hot, ff_cold and ff_hot. Three of these releases
left a clk0 runt. The divider counted it at tt (N = 10) and ff_cold (N = 12), and
ignored it at ff_hot (N = 13). The same deck
gave the figures below at N = 20 and 1.0 GHz. The earlier netlist's delays come from
the same deck.

| Figure at N = 20, 1.0 GHz | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| fb width (ns) | 3.96 | 3.94 | 3.96 | 3.96 |
| Delay from a clk fall to the fb rise (ps) | 239 | 302 | 201 | 205 |
| The same delay before the change (ps) | 240 | 306 | 200 | 206 |
| Release delay, clk1 to clk0 (ps) | 264 | 331 | 204 | 202 |

The rising edge of fb moved by -4 to +1 ps. The fbn inverter's nfet grew from 1 to
1.5 um for the two hold inputs it now drives, which kept the edge where it was. At
ff_cold the divider still divided right with the clock at 2.6 GHz, and at 3.13 GHz it
failed for odd N, because Q1 of cell 0 now comes back through clk1.
