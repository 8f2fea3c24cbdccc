# bearclk

bearclk is the clock generator IP of a SKY130 mixed-signal SoC. It multiplies a 50 MHz
reference by N = 10 to 20 to give 0.5 to 1.0 GHz from a three-stage differential ring
oscillator, in a dual-path charge-pump loop. The small integral pump makes its
integrating node (vi) sensitive to leakage, which would become static phase error. A
1/50 replica of the pump's output stage and capacitor cancels most of that leakage, and
a signed 7-bit trim DAC, set by a SAR from a sense-amplifier flip-flop, nulls the rest.
The control logic starts the loop, searches the band, detects lock and runs the SAR.

```
 REF_CLK ──┬──► pfd ──up/dn──┬──► proportional_pump ──► vp ──┐  (R to v_pref, Cr)
           │     ▲           └──► integral_pump ─────► vi ───┤  (Cint)
           │     │        leak_replica (50x mirror) ──► vi   ├──► vco ──► output_buffer ──► CLK_OUT
           ├──► saff ◄───┤        trim_dac (7 bit) ───► vi   │   band[3:0]       │ clk_div
           │     │       └───────────── fb ◄── divider ◄─────┼───────────────────┘
           │     ▼                             (10..31)      │
           └──► bearclk_ctrl: sequencer, band search, lock detect, registers, SAR
                bias (beta multiplier): currents, v_pref, v_preset to every block
```

## Results

Every figure names the run that made it and whether it comes from the model, the
schematic or an extracted layout. The VCO is drawn in Magic, and every bench that holds
it simulates its extraction (capacitance only). The other blocks are simulated from
their schematics with junction areas and estimated wire loads. Figures not yet met,
and parts not yet built, are listed in `signoff/pending`, which CI prints.

### Sign-off rows

The figures below come from one `.ci/run` on a clean clone, made before the spur
bench's longer hold and the last changes to `signoff/pending` (see Run time). That run
ended SIGNOFF FAIL on the two items those changes answer: `divider_moduli` at ff_cold,
now listed, and the planted pump fault, whose spur bench had stopped at ss_hot instead
of printing a spur. Model figures come from the
behavioural loop fitted to the blocks, with the extracted VCO, at the same corner.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency over all bands (`range_low`) | at most 0.5 GHz | 0.412 GHz at ff_cold (worst), met at every corner | `vco` bench, extracted VCO, bias from the bias block |
| Highest frequency over all bands (`range_high`) | at least 1.0 GHz | 1.079 GHz at ss_hot (worst), met at every corner. The bench does not check the swing, and at ff_cold its 2.419 GHz comes from a ring that dies out (listed) | `vco` bench, extracted |
| Least band overlap (`band_overlap`) | at least 10% | 43.4% at ff_hot (worst), met at every corner | `vco` bench, extracted |
| Bandwidth at N = 10 (`bandwidth_n10`) | 1 to 4 MHz | 1.22 (ff_hot) to 2.03 MHz (tt), met at every corner | `model` bench, model fitted at the corner |
| Bandwidth at N = 20 (`bandwidth_n20`) | 1 to 4 MHz | 1.54 (ff_hot) to 2.57 MHz (ff_cold), met at every corner | `model` bench, model |
| Phase margin at N = 10 (`phase_margin_n10`) | at least 50 deg | 55.6 deg at ss_hot (worst), met at every corner | `model` bench, model |
| Phase margin at N = 20 (`phase_margin_n20`) | at least 50 deg | 54.5 deg at ss_hot (worst), met at every corner | `model` bench, model |
| Reset to trimmed lock (`lock_time`) | at most 250 us | 190.8 to 199.8 us, met at every corner | `model` bench, behavioural loop with the RTL through d_cosim, SAR at reference/512, model |
| Static error after trim (`static_error_trimmed`) | at most 25 ps, 5 samples | 10.6 ps at ss_hot (worst), met at every corner and sample | `trim` bench, two runs on transistors around the SAR in Icarus, schematic blocks with the extracted VCO's fitted gain |
| Static error before trim (`static_error_untrimmed`, stretch) | printed | 1.8 to 13.0 ps at tt, up to 104.9 ps at ss_hot | `trim` bench |
| Largest trim DAC step (`trim_step`) | at most 0.075%, 5 samples | 0.0772% in sample 4 at tt, 0.0769% at ss_hot, 0.0760% at ff_cold, missed (listed). 0.0736% at ff_hot | `dac` bench, schematic |
| Trim range (`trim_range`) | at least 4%, 5 samples | 4.12% at ff_cold (worst), met everywhere | `dac` bench, schematic |
| Reference spur at 1.0 GHz (`reference_spur`) | at most -32 dBc | -52.3 dBc at ff_cold (worst), met at every corner, and the -38 dBc stretch goal too | `spur` bench, transistors with the extracted VCO's fitted gain |
| Divider moduli with the VCO at its fastest (`divider_moduli`) | at least 22 | 22 at tt, ss_hot and ff_hot. 0 at ff_cold, where the drawn ring stops in band 0 with vi at 1.25 V (listed) | `divider` bench, extracted VCO through the output buffer |
| Locked reference cycles at tt (`lock_typical`) | at least 32 | 133 | `loop` bench, run a (model) held by run b (transistors) |
| Locked reference cycles (`lock_corners`) | at least 32 | 127 at ss_hot (worst), met at every corner | `loop` bench |
| Duty cycle at 1.0 GHz (`duty_cycle`) | 45 to 55% | 50.20 to 51.17%, met at every corner | `loop` bench, run b, transistors |
| Power at 1.0 GHz, tt (`power`) | at most 14 mW | 6.09 mW | `loop` bench, run b |
| Model against transistors on a 200 ps step (`model_agreement`) | at most 20% | 18.0% at tt, 28.9% at ss_hot, 18.2% at ff_cold, 11.5% at ff_hot, missed at ss_hot (listed) | `loop` bench, run b against the model on the same step |
| Logic testbench failures (`logic_bench`) | 0 | 0 | `logic` bench, RTL in Icarus around the testbench's behavioural loop |
| Logic testbench cases (`logic_cases`) | at least 10 | 19 | `logic` bench |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | `reset` bench, RTL in Icarus |
| Sampler zero against the PFD's (`sampler_zero_offset`, own row) | within 5 ps | -0.052 to -0.029 ps without mismatch, met at every corner. One mismatch draw at tt gives -5.64 ps, which is listed | `saff` bench, schematic |
| Drawn VCO top of range (`range_high_extracted`, `signoff/vco.toml`) | at least 1.0 GHz | 1.659 GHz at tt, 1.078 at ss_hot, 2.408 at ff_cold. At ff_hot the bench's operating point fails (listed) | `vco` bench of `signoff/vco.toml`, extracted |

