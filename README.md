# bearclk

bearclk is the clock generator IP of a SKY130 mixed-signal SoC. It multiplies a 50 MHz
reference by N = 10 to 20 to give 0.5 to 1.0 GHz from a three-stage differential ring
oscillator, in a dual-path charge-pump loop. The small integral pump makes its
integrating node (vi) sensitive to leakage, which would become static phase error. A
1/50 replica of the pump's output stage and capacitor cancels most of that leakage, and
a signed 7-bit trim DAC, set by a SAR from a sense-amplifier flip-flop, nulls the rest.
The control logic starts the loop, searches the band, detects lock and runs the SAR, and
a phase-window detector behind the PFD lets LOCK bound the phase error.

```
 REF_CLK ──┬──► pfd ──up/dn──┬──► proportional_pump ──► vp ──┐  (R to v_pref, Cr)
           │     ▲           └──► integral_pump ─────► vi ───┤  (Cint)
           │     │        leak_replica (50x mirror) ──► vi   ├──► vco ──► output_buffer ──► CLK_OUT
           ├──► saff ◄───┤        trim_dac (7 bit) ───► vi   │   band[3:0]       │ clk_div
           │     │       └───────────── fb ◄── divider ◄─────┼───────────────────┘
           │     ▼                             (10..31)      │
           └──► bearclk_ctrl: sequencer, band search, lock detect, registers, SAR
                ▲ phase_flag from lock_detect, which compares the pfd's up and dn pulses
                bias (beta multiplier): currents, v_pref, v_preset to every block
```

## Results

Every figure names the run that made it and whether it comes from the model, the
schematic or an extracted layout. The VCO is drawn in Magic, and every bench that holds
it simulates its extraction (capacitance only). The other blocks are simulated from
their schematics with junction areas and estimated wire loads. Figures not yet met,
and parts not yet built, are listed in `signoff/pending`, which CI prints.

### Sign-off rows

