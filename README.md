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

These come from `signoff run signoff/bearclk.toml` in CI (schematic, with junction
areas and estimated wire loads).

SIGNOFF_TABLE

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