In run b of the loop bench every reference cycle held exactly 20 clk_div cycles and the
correction after the step had the right sign at every corner, so `locked_cycles` is run
a's count. The trim and spur benches read the VCO's gain from the fits kept in
`model/fits`, which `make fits` made on the extracted VCO. The jitter and flow rows have
no bench yet and are listed.

### Drawn VCO

`layout/vco.tcl` draws the oscillator with its band bank in Magic from the kit's device
generators (`make layout`). `signoff run signoff/vco.toml` passes the kit's DRC decks
and LVS (134 devices, 11 ports), and extracts capacitance. The figures are from
`signoff run signoff/vco.toml --only drc,lvs,pex` (see `doc/notes/vco.md`).

| Figure | Value |
|---|---|
| Area (`vco.area_um2`) | 34 524 um2 |
| Extracted wiring capacitance (`vco.wiring_fF`), every net with the supplies | 3 662 fF |
| Wiring on a ring node | 76 to 104 fF |
| Extracted over schematic frequency, band 0 at vi = 1.25 V | 0.639 (tt), 0.627 (ss_hot), 0.604 (ff_cold) |

To reach 1.0 GHz at ss_hot after extraction, the input pair was narrowed from 96 to 72 um
and the band switches halved. The narrower pair costs gain, and at ff_cold the ring stops
in band 0 with vi at its fast end, which `signoff/pending` lists.

![VCO layout](doc/plots/vco_layout.png)

The tuning curves below are the band sweeps of the model bench on the extraction, kept
in `model/fits` and plotted by `model/plot_tuning.py` (`make tuning-plot`).

![tuning curves](doc/plots/tuning_curves.png)

### Full closure at tt

`make loop` runs the whole core on transistors at tt from a 1 ns phase error, outside
`signoff`, with the VCO's extraction in place of its schematic. On a fresh clone with
an empty HOME it chose band 2 and a preset vi of 1.019 V, closed the loop with REF_CLK
1 ns ahead of fb, and held the last 47 reference cycles of its 1.5 us in lock, with
-0.97 ps of static error, 1.00000 GHz, 50.58% duty and 6.08 mW (extracted VCO,
schematic elsewhere, 3132 CPU-seconds, 61 minutes of wall time beside a CI run).

![lock transient](doc/plots/lock_transient_tt.png)

### Block testbenches

These come from each block's own testbench, run outside CI at the corner shown, with
every bias current and reference taken from the bias block (schematic, before the VCO
was drawn). They are not sign-off rows.