The figures below come from one `.ci/run` on a clean clone of commit 3e66794 with an
empty HOME (see Run time). Its `signoff/bearclk.toml` run ended SIGNOFF OPEN, with every
row met but `model_agreement`, `trim_carry_charge` and `trim_dac_start`, which
`signoff/pending` lists. Model
figures come from the behavioural loop fitted to the blocks, with the extracted VCO, at
the same corner. Rows marked "own" are the project's, beside the specification's.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency over all bands (`range_low`) | at most 0.5 GHz | 0.415 GHz at ff_cold (worst), met at every corner | `vco` bench, extracted VCO, bias from the bias block, every band with a steady swing |
| Highest frequency over all bands (`range_high`) | at least 1.0 GHz | 1.062 GHz at ss_hot (worst), met at every corner | `vco` bench, extracted |
| Least band overlap (`band_overlap`) | at least 10% | 45.7% at ff_hot (worst), met at every corner | `vco` bench, extracted |
| Bandwidth at N = 10 (`bandwidth_n10`) | 1 to 4 MHz | 1.47 (ff_hot) to 2.46 MHz (tt), met at every corner; open-loop unity-gain frequency, the closed-loop -3 dB frequency is higher | `model` bench, model fitted at the corner with the pumps' gains from their charge against skew |
| Bandwidth at N = 20 (`bandwidth_n20`) | 1 to 4 MHz | 1.87 (ff_hot) to 2.93 MHz (ff_cold), met at every corner; open-loop unity-gain frequency, the closed-loop -3 dB frequency is higher | `model` bench, model |
| Phase margin at N = 10 (`phase_margin_n10`) | at least 50 deg | 52.2 deg at ff_hot (worst), met at every corner, in the trimmed lock | `model` bench, model |
| Phase margin at N = 20 (`phase_margin_n20`) | at least 50 deg | 54.4 deg at tt (worst), met at every corner, in the trimmed lock | `model` bench, model |
| Phase margin on transistors at N = 10 and 20 (`phase_margin_transistors_n10`, `_n20`, own) | at least 50 deg | 51.0 deg at ss_hot, N = 10 (worst), 53.3 deg at tt, N = 20 (worst), met at every corner, in the trimmed lock | `margin` bench, the linear loop from the extracted VCO's Kp and Ki at its own lock vi, the schematic pumps' gains at the trimmed code and the AC impedances of vp and vi |
| Bandwidth on transistors at N = 10 and 20 (`bandwidth_transistors_n10`, `_n20`, own) | 1 to 4 MHz | 1.47 (ff_hot, N = 10) to 2.92 MHz (ff_cold, N = 20), met at every corner | `margin` bench |
| Reset to trimmed lock (`lock_time`) | at most 250 us | 196.0 to 201.1 us (tt), met at every corner | `model` bench, behavioural loop with the RTL through d_cosim, SAR at reference/512, N = 20, model |
| Static error after trim (`static_error_trimmed`) | at most 25 ps, 5 samples | 10.3 ps at ss_hot, sample 3 (worst), met at every corner and sample | `trim` bench, two runs on transistors around the SAR in Icarus, schematic blocks with the extracted VCO's fitted gain |
| Static error before trim (`static_error_untrimmed`, printed) | no limit | 11.1 ps at tt, 16.1 at ff_cold, 64.9 at ff_hot, and above 100 at ss_hot (the model bench's charge curve at code 64 crosses zero between +101 and +201 ps), where the bench's 63.9 is the start of its run b and not a settled balance | `trim` bench, no mismatch |
| Largest trim DAC step (`trim_step`) | at most 0.075%, 5 samples | 0.0733% at ff_cold, sample 5 (worst), met at every corner and sample | `dac` bench, schematic |
| Trim range (`trim_range`) | at least 4%, 5 samples | 4.07% at ss_hot, sample 1 (worst), met everywhere | `dac` bench, schematic |
| Trim DAC start after en (`trim_dac_start`, own) | at most 12 us | 40.1 (ff_hot) to 60.0 us (tt), missed (listed) | `dac_start` bench, schematic |
| Integrated jitter at 1.0 GHz (`jitter`) | at most 12 ps | 7.26 ps at ff_cold (worst, estimate), 3.40 to 5.95 ps elsewhere, and the 9 ps stretch goal too | `noise` bench, model estimate from the extracted VCO's impulse sensitivity and .noise runs of the blocks |
| Reference spur at 1.0 GHz (`reference_spur`) | at most -32 dBc | -51.0 dBc at ff_cold (worst), met at every corner, and the -38 dBc stretch goal too | `spur` bench, transistors with the extracted VCO's fitted gain |
| Divider moduli with the VCO at its fastest (`divider_moduli`) | at least 22 | 22 at every corner | `divider` bench, extracted VCO in band 0 with vi at 1.25 V through the output buffer |
| First divider period after release (`divider_first_period`, own) | 7 of 7 releases | 7 at every corner | `divider` bench, N = 10, 13, 15, 16, 20, 24 and 31 |
| Locked reference cycles at tt (`lock_typical`) | at least 32 | 149 | `loop` bench, run a (model) held by run b (transistors) |
| Locked reference cycles (`lock_corners`) | at least 32 | 125 at ss_hot (worst), met at every corner | `loop` bench |
| Duty cycle at 1.0 GHz (`duty_cycle`) | 45 to 55% | 50.21 to 51.26%, met at every corner | `loop` bench, run b, transistors with the extracted VCO |
| Power at 1.0 GHz, tt (`power`) | at most 14 mW | 6.96 mW | `loop` bench, run b |
| Model against transistors on a 200 ps step (`model_agreement`) | at most 20% | 16.8% at tt and 19.4% at ff_cold, 103.2% at ss_hot and 62.4% at ff_hot, missed (listed) | `loop` bench, run b against the model on the same step |
| Settling run at the fit's lock point (`model_lock_point`, own) | within 2 mV | -0.04 to 0.04 mV, met at every corner | `loop` bench, run a, model |
| Sampler against the edge error (`sampler_agreement`, own) | 100% beyond 5 ps | 100% at every corner | `trim` bench, runs a and b, transistor sampler |
| Sampler against the edge error in the loop (`sampler_agreement_loop`, own) | 100% beyond 5 ps | 100% at every corner (9 to 11 decisions) | `loop` bench, run b |
| Kept fits against the fresh fit (`record_drift`, `record_drift_levels`, `record_band`, own) | 5%, 2 mV, 0 | 0%, 0 mV and 0 at every corner | `model` bench against `model/fits` |
| Pump table against the kept fits (`pump_table`, own) | 0 changes | 0 | `pump_table` bench |
| Logic testbench failures (`logic_bench`) | 0 | 0 | `logic` bench, RTL in Icarus around the testbench's behavioural loop |
| Logic testbench cases (`logic_cases`, and `logic_cases_all`, own) | at least 10, and all 26 | 26 | `logic` bench |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | `reset` bench, RTL in Icarus |
| Routing violations (`flow_routing`) | 0 | 0 | `flow` bench, control logic through OpenROAD-flow-scripts on sky130hd |
| Setup and hold slack, slow corner (`flow_setup_slow`, `flow_hold_slow`) | at least 0 ns | 1.003 and 0.278 ns | `flow` bench, routed and extracted, ss 100 C 1.60 V Liberty, 5% derate |
| Setup and hold slack, fast corner (`flow_setup_fast`, `flow_hold_fast`) | at least 0 ns | 0.953 and 0.135 ns | `flow` bench, ff -40 C 1.95 V Liberty, 5% derate |
| Derate (`flow_derate`) | at least 5% | 5% | `flow` bench |
| Pulses on the controls into the core (`flow_glitches`, own) | 0 | 0 | `flow` bench, routed netlist in Icarus with the flow's SDF at the slow and fast corners |
| Sampler zero against the PFD's (`sampler_zero_offset`, own) | within 5 ps | -0.082 to -0.058 ps without mismatch, met at every corner | `saff` bench, schematic |
| Sampler with the divider's narrowest fb (`sampler_narrow_fb`, own) | 2 of 2 | 2 at every corner | `saff` bench, a 3.9 ns fb 1 ns early and 1 ns late |
| Sampler zero with mismatch (`sampler_zero_offset_mismatch`, own) | within 5 ps, 5 samples | -2.45 to 3.61 ps (ss_hot, sample 4), met at every corner and sample | `saff_mismatch` bench, schematic |
| Phase window of the lock detector (`phase_window_min`, `phase_window_max`, own) | 100 to 400 ps | 160.2 (ff_hot) to 259.2 ps (ss_hot), met at every corner | `lock_detect` bench, pfd and lock_detect, schematic |
| Phase window with mismatch (`phase_window_min_mismatch`, `phase_window_max_mismatch`, own) | 100 to 400 ps, 5 draws | 135.4 (ff_hot, draw 4) to 264.9 ps (ss_hot, draw 2), met at every corner and draw | `lock_detect_mismatch` bench, schematic |
| Flag quiet at zero and 25 ps, set at 1 ns (`phase_flag_quiet`, own) | 1 | 1 at every corner | `lock_detect` bench |
| Flag settled after REF_CLK rises, 5 ns error (`phase_flag_settle`, own) | at most 9 ns | 5.82 ns at ss_hot (worst), met at every corner | `lock_detect` bench |
| Cycles from a standing 1 ns error to LOCK low (`lock_clear_cycles`, own) | at most 64 | 33.6 at every corner | `lock_clear` bench, pfd and lock_detect on transistors, RTL through d_cosim, schematic |
| LOCK kept through a 60 ps error and one 400 ps cycle (`lock_kept`, own) | 1 | 1 at every corner | `lock_clear` bench |
| Charge of a trim DAC segment carry on vi (`trim_carry_charge`, own) | at most 1 step | 0.98 at tt, 4.29 at ss_hot (worst), 3.95 at ff_cold and 3.57 at ff_hot, missed (listed) | `dac_carry` bench, schematic |

In run b of the loop bench every reference cycle held exactly 20 clk_div cycles and the
correction after the step had the right sign at every corner, so `locked_cycles` is run
a's count. Run a now ends within 0.04 mV of the fit's lock vi, and run b starts with the
VCO's low-passed tail bias settled. The step mismatch is met at tt and ff_cold and
missed at ss_hot and ff_hot, where the transistors' error keeps rising after the step
with the tail bias settled (`doc/notes/loop.md`, fourth attempt). The trim and spur
benches read the VCO's gain from the fits kept in `model/fits`, which `make fits` made
on the extracted VCO, and the model bench fails when a fresh fit moves away from them.
The trim DAC takes 40 to 84 us to settle after en rises, so the SETTLE register must stay
at 223 or more (`doc/register_map.md`).

In the same run every planted fault was caught: the swapped SAR decision
(`logic_bench`), the long proportional filter resistor (`phase_margin_n10`), the pump's
dump phase (`reference_spur`), the swapped sampler outputs (`sampler_agreement`), the
long integral load resistors of the drawn ring (`record_drift`) and the lock detector's
delay chain cut short (`phase_window_min`).

### Drawn VCO

`layout/vco.tcl` draws the oscillator with its band bank and its tail bias filter in
Magic from the kit's device generators (`make layout`). In the CI run above,
`signoff run signoff/vco.toml` ended SIGNOFF PASS: the kit's DRC decks clean, LVS
matched (141 devices and 11 ports), capacitance extracted, the drawn bench met and the
planted layout fault caught.

| Figure | Value |
|---|---|
| Area (`vco.area_um2`) | 34 524 um2 |
| Extracted wiring capacitance (`vco.wiring_fF`), every net with the supplies | 3 695 fF |
| Top of the range on the extraction (`range_high_extracted`) | 1.061 GHz at ss_hot (worst), 2.069 GHz at ff_cold |
| Extracted over schematic frequency, band 0 at vi = 1.25 V | 0.637 (tt), 0.613 (ss_hot), 0.657 (ff_cold), 0.628 (ff_hot) |
| Extracted over schematic frequency, band 15 | 0.876 to 0.897 |

To reach 1.0 GHz at ss_hot after extraction, the input pair was narrowed from 96 to
72 um and the band switches halved. That cost gain, and the first drawn ring stopped in
band 0 with vi at the top of its window at ff_cold. Each tail now carries 1.25 times the
current, and each integral load is four times wider on its own source resistor, so the
ring keeps a steady swing up to vi = 1.6 V at every corner (`doc/notes/vco.md`).

![VCO layout](doc/plots/vco_layout.png)

The tuning curves below are the band sweeps of the model bench on the extraction, kept
in `model/fits` and plotted by `model/plot_tuning.py` (`make tuning-plot`).

![tuning curves](doc/plots/tuning_curves.png)

### Jitter estimate

The noise bench estimates the integrated jitter of the locked loop at 1.0 GHz from
10 kHz to 25 MHz at every corner. ngspice has no periodic noise analysis and its
devices are silent in a transient, so every figure is an estimate: the ring's impulse
sensitivity comes from 24 small charge kicks in one transient on the extracted VCO,
its device noise from .noise runs at 12 points of its cycle, and the pumps, v_pref
through R, the trim DAC, the replica's 50x mirror and the bias from .noise runs of their
schematics, each taken through the loop measured at the corner, with the pumps' gains
from their charge against skew. In the CI run above it gave 5.95 ps at tt, 4.53 at
ss_hot, 7.26 at ff_cold and 3.40 at ff_hot. The VCO's tail
bias is low-passed by a 100 kOhm kit resistor against the tail gates (a pole near
230 kHz), which took the estimate at ff_cold from 23 ps to under 9 ps
(`doc/notes/noise.md`). The plot below is from the tt run of the noise bench in the CI
run above, drawn by `benches/noise_plot.py` as `make noise-plot` does.

![phase noise by source](doc/plots/phase_noise_tt.png)

### Full closure at tt

`make loop` runs the whole core on transistors at tt from a 1 ns phase error, outside
`signoff`, with the VCO's extraction in place of its schematic and the trim at code 64.
On commit 3e66794 it chose band 2 and a preset vi of 1.035 V, closed the loop with
REF_CLK 1 ns ahead of fb and held the last 33 reference cycles of its 1.5 us in lock,
with -20.2 ps of static error before trim, 0.99999 GHz, 50.53% duty and 6.95 mW
(extracted VCO, schematic elsewhere, 2709 CPU-seconds beside a CI run). Later commits
change only documents.

![lock transient](doc/plots/lock_transient_tt.png)

### Block testbenches

These come from each block's own testbench, run outside CI at the corner shown, with
every bias current and reference taken from the bias block (schematic). The PFD and
trim DAC rows are from their present circuits, and the others from runs before the VCO
was drawn. They are not sign-off rows. The corner crossings (ss at -40 C, ff at 125 C
and 1.71 V, and passives against transistors) are in `doc/notes/crossings.md`, and the
five blocks that miss a target there are listed in `signoff/pending`.

| Figure | Value | Testbench | Corner |
|---|---|---|---|
| Proportional pump, code 8, up and dn | 78.8 and 79.4 uA, mismatch at most 1.4% over vp 0.8 to 1.2 V | `benches/proportional_pump.sp` | tt |
| Proportional pump, code 8, charge per unit skew near zero against static current | 107.0 against 79.1 uA | `benches/proportional_pump.sp` | tt |
| v_pref impedance at 0.4, 2 and 10 MHz | 22, 45 and 215 Ohm (297 Ohm at 10 MHz at ss_hot) | `benches/proportional_pump.sp` | tt, ss_hot |
| Integral pump, code 8, up and dn | 7.85 and 7.92 uA | `benches/integral_pump.sp` | tt |
| Integral pump, code 8, charge per unit skew near zero against static current | 10.84 against 7.88 uA | `benches/integral_pump.sp` | tt |
| Cint over vi 0.75 to 1.25 V | at least 90% of its inversion value | `benches/integral_pump.sp` | ss at -40 C |
| Capacitance vi shows at 0.4 MHz, pump, replica and DAC | 8.00 pF | `benches/leak_replica_dac.sp` | tt |
| Coarse path settling to half an LSB after a 250 mV vi step | 13.5, 14.7, 12.0 and 61.7 us | `benches/leak_replica.sp` | tt, ss_hot, ff_cold, ff_hot |
| Trim DAC largest step and range with vi at 1.0 V, after its splitter grew | 0.0688 to 0.0705% and 4.29 to 4.33% of Ii | `benches/trim_dac.sp` | the four corner crossings |
| Band plates started at 0 V and at vdda | same frequency within 0.013% | `benches/vco_plates.sp` | tt, ss_hot |
| PFD up/dn overlap, after its clocked devices grew for mismatch, with the lock detector as load | 161.9 to 242.9 ps | `benches/pfd.sp` | tt, ss_hot, ff_cold, ff_hot |
| Divider moduli 10 to 31 from reset at 2.0 GHz, clocked through the output buffer, fb loaded by the PFD and the sampler, with the fb hold and the reset from p | 22 of 22, fb 3.91 to 6.93 clk periods wide, first fb on the Nth counted edge | `benches/divider.sp` | tt |
| Divider moduli with the schematic VCO at its fastest (3.13 GHz at ff_cold) | 22 of 22 at every corner | `divider` bench before the VCO was drawn | tt, ss_hot, ff_cold, ff_hot |
| Output buffer duty at 1 GHz | 49.6% | `benches/output_buffer.sp` | tt |

### Loop model

The model bench fits the behavioural loop to the blocks at each corner. The pump codes
per N, which the logic loads at reset, come from `make pump-codes`, which evaluates the
linear loop on the fits kept in `model/fits` (tt, ss_hot, ff_cold, ff_hot, and ss at
-40 C and 1.71 V), all made on the extracted VCO after its fast-end mend. The fit
takes each pump's loop gain from the slope of its charge against skew within 10 ps of
zero, 1.4 to 1.8 times its static current. The table holds Ip code 5 and Ii code 5, the
lowest legal Ii, at every N, chosen with 3 degrees of room on the fits at the sign-off
corners because the margin bench's loop on transistors lies up to 5.4 degrees under the
fit's (ss_hot, N = 10). The model bench checks the kept fits against its fresh fit, and
the `pump_table` bench checks the table against the kept fits. The centring targets of
the design review (1.5 to 3 MHz, 55 degrees) are missed at ff_hot (1.47 MHz and 52.2
degrees at N = 10) and at ss, -40 C (50.2 degrees at N = 12), as `signoff/pending` says,
while the rows hold. `make lock-times` runs the
model's lock at N = 10, 15 and 20 on the kept fits (`doc/notes/model.md`).

## Set-up and use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog 13,
Magic, netgen, Yosys, OpenROAD with OpenROAD-flow-scripts (under `$FLOW_HOME`, or
/opt/orfs/flow), Python 3.11 or later with its venv module and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the
pending list. The benches start `python3`, so when you run `signoff sim` yourself, put
`build/venv/bin` first on your PATH after `make setup`, as the Makefile does.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages into a virtual environment under `build/venv`, draws the VCO, runs the typical closed loop on transistors with the extracted VCO from a 1 ns phase error (31 to 45 CPU-minutes, with the simulated time printed every 100 ns) and writes `doc/plots/lock_transient_tt.png` |
| `make test` | Installs the Python packages into the same environment, runs the pytest cases, prints `signoff/pending`, draws the VCO and runs `signoff run` on every configuration in `signoff/` (this is what `.ci/run` calls) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws the VCO into `build/layout` |
| `make logic` | Runs the logic testbench and the reset test |
| `make flow` | Takes the control logic through the OpenROAD flow into `build/flow` |
| `make fits`, `make fit-crossing` | Refit the model at the sign-off corners and at ss, -40 C, 1.71 V |
| `make pump-codes` | Writes the pump code table from the fits |
| `make lock-times` | Runs the model's lock from reset at N = 10, 15 and 20 on the kept fits of the four sign-off corners |
| `make tuning-plot`, `make datasheet-tables` | Plot the band curves of the fits, and write the datasheet's band and drift tables |
| `make noise-plot` | Runs the noise bench at tt and plots its phase noise by source |
| `make trim`, `make trim-low-ii`, `make trim-track` | Run the whole SAR on transistors at tt, the trim at the lowest legal Ii at ff_hot, and two tracking moves on transistors at tt |

The datasheet (`doc/datasheet.md`) gives the pins, start-up timing, band table, trim,
loop and output figures for designing the IP in.

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `bearclk.sp`, which wires them |
| `layout/` | The VCO's Magic script and the script that renders its picture |
| `rtl/` | The control logic in SystemVerilog, and the pump code table it includes |
| `flow/` | The script, configuration and constraints that take the logic through OpenROAD |
| `tb/` | The logic testbench, the reset test and the generator of the testbench's loop figures |
| `benches/` | ngspice testbenches, the loop bench, the full closure and the measurements |
| `model/` | Block fit, Verilog-A oscillators, behavioural loop, pump code choice and the kept fits |
| `signoff/` | The sign-off configurations (`bearclk.toml`, and `vco.toml` for the drawn VCO), the copies of the locked limits and the pending list |
| `doc/` | Datasheet, design review, register map, design notes (one a block, with its failures) and plots |
| `tests/` | pytest cases, `cases/` (inputs written here), `fixtures/` (inputs taken from elsewhere) and `faults/` (planted test bugs) |

## Run time

The `.ci/run` on a clean clone of commit 3e66794 with an empty HOME took 4498 s of wall
time on an 8-core machine, beside `make loop` and `make lock-times`, and 442 CPU-minutes
(user and system time of the whole run, from `time`). That machine ran every bench at
about 1.9 times the CPU of the earlier runs (the model bench's skew run took 58 to 65
CPU-seconds against 25 to 35), so its total does not compare with theirs. The earlier
clean-clone runs of bece7af and 61ef65f, before the margin bench, took 190.8 and 211.5
CPU-minutes. The margin bench took 39 of the 442 CPU-minutes (481 to 683 CPU-seconds a
corner). The budget is 200 CPU-minutes, which a 2-core machine gives CI in 120 minutes,
so CI is over it and `signoff/pending` lists that (`ci_cpu_budget`). A clean clone of
efaea37 on the same machine, with nothing beside it, took 4380 s and 426 CPU-minutes,
and the trim bench's tt sample 1 took 320 CPU-seconds after its retries were cut. On two cores
(`taskset -c 0,1`), a `.ci/run` on a clean clone of the earlier commit a7bd205, before
the lock detector, its benches, the carry bench and the margin bench were added, took
4828 s (80 minutes) of wall time and 153 CPU-minutes. `.ci/run` prints its wall time
and its CPU time at the end, and the benches print their own CPU time in their logs,
but the CI output does not give each bench's CPU time. The largest costs are the loop
bench (about 10 CPU-minutes a corner on the earlier machine, of which about 2.5 are its
own fit), the trim bench (24 runs of 0.7 to 1.5 CPU-minutes), the model bench and its
two planted faults (about 3 to 5 CPU-minutes a corner each), the margin bench, the
divider bench and the noise bench. The lock detector's two benches add about 1
CPU-minute a corner, the `lock_clear` bench about 1.4 and the carry bench 0.5 to 0.8.
The whole SAR on transistors (`make trim`, 39 CPU-minutes) and the full closure of
`make loop` (31 to 45 CPU-minutes) are not part of CI.
