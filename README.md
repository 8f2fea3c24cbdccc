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
schematic or an extracted layout. Figures not yet met, and parts not yet built, are
listed in `signoff/pending`.

RESULTS_TABLE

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
