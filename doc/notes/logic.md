# Control logic

The control logic (rtl/, top module `bearclk_ctrl`) starts the loop, picks the band,
waits for frequency lock, sets the trim DAC by a SAR and then keeps watching the loop.
Everything runs on REF_CLK except the fb edge counter and the REF_CLK watchdog, which
run on fb. The registers are described in the register map.

| Module | Contents |
|---|---|
| bearclk_ctrl | top level, falling-edge capture of the crossings, output flops of the sequencer's controls and LOCK, forcing by the watchdog |
| bearclk_seq | sequencer, count windows with their handshake, band search, lock detector, SAR, confirmation, tracking, phase check |
| bearclk_regs | register port, pump registers, the Ii clamp and the output flops of the modulus and pump codes |
| bearclk_fb_counter | fb edge counter and its half of the handshake |
| bearclk_watchdog | REF_CLK watchdog on fb |
| bearclk_sync | two-flop synchroniser |

The RTL is clean in `verilator --lint-only -Wall`, and Yosys reads it with `read_slang`
and synthesises it to 1898 generic cells (flattened), 339 of them flip-flops.

## Sequence

| Step | Length (reference cycles) | What happens |
|---|---|---|
| BIAS | 256 | bias on, vi preset, PFD off, divider held in reset |
| SEARCH | 6 x (64 + 128 + handshake) | loop open with vi at v_preset, 4-bit binary search, then the neighbour |
| ALIGN | 4 | divider reset, released on the rising edge of REF_CLK that starts ACQUIRE |
| ACQUIRE | 4 to 16 windows of 64 | loop closed, waits for four exact windows in a row |
| SETTLE | SETTLE register x 16, default 4080 | coarse path settles from the acquisition step |
| TRIM | 7 x 512, or 7 x 128 in the test setting | SAR from code 64 |
| CONFIRM | 1 to 9 votes of 64 (or 32) in a trimmed loop | tracking until the votes change sign |
| LOCKED | | LOCK high, tracking, loss-of-lock and phase checks |

At each search step the band under trial is held for 64 cycles, then the fb edges are
counted over 128 cycles. The target is 128, since fb is N x 50 MHz / N. A count above
128 means the band is too fast, so the trial bit (more capacitance) is kept. Band 0 is
the fastest. After the four steps the chosen band is counted again, and the
neighbouring band on the other side of the target is counted too. The band whose count
is nearer 128 is kept, so vi never has to pull more than about half a band step. A
count window that gets no result counts as too fast, because an overdriven divider
drops edges at the fast end of the range.

In ACQUIRE each lock window counts fb over 64 cycles, and a window is good when the
count is exactly 64. Four good windows in a row give frequency lock. After 16 windows
without it, vi is preset and the search runs again. A second failure in a row sets
search_failed and the sequencer waits in FAILED until N or CONTROL is written.

Once the loop is locked, windows run back to back through SETTLE, TRIM, CONFIRM and
LOCKED. A window whose count is off by 2 or more, or that gets no result, sets
loss_of_lock, clears LOCK, presets vi and returns to the search. A write of N restarts
the search from any state after BIAS. A write to the pump register in use restarts the
trim from SETTLE.

In the logic testbench (behavioural loop, typical figures) the start-up from the
release of RESET_N to LOCK is 135.7 us at N = 20 with the test setting and 199.8 us
with the 512-cycle SAR period, both with the default settle wait.

## Outputs

The state is a binary code, and its decode glitches while the state bits resolve
(CONFIRM to LOCKED flips all four). Every output into the analog core and LOCK is
therefore taken from its own flip-flop, reset to its IDLE value and clocked on the
falling edge of REF_CLK, half a period away from the rising edge at which the pumps
switch and the state changes.

| Output | Flop in | Reset | Taken from |
|---|---|---|---|
| en, pfd_en | bearclk_ctrl | 0, 0 | decode of the state |
| div_reset | bearclk_ctrl, rising edge | 1 | decode of the state, released one cycle early in ALIGN |
| preset | bearclk_ctrl | 1 | decode of the state, set asynchronously by the watchdog |
| lock | bearclk_ctrl | 0 | decode of the state, cleared asynchronously by the watchdog |
| band | bearclk_ctrl | 0 | band register of the search |
| trim, trial | bearclk_ctrl | 64, 0 | SAR code and trial unit, or TRIM.value with the trial unit off under trim_override |
| p | bearclk_regs | 20 | N register |
| ip_code, ii_code | bearclk_regs | pump table at N = 20 | pump register in use, Ii clamped at 5 |

