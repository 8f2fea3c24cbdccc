# Behavioural loop model

The behavioural model closes the bearclk loop at N = 20 on ideal blocks, so you can check lock, static phase error and loop dynamics in seconds instead of the minutes a transistor loop takes. It has three parts. A Verilog-A oscillator integrates its own phase and divides it internally. An ngspice deck wires that oscillator to a PFD made of XSPICE digital models and to two pumps made of voltage-controlled current sources. A Python script computes bandwidth and phase margin from the same parameters and runs the deck. The first-cut values below are placeholders, and they will be replaced by fits to the transistor benches.

## Oscillator

The oscillator (model/oscillator.va, module `oscillator`) tunes linearly from both control nodes:

f = f0 + kp (v(vp) - vref_p) + ki (v(vi) - vref_i)

The phase is held on an internal node in output cycles and is integrated with `idt`, so it is continuous and needs no events. Both outputs are smooth squares, 0.5 vdd (1 + tanh(s sin 2 pi phase)). The divided output uses phase/n with n times the sharpness, so its rising edge marks the divided phase crossing an integer and its edge time matches the main output's. No counter is needed.

| Port | Direction | Meaning |
|---|---|---|
| vp | in | proportional control |
| vi | in | integral control |
| out | out | oscillator clock, 0 to vdd |
| div | out | clock divided by n, 0 to vdd |

| Parameter | Default | Unit | Meaning |
|---|---|---|---|
| f0 | 1.0e9 | Hz | frequency at vp = vref_p and vi = vref_i |
| kp, ki | 0.4e9, 0.6e9 | Hz/V | gains of the two paths |
| vref_p, vref_i | 1.0, 1.0 | V | control voltages at f0 |
| n | 20 | | division ratio |
| vdd | 1.8 | V | output high level |
| phase0 | 0 | cycles | start phase of the oscillator |
| sharpness | 5 | | edge slope (5 gives about 70 ps 10-90% edges) |

`model/loop.py` compiles it into its run folder with:

```
openvaf model/oscillator.va -o build/model/oscillator.osdi
```

Note that OpenVAF handles only continuous-time constructs correctly. `cross`, `timer`, `transition`, `idtmod` and `absdelay` compile but give wrong results, and `$bound_step` is not supported, so the model avoids all of them.

In ngspice 45 you can load the compiled model in two ways: `pre_osdi FILE` at the top of the `.control` block, or `osdi FILE` in `.spiceinit`. A plain `osdi FILE` inside `.control` runs after the netlist has been parsed, so the `oscillator` model is reported as unknown. A failed `pre_osdi` does not stop the run. Only the missing model does.

## Loop deck

model/loop_behavioural.sp contains the closed loop at tt. It needs no PDK. The reference is a 50 MHz pulse with 100 ps edges. An adc_bridge feeds ref and fb to two d_dff flip-flops with their data tied high, and a d_and of up and dn resets them. The reset path gives 210 ps of up/dn overlap. Every XSPICE delay is set in the deck, because the models default to 1 ns. A dac_bridge returns up and dn to analog levels for the pumps:

| Net | Elements |
|---|---|
| vp | Ip up and down sources, R to v_pref, Cr to ground |
| vi | Ii up and down sources, Cint to ground, leakage sink, trim source |
| fb | divided output of the oscillator |

Every value comes in through a `.param` line, so a script can set it from fits. The run starts with vi preset to v_preset plus df0/ki (20 MHz of frequency error) and with the first fb edge terr0 = 1 ns after the first ref edge. Trap integration is used with a 10 ps maximum step.

| Parameter | First cut | Meaning |
|---|---|---|
| n, fref | 20, 50 MHz | division ratio, reference |
| f0, kp, ki | 1.0 GHz, 0.4 GHz/V, 0.6 GHz/V | oscillator at vp = vi = 1.0 V |
| ip, r, cr | 80 uA, 8 kOhm, 2 pF | proportional path |
| ii, cint | 8 uA, 7.5 pF | integral path |
| ileak, itrim | 0.24 uA, 0.24 uA | leakage out of vi, trim current into vi |
| df0, terr0 | 20 MHz, 1 ns | start errors |
| tstop, tmax | 5 us, 10 ps | run length, maximum step |

The deck measures the 50% crossings of ref and fb at the PFD inputs for every reference cycle, with linear interpolation, and prints:

| Figure | Meaning |
|---|---|
| static_error_ps | fb edge minus ref edge, mean over the last 10 cycles (positive when fb lags) |
| locked_cycles | reference cycles at the end of the run in which the edge error is within 100 ps and moves less than 5 ps from the cycle before |
| lock_time_us | time of the first cycle of that locked run, or the run length if the loop never locks |
| overlap_ps | up/dn overlap in the last cycle |
| missing_edges | 1 if a ref or fb edge could not be found |

