# Edge-order sampler

The saff tells the SAR which rising edge came first, ref or fb. Its decision
threshold must sit at the same skew as the pfd's timing zero, within 5 ps.

The block has three parts. A symmetric arbiter of two cross-coupled NAND gates takes
ref and fb as requests. The first request to rise pulls its own NAND low and locks the
other side out. Because both sides are identical and ref and fb drive identical
gates, the decision threshold is set by symmetry and not by the aperture of a clocked
latch. A strobe is made from ref and fb both being high, delayed by five inverters
to give the arbiter time to resolve. The strobe clocks a
StrongARM sense amplifier whose inputs are the two arbiter outputs, and an SR latch
of NAND gates holds the result until the next decision. The arbiter is released when
ref and fb fall, and the strobe falls with them, which precharges the StrongARM.

The strobe NAND is built as two NAND gates with swapped inputs and a shared output,
so ref and fb see exactly the same load. The arbiter devices are 2 um wide and 0.3 um
long, four times the area of a 1/0.15 device, because their threshold mismatch moves
the decision skew (see Mismatch below). If the arbiter is still metastable when
the strobe arrives, the StrongARM resolves the residual difference and acts as the
metastability filter.

| Port | Direction | Description |
|---|---|---|
| ref | in | reference clock, 50 MHz, 50% duty |
| fb | in | divided clock, high for at least 2 ns |
| q | out | 1 when the fb edge came first (VCO phase leads), held until the next cycle |
| qb | out | complement of q |
| vddd, vssd | supply | 1.8 V digital supply |

A decision is made only in cycles where ref and fb are high at the same time, which
is always the case near lock as long as fb is wide enough. In a cycle without that
overlap, q keeps its previous value. With fb 0.88 ns wide, as the divider gave at N = 20
before its fb hold, a 1 ns lead of fb left no overlap, and the SAR's votes repeated a
stale decision (the design review, "Review of the built design", R24). The divider
now holds fb for at least 4 clk periods, and the testbench checks the sampler at the
narrowest of these.

## Results

The saff testbench uses the same sources and drivers as the pfd testbench and places
the pfd on the same ref and fb nodes, with 20 fF on each pfd output and 5 fF on q and
qb. The clocks run at 100 MHz (5 ns high), which halves the cost of a run, because
both blocks settle within 2 ns of an edge. The first fb edge of each run has the
opposite sign to the measured one, so every point shows that q can change. The skew
is swept from -10 to +10 ps in 2 ps steps, and the flip of q is then refined by six
bisection steps. The pfd zero is interpolated from the up and dn widths of the same
sweep. If q does not flip inside the sweep, saff_zero_ps is printed as 1e6. Last, fb is
narrowed to 3.9 ns, the divider's narrowest pulse in the loop (4 clk periods at N = 20
and 1.0 GHz, less the difference of its edge delays), and placed 1 ns before and 1 ns
after ref. narrow_fb_right counts the two decisions that came out right.

The figures are from signoff sim runs of the saff bench on the schematic.

| Figure | Limit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sign_ok (q right at +-0.1 and +-1 ns) | 1 | 1 | 1 | 1 | 1 |
| narrow_ok (q right at -2 and +2 ps, 2 ns fb pulse) | 1 | 1 | 1 | 1 | 1 |
| narrow_fb_right (q right at -1 and +1 ns, 3.9 ns fb pulse) | 2 | 2 | 2 | 2 | 2 |
| saff_zero_ps | | 0.016 | 0.016 | 0.016 | 0.016 |
| pfd_zero_ps | | 0.098 | 0.086 | 0.089 | 0.074 |
| zero_offset_ps | +-5 | -0.082 | -0.071 | -0.074 | -0.058 |

These figures have no mismatch, so the two zeros agree by symmetry. The last runs, with
the narrow fb check, gave the same zeros and took 61 to 77 s of CPU time, against 165
to 230 s with the earlier 50 MHz clocks and 1 ps sweep. The check adds two 16 ns runs,
about 5 s a corner. With fb narrowed to 0.85 ns in a copy of the deck (not kept), it gave
narrow_fb_right = 1 at ss_hot, because the decision with fb 1 ns early was stale.

## Mismatch

The saff mismatch testbench runs one mismatch draw, and the row
sampler_zero_offset_mismatch runs it for five fixed seeds at each of the four corners.
The deck holds no seed of its own. It runs the pfd at -5 and +5 ps, which gives both
the pfd zero (by interpolating the up and dn widths) and q at those two points. The
flip of q is then bisected in five steps inside that bracket, or in six steps between
the bracket and -20 or +20 ps. A flip beyond 20 ps is printed as a zero_offset_ps of
1e6. Each run costs 20 to 26 CPU-seconds (about 7.4 CPU-minutes for the 20 runs).

The figures below are zero_offset_ps in ps from the signoff sim runs of the bench on
the schematic, with the sizes listed in the next section.

