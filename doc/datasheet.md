# bearclk datasheet

bearclk is an integer-N clock multiplier for SKY130. It takes a 50 MHz reference and
gives 0.5 to 1.0 GHz in 50 MHz steps (N = 10 to 20) from a three-stage differential
ring oscillator with a 16-band capacitor bank. The loop is dual-path: a proportional
charge pump drives a resistor to a buffered reference, and a small integral pump drives
a MOS capacitor (vi). Leakage on vi would turn into static phase error, so a 1/50
replica of the integral pump's output stage cancels most of it, and a signed 7-bit
trim DAC, set by a SAR from a sense-amplifier flip-flop that compares fb with the
reference, nulls the rest. The control logic starts the loop, searches the band,
detects lock, runs the SAR and tracks the trim afterwards.

Every figure below names the run it comes from and says whether it is model
(behavioural loop fitted to the blocks at the corner), schematic (transistors with
junction areas and estimated wire loads) or extracted (the drawn VCO's capacitance
extraction in place of its schematic). Unless a row says otherwise, a figure comes
from the clean-clone CI run of commit 3e66794 (`.ci/run`, `signoff run`), at the corners
tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 125 C), ff_cold (ff, 1.89 V, -40 C) and ff_hot
(ff, 1.89 V, 125 C). Every bench that holds the VCO simulates its extraction, and the
other blocks are schematic.

## Summary

| Parameter | Value | Conditions | Source |
|---|---|---|---|
| Reference frequency | 50 MHz | REF_CLK, 1.8 V CMOS | design |
| Output frequency | 0.5 to 1.0 GHz in 50 MHz steps | N = 10 to 20 | design |
| Divider range | 10 to 31 | N above 20 is outside the specified range | design |
| Supply | 1.71 to 1.89 V | VDDA and VDDD | specification |
| Temperature | -40 to 125 C | junction | specification |
| Loop bandwidth | 1.47 to 2.93 MHz | open-loop unity-gain frequency (the closed-loop -3 dB frequency is higher), N = 10 and 20, every corner | model bench, model |
| Phase margin | at least 52.2 deg | in the trimmed lock, N = 10 and 20, every corner | model bench, model |
| Phase margin, transistor loop | at least 51.0 deg | in the trimmed lock, N = 10 and 20, every corner | margin bench, schematic with the extracted VCO |
| Reset release to trimmed lock | 196.0 to 201.1 us | every corner, N = 20 | model bench, model with the RTL |
| Static phase error after trim | within 10.3 ps | every corner, 5 mismatch samples | trim bench, schematic with the extracted VCO's fitted gain |
| Trim range | at least 4.07% of Ii each way | every corner, 5 samples | dac bench, schematic |
| Trim step | at most 0.0733% of Ii | every corner, 5 samples | dac bench, schematic |
| Integrated jitter, 10 kHz to 25 MHz | 3.4 to 7.3 ps rms (estimate) | 1.0 GHz, every corner | noise bench, model estimate from the extracted VCO and schematic blocks |
| Reference spur | -51.0 dBc or lower | 1.0 GHz, trim active | spur bench, schematic with the extracted VCO's fitted gain |
| Output duty cycle | 50.21 to 51.26% | 1.0 GHz, every corner | loop bench run b, extracted VCO |
| Power | 6.96 mW | 1.0 GHz, tt | loop bench run b, extracted VCO |
| VCO area | 34 524 um2 | reported only | signoff/vco.toml, extracted |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 1.8 V | analog supply: bias, pumps, compensation, VCO, buffer input |
| VDDD, VSSD | supply | 1.8 V | digital supply: PFD, sampler, divider, buffer drivers, control logic |
| REF_CLK | input | 1.8 V CMOS | 50 MHz reference. The loop compares rising edges, and the controls and LOCK change on falling edges |
| RESET_N | input | 1.8 V CMOS | asynchronous reset, active low, released synchronously to REF_CLK |
| CLK_OUT | output | 1.8 V CMOS | N x REF_CLK, drives up to 50 fF |
| LOCK | output | 1.8 V CMOS | high while the loop is locked and trimmed |
| reg_addr[4:0] | input | 1.8 V CMOS | register address |
| reg_wdata[7:0] | input | 1.8 V CMOS | write data |
| reg_write | input | 1.8 V CMOS | write strobe, sampled on the rising edge of REF_CLK |
| reg_rdata[7:0] | output | 1.8 V CMOS | read data, combinational from reg_addr |

