# Phase-window detector

The lock_detect block gives the logic's phase check a bounded phase error. In every
reference cycle it compares the pfd's up and dn pulses and sets its flag when one pulse
started more than its window before the other, that is, when REF_CLK and fb reached the
pfd further apart than the window, with either sign. The logic's phase check counts
flagged cycles in the locked state (the design review, "Review of the built design", S2).

The block is made of kit transistors, as the pfd and the divider are. It works in four
steps.

1. Two small inverters (ui, di) buffer up and dn, so the pfd sees about 1.5 fF on each
   output. A NOR of the buffered pulses (both) rises on the later edge of the cycle,
   when the pfd's reset starts. A NAND (any) rises on the earlier edge.
2. any passes through four inverters to late. Only the rising edge of late is timed,
   and most of its delay comes from the rising edge of one long pfet (xmpw2, 0.84/0.65).
3. The rising edge of both clocks a master-slave flip-flop of pass gates whose input is
   late. flag is 1 when late rose before the clock, so the earlier edge led the later
   one by more than the window.
4. The decision is made again in every cycle, so the flag clears itself without a
   separate clear. en low (pfd_en) forces flagb high and the flag low at once, and the
   pfd then holds up and dn low, so the clock stays low.

Note that the clock (ck) is held high after both falls, by any and by ck itself, until
any falls at the end of the pfd's reset. The pfd's reset alone keeps both high for
only about 160 ps at ss_hot, which is too short for the slave latch (see Design issues
met). Both gates are built as two gates with swapped inputs and a shared output, as in
the sampler, so ui and di see the same load and the later edge takes the same path from
either side. The block holds 52 devices.

| Port | Direction | Description |
|---|---|---|
| up, dn | in | the pfd's pulses, about 1.5 fF of load each at tt |
| en | in | pfd_en. 0 clears the flag within 0.3 ns and keeps it at 0 |
| flag | out | 1 when the last cycle's edges were further apart than the window, either sign. The core names it phase_flag |
| vddd, vssd | supply | 1.8 V digital supply |

## Timing of the flag

The flag changes only after the later of the cycle's two rising edges, REF_CLK's or
fb's. With a 5 ns error it reached 90% of the supply 0.46 to 0.82 ns after that edge,
and it then holds until the same point of the next cycle. With fb early the later edge
is REF_CLK's, so the flag is settled 0.46 to 0.82 ns after REF_CLK rises. With fb late
by e it is settled e + 0.46 to e + 0.82 ns after REF_CLK rises. The logic samples the
flag on REF_CLK's falling edge, 10 ns after its rise, so every error within +-5 ns
gives a settled flag there, with at least 4.1 ns to spare. An fb later than about 9.2 ns
would change the flag after the sample, and the logic would see it one cycle late. In a
cycle where only one of the two pulses appears (a cycle slip), the flag keeps the last
cycle's value.

## Window and timing

The lock_detect testbench feeds the pfd from pulse sources with 100 ps edges, each
through an inverter of kit devices as in the pfd testbench, with the same 20 fF and
3 fF on every pfd output, and places the detector on up and dn with 8 fF on flag. en is
held low through the operating point and rises at 1 ns, because the pfd's operating
point can leave dn high. Each fb edge has its own skew, so one run carries several
cycles of 4 ns. The first run checks the flag after cycles with fb 1 ns late, in phase,
1 ns early, 25 ps late, 1 ns early, 25 ps early and 1 ns late, and then 1.3 ns after
en falls. Every 0 or 25 ps
cycle follows a 1 ns cycle, so it proves that the flag clears. The window is then
bisected in eight runs between 25 ps and 1 ns, fb early and fb late in the same run,
each after a zero cycle that must leave the flag at 0, to a resolution of 3.8 ps. A
last run at 50 MHz times the flag with fb 5 ns late and 5 ns early. A window whose flag
was already set at 25 ps, or not set at 1 ns, is printed as 0 (window_max_ps as 1e6),
and a flag that never rises in the last run gives flag_settle_ns = 1e6. A run costs
10 to 14 CPU-seconds at each corner.

The figures below are from one run of `signoff sim signoff/bearclk.toml lock_detect
--corner tt,ss_hot,ff_cold,ff_hot` on commit 2c1947b, on the schematic and without
mismatch.