The watchdog arm, which crosses into the fb domain, is launched from a falling-edge flop
as well. The watchdog's ref_lost is itself a flop on fb, and it clears only after the
sequencer has left the closed-loop states, so the LOCK and preset flops leave their
forced state with their D input already equal to it.

div_reset is the exception to the falling edge. The divider's first period after its
release is N clk periods ("Review of the built design", R25), so a release on a falling
edge would put the first fb of ACQUIRE half a reference period from REF_CLK's rising
edge. Its flop is therefore clocked on the rising edge, and the decode releases it in
ALIGN's last cycle, so the divider starts on the edge that starts ACQUIRE and its first
fb lands on the next rising edge. The pumps are idle in ALIGN, and pfd_en rises half a
period after the release. In every other state div_reset follows the state one full
cycle late, where the divider's timing does not matter. Under band_override SEARCH lasts one cycle, and
div_reset is held high through it, so the divider is not released for one period
between BIAS and ALIGN.

The flow bench simulates the routed netlist with the flow's delays across CONFIRM to
LOCKED, FAILED to SEARCH and LOCKED to SETTLE and counts every pulse on these outputs
(`doc/notes/flow.md`, Glitch check). It prints 0 for this logic.

## Trim

The SAR decides one bit each period. During a period the trial code is on the DAC with
the trial unit (-1/2 LSB) on as well. Only the last 64 sampler decisions of the period
vote (32 in the test setting), so the loop has settled from the previous bit. When more
than half say that the fb edge came first, the trial bit is cleared. The trial unit is
removed after the seventh decision, so the final code rounds and the residual is within
half a step. An end code of 0 or 127 sets trim_out_of_range.

The SAR result is then confirmed before LOCK. In CONFIRM the tracking described below
runs with LOCK low, and the sequencer moves to LOCKED when a vote has the opposite sign
to the one before, when a vote ties, or when the trim is pinned at its end code in the
direction the votes ask for. A SAR result that a slow settling tail has pushed off by a
few steps is therefore walked back before LOCK rises. A good result costs one to nine
votes.

The SAR starts only after the settle wait. A 250 mV acquisition step leaves 128 to
200 nA of coarse-path tail, which falls below half a trim step within 12 to 15 us at
tt, ss_hot and ff_cold, and within 62 us at ff_hot, where the replica's mirrors add a
slow rebound (`benches/leak_replica.sp`, schematic, every corner). The default wait is
therefore 4080 cycles (81.6 us), the largest the register holds, which is 1.3 times the
ff_hot figure. You can shorten it through the SETTLE register for a part that never
runs hot.

In LOCKED the logic keeps tracking. Each block of 64 (or 32) decisions gives one vote,
and after eight agreeing votes the DAC moves by half an LSB. A move toward more current
removes the trial unit if it is on, or raises the code by one and turns the trial unit
on. A move toward less current does the opposite. The code therefore dithers within
half a step.

trim_override stops the tracking and puts TRIM.value on the DAC with the trial unit off
in every state. The sequencer keeps its own code and trial unit, and they return to the
DAC when the override is cleared. A change of sar_test restarts the SAR period in
progress, or the vote in progress in CONFIRM and LOCKED, from a count of zero, because
the count may already be past the end of the shorter period.

## Phase check

The lock detector (`lock_detect`) compares the rising edges of REF_CLK and fb in every
reference cycle and raises `phase_flag` for a cycle in which they are further apart than
its window, either way. The flag is taken again at the later edge of the cycle, so it
changes within about 1 ns of REF_CLK's rising edge (up to 5 ns after it when fb is 5 ns
late) and holds for the rest of the cycle. It is held low while pfd_en is low. bearclk_ctrl takes it
on the falling edge of REF_CLK, where it has settled, and the sequencer counts it on the
rising edge.

In LOCKED the sequencer counts the flagged cycles in consecutive windows of 64 reference
cycles (PHASE_WINDOW), which start when LOCKED is entered. When the count in a window
passes 16 (PHASE_FLAGS), LOCK is cleared, loss_of_lock and phase_standing are set, vi is
preset and the search runs again, as after a bad count window. The check fires on the
17th flagged cycle, not at the window's end. A standing error therefore clears LOCK
within 34 cycles of its start when it begins in the last 16 cycles of a window, and
within 18 cycles otherwise, counted from the cycle's rising edge to the fall of LOCK. A
single flagged cycle, such as a late REF_CLK edge, never clears LOCK, and neither do 16
flagged cycles within one window.

