Design review
=============

The plan was reviewed before any design work, and a second set of cases was read from
the plan and the specification later. Each finding keeps its label. The last column
names the bench or run that covers it today, or the part that will bring that bench.
A finding whose part is not built yet is also listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A replica held at vi by a fast loop returns 50 times its displacement current,
       which cancels Cint and takes the phase margin to 25 degrees or less.
     - high
     - The replica follows a copy of vi low-pass filtered near 50 kHz.
     - ``benches/leak_replica_dac.sp`` prints the capacitance vi shows with the
       integral pump, the replica and the trim DAC on transistors: 8.02 pF at 0.4 MHz
       and 7.98 pF at 2 MHz at tt (schematic, run outside CI), against 7.84 and 7.81 pF
       without the DAC. The model fit measures the same capacitance at every corner
       (7.87 to 8.06 pF at 2 MHz) and the ``model`` bench's margin rows use it. The
       ``loop`` bench's ``step_mismatch_pct`` at ff_hot compares the step response of
       the transistors with the model's.
   * - R2
     - The top of the range is lost at ss_hot once the VCO is drawn.
     - high
     - The schematic with wire loads must reach 1.38 GHz at ss_hot and 0.45 GHz at
       ff_cold until the layout gives the measured ratio.
     - ``vco`` bench, ``fmax_ghz`` and ``fmin_ghz`` at every corner on the drawn VCO's
       extraction. With the ring mended for its fast end the top of the range at ss_hot
       is 1.062 GHz (``signoff sim`` of the ``vco`` bench, extracted), so the row holds
       with 6% margin but the plan's 1.1 GHz is not reached.
   * - R3
     - A 4-bit band search can leave vi a whole step to pull, past its window.
     - high
     - The search counts the neighbouring band and keeps the nearer. Every band must
       reach 0.55 of the step to each neighbour from v_preset.
     - ``vco`` bench prints ``reach_up_min`` and ``reach_down_min`` with the bias
       block's v_preset (1.64 and 0.96 at tt, 1.18 and 0.57 at ss_hot, 0.70 and 0.88
       at ff_hot, schematic, ``signoff sim`` at each corner). Logic bench case 5
       (target 1% past a band centre, bands overlapping by 10%).
   * - R4
     - The sequencer can hang with no flag (no acquire time-out, stopped fb or REF).
     - high
     - Acquire time-out, search-failure flag, handshake time-out and an fb-clocked REF
       watchdog.
     - Logic bench cases 10 (fb stopped), 11 (REF_CLK stopped), 15 and 16
       (oscillator drift after lock) and 19 (wrong band forced, search failure
       flagged), Icarus around the testbench's behavioural loop.
   * - R5
     - The trim goes stale as the part warms, or after a write of Ii.
     - medium
     - Trim tracking after lock, and a restart of the trim on a pump register write.
     - Logic bench cases 12 (pump register write in lock restarts the trim) and 14
       (leakage ramp after lock, tracked in half-LSB moves). The model run from 105 to
       125 C is not built yet (pending).
   * - R6
     - The static-error budget doesn't close with a truncating SAR and a StrongARM
       aperture offset.
     - high
     - Rounding SAR with a -1/2 LSB trial unit, thermometer top bits, a symmetric
       sampler (see S3).
     - ``trim_dac`` bench prints the step, range and trial step. ``trim.error_after_ps``
       comes with the trim bench (pending).
   * - R7
     - A minimum-size 1/50 replica can't match well enough for the trim range.
     - high
     - Raw leakage on vi held to 3% of Ii at ff_hot, residual budgeted at 3 sigma.
     - ``integral_pump`` bench prints the raw leakage, ``leak_replica`` bench the
       residual, at every corner. Mismatch samples come with the trim bench (pending).
   * - R8
     - CI time is far over budget with the product SAR timing.
     - high
     - SAR-period setting for benches, short benches for faults, re-budget from
       measured times.
     - The loop bench prints its CPU time, and the README records it with the CI wall
       time.
   * - R9
     - The 50 times mirror multiplies the replica's noise.
     - high
     - Coarse path near 50 kHz, its noise a line of the jitter budget.
     - ``noise`` bench in every CI run: the replica and its 50 times mirror are a line
       of the jitter estimate, at most 1.03 ps at ff_hot against 8.4 to 10.0 ps in all
       at the other corners (model estimate on the extracted VCO, ``signoff sim`` at
       each corner).
   * - R10
     - Small Ii codes can't be trimmed.
     - medium
     - Ii legal from 5 to 15 uA, a lower write clamped and flagged.
     - Logic bench case 18 (an Ii code of 3 is stored as 5 and flagged).
       ``make trim-low-ii`` runs the trim bench at ff_hot with Ii code 5: 39.3 ps before
       and 5.4 ps after trim (transistors with the schematic VCO's fitted gain, outside
       CI). Since the refit on the drawn VCO the pump table holds Ii code 5 at N = 20, so
       the ``trim`` bench of every CI run works at the lowest legal Ii at every corner
       (at most 10.6 ps after trim in the last clean-clone run).
   * - R11
     - The impedance of v_pref adds to R and moves the bandwidth and margin.
     - medium
     - v_pref buffered, below 400 Ohm from 0.1 to 10 MHz, sinking and sourcing 150 uA.
     - ``benches/proportional_pump.sp``, fed from the real bias block, prints the
       impedance at 0.4, 2 and 10 MHz (22, 45 and 215 Ohm at tt, 297 Ohm at 10 MHz at
       ss_hot, schematic, run outside CI) and the shift at full pump duty (below
       1.3 mV at every corner).
   * - R12
     - The divider can be overdriven at ff_cold in band 0 with vi at its fast end.
     - medium
     - The divider row is held with the VCO at its fastest.
     - ``divider`` bench (``benches/divider_vco.py``) in every CI run: the extracted VCO
       in band 0 with vi at 1.25 V drives the divider through the output buffer. The
       first drawn ring stopped there at ff_cold. With more tail current and a
       degenerated integral load it keeps a steady swing up to vi = 1.6 V at every
       corner, and the divider divides all 22 moduli at 1.478 (tt), 1.052 (ss_hot),
       2.092 (ff_cold) and 1.554 GHz (ff_hot) (``signoff sim`` of the ``divider``
       bench, extracted VCO).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Trim tracking in whole-LSB steps after eight agreeing votes dithers between two
       codes, one of which can be wrong by almost a full step (15 ps), so the budget
       reaches 27 ps against 25 ps.
     - high
     - Tracking moves in half-LSB steps with the DAC's trial unit. The trim bench must
       start from a preset final code and cover at least two tracking moves.
     - Logic bench case 14 shows the tracking moving in half-LSB steps.
       ``make trim-track`` places the logic past the SAR through a test wrapper and
       runs the trim circuit on transistors at tt: two moves from code 65 with the trial
       unit on, each the right way, each moving the error by 3.6 to 3.7 ps (schematic,
       the extracted VCO's fitted gain, outside CI). The same run found a kick of over
       100 ps at the DAC's carry from 63 to 64. With the segments steered through
       their own cascodes, ``make trim-track`` from codes 63 and 64 at tt and ff_hot
       crossed the carry once at each corner, with an excursion of 6.9 and 7.0 ps
       against 5.3 ps for a move of the trial unit alone. The row
       ``trim_carry_charge`` (``dac_carry`` bench, at most 1 step) is met at tt
       (0.98 steps) and missed at ss_hot, ff_cold and ff_hot (3.6 to 4.3 steps) with
       the cascodes' charge taken back by small devices on vi, and
       ``signoff/pending`` lists it with three recorded attempts.
   * - S2
     - The lock detector checks only frequency, so LOCK stays high while the
       proportional path holds a nanosecond-scale phase error after vi leaves its
       window.
     - high
     - A phase-window check (about 300 ps over 64 cycles) in the locked state clears
       LOCK, sets loss-of-lock and returns to the band search.
     - The ``lock_detect`` block flags each cycle whose edges lie further apart than
       its window: rows ``phase_window_min``, ``phase_window_max``, ``phase_flag_quiet``
       and ``phase_flag_settle`` (``lock_detect`` bench, every corner, 160 to 259 ps)
       and the two mismatch rows (``lock_detect_mismatch`` bench, five draws, 135 to
       265 ps), schematic. The planted fault ``lock_detect_short_chain`` fails
       ``phase_window_min``. Logic bench cases 23 to 26 show the count of more than 16
       flagged cycles in 64 clearing LOCK and a single flagged cycle keeping it. Rows
       ``lock_clear_cycles`` and ``lock_kept`` (``lock_clear`` bench, the detector on
       transistors with the RTL through d_cosim) give 33.6 cycles from a standing 1 ns
       error to LOCK low, and LOCK kept through a 60 ps error and one 400 ps cycle, at
       every corner. The figures are from ``signoff sim`` runs of the benches; see the
       README for the CI run.
   * - S3
     - Two cross-sampling StrongARM flip-flops turn their aperture offsets into a dead
       zone of about 30 ps, where the SAR vote ties.
     - high
     - A symmetric arbiter decides which edge came first, and a StrongARM flip-flop
       samples its output later in the same cycle.
     - Row ``sampler_zero_offset`` of ``signoff/bearclk.toml`` (``saff`` bench, within
       5 ps at every corner, -0.08 to -0.06 ps without mismatch, schematic) and row
       ``sampler_zero_offset_mismatch`` (``saff_mismatch`` bench, five seeded draws at
       every corner). With the arbiter and the PFD's clocked devices grown, the draws
       lie within 3.61 ps (ss_hot, sample 4), where one draw had given 5.64 ps before.

Review of the first loop
------------------------

The first closed loop on transistors was read against the specification, with a few
short runs of its own. Its findings and the runs that now cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - v_pref follows the supply (0.946 V at 1.71 V), but the VCO bench held vp and vi
       at 1.0 V, so the band reach and the vi window were judged at the wrong levels.
     - high
     - Every bench takes vp, v_preset and ib from the bias block at its corner.
     - ``vco`` bench in ``signoff run``, with the bias block, at every corner. At
       ss_hot band 0 reaches 0.59 of its step down and 1.0 GHz needs vi = 0.807 V,
       inside the window. The least reach is 0.57 (ss_hot) and 0.70 (ff_hot) against
       0.55 (schematic, ``signoff sim``).
   * - R14
     - Every consumer was benched with an ideal 10 uA, while the bias gives 6.7 to
       15.6 uA over corners and crossings.
     - high
     - The spread is carried into the model. The model fit measures every block fed
       from the bias block at its corner, and the block benches of the integral node
       and the output buffer now take their currents from it.
     - ``model`` bench in ``signoff run`` at every corner. The fits of ``model/fits``
       give 9.84, 10.92, 9.89, 15.62 and 6.68 uA at tt, ss_hot, ff_cold, ff_hot and ss
       at -40 C (schematic).
   * - R15
     - With the measured gains the plan's codes gave 53 deg at tt and 49.6 deg at ss
       and -40 C.
     - high
     - The pump codes per N are chosen from the fits at all five corners
       (``model/pump_codes.py``, ``rtl/pump_codes.svh``), with 3 deg of room at the
       sign-off corners for the transistor loop.
     - Rows ``bandwidth_n10``, ``bandwidth_n20``, ``phase_margin_n10`` and
       ``phase_margin_n20`` of the ``model`` bench, and their transistor twins of the
       ``margin`` bench (51.0 to 56.8 deg), at every corner. The centring targets are
       still missed, so ``loop_centring`` stays in ``signoff/pending``.
   * - R16
     - The coarse path's tail after the acquisition step lands in the SAR decisions,
       and the replica bench's peak figure took the maximum of a negative waveform.
     - medium
     - The SAR waits 4080 reference cycles (81.6 us) after acquisition, 1.3 times the
       slowest settling measured. The bench takes the largest magnitude.
     - ``benches/leak_replica.sp`` at every corner (schematic, outside CI). The tail
       falls below half an LSB within 12 to 15 us at tt, ss_hot and ff_cold and within
       62 us at ff_hot. Logic bench case 6 (acquisition step of 200 mV).
   * - R17
     - The divider had never met the fastest VCO (3.07 GHz at ff_cold, 2.16 GHz at ss
       and -40 C).
     - medium
     - The divider row is held with the VCO driving it.
     - The ``divider`` bench with the schematic VCO at 3.13 GHz (ff_cold) found the
       output buffer stalling on the ring's small swing and a glitch in the divider's
       load strobe, both mended (``doc/notes/divider.md``), and then divided all 22
       moduli at every corner. With the drawn VCO see R12.
   * - R18
     - A transistor closure costs 58 CPU-minutes a corner, and at ss_hot a failed
       operating point ran a hidden 10 us transient.
     - high
     - Two runs at every corner: the behavioural loop fitted at the corner settles
       from preset codes with a 1 ns error, then twelve reference cycles on
       transistors start in lock and take a 200 ps reference step. The operating point
       converges at every corner with the transient fallback off, and KLU is used.
     - ``loop`` bench in ``signoff run`` at every corner (rows ``lock_typical``,
       ``lock_corners``, ``duty_cycle``, ``power`` and ``model_agreement``), whose
       decks stop on a failed operating point. The ``core_op`` bench runs the core's
       operating point with both solvers (``signoff sim`` at each corner, outside CI,
       because no row reads it).
   * - R19
     - ``make loop`` ran 60 minutes silently and exited 2.
     - high
     - ``make loop`` runs the full closure outside ``signoff sim``, prints the
       simulated time every 100 ns and writes the lock transient plot.
     - ``make loop`` on a fresh clone with an empty HOME, its figures in the README.
   * - R20
     - Band capacitor plates floated while their bit was off, so runs saw different
       capacitances.
     - medium
     - A pfet driven by the bit holds each plate at vdda while the bit is off.
     - ``benches/vco_plates.sp`` (schematic, outside CI). Bands started from plates at
       0 V and at vdda agree within 0.013% at tt and ss_hot, about 0.3 mV of vi. The
       ``loop`` bench prints ``vi_offset_mv``, the vi its transistor run needs for
       1.0 GHz less the fit's lock point, at every corner.
   * - R21
     - The divider had no defined start state, so the operating point failed at
       ss_hot.
     - medium
     - An asynchronous reset (``div_reset``) drives every storage node of the divider
       while the loop is preset.
     - ``loop`` bench in ``signoff run`` at every corner, whose core decks start with
       the divider in reset and stop on a failed operating point. ``core_op`` bench
       (``signoff sim`` at each corner, outside CI): the operating point converges in
       1.4 to 5.3 CPU-seconds. ``benches/divider.sp`` from reset at every corner (22 of
       22 moduli at 2.0 GHz, schematic).

Review of the built design
--------------------------

The design was read again after the VCO was drawn and the trim, spur, noise and flow
benches came in, with short block runs of its own. Its findings and the runs that now
cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The analog controls and LOCK were a combinational decode of the binary state, so
       CONFIRM to LOCKED could pulse preset, div_reset, en or pfd_en, and FAILED to SEARCH
       could pulse LOCK.
     - high
     - Every output into the core (en, pfd_en, preset, div_reset, lock, band, trim, trial,
       p and the pump codes) comes from its own flip-flop, reset to its IDLE value. All
       but div_reset are clocked on the falling edge of REF_CLK. div_reset is released on
       the rising edge that starts ACQUIRE (see R25).
     - Row ``flow_glitches`` (``flow`` bench in every CI run): the routed netlist runs in
       Icarus with the flow's SDF at the slow and fast corners across CONFIRM to LOCKED,
       FAILED to SEARCH and LOCKED to SETTLE. It counts 0 pulses on this logic, and 12
       on the routed netlist of the decoded logic (``doc/notes/flow.md``, Glitch check).
   * - R23
     - The trim DAC's splitter bias starts 60 to 90 us after en rises, so a short SETTLE
       puts the MSB vote on a DAC tens of LSBs off.
     - medium
     - Not fixed in the circuit. Holding vc2 or vgn at their running values does not
       help, because the slow node is the splitter's common source (about 25 pF, moved by
       108 nA). The register map gives SETTLE a floor of 223.
     - Row ``trim_dac_start`` (``dac_start`` bench, schematic, every corner): 40.1 to
       59.4 us against the 12 us the logic allows at SETTLE 0, and 83.6 us at ss, 1.71 V,
       -40 C. Missed and listed in ``signoff/pending``.
   * - R24
     - fb was high for 0.88 VCO periods, while the sampler needs 2 ns. At ss_hot a
       0.85 ns fb 1 ns early left the sampler's output stale.
     - medium
     - The divider's fb flip-flop holds fb high for 4 + p0 + 2 p1 clk periods (3.9 ns at
       N = 20 and 1.0 GHz, 12 ns at N = 10 and 0.5 GHz). Its rising edge moved by at
       most 4 ps. The trim and spur decks draw fb 4 clk periods wide.
     - Row ``sampler_narrow_fb`` (``saff`` bench, every corner): a 3.9 ns fb 1 ns early
       and 1 ns late is decided right both times. The ``divider`` bench prints
       ``fb_width_min``, 3.92 to 3.94 clk periods at every corner (extracted VCO, the clean-clone CI run of commit 3b33ba5).
   * - R25
     - ALIGN did not align. The divider's first fb after release came after 9 or 17
       counts, not N.
     - medium
     - The divider's reset state is set from p, so that its first period is N, and
       div_reset is released on REF_CLK's rising edge, so that the first fb lands on the
       next rising edge. The model's divider already restarts at N.
     - Row ``divider_first_period`` (``divider`` bench, every corner): seven releases at
       N = 10, 13, 15, 16, 20, 24 and 31 give their first fb on the Nth counted edge.
       ``make lock-times`` runs the model's lock at N = 10, 15 and 20 on the kept fits
       (``doc/notes/model.md``).
   * - R26
     - No bench in CI read the transistor sampler, so swapping sample and sampleb passed
       every row.
     - high
     - The trim bench's runs a and b and the loop bench's run b read the sampler's q
       where the logic takes it and compare it with the sign of the edge error at the
       PFD, beyond 5 ps. The swap is planted as a fault. ``make trim`` runs the whole
       SAR from the transistor sampler at tt, and the same bench ran at ff_hot.
     - Rows ``sampler_agreement`` (trim bench) and ``sampler_agreement_loop`` (loop
       bench), 100% at every corner, and the fault ``tests/faults/sampler_swap.patch``,
       which gives 0%. ``make trim`` at tt (schematic): SAR result 63, code 63 at LOCK,
       -0.12 ps after trim, 890 of 890 decisions agreeing. The same bench at ff_hot
       (schematic, commit bece7af): SAR result 71 as in the SAR model, 60.84 ps before
       and 0.59 ps after trim, 859 of 859 decisions agreeing (``doc/notes/trim.md``).
   * - R27
     - The model and the trim bench took the pumps' static currents as their loop gains,
       while a pump's charge per unit skew near zero is larger.
     - high
     - The model fit sweeps fb from -200 to +200 ps against REF_CLK, in steps of 2 ps
       near zero and up to 100 ps at the ends, and takes each pump's gain from the slope
       within 10 ps of zero, 1.4 to 1.8 times the static current. The pump table was
       chosen again from those gains (Ip code 5, Ii code 5), and
       the noise bench takes its loop from the same sweep. The trim bench still places its
       runs at a balance from a line through about +-20 ps, which
       ``signoff/pending`` lists.
     - The ``model`` bench's rows at every corner, and ``model_agreement`` in the
       ``loop`` bench. ``benches/integral_pump.sp`` and ``benches/proportional_pump.sp``
       print the incremental and static currents (10.84 against 7.88 uA and 107.0 against
       79.1 uA at tt, schematic, run outside CI).
   * - R28
     - trim_override in LOCKED left the trial unit on, and a sar_test write mid-period
       decided a bit at random.
     - low
     - trim_override turns the trial unit off in every state, and a change of sar_test
       restarts the SAR period or the vote in progress.
     - Logic bench cases 20 to 22 (``logic`` bench, Icarus).
   * - R29
     - The README's set-up installed into the system Python, which a distribution's
       Python refuses (PEP 668).
     - low
     - ``make setup`` makes a virtual environment under ``build/venv``, and ``.ci/run``
       installs ``python3-venv``.
     - ``make setup`` and ``make pytest`` with only the distribution's Python 3.13 on
       PATH and an empty HOME (all cases passed), and every ``.ci/run``.
   * - R30
     - The trim, spur and noise benches read the oscillator's gains from committed fit
       records that no CI run checked.
     - medium
     - The model bench compares its fresh fit with ``model/fits`` on every field the trim
       and spur benches read, and a ``pump_table`` bench checks ``rtl/pump_codes.svh``
       against a fresh choice on the kept fits.
     - Rows ``record_drift`` (5%), ``record_drift_levels`` (2 mV) and ``record_band`` at
       every corner, and ``pump_table``. The planted fault
       ``tests/faults/integral_load_resistor.patch`` draws the ring's integral load
       resistors 10% long. At tt it lowered Ki by 5.4% and moved N = 20 into the next band,
       which all three rows caught. No slip was found that moves Ki by 10% without
       changing the band.
   * - R31
     - The behavioural settling run ended away from the fit's own lock point (-21 mV at
       ff_cold), which alone made most of the step mismatch there.
     - high
     - Three terms were found. The fit's held-vp charge (a current through the source
       that holds vp during the fit, which the core never sees) is no longer fed into
       vp, the lock band's curve is moved onto the fit's lock vi with the fitted Ki, and
       the end vi is averaged over the last ten cycles.
     - Row ``model_lock_point`` (``loop`` bench, every corner), within 2 mV: -0.05 mV
       at tt, -0.04 at ff_cold and 0.00 at ss_hot (``signoff sim``), -0.01 at ff_hot
       (run a on the fit by hand). The bench also prints ``model_vp_offset_mv``.