The register port is synchronous to REF_CLK. The registers, their reset values and the
sequencer's states are in the register map (register_map.md).

## Start-up

After RESET_N is released the sequencer runs these steps. Their lengths are set by the
logic in reference cycles of 20 ns, and the total from the model bench includes the
handshakes and the acquisition the loop needs at each corner.

| Step | What happens | Length |
|---|---|---|
| BIAS | bias settles, vi held at v_preset | 256 cycles (5.1 us) |
| SEARCH | binary search over the 4 band bits with the loop open, then the neighbour on the other side of the target | 5 counts of 64 + 128 cycles (about 19 us) |
| ALIGN, ACQUIRE | loop closed, lock declared after four 64-cycle windows with the exact fb count | at least 260 cycles (5.2 us) |
| SETTLE | wait for the replica path and the trim DAC to settle before the SAR | SETTLE register x 16 cycles (81.6 us at reset, keep the register at 223 or more) |
| TRIM | 7 SAR decisions, each voting over 64 sampler decisions in a 512-cycle period | 3584 cycles (71.7 us) |
| LOCKED | LOCK asserted, trim tracking in half-LSB steps | until a loss of lock or a write of N |

Reset release to LOCK took 196.0 to 201.1 us at N = 20 over the four corners (model
bench, behavioural loop with the RTL through d_cosim, model), and 195.7 to 210.0 us at
N = 10, 15 and 20 on the kept fits (`make lock-times`, model). The trim DAC takes 40 to
60 us after en rises to come within half an LSB at the sign-off corners, and 84 us at
ss, 1.71 V, -40 C (`dac_start` bench, schematic). The SAR's first vote comes
614 + 16 x SETTLE cycles after en at the earliest, so keep SETTLE at 223 or more. The VCO's tail bias is
low-passed to keep the bias noise out of the loop, and it settles to within 1% in about
4 us at tt (bench runs of the bias block and the extracted VCO), inside the bias wait.

## Lock detection

LOCK rises in LOCKED and means an exact frequency and a bounded phase error. In LOCKED
the logic clears it, sets loss_of_lock, presets vi and searches again when any of these
is seen. The times come from the logic testbench, and the phase window's from the
`lock_clear` bench as well.

| Check | Condition | Time from the fault to LOCK low |
|---|---|---|
| Frequency | a 64-cycle count window off by 2 or more counts | within two windows |
| Phase window | more than 16 cycles of one 64-cycle window with REF_CLK and fb further apart than the detector's window | 17 to 34 reference cycles (0.34 to 0.67 us) |
| Pinned trim | 64 equal sampler decisions with the trim at an end code | up to 128 tracking half steps after the error appears |
| REF_CLK stop | 8 fb cycles without a REF_CLK edge | within 10 fb cycles |

The phase window is set by the lock_detect block behind the PFD, which flags each
reference cycle whose edges lie further apart than its window, either way. A single
flagged cycle, such as one late REF_CLK edge, never clears LOCK.

| Corner | Window without mismatch | Window over 5 mismatch draws |
|---|---|---|
| tt | 221 ps | 189 to 227 ps |
| ss_hot | 259 ps | 212 to 265 ps |
| ff_cold | 172 ps | 151 to 181 ps |
| ff_hot | 160 ps | 135 to 166 ps |

The windows come from the `lock_detect` and `lock_detect_mismatch` benches (schematic),
and lie well above the static error after trim (at most 25 ps) and well under a VCO
period at 1.0 GHz. With the detector on transistors and the RTL through d_cosim, a
standing 1 ns error of either sign that began at the worst place in the count window
cleared LOCK after 33.6 reference cycles at every corner, and a standing 60 ps error or
one 400 ps cycle left LOCK high (`lock_clear` bench, schematic). When the SAR ended out
of range or trim_override is set, a phase fault only sets phase_standing and LOCK stays
high, because a new search would end at the same code.