The second check runs beside it on the sampler alone. In a trimmed lock the tracking
keeps moving the DAC until the decisions change sign, so a long run of equal decisions
with the trim pinned at its end code (code 127 with the trial unit off, or code 0 with
it on) means a standing error that the trim cannot remove. When 64 equal decisions meet
a pinned trim in LOCKED, it acts as the window check does. This check bounds no error in
ps and takes up to 128 half steps of tracking (0.66 ms in the test setting), so it covers
only a loop whose detector flag stays low.

If the SAR itself ended out of range, or trim_override is set, either check only sets
phase_standing and LOCK stays high, because a new search would end at the same code.
The status bits trim_out_of_range and phase_standing then show you that the loop holds a
static error the trim cannot remove.

In the core, phase_flag comes from lock_detect on transistors, and the `lock_clear`
bench runs that block with the pfd and this logic through d_cosim (doc/notes/lock_detect.md,
Clearing LOCK through the logic). The logic testbench and the model bench's lock deck give
the flag from their own phase error against a 200 ps window, and the trim benches'
wrappers tie it low, because their decks hold no detector.

## Crossings

| Signal | From | To | How |
|---|---|---|---|
| count gate | REF_CLK | fb | launched on the falling edge of REF_CLK, two flops on fb |
| count result | fb | REF_CLK | held on fb, read after the done toggle crosses through two flops |
| done toggle | fb | REF_CLK | two flops, time-out of 16 cycles after the gate closes |
| sample | sampler | REF_CLK | falling-edge flop, then a rising-edge flop |
| phase_flag | lock detector | REF_CLK | falling-edge flop, counted on the rising edge |
| watchdog toggle | REF_CLK | fb | flips on the falling edge of REF_CLK, two flops on fb |
| watchdog arm | REF_CLK | fb | launched on the falling edge of REF_CLK, two flops on fb |
| ref_lost and its acknowledge | fb and REF_CLK | each other | four-phase handshake through two flops each way |

In lock the fb edges sit on the rising edge of REF_CLK, so every signal that fb samples
is launched on the falling edge, half a period away. The sampler's latch changes a few
hundred ps after the later of the two rising edges, so it is taken on the falling edge
as well. An acknowledge that arrives while a gate is open is left over from an earlier
window (fb stopped and came back), so that window is marked bad.

The watchdog counts fb cycles with no change of the REF_CLK toggle. After 8 it forces
LOCK low and preset high through the asynchronous clear and set of their output flops,
because REF_CLK may never come back.
It is armed only while the loop is closed, where fb is close to REF_CLK. During the
search fb can run at an exact multiple of the toggle's period and would see no change.
When REF_CLK returns, the sequencer sees the flag, sets loss_of_lock and ref_stopped and
restarts the search.

## Polarity

| Signal | Sense | Source |
|---|---|---|
| sample | 1 when the fb edge came first (fb leads, the oscillator is early) | saff: the first request pulls its own arbiter NAND low, and fb first sets q |
| trim | current into vi is ((code - 63.5) - 0.5 trial) LSB, so a higher code raises vi | trim_dac: the offset source and the array driven by the inverted code |
| vi | a higher vi gives a higher frequency | vco |

Leakage out of vi makes fb lag, so the decisions are 0 and the SAR keeps its trial bits
and raises the code until the DAC supplies the current. Leakage into vi does the
opposite. The clear-on-majority-of-ones rule above follows from these three senses.

## Testbench

tb/bearclk_tb.sv closes the loop around the RTL in Icarus with a behavioural model
written in the testbench. Once a reference cycle it takes the up and dn times of a
tri-state PFD, moves vi by the integral charge, the leakage, the DAC current and the
coarse path's tail (a 2.62 pF copy behind a 3.2 us low-pass), and shifts the next fb
edge by the proportional path's charge (Kp R Ip times the pulse). fb is a real clock
with 2 ps of period jitter, and `sample` is set from which rising edge came first. vi is
held inside 0.75 to 1.25 V. The lock detector is modelled at the later edge of each
cycle, where `phase_flag` is set 1 ns later when the edges were more than 200 ps apart
(PHASE_WINDOW_S), and cleared while pfd_en is low. The detector aims at a window of 150
to 300 ps, and 200 ps stands in until its own figure is measured. The figures come from tb/loop_params.svh, which
tb/loop_params.py writes from the typical results of the VCO, pump and DAC benches
(schematic) and the coarse-path tail given in the review of the first loop (R16). Its
band table is fitted through the top of band 0 and the 1.0 GHz point, and it gives
0.295 GHz for band 15 at 0.75 V, where the VCO bench gives 0.247 GHz.

