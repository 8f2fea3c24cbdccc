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
so ref and fb see exactly the same load. If the arbiter is still metastable when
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
is always the case near lock. In a cycle without that overlap, q keeps its previous
value.

## Results

The saff testbench uses the same sources and drivers as the pfd testbench and places
the pfd on the same ref and fb nodes, with 20 fF on each pfd output and 5 fF on q and
qb. The first fb edge of each run has the opposite sign to the measured one, so every
point shows that q can change. The skew is swept from -10 to +10 ps in 1 ps steps,
and the flip of q is then refined by five bisection steps. The pfd zero is
interpolated from the up and dn widths of the same sweep.

| Figure | Limit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sign_ok (q right at +-0.1 and +-1 ns) | 1 | 1 | 1 | 1 | 1 |
| saff_zero_ps | | 0.016 | 0.016 | 0.016 | 0.016 |
| pfd_zero_ps | | 0.056 | 0.068 | 0.045 | 0.060 |
| zero_offset_ps | +-5 | -0.041 | -0.052 | -0.029 | -0.044 |

These figures have no mismatch, so the two zeros agree by symmetry. The flip of q lies
between 0 and 0.031 ps at every corner. The check with a 2 ns fb pulse (narrow_ok)
passes at all four corners. One run takes 165 to 230 s of CPU time.

## Mismatch

The saff mismatch testbench turns on the kit's mismatch (MC_MM_SWITCH) and finds the
flip of q by eight bisection steps between -20 and +20 ps, then the pfd zero from its
up and dn widths at -5 and +5 ps. Both ends of the final bracket are run again to
confirm that the draw is the same in every run (repeat_ok).

| Figure | Limit | tt, one draw |
|---|---|---|
| saff zero | | -2.58 ps |
| pfd zero | | +3.07 ps |
| zero_offset_ps | +-5 | -5.64 |
| repeat_ok | 1 | 1 |

With a single draw this is not a distribution, but it shows that mismatch, not the
symmetric design, sets the offset, and that one draw already misses the 5 ps limit.
The one-sample run takes 91 s of CPU time.

## Design issues met

**Zero offset of -5.6 ps with mismatch (open).** The arbiter NAND devices are 1 um
wide at minimum length, and the pfd's clocked devices are similar, so threshold
mismatch moves each zero by a few ps in opposite directions. The fix is to enlarge
the arbiter devices and the pfd's first-stage devices (wider and longer) and to
measure the spread over several draws.

**Every mismatch sample gave the same result.** The kit header sets the seed option,
which re-seeds the generator at every reset, so `setseed` in the control loop had no
effect. The testbench now runs one sample until the seed can be changed per run.

**narrow_ok was empty in three corner runs.** Its two results were made after a
transient and were deleted with that plot. They are now stored in a vector made
beforehand. The check itself (q right at -2 and +2 ps with a 2 ns fb pulse) was
run from the same deck section at tt, ss_hot and ff_cold and passed.

Note that the first plan, two StrongARM flip-flops each sampling one clock with the
other, was not built, because each one's aperture offset becomes a dead zone in which
both report the same value.