## Frequency bands

Band 0 is the fastest. The search holds vi at v_preset (about 1.0 V) and keeps the band
whose count is nearest the target, so in lock vi stays inside its 0.75 to 1.25 V window.
The span of every band at every corner, and the temperature drift the loop tolerates
after calibration, are in the generated tables (datasheet_tables.md, from the model
bench's band sweeps on the extracted VCO, `make fits` and `make fit-crossing`). Over
all bands the range reaches down to at least 0.415 GHz (ff_cold) and up to at least
1.062 GHz (ss_hot), and adjacent bands overlap by at least 45.7% of the narrower band
(vco bench, extracted).

In the band the search keeps on the fitted curves, every N holds while the die's
temperature moves by at least 79.5 C after calibration (ff at 1.89 V, calibrated at
-40 C and warming). A part can keep the neighbouring band where the two bands' counts
lie near an equal distance from the target, and then the least is 48.0 C: at ff,
1.89 V, calibrated at 125 C, N = 19 can keep band 3, whose low end passes 0.95 GHz on
cooling (model, from the fits at the two ends of the temperature range). A larger
drift drives vi out of its window, and the loop then loses lock and repeats the search.

## Loop dynamics

| Corner | Bandwidth, N = 10 (MHz) | Bandwidth, N = 20 (MHz) | Phase margin, N = 10 (deg) | Phase margin, N = 20 (deg) |
|---|---|---|---|---|
| tt | 2.46 | 2.61 | 55.0 | 54.4 |
| ss_hot | 2.00 | 1.89 | 56.4 | 55.7 |
| ff_cold | 2.28 | 2.93 | 58.8 | 56.2 |
| ff_hot | 1.47 | 1.87 | 52.2 | 57.1 |

These are the linear loop of the model bench with the pump codes of the reset table
(model), and include the PFD's sampling delay. The bandwidth is the open-loop unity-gain
frequency, and the closed-loop -3 dB frequency is higher. Each pump's gain is its charge
per unit of skew within 10 ps of zero skew, measured on transistors at the corner, which
is 1.4 to 1.8 times its static current, so the margin holds in the trimmed lock. Before
the trim the loop sits at its untrimmed balance, where the pumps' gains differ, and the
margin can be lower: at ff_cold the model bench's charge curve on vp gives 48 uA per unit
skew between -20 and -11 ps against 72 uA within 10 ps of zero. The reset table holds Ip
code 5 and Ii code 5 at every N.

The margin bench builds the same loop from figures measured on transistors at the corner
(schematic blocks with the extracted VCO): the VCO's Kp and Ki about the vi where it runs
at N x 50 MHz with its tail bias settled, each pump's gain at the trimmed code, and the
impedances of vp and vi by AC.

| Corner | Bandwidth, N = 10 (MHz) | Bandwidth, N = 20 (MHz) | Phase margin, N = 10 (deg) | Phase margin, N = 20 (deg) |
|---|---|---|---|---|
| tt | 2.53 | 2.63 | 53.3 | 53.3 |
| ss_hot | 2.12 | 1.96 | 51.0 | 53.8 |
| ff_cold | 2.42 | 2.92 | 56.8 | 55.0 |
| ff_hot | 1.47 | 1.99 | 51.3 | 56.0 |

The bandwidth is the open-loop unity-gain frequency of the linear loop. The transistor
loop lies 0.9 to 5.4 deg under the model, most at ss_hot and N = 10, where the VCO's Ki
at its own lock vi (38 mV above the fit's) and the integral pump's gain there are both
about 20% above the fit's.

Pump codes per N are loaded at reset from a table generated from the fits
(rtl/pump_codes.svh), and can be rewritten through the PUMP_N10 to PUMP_N20 registers.
The integral pump code is never set below 5, because a smaller Ii raises the static
error from leakage and the trim step in picoseconds.

## Leakage compensation and trim

The trim DAC is offset binary around code 64. A higher code puts more current into vi,
and the SAR adds a half-LSB trial unit during each decision, which is removed after the
last one, so the final code rounds. An end code of 0 or 127 sets trim_out_of_range.

| Corner | Static error before trim, no mismatch (ps) | Static error after trim, 5 samples (ps) | Trim step, 5 samples (% of Ii) | Trim range, 5 samples (% of Ii) |
|---|---|---|---|---|
| tt | 11.1 | 0.3 to 5.6 | 0.0686 to 0.0708 | 4.15 to 4.30 |
| ss_hot | above 100 (the model bench's charge curve at code 64 crosses zero between +101 and +201 ps) | 2.7 to 10.3 | 0.0685 to 0.0700 | 4.07 to 4.30 |
| ff_cold | 16.1 | 2.6 to 9.3 | 0.0703 to 0.0733 | 4.11 to 4.30 |
| ff_hot | 64.9 | 4.1 to 7.7 | 0.0699 to 0.0715 | 4.17 to 4.36 |

Static error is the magnitude of the mean error at the PFD inputs over the last six
reference cycles of a free-running transistor loop (trim bench, run b), at code 64 and
at the code the SAR chose. Run b starts at a balance taken on a line through the pumps'
charges at about 20 ps either side of zero skew and lasts a few cycles, so before trim
its figure is that start and not a settled balance. At ss_hot it starts at 63.9 ps, but
beyond about 50 ps of skew the integral pump there delivers about half its static
current per unit skew, and the balance lies further out. At ff_hot the model bench's
charge curve at code 64 crosses zero near +50 ps. The limit is 25 ps after trim. The
trim step and range come from the dac bench, which sweeps every code and the trial unit
of the DAC fed by the integral pump at Ii code 5 (schematic).

In LOCKED the trim keeps tracking in half-LSB steps. A code change that crosses one of
the DAC's segment boundaries (31 to 32, 63 to 64, 95 to 96) puts a small extra charge on
vi, 0.98 steps at tt and 3.6 to 4.3 steps at the other corners, where one step is an
LSB's current over a reference cycle (`dac_carry` bench, schematic, no mismatch). The
design target is one step, so this is listed as open. On the DAC before its cascode
charge was taken back (6.4 to 10.8 steps), a tracking move across the carry from 63 to
64 moved the edge error by 6.9 ps at tt and 7.0 ps at ff_hot, against 5.3 ps for a
half-LSB move alone (`make trim-track`, schematic transistors, the extracted VCO's
fitted gain).

## Output clock

| Corner | Jitter, 10 kHz to 25 MHz (ps rms, estimate) | Reference spur (dBc) | Duty cycle (%) |
|---|---|---|---|
| tt | 5.9 | -56.0 | 50.53 |
| ss_hot | 4.5 | -65.0 | 50.21 |
| ff_cold | 7.3 | -51.0 | 50.59 |
| ff_hot | 3.4 | -62.0 | 51.26 |

The jitter is an estimate (noise bench). ngspice has no periodic noise analysis, so the
ring's impulse sensitivity comes from small charge kicks in one transient on the
extracted VCO, its device noise from .noise runs at points of its cycle, and the other
sources (pumps, v_pref through R, trim DAC, replica, bias) from .noise runs of their
schematics, each taken through the fitted loop at the corner. The sources are treated
as independent. The spur comes from the ripple of vp and vi over a reference cycle in a
trimmed lock on transistors, taken through the extracted VCO's fitted gain (spur bench).
The duty cycle and the power (6.96 mW at tt) come from the loop bench's transistor run
at 1.0 GHz with CLK_OUT loaded by 50 fF.

## Limitations

The kit's transistor models carry no gate tunnelling, so the leakage on vi in every
figure above comes from junctions and off-state channels only. Cint, a MOS capacitor,
adds none in simulation.

An fb edge later than about 9 ns after REF_CLK's rise changes the detector's flag after
the logic has sampled it, so such a cycle is counted one cycle late. The frequency
check covers cycle slips of that size.

## Area

The VCO with its band bank occupies 34 524 um2 (signoff/vco.toml, extracted). The other
blocks are not drawn.