| Sample | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 1 | 0.29 | 1.03 | 0.26 | 1.06 |
| 2 | -2.08 | -2.45 | -1.76 | -1.55 |
| 3 | 0.67 | 1.30 | 0.29 | 0.02 |
| 4 | 2.51 | 3.61 | 1.92 | 1.93 |
| 5 | -0.43 | -0.69 | -0.28 | -0.39 |

Every sample holds the 5 ps limit, and the largest offset is 3.61 ps (ss_hot,
sample 4). In that draw the pfd zero sits at -3.45 ps and the saff zero at +0.16 ps, so
the pfd still sets most of the spread. Before the change the same bench gave offsets
from -0.48 to +5.94 ps at tt (sample 4 over the limit).

## Sizes for matching

A device's share of the zero's spread is its delay sensitivity (ps per mV of threshold
shift) times its threshold sigma. The sensitivities were found at tt without mismatch
by shifting one gate at a time by 10 mV (30 mV in the saff) through a series source, in
a run made for this purpose and not kept in the repository. Note that the kit's
threshold sigma grows beyond A/sqrt(WL) for short and narrow devices (by 1.4 for an
nfet and 2.2 for a pfet at 0.15 um length, and by about 4 for a 0.42/0.15 device), so
length buys more matching than width does.

| Device | Sensitivity (ps/mV) | Size before | Size after |
|---|---|---|---|
| xmarn2, xmafn2 (request nfets) | 0.058 | 1/0.15 | 2/0.3 |
| xmarn1, xmafn1 (cross-coupled nfets) | 0.025 | 1/0.15 | 2/0.3 |
| xmarp1, xmarp2, xmafp1, xmafp2 | below 0.008 | 1/0.15 | 2/0.3 |
| xmin1, xmln1, xmlp1, xmpp1, xmpp3 (StrongARM) | below 0.008 | unchanged | unchanged |

The arbiter pfets were grown with the nfets to keep the NAND gates balanced. The
StrongARM resolves an arbiter that has already decided, so its offset does not move
the zero. The output latch was not tested this way. The pfd sizes are listed in the pfd note.

Note that every grown input device adds load on ref and fb. The gate area on fb of
the saff and the pfd together rises from 1.20 to 2.66 um2 (about 12 fF more). The
divider bench loads fb with copies of these input devices and must use the new sizes
(xmafp1 and xmafn2 at 2/0.3, and the pfd's xmnd2 at 4.5/0.225).

## Decisions in the core's benches

The trim bench, run b of the loop bench and the whole SAR on transistors read q in their transistor runs. Each prints `sampler_agree_pct`, the share of decisions that agree with the sign of the fb edge error at the PFD, counted over cycles whose error lies beyond 5 ps. q is read at the falling REF_CLK edge, where the logic samples it. The trim note describes the measurement, and the row `sampler_agreement` asks for 100% in the trim bench at every corner. In these runs fb is high for 0.88 ns, the divider's pulse at N = 20, which is shorter than the 2 ns of the port table. The trim benches take it from `FB_HIGH` in `benches/pump_deck.py`, and the loop bench from the divider itself.

| Run | Corner | Decisions beyond 5 ps | Agreeing |
|---|---|---|---|
| trim bench, run a and run b | tt | 12 | 12 |
| trim bench, run a and run b | ss_hot | 21 | 21 |
| trim bench, run a and run b | ff_cold | 18 | 18 |
| trim bench, run a and run b | ff_hot | 21 | 21 |
| loop bench, run b (extracted VCO) | tt | 11 | 11 |
| whole SAR on transistors (`make trim`) | tt | 890 | 890 |

All of these are schematic runs without mismatch on this revision. In the loop run every counted cycle has fb early, while the trim bench's run a gives three cycles on each side at every corner. The runs keep fb within about 370 ps of REF_CLK, so they do not cover the case of the design review ("Review of the built design", R24) in which a 0.85 ns fb 1 ns early at ss_hot leaves q stale.

## Design issues met

**Zero offset of 5.9 ps with mismatch.** The arbiter devices were 1 um wide at
minimum length, and the pfd's weak cross-coupled pairs, its reset pfet xmpu3 and its
output branches were minimum-length devices, so threshold mismatch moved the two
zeros by several ps. The arbiter was grown to 2/0.3 and the pfd as its note
describes, and the largest offset over 20 draws is now 3.61 ps.

**Every mismatch sample gave the same result.** The kit header sets the seed option,
which re-seeds the generator at every reset, so `setseed` in the control loop had no
effect. The deck now runs one draw and leaves the seed to the samples of its signoff
row.

**narrow_ok was empty in three corner runs.** Its two results were made after a
transient and were deleted with that plot. They are now stored in a vector made
beforehand.

Note that the first plan, two StrongARM flip-flops each sampling one clock with the
other, was not built, because each one's aperture offset becomes a dead zone in which
both report the same value.
