# bearclk

bearclk is the clock generator IP of a SKY130 mixed-signal SoC. It multiplies a 50 MHz
reference by N = 10 to 20 to give 0.5 to 1.0 GHz from a three-stage differential ring
oscillator, in a dual-path charge-pump loop. The small integral pump makes its
integrating node (vi) sensitive to leakage, which would become static phase error. A
1/50 replica of the pump's output stage and capacitor cancels most of that leakage, and
a signed 7-bit trim DAC, set by a SAR from a sense-amplifier flip-flop, nulls the rest.

```
 REF_CLK ──┬──► pfd ──up/dn──┬──► proportional_pump ──► vp ──┐  (R to v_pref, Cr)
           │     ▲           └──► integral_pump ─────► vi ───┤  (Cint)
           │     │        leak_replica (50x mirror) ──► vi   ├──► vco ──► output_buffer ──► CLK_OUT
           ├──► saff ◄───┤        trim_dac (7 bit) ───► vi   │   band[3:0]       │ clk_div
           │     │       └───────────── fb ◄── divider ◄─────┼───────────────────┘
           │     ▼                             (10..31)      │
           └──► control logic: sequencer, band search, lock detect, registers, SAR
                bias (beta multiplier): currents, v_pref, v_preset to every block
```

## Results

Every figure names the run that made it and whether it comes from the model, the
schematic or an extracted layout. Nothing is drawn yet, so no figure is extracted.
Figures not yet met, and parts not yet built, are listed in `signoff/pending`, which
CI prints.

### Sign-off rows

Every figure is from the schematic, with junction areas and estimated wire loads. The
last column names the run.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency over all bands (`range_low`) | at most 0.5 GHz | 0.423 GHz at ff_cold (worst), met at every corner | `vco` bench in `signoff run`, schematic |
| Highest frequency over all bands (`range_high`) | at least 1.0 GHz | 1.418 GHz at ss_hot (worst), met at every corner | `vco` bench in `signoff run`, schematic |
| Least band overlap (`band_overlap`) | at least 10% | 48.9% at ss_hot (worst), met at every corner | `vco` bench in `signoff run`, schematic |
| Sampler zero against the PFD's (`sampler_zero_offset`) | within 5 ps | -0.05 to -0.03 ps, met at every corner | `saff` bench in `signoff run`, schematic, no mismatch |
| Locked reference cycles at tt (`lock_typical`) | at least 32 | 53 (static error 12 ps, 1.00000 GHz) | `benches/loop.py` at tt outside `signoff`, with the divider netlist before its last rewrite, schematic |
| Duty cycle at 1.0 GHz (`duty_cycle`) | 45 to 55% | 50.7% at tt | same run as above |
| Power at 1.0 GHz, tt (`power`) | at most 14 mW | 6.2 mW | same run as above |

The tt loop figures above are not yet from `signoff run`. Two whole sign-off runs were
made on clean clones, and in both the transistor loop ran past the bench's 60-minute
limit at tt (past 49 CPU-minutes with the current divider netlist). The bench now has
110 minutes and runs the transistor loop at tt only, and no whole run of that
configuration has finished yet.

The lock transient of the tt run is in `doc/plots/lock_transient_tt.png`.

![lock transient](doc/plots/lock_transient_tt.png)

### Block benches

These come from each block's own testbench, run outside CI at the corner shown
(schematic). They are not sign-off rows.

| Figure | Value | Testbench | Corner |
|---|---|---|---|
| Proportional pump, code 8, up and dn | 78.8 and 79.4 uA, mismatch at most 1.4% over vp 0.8 to 1.2 V | `benches/proportional_pump.sp` with `bias` | tt |
| v_pref impedance at 0.4, 2 and 10 MHz | 22, 45 and 215 Ohm (297 Ohm at 10 MHz at ss_hot) | `benches/proportional_pump.sp` with `bias` | tt, ss_hot |
| Integral pump, code 8, up and dn | 7.98 and 8.05 uA | `benches/integral_pump.sp` | tt |
| Raw leakage on vi, pump idle | -24 pA | `benches/integral_pump.sp` | ff_hot |
| Cint over vi 0.75 to 1.25 V | at least 90% of its inversion value | `benches/integral_pump.sp` | ss at -40 C |
| Replica residual on vi | -3.6 nA (0.045% of Ii) | `benches/leak_replica.sp` | ff_hot |
| Capacitance vi shows at 0.4 and 2 MHz, pump, replica and DAC | 8.02 and 7.98 pF | `benches/leak_replica_dac.sp` | tt |
| Trim DAC largest step and range | 0.0698% and 4.35% of Ii | `benches/trim_dac.sp` | tt |
| Trim DAC largest step, 5 mismatch samples | at most 0.0739% | `benches/trim_dac.sp` | every corner |
| PFD up/dn overlap | 160 to 240 ps | `benches/pfd.sp` | tt, ss_hot, ff_cold, ff_hot |
| Divider moduli 10 to 31 at 2.0 GHz | 22 of 22 | `benches/divider.sp` | tt, ff_hot |
| Output buffer duty at 1 GHz | 49.5 to 49.9% | `benches/output_buffer.sp` | tt, ss_hot, ff_cold, ff_hot |

### Model

`python3 model/loop.py` gives 2.11 MHz of bandwidth and 60.2 degrees of phase margin
at N = 10 and N = 20 for the first-cut parameters of the plan (model, not yet fitted to
the block benches).

## Set-up and use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the
project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is on the pending list.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, runs the typical closed loop on transistors and writes `doc/plots/lock_transient_tt.png` |
| `make test` | Installs the Python packages, runs the pytest cases, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` (this is what `.ci/run` calls) |

## Project layout

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `bearclk.sp`, which wires them |
| `benches/` | ngspice testbenches and the Python bench scripts and measurements |
| `model/` | Verilog-A oscillator, behavioural loop and the Python loop model |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review, design notes and plots |
| `tests/` | pytest cases, `cases/` (inputs written here) and `fixtures/` (inputs taken from elsewhere) |

## Run time

The transistor loop is the longest run. A run at tt outside CI, with the divider
netlist before its last rewrite, took 42 CPU-minutes in all. With the current divider
netlist the 1.5 us closed-loop transient ran past 49 CPU-minutes in both whole sign-off
runs, where the bench's limit stopped it. The other benches take 2 to 4 CPU-minutes a
corner. A CI wall time is not yet recorded, because neither whole run finished its loop
bench.