| Figure | Row | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| window_early_ps (fb early) | | 221.1 | 259.2 | 171.6 | 160.2 |
| window_late_ps (fb late) | | 221.1 | 259.2 | 171.6 | 160.2 |
| window_min_ps | at least 100 | 221.1 | 259.2 | 171.6 | 160.2 |
| window_max_ps | at most 400 | 221.1 | 259.2 | 171.6 | 160.2 |
| flag at 0 and +-25 ps | 0 | 0 | 0 | 0 | 0 |
| flag_quiet_ok | 1 | 1 | 1 | 1 | 1 |
| en_clear_ns (en falling to flag at half supply) | | 0.21 | 0.28 | 0.15 | 0.16 |
| flag_settle_early_ns (fb 5 ns early) | | 0.61 | 0.82 | 0.46 | 0.50 |
| flag_settle_late_ns (fb 5 ns late) | | 5.61 | 5.82 | 5.46 | 5.50 |
| flag_settle_ns | at most 9 | 5.61 | 5.82 | 5.46 | 5.50 |

The window is symmetric within the bisection's resolution at every corner. It spans
1.62 times over the corners, against about 2.2 times for windows made of minimum
gates alone (see Design issues met).

The rows bound the window from both sides. It must exceed the static phase error after
trim (at most 25 ps by its row, 11.7 ps in the last clean-clone CI run), the ripple in lock, a tracking move
of half an LSB (about 4 ps) and a trim step in transit, so the row asks for at least
100 ps. It must stay well under a VCO period at 1.0 GHz (1000 ps), so the row allows at
most 400 ps. The flag must be settled 1 ns before REF_CLK falls, to leave time for the
route and the logic's flip-flop, so the row allows at most 9 ns.

## Mismatch

The lock_detect mismatch testbench runs one mismatch draw. Its first run checks the
flag at zero skew, 1 ns early, 25 ps late, 1 ns late and 25 ps early, and the window is
then bisected in seven runs, to 7.6 ps. It prints a window of 0 where a bracket end did
not hold or a zero cycle set the flag. The rows phase_window_min_mismatch and
phase_window_max_mismatch run it for five fixed seeds at each of the four corners. A
draw costs 6.3 to 7.6 CPU-seconds (2.1 to 2.5 CPU-minutes for the 20 draws, the more on a
loaded machine).

The figures are fb early / fb late in ps, from one run of `signoff sim
signoff/bearclk.toml lock_detect_mismatch --samples 5` at the four corners on commit
2c1947b, on the schematic.

| Sample | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 1 | 204.0 / 211.6 | 226.9 / 249.7 | 158.3 / 165.9 | 143.1 / 158.3 |
| 2 | 204.0 / 226.9 | 242.1 / 264.9 | 165.9 / 173.5 | 150.7 / 165.9 |
| 3 | 219.2 / 219.2 | 257.3 / 257.3 | 173.5 / 173.5 | 158.3 / 158.3 |
| 4 | 188.8 / 188.8 | 211.6 / 211.6 | 150.7 / 150.7 | 135.4 / 135.4 |
| 5 | 219.2 / 204.0 | 264.9 / 242.1 | 181.2 / 165.9 | 165.9 / 150.7 |

Every draw holds both rows. The smallest window is 135.4 ps (ff_hot, sample 4) and the
largest 264.9 ps (ss_hot, samples 2 and 5). Draws move the two signs apart by up to
23 ps, so the swapped gates do not remove the mismatch of the two input inverters and
of the gates behind them. No sensitivity of the window to single devices was measured.

## Planted fault

`tests/faults/lock_detect_short_chain.patch` cuts the delay chain to its last inverter
pair. late then rises before ck even at zero skew, so the flag is set in every cycle,
the bench prints window_min_ps = 0 and the row phase_window_min fails. In a
configuration holding only this bench, `signoff run --only faults` reported the fault
caught at all four corners (0 ps at each), for 210 to 238 CPU-seconds of clean and
planted runs.

## Load on the pfd and cost in the core