With leakage and trim unequal, the static error must follow Tref (ileak - itrim) / Ii.

## Loop gain

model/loop.py evaluates the open-loop gain

L(s) = (Ip R Kp / (1 + s R Cr) + Ii Ki / (s Cint)) / (N s) exp(-s Tref / 2)

with Kp and Ki in Hz/V. The PFD gain of I/(2 pi) per radian and the oscillator gain of 2 pi K rad/s/V cancel, so no 2 pi appears. Kp and Ki scale with fout (0.4 and 0.6 fout per volt), so with fixed pump codes the bandwidth does not depend on N. The crossover is found by bisection in log frequency, and the margin is summed from the phases of the filter, the integrator and the delay to avoid wrapping.

| Figure | First cut |
|---|---|
| bw_n10_mhz, bw_n20_mhz | 2.107 |
| pm_n10_deg, pm_n20_deg | 60.17 |

## Running

| Command | Prints | CPU |
|---|---|---|
| `python3 model/loop.py` | bw_n10_mhz, pm_n10_deg, bw_n20_mhz, pm_n20_deg | 0.2 s |
| `python3 model/loop.py --simulate` | the above, then the loop figures and ngspice_cpu_s | 15 s |
| `python3 -m pytest -v tests/test_model.py` | 34 tests, one of which runs a 3 us loop | 8 s |

`--simulate` compiles the oscillator if the .osdi file is missing or older than the source, writes the deck with its `.param` lines set into the run folder (`--run-dir`, default `build/model`) and runs `ngspice -b` there. `--n 10` simulates at N = 10 with f0, kp and ki scaled to 0.5 GHz, and `--set NAME=VALUE` overrides any `.param` of the deck. The script exits with status 1 and a message if openvaf or ngspice fails, if the OSDI library could not be loaded, or if a figure is missing, repeated or garbled. A loop that does not lock only raises a warning, because the limits judge that.

Results at tt from the deck as written (first cut, ileak = itrim):

| Case | static_error_ps | lock_time_us | locked_cycles | overlap_ps | ngspice CPU |
|---|---|---|---|---|---|
| N = 20, tmax 10 ps | 1.7 | 1.17 | 190 of 248 | 210 | 15 s |
| N = 10, tmax 10 ps | -4.0 | 1.43 | 177 of 248 | 210 | 14 s |
| N = 20, tmax 5 ps | -1.0 | 1.23 | 187 of 248 | 210 | 26 s |
| N = 10, tmax 5 ps | -1.0 | 1.45 | 176 of 248 | 210 | 28 s |
| N = 20, terr0 -1 ns, df0 -20 MHz | 1.0 | 1.19 | 189 of 248 | 210 | 12 s |
| N = 20, df0 60 MHz | 0.6 | 1.51 | 173 of 248 | 210 | 12 s |
| N = 20, ileak 0.40 uA | 399.9 | 5 (not locked) | 0 | 210 | 16 s |

The last case checks the leakage path: 0.16 uA of net leakage on 8 uA gives 400 ps by Tref Ileak/Ii. The tail of the acquisition decays with a time constant of about 0.34 us, against 0.32 us for the slow closed-loop pole of the linear model without delay.

## Limitations

- adc_bridge converts a crossing at the next accepted time point, so each edge reaches the PFD up to one maximum step late. The delay is nearly fixed for ref, whose edges start at breakpoints, and varies for fb. The loop nulls the digital edges, so the measured analog error carries an offset of up to one step (up to 4 ps at 10 ps, 1 ps at 5 ps). Use tmax = 5 ps when you need the static error to better than 5 ps.
- lock_time_us here is the acquisition from preset vi only. It does not yet include bias start-up, band search or trim, which come in when the logic is added through d_cosim.
- The oscillator is linear in both controls and has no frequency limit, so a run started far outside 0.75 to 1.25 V on vi does not show the real ring's behaviour.
- The first fb edge is placed from phase0, which is computed assuming the start frequency holds until then. A start error larger than one reference period breaks the pairing of ref and fb edges.

## Design notes

| What failed | Cause | Fix |
|---|---|---|
| First fb edge came 9 ns after ref instead of 1 ns, and the loop started from a large error | OpenVAF uses the initial value of `idt(x, ic)` at the operating point only and restarts the transient integral from zero | The start phase is added outside the integral, `phase0 + idt(f, 0)` |
| The loop run took 100 s of CPU and 5 million points | `tran` read `$&tmax`, which had no `.csparam`, so ngspice dropped the maximum step and used the 1 ps print step | `.csparam tmax={tmax}` was added, and the run fell to 15 s |
| ngspice rejected the reset gate | XSPICE gates take their inputs as an array, `[up dn]` | The brackets were added |
| `osdi` inside `.control` left the model unknown | The netlist is parsed before the `.control` block runs | `pre_osdi` is used instead |