A case's leakage is a share of the Ii in use, taken from the pump register of its N one
reference cycle after the case starts. It was a share of the code 8 current until the
pump table moved N = 20 to Ii code 5, when the 3% cases became 4.8% of the Ii in use,
past the trim range, and failed their residual check.

You run it with `make logic`, or through sign-off as the logic and reset benches. It
prints each check, then `failures` and `cases`, in about 9 CPU-seconds including the build.

| Case | Stimulus | Checks |
|---|---|---|
| 1 to 3 | Lock at N = 20, 15 and 10 with leakage +1%, 0 and -1% of Ii | LOCK within 250 us, modulus, 100 fb edges in 100 cycles, vi in its window, residual within one step |
| 4 | Lock at N = 20 with the 512-cycle period | the same |
| 5 | Target 1% past a band centre, bands 20% apart overlapping by exactly 10% (0.4 fout/V) | the search ends next door and the neighbour count keeps the nearer band, vi pulled 25 mV |
| 6 | Acquisition step of 200 mV on vi in the same band table, leakage -2% of Ii | residual within one step at LOCK |
| 7, 8 | Leakage +3% and -3% of Ii | residual within one step, code on the right side of 64 |
| 9 | Leakage +6% of Ii, past the trim range | LOCK held with every cycle flagged, trim_out_of_range, phase_standing |
| 10 | fb stopped in lock | LOCK falls within two windows, search_failed and count_timeout within 250 us |
| 11 | REF_CLK stopped in lock | LOCK low and preset high within 10 fb cycles, lock regained, flags set |
| 12 | Write of the active pump register in lock | trim restarts, residual within one step after it |
| 13 | Write of N in lock | search restarts, lock at N = 12 |
| 14 | Leakage ramp of +0.4% of Ii over 60 us after lock | LOCK held, every tracking move half a step (18 moves with the pump table of the drawn VCO), residual within one step |
| 15 | Oscillator drift of -60% in 20 us | LOCK falls within two windows, lock regained in another band |
| 16 | Oscillator drift of -30% in 20 us with the detector's flag held low | frequency held with vi at its limit, LOCK cleared by the pinned trim, lock regained |
| 17 | Reset during the trim | outputs at reset values while RESET_N is low, lock after release |
| 18 | Write of Ii code 3 | stored as 5, ii_clamped set, lock after the restarted trim |
| 19 | trim_override set in LOCKED at code 70 with the trial unit on (leakage -6 steps) | DAC at TRIM.value with the trial unit off two cycles later, LOCK held 20 us, code and trial unit back when it is cleared |
| 20 | sar_test set in LOCKED 40 decisions into a 64-decision vote | next vote closes 32 decisions after the write, no cycle with the count past the vote, LOCK held |
| 21 | sar_test set 300 cycles into a 512-cycle SAR period | bit decided 128 cycles after the write, no cycle with the count past the period, residual within one step |
| 22 | Band 15 forced at N = 20 | no LOCK, search_failed within 250 us |
| 23 | Oscillator drift of -30% over 300 us, which the loop tracks until vi reaches its limit | first error past the window with vi at its limit, LOCK low within 64 cycles of it, loss_of_lock and phase_standing, lock regained |
| 24 | Leakage step of +0.5% of Ii in lock | a standing error of about 90 ps, no flagged cycle and LOCK held for 20 us |
| 25 | One rising edge of REF_CLK 400 ps late in lock | exactly one flagged cycle, LOCK held, no loss_of_lock |
| 26 | Flag forced for 16 cycles in one window, then held from cycle 48 of a window | LOCK held after the 16, LOCK low within 64 cycles of the held flag, loss_of_lock and phase_standing, lock regained |

The phase cases were run against altered copies of the RTL. With PHASE_FLAGS at 0,
cases 25 and 26 failed. With the check made at the window's end, case 26 failed with LOCK
low 80.5 cycles after the flag rose. Without the window check, cases 23 and 26 failed,
and without the exception for an out-of-range trim, case 9 failed.

A monitor counts every cycle on which the SAR's period count or vote count is past the
period or vote in use, except the cycle that restarts them, and the sar_test cases check
that it stays still.

tb/reset_test.sv holds RESET_N low with both clocks running, then releases it, and
counts the outputs that hold an X or Z bit at either point (`unknown_outputs`). With the
reset of `trial` removed from a scratch copy it printed 1, and the committed RTL gives 0.

The planted fault (tests/faults/sar_sign.patch) clears the trial bit on a majority of
zeros, as if the sampler were 1 for a lagging fb. The testbench then reports 48
failed checks. Every SAR ends far from its code, and most cases miss LOCK within 250 us
because the confirmation has to walk the trim back in half steps.