The detector loads up and dn with 1.46 fF each at tt, measured from the charge drawn on
a 100 ps step into either input in a deck made for this purpose and not kept. The pfd
testbench now places the detector on up and dn. signoff sim runs of it with this
detector gave the figures below, against the pfd note's figures without it.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| overlap_ps, with the detector | 202.0 | 242.9 | 161.9 | 174.7 |
| overlap_ps, without | 202.1 | 242.8 | 161.9 | 174.6 |
| pair_skew_ps, with the detector | 3.3 | 5.3 | 0.8 | 4.0 |
| pair_skew_ps, without | 2.0 | 4.9 | 1.0 | 5.3 |
| zero_ps, with the detector | 0.066 | 0.062 | 0.065 | 0.057 |

The sampler testbenches still load the pfd's outputs with capacitors only. The load is
the same on up and dn, so it does not move the pfd's zero there.

The whole core gains the 52 devices of the detector. The core_op bench's 20 ns
transient at tt took 22.3 CPU-seconds with the detector and 20.3 without it, run side by
side on two cores (the same deck with the detector replaced by a resistor, run by hand
and not kept), so the transistor runs of the loop bench and of `make loop` cost about
10% more. The pump decks of the trim and spur benches (`benches/pump_deck.py`) leave the
detector out with the oscillator, because it only loads up and dn and drives the logic.

The loop bench ran once at tt with the detector in the core (`signoff sim
signoff/bearclk.toml loop --corner tt` on commit 2c1947b, extracted VCO). Every row it
feeds was met, with 160 locked cycles, 50.53% duty, 6.929 mW, a step mismatch of 14.7%
and 100% sampler agreement over 10 decisions, for 464 CPU-seconds of transistor runs.
Its flag was not read there. Not run: the loop bench at the other corners, the full
closure and any corner crossing. The detector with the logic's phase check is run by
the lock_clear bench below.

## Clearing LOCK through the logic

The lock_clear bench (`benches/lock_clear.py`) checks the whole phase check, with the flag
from the detector on transistors and the decision from the RTL. REF_CLK and fb come from
sources with 100 ps edges, each through a kit clock buffer (sky130_fd_sc_hd__clkbuf_4)
with 12 fF of wire. The pfd and the detector are placed as in the core, with 20 fF of
pump switch gates and 6 fF of wire on each pfd output and 5 fF on phase_flag. The logic
runs in Icarus through d_cosim and drives pfd_en through 1 kOhm. fb runs at REF_CLK's
rate, so every count window holds 64 fb edges. The bench reads LOCK, loss_of_lock,
phase_standing and the flag from the deck.

A test wrapper (`benches/lock_clear_cosim.sv`) places the sequencer in LOCKED at code 64
after an in-range trim when it first reaches ACQUIRE, on the falling edge of reference
cycle 9, and the RTL then runs unchanged. It also sets the phase window's cycle count, so
that the error's first flag is counted at cycle 48 of the 64-cycle window. From cycle 48
on, fewer than 17 flags fit before the window ends, and an error starting at cycle 48
leaves the most cycles to the 17th flag of the next window, so its clear takes longest.
The wrapper ties the logic's sampler input low. It feeds only the tracking votes, whose
first move needs eight votes of 32 cycles, and the check for a trim pinned at code 0 or
127. Neither can act within the runs, which end 94 cycles after the placement at most.

Each corner runs three cases, each in its own transient from reset. fb is in phase up to
cycle 13.

| Case | fb from cycle 14 | Stop | Figure |
|---|---|---|---|
| late | 1 ns late, standing | LOCK low with loss_of_lock set, or cycle 80 | cycles from cycle 14's REF_CLK edge to LOCK at half supply |
| early | 1 ns early, standing | as above | as above |
| inside | 60 ps early for 80 cycles, then one cycle 400 ps late, then 60 ps early for 8 cycles | cycle 103 | LOCK high and loss_of_lock low from cycle 14 to the end |

`lock_clear_cycles` is the larger of the two clears (1e6 where LOCK stayed high), and
`lock_kept` is 1 when the inside run kept LOCK. The bench fails when the skew at the pfd
is more than 20 ps from the case's, when the flag was set before cycle 14, when LOCK was
low at the error or fell without loss_of_lock and phase_standing, or when the detector
did not flag the 400 ps cycle, since that case would then test nothing. The first count
window of LOCKED closed at cycle 81 in an Icarus run of the wrapper with ideal clocks
(made for this purpose and not kept), so the inside run also shows that the count
windows hold LOCK with fb at REF_CLK's rate.

The figures below are from one run of `signoff sim signoff/bearclk.toml lock_clear
--corner tt,ss_hot,ff_cold,ff_hot` on commit 47e9fae, on the schematic and without
mismatch.

