# Divider

The divider is a chain of four 2/3 cells in true single-phase clock (TSPC) logic,
clocked by clk_div from the output buffer. Each cell holds three positive-edge
flip-flops on its own input clock: a count flip-flop (Q1, the cell's output clock),
a delay flip-flop (Q2) and a modulus flip-flop. The count and delay flip-flops divide
by 2, or by 3 in a cycle where the swallow input (p AND modulus input) is high.
The modulus flip-flop passes the modulus signal from the cell above down to the
cell below, one cell clock after that cell has made its swallow decision. Cell 3
has its modulus input tied active, so the chain divides by
16 + 8 p3 + 4 p2 + 2 p1 + p0. When p4 is low, a static gate holds the modulus input
of cell 2 active, cell 3 drops out of the count, and the chain divides by
8 + 4 p2 + 2 p1 + p0. The divide ratio is therefore the binary value of p[4:0] for
every N from 10 to 31.

The modulus output of cell 0 is a pulse one clk period wide, once per output
cycle, and is buffered to fb. Its rising edge comes from a flip-flop clocked directly
by clk, so the ripple delay of the later cells never reaches fb.

| Port | Direction | Description |
|---|---|---|
| clk | in | clk_div, full-swing CMOS clock, rising edges are counted |
| p4 .. p0 | in | modulus N in binary, static CMOS levels, legal 10 to 31 |
| fb | out | high for one clk period each N clk periods, drives the PFD and the sampler (15 fF) |
| vddd, vssd | supply | digital supply |

## Loading the modulus

p[4:0] passes through five transparent latches that are open while fb is high. The
rising edge of fb is the clock edge at which cell 0 makes the last swallow decision
of the cycle, because the cells decide in order from cell 3 down to cell 0. No cell
reads p during the next two clk periods, so a change of N between two values on the
same side of 16 always gives whole cycles of the old N followed by whole cycles of
the new N. The new value takes effect on the output cycle that starts after the
first fb pulse following the change.

A change that crosses between 15 and 16 is not clean. Cell 3 runs freely while p4 is
low, so its phase is unrelated to the other cells when p4 is set again, and one output
cycle of between 8 and 31 clk periods can occur (seen in a cycle-level model of the
logic, not in a transistor run). The loop programs N while it is open, so you should
write N before the band search starts or accept one phase error when the written
value crosses 16.

## Results

Each figure below comes from the divider testbench, which drives clk from a pulse
source with 100 ps edges through 200 Ohm and two inverters, loads fb with 15 fF, and
counts the moduli 10 to 31 whose fb period equals N clk periods over two cycles.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| moduli_ok at 2.0 GHz, all 22 moduli | 22 (before the cell 2 and 3 fix) | 22 (before the fix) | 22 (before the fix) | 22 |
| moduli at 2.0 GHz, N = 10, 15, 16, 23, 31 | 5 of 5 | 5 of 5 | see status | covered by the full sweep |
| div_power_mw at 1.0 GHz, N = 20 | 0.24 (before the fix) | 0.22 (before the fix) | 0.26 (before the fix) | 0.32 |

The fix for cells 2 and 3 (see design failures) came after the tt, ss_hot and ff_cold
sweeps, so those columns were measured on the earlier netlist, which differs only in
the Q1 feedback of cells 2 and 3. A full sweep on the present netlist has only been
run at ff_hot.

The clk input of cell 0 is about 15 um of gate width, which is more than the 10 fF the
output buffer was sized for (not measured here). At power-up the p latches hold an arbitrary value, so the first two fb cycles
can be wrong, and the testbench skips them.

## Design failures

**Slow cells lost their state.** The first version placed the clock pfet of every
first stage at the supply end of the pull-up stack. While the clock was high, the
stack node above the data pfet shared its charge into the first-stage node when the
data input fell, lifting it to about 0.65 V. In cells 2 and 3 the clock stays high
for several nanoseconds, so the second stage discharged through that partly-on nfet,
and Q2 and the modulus outputs stuck high. The divider counted by 2 to 5 instead of N.
The clock pfet now sits next to the first-stage node in every stack, which isolates
the node while the clock is high.

**Loading p on the modulus pulse of a later cell split a cycle.** Opening the p
latches on the modulus pulse of cell 3 or cell 2 gave one wrong cycle (for example 8
clk periods when N changed from 10 to 12), because the cells make their swallow
decisions one after another from cell 3 down to cell 0 and the load fell between two
of them. The latches now open on fb, which follows the last decision.

**A change across 15 and 16 can give one wrong cycle.** This is still open and is
described above under loading the modulus. Holding cell 3 in a fixed state while p4
is low was tried in the model and does not help, because the state cell 3 must have
at the load depends on the new N.

**Cell 3 stuck at mid-rail at ff_hot.** With N from 16 to 23 at ff_hot the fb period
alternated between N - 8 and N clk periods. Cells 2 and 3 use small devices, and their
count flip-flop fed its own Q1 straight back into its first stage. When Q1 rose, it
discharged the first stage before the second stage had fallen, so the second stage
stopped half way and the third stage held Q1 near 1.3 V. Cell 3 then skipped its
decision every other cycle. Cells 2 and 3 now take Q1 back through two inverters (the
clock driver of cell 3, and an added inverter in cell 3), which lets the second stage
fall completely first.