The model has no ripple capacitor, no PFD reset overlap and no sampler offset, and its
oscillator is linear in vi. It checks the logic's sequences and signs, not the loop's
dynamics, which the fitted model covers.

## Design failures met

**Relock after a 60% drift took over 250 us.** When the pump table was chosen again on the
pumps' measured gains (Ip code 4 and Ii code 5 at N = 20), case 15 missed its 250 us limit
for the relock in band 0. The testbench's loop still took each pump's static current a
code as its gain (9.86 and 1.0 uA), while the charge per unit skew near zero, which is the
loop's gain, is 14.29 and 1.76 uA a code at tt (model fit, "Review of the built design",
R27). With those figures in tb/loop_params.py the case relocks in 132.7 us, and every other
case still passes.

**SAR 3.4 steps off in the test setting.** With a 200 mV acquisition step in a loop
whose oscillator gain is 0.4 fout/V, the SAR at 128 cycles ended at code 96 against
92.6. Each trial step moves vi briefly, and the coarse path answers with a tail of
3.2 us, longer than the 2.56 us period, so later bits were decided on the tail of
earlier ones. With the coarse path removed from the model the same case ended at 92,
and with the 512-cycle period at 93. The settle wait does not help, because the tail
comes from the trials themselves. The confirmation step before LOCK now walks such a
result back, and the case ends 0.12 steps off. Note that a transistor trim bench at the
test setting reads the SAR result directly, so in a loop with a gain well below the
typical 1.18 fout/V it can report an error a few steps larger than the logic leaves.

**Frequency held with a 4.6 ns phase error.** With the oscillator drifting by 30% after
lock, vi reached 1.25 V and the proportional path held the count exact with a mean
error of 4.6 ns, so the first lock detector, which checked frequency only, kept LOCK
high. The pinned-trim check then cleared LOCK only once the tracking had pinned the
trim, 629 us after the drift in the test setting. With the pump table of the drawn VCO
the same case (16) holds 6.4 ns and clears after 628 us. The logic now takes the lock
detector's flag. In `signoff sim signoff/bearclk.toml logic` (RTL in Icarus around the
testbench's behavioural loop), case 23, where the drift runs over 300 us, has LOCK fall
17.5 cycles (0.35 us) after the error first passes the 200 ps window with vi at its limit.
With the flag held from cycle 48 of a window (case 26), LOCK falls 33.5 cycles (0.67 us)
after the flag rose. A drift of 40% was held the same way, so the case that checks the
two-window fall uses 60%, past what the proportional path can hold.

**Testbench run took minutes.** The drift case waited for a negative time after LOCK
fell late, so the drift ran on until the model oscillator reached its 1 ns floor and the
run took over 4 CPU-minutes. The drift now stops from its own forked timer.

**Controls decoded from the binary state.** The analog controls and LOCK were a
combinational decode of the four state bits, so a transition that flips several bits
could pass through codes that assert preset or div_reset, or drop en or pfd_en, just
after REF_CLK rose. The glitch check of the flow bench on the routed netlist of that
logic found pfd_en and preset each pulsing at CONFIRM to LOCKED, 1.16 and 1.14 ns wide
with the slow corner's delays, 6 glitches at each corner (`doc/notes/flow.md`). Every
output into the core and LOCK now comes from its own falling-edge flop, and the same
check gives 0.

**Divider released for one cycle under band_override.** The RTL run of the glitch
testbench showed SEARCH lasting one cycle between BIAS and ALIGN when band_override is
set, which released div_reset for exactly one reference period. SEARCH now holds
div_reset high under band_override.

**SAR left wrong by register writes in LOCKED.** Setting trim_override in LOCKED
stopped the tracking with the trial unit still on, half a step from TRIM.value. Setting
sar_test part-way through a period left the count past the new period's end, so it
wrapped through 1023 while the vote counter overflowed. On the RTL before the fix the
three cases above failed five checks: the trial unit stayed on under the override, the
vote count ran 1015 cycles past the end of the 32-decision vote, and the SAR bit was not
decided within 200 cycles of the write. The override now turns the DAC's trial unit
off, and a change of sar_test restarts the period or vote.

**First case started without a reset edge.** Once the outputs came from flops, the
first testbench case searched with every count window bad and failed to lock. RESET_N
started low at time 0, so no falling edge reached the asynchronous resets, and the fb
domain, whose clock is stopped while div_reset is high, stayed unknown until fb ran.
The testbench now starts RESET_N high and asserts it 1 ns later.
