# Reference spur bench

The spur bench (`benches/spur.py`, bench `spur` of `signoff/bearclk.toml`) holds the loop in a trimmed lock at 1.0 GHz (N = 20) and turns the ripple on the oscillator's two control nodes into the sideband at 50 MHz. It shares its deck builder (`benches/pump_deck.py`) and its first run with the trim bench (see Trim bench). You can run it at every corner with `signoff sim signoff/bearclk.toml spur --corner tt,ss_hot,ff_cold,ff_hot -j 2`.

## Circuit

The bench uses the trim bench's circuit, in which the pumps, replica, trim DAC, PFD and sampler are kit transistors at the corner, fed by the bias block, REF_CLK passes a kit clock buffer, and the oscillator's gain is a Verilog-A phase integrator with the corner's Kp and Ki (see Trim bench, Circuit). When the VCO is drawn and extracted, its gains come from the refitted corner files.

## Method

1. Run a holds vi at vi_lock and measures the static current into vi and the pumps' charge a cycle at two fb skews, as in the trim bench.
2. The bench picks the code and trial unit that leave the smallest static error on run a's figures, which is where a rounding SAR ends.
3. The free loop then runs for 12 reference cycles at that code, started in lock.
4. `benches/pump_measure.py` takes vp and vi over the last four whole cycles, removes the drift between the window's ends, and takes the 50 MHz component of the frequency deviation Kp vp(t) + Ki vi(t). The sideband is the narrowband FM result, 20 log10(beta/2), with beta the deviation over 50 MHz.

The bench fails when the error at the PFD still moves by more than 2 ps a cycle over the last six cycles, or when any ngspice run or measurement fails. The limit is looser than the trim bench's, because a slow drift of the error hardly changes the ripple.

| Figure | Meaning |
|---|---|
| `spur_dbc` | Reference sideband at 1.0 GHz, dBc |
| `spur_vp_alone_dbc` | The same from vp alone |
| `deviation_khz` | 50 MHz component of the frequency deviation |
| `trim_code`, `trim_trial` | Setting held in the run |
| `static_error_ps`, `drift_ps` | Mean error at the PFD over the last six cycles, and its slope a cycle |
| `cpu_s` | CPU of both ngspice runs |

## Results

Schematic transistors with estimated wire loads, no mismatch, one `signoff sim signoff/bearclk.toml spur --corner CORNER -j 1` run a corner, on the fits of the extracted VCO and the trim DAC with leakage dummies.

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| `spur_dbc` | -55.9 | -64.7 | -51.3 | -69.3 |
| `spur_vp_alone_dbc` | -55.7 | -67.6 | -51.1 | -72.2 |
| `deviation_khz` | 161 | 58 | 273 | 34 |
| Kp, Ki of the fit (GHz/V) | 0.66, 1.34 | 0.36, 0.90 | 0.91, 1.76 | 0.34, 0.63 |
| `trim_code`, `trim_trial` | 63, 0 | 71, 0 | 63, 0 | 69, 0 |
| `static_error_ps` | -1.0 | -3.2 | -5.0 | -0.4 |
| `cpu_s` | 55 | 61 | 68 | 86 |

No run needed the longer hold. The worst corner is ff_cold, where Kp is highest, at -51.3 dBc, 19 dB inside the limit. The CPU times were taken on a shared machine, where the runs on the schematic VCO's fits had cost 70 to 90 s.

The sideband comes almost entirely from vp. The integral path moves it by less than 3 dB, because vi's ripple is a few microvolts. The limit is -32 dBc and the stretch goal -38 dBc.

## Planted fault

`tests/faults/pump_dump_phase.patch` wires the gates of the proportional pump's up dump switch (xudp, xudn) to the same phase as the up switch into vp. The source current then has no path while up is low, its node rises towards the supply, and the charge stored there reaches vp at every up pulse. Applied to a copy of the project, the bench gave -18.6 dBc at tt and -14.3 dBc at ff_cold, against -55.9 and -52.6 dBc on the clean design with the same bench. With the fault, vp's mean sits about 45 mV above v_pref, and the deviation at 50 MHz is 11.7 MHz at tt. The `[[fault]]` entry expects `spec:reference_spur` to fail.

## Design failures

**Start transient with the fault applied.** The locked run starts vp at v_pref and moves the first fb edge by the phase that vp gains while it settles to its mean. With the fault, vp's mean sits 45 mV above v_pref, the estimate put the first edge 450 ps early, and the error still moved by 8 ps a cycle after eight cycles, so the bench failed instead of reporting a spur. The spur run now holds 12 cycles, and the error has settled within 1 ps after eight of them even with the fault.

## Hold extension

In the first clean-clone CI run with the planted pump steering fault, the spur bench at ss_hot exited with an error instead of printing a spur, so the fault was not counted as caught. Under the fault vp sits about 50 mV above v_pref, run b starts 367 ps from its balance, and after the 12-cycle hold the error still moved by 3.58 ps a cycle, over the 2 ps limit of a steady lock. The locked run of `benches/pump_deck.py` now holds a loop that is still settling once more for 36 cycles before it judges the lock, so a slip that moves the balance still gives a spur figure. The trim bench uses the same hold. A clean run settles within the first 12 cycles at every corner and never takes the longer hold, so its cost is unchanged. With the fault applied, the bench at ss_hot held code 72 again for 36 cycles and gave -24.9 dBc in 151 CPU-seconds, so the fault is caught there.