| Figure | Row | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| fb skew at the pfd in cycle 14, late / early (ps) | | +1000.4 / -1000.4 | +1000.5 / -1000.4 | +1000.3 / -1000.4 | +1000.1 / -1000.1 |
| clear_late_cycles (fb 1 ns late) | | 33.6 | 33.6 | 33.6 | 33.6 |
| clear_early_cycles (fb 1 ns early) | | 33.6 | 33.6 | 33.6 | 33.6 |
| lock_clear_cycles | at most 64 | 33.6 | 33.6 | 33.6 | 33.6 |
| inside_flags (flagged 60 ps cycles) | | 0 | 0 | 0 | 0 |
| lock_kept | at least 1 | 1 | 1 | 1 | 1 |
| CPU-seconds, late / early / inside | | 22.8 / 20.3 / 41.4 | 21.0 / 19.2 / 37.5 | 25.1 / 21.0 / 40.7 | 20.1 / 20.4 / 37.6 |
| cpu_s (the corner) | | 85 | 78 | 87 | 78 |

Every clear came 33.6 cycles after the error's first edge, as the RTL predicts for an
error starting at window cycle 48. The first window counts 15 flags before it ends, and
the error's 33rd cycle gives the 17th flag of the next window. The flag is counted on
the next rising edge, and LOCK falls on the falling edge after it. An error that starts
earlier in the window clears within about 18 cycles, which this bench does not run. The
inside runs flagged no 60 ps cycle and flagged the 400 ps cycle once at every corner.
The four corners cost 328 CPU-seconds in all. Mismatch and the corner crossings were not
run.

## Design issues met

**Flag lost in the lock_clear wrapper.** The first lock_clear run at tt gave
lock_clear_cycles = 1e6, with 66 flagged cycles on the deck and none counted by the
logic. The wrapper forced the logic's phase_flag input to the d_cosim input, and Icarus
evaluates the right side of a force only once, so the logic kept the flag's value from
time zero. The wrapper now forces a constant again on every change of the flag.

**Stopped run taken for a failure.** The past-window runs stop when LOCK falls. At
ff_cold ngspice named an iteration limit when it paused there, and the bench's error
filter failed the run. That line is now accepted directly after the stop's own message,
as in the trim SAR bench. The run then measured the same 33.6 cycles as the other
corners.

**Window twice too long.** The first chain had three inverters of 0.42/0.5 devices and
gave a window of about 480 ps at tt. The stages were shortened, and the delay was later
moved onto one long pfet.

**Flag stuck high at ss_hot.** With the flip-flop clocked by both alone, a zero cycle
after a 1 ns cycle left the flag at 1 at ss_hot. The pfd's reset ended both about
160 ps after it rose, and the slave latch had not closed its loop when ck fell, so it
returned to its old state. The clock is now held high until any falls after the reset.

**Window made of the flip-flop's setup.** With minimum gates and a minimum inverter
driving late into the master, the window was 137 to 305 ps over the corners, and a
chain cut to a single stage still gave 126 ps at tt. The pass gate and the master's two
inverters needed about 140 ps before the clock, and their delay spread over the
corners more than a long pfet's. late's driver was widened, any's pfets doubled and
the clock's pull-down narrowed, so the window now rests on xmpw2. A chain cut to its
last stage then sets the flag at zero skew (Planted fault above).

**Weak keepers.** Latches held by weak keepers instead of clocked feedback were tried to
shorten the setup. With keepers of 0.42/1 the pass gates could not overwrite the slave,
and with 0.42/2 their gate load slowed the master so much that the window grew to
339 to 690 ps. The clocked feedback was kept.

**Load on up.** The first detector took up and dn straight into its NAND and NOR, 4.4 fF
on each, and moved the pfd's up-to-upb skew at tt from 2.0 to 6.4 ps in the pfd
testbench. The small input inverters reduced the load to 1.46 fF. A plain NAND behind
them then gave windows 27 ps apart for the two signs at tt. The inner node of its
nfet stack loaded any only when dn came first, and the NAND's stacks are now swapped as
well.

**First cycle after the operating point.** In one mismatch draw at ss_hot the pfd's
operating point held dn high, so the first cycle of every run set the flag and the
draw failed. The testbenches now hold en low through the operating point.