| Figure | Value | Testbench | Corner |
|---|---|---|---|
| Proportional pump, code 8, up and dn | 78.8 and 79.4 uA, mismatch at most 1.4% over vp 0.8 to 1.2 V | `benches/proportional_pump.sp` | tt |
| v_pref impedance at 0.4, 2 and 10 MHz | 22, 45 and 215 Ohm (297 Ohm at 10 MHz at ss_hot) | `benches/proportional_pump.sp` | tt, ss_hot |
| Integral pump, code 8, up and dn | 7.85 and 7.92 uA | `benches/integral_pump.sp` | tt |
| Cint over vi 0.75 to 1.25 V | at least 90% of its inversion value | `benches/integral_pump.sp` | ss at -40 C |
| Capacitance vi shows at 0.4 MHz, pump, replica and DAC | 8.00 pF | `benches/leak_replica_dac.sp` | tt |
| Coarse path settling to half an LSB after a 250 mV vi step | 13.5, 14.7, 12.0 and 61.7 us | `benches/leak_replica.sp` | tt, ss_hot, ff_cold, ff_hot |
| Trim DAC largest step and range | 0.0703% and 4.35% of Ii | `benches/trim_dac.sp` | tt |
| Band plates started at 0 V and at vdda | same frequency within 0.013% | `benches/vco_plates.sp` | tt, ss_hot |
| PFD up/dn overlap | 160 to 240 ps | `benches/pfd.sp` | tt, ss_hot, ff_cold, ff_hot |
| Divider moduli 10 to 31 from reset at 2.0 GHz, clocked through the output buffer, fb loaded by the PFD and the sampler | 22 of 22 | `benches/divider.sp` | tt |
| Divider moduli with the schematic VCO at its fastest (3.13 GHz at ff_cold) | 22 of 22 at every corner | `divider` bench before the VCO was drawn | tt, ss_hot, ff_cold, ff_hot |
| Output buffer duty at 1 GHz | 49.6% | `benches/output_buffer.sp` | tt |

### Loop model

The model bench fits the behavioural loop to the blocks at each corner. The pump codes
per N, which the logic loads at reset, come from `make pump-codes`, which evaluates the
linear loop on the fits kept in `model/fits` (tt, ss_hot, ff_cold, ff_hot, and ss at
-40 C and 1.71 V), all made on the extracted VCO. The table holds Ip code 5 and Ii code 5
(the lowest legal Ii) at every N but N = 13 (Ip code 6). The centring targets of the
design review (1.5 to 3 MHz, 55 degrees) are missed at ff_hot (down to 1.42 MHz) and at
ss, -40 C (down to 53.8 degrees), as `signoff/pending` says, while the rows hold.

## Set-up and use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Icarus Verilog 13,
Magic, netgen, Python 3.11 and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the
pending list.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, draws the VCO, runs the typical closed loop on transistors with the extracted VCO from a 1 ns phase error (about an hour of CPU, with the simulated time printed every 100 ns) and writes `doc/plots/lock_transient_tt.png` |
| `make test` | Installs the Python packages, runs the pytest cases, prints `signoff/pending`, draws the VCO and runs `signoff run` on every configuration in `signoff/` (this is what `.ci/run` calls) |

Other targets: `make layout` draws the VCO into `build/layout`, `make logic` runs the
logic testbench and the reset test, `make fits` and `make fit-crossing` refit the model
at the corners, `make pump-codes` writes the pump code table from the fits,
`make tuning-plot` plots their band curves, and `make trim` and `make trim-low-ii` run
the whole SAR on transistors at tt and the trim at the lowest legal Ii at ff_hot.

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `bearclk.sp`, which wires them |
| `layout/` | The VCO's Magic script and the script that renders its picture |
| `rtl/` | The control logic in SystemVerilog, and the pump code table it includes |
| `tb/` | The logic testbench, the reset test and the generator of the testbench's loop figures |
| `benches/` | ngspice testbenches, the loop bench, the full closure and the measurements |
| `model/` | Block fit, Verilog-A oscillators, behavioural loop, pump code choice and the kept fits |
| `signoff/` | The sign-off configurations (`bearclk.toml`, and `vco.toml` for the drawn VCO), the copies of the locked limits and the pending list |
| `doc/` | Design review, register map, design notes and plots |
| `tests/` | pytest cases, `cases/` (inputs written here), `fixtures/` (inputs taken from elsewhere) and `faults/` (planted test bugs) |

## Run time

The last `.ci/run` on a clean clone took 3591 s of wall time on an 8-core machine and
18473 CPU-seconds (308 CPU-minutes, user and system time of the whole run). That is well
over the 200 CPU-minutes a 2-core machine can give in its 120 minutes, so CI on a 2-core
machine would not finish in time, and `signoff/pending` lists it. The largest costs are
the loop bench (about 20 CPU-minutes a corner), the model bench (about 8 a corner, and
again in its planted fault), the VCO bench on the extraction (15 to 20 minutes a corner on a loaded machine, its CPU not printed), the
trim bench (24 runs of 1.5 to 2 CPU-minutes) and the DAC bench (20 runs of 1 to 2.5).
The full closure of `make loop` is not part of CI.
