# proportional_pump

The proportional pump is a current-steering charge pump with a 4-bit binary current code, and it holds the proportional loop filter. The 10 uA from the bias block ends in a cascoded pfet_01v8_lvt unit (W/L = 16) whose gate hangs on the cascode drain, so the ib node sits near 1.19 V at tt. The source array repeats that unit with its cascode 1, 2, 4 and 8 times. A unit copy feeds the nfet reference, and the sink array repeats the cascoded nfet unit the same way. Each bit is switched at the unit gates: a pass device connects the gates to the reference while the bit is set, and a park device pulls them to the rail while it is clear, so no switch carries DC current.

The source and sink currents never stop. Each is steered by a pair of transmission gates either into vp (up or dn asserted) or into v_pref (idle). The two arrays idle into v_pref with opposite signs, so the v_pref follower carries only their difference. Both halves of every transmission gate are W = 12, L = 0.35, so their gate charge cancels. The filter is R = 8 kOhm of xhigh_po (four 2 kOhm units of W = 1.41) from vp to v_pref and Cr = 2 pF of MIM from vp to vssa.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up asserted sources Ip into vp |
| dn, dnb | in | dn asserted sinks Ip from vp |
| code3 to code0 | in | Ip = code x 10 uA, static |
| ib | in | 10 uA sunk by the bias block |
| v_pref | in | return of R and of the idle current |
| vp | out | proportional control voltage |
| vdda, vssa | supply | |

## Results

Run with `devrun.sh CORNER benches/proportional_pump.sp RUN bias proportional_pump`, which includes the real bias block. Currents are taken at code 8 with vp forced to 1.0 V, as the difference from the idle state. Mismatch is the worst of |Iup - Idn| over their mean while vp is ramped from 0.8 to 1.2 V in 4 us. The v_pref impedance is taken with the pump idle and vp free. The locked pattern is up and dn together for 250 ps at 50 MHz, and the pulse area is the 50 MHz component of vp expressed as the area of one pulse (the area that the reference spur estimate uses).

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Ip up, code 8 (uA) | 78.8 | 87.0 | 79.2 | 118.0 |
| Ip dn, code 8 (uA) | 79.4 | 87.6 | 79.8 | 117.8 |
| Worst mismatch, vp 0.8 to 1.2 V (%) | 1.37 | 1.66 | 1.24 | 0.34 |
| v_pref impedance at 0.4 MHz (Ohm) | 22 | 26 | 20 | 51 |
| v_pref impedance at 2 MHz (Ohm) | 46 | 61 | 36 | 64 |
| v_pref impedance at 10 MHz (Ohm) | 225 | 306 | 163 | 217 |
| v_pref shift, up held on (mV) | -0.15 | -0.52 | -0.05 | -1.26 |
| v_pref shift, dn held on (mV) | 0.01 | 0.24 | 0.00 | 0.44 |
| Locked pattern, pulse area (pV s) | 5.4 | 0.9 | 7.3 | 4.5 |
| Locked pattern, vp ripple (mV p-p) | 3.6 | 2.4 | 3.9 | 4.9 |
| Locked pattern, v_pref ripple (mV p-p) | 29 | 26 | 31 | 34 |
| 2 ns up pulses, v_pref ripple (mV p-p) | 57 | 66 | 52 | 69 |

At tt the code steps are linear: up 9.86, 49.3, 78.8 and 147.4 uA at codes 1, 5, 8 and 15 (dn 9.92, 49.6, 79.4 and 148.8 uA). The bench also runs once at ss_cold and at ff_hot with 1.71 V. The worst mismatch there, from the earlier DC sweep, is 1.94% (ss_cold, Ip = 53 uA) and 1.12% (ff_hot at 1.71 V, Ip = 115 uA).

With up held on, vp stops at about 1.57 V (tt) instead of v_pref + Ip R = 1.64 V, because the source array runs out of headroom. The v_pref shift is small in that state, because the idle sink current still returns through v_pref.

## Limitations

- Ip follows the bias current, so it spans about 53 uA (ss_cold) to 118 uA (ff_hot) at code 8. Ip R varies only with absolute temperature, because R and the bias resistor are the same material.
- The edges of up and dn kick v_pref by about 30 mV for about 1 ns, and longer up pulses move it by up to 70 mV. vp sees this only through R and Cr.

## Design failures

**Code switches in the source path.** The first array switched each bit with a device in series with its unit sources. At 80 uA the drop across the code switch came straight off the unit Vgs, and the currents fell to 66 uA (up) and 72 uA (dn). The bits are now switched at the unit gates, where the switches carry no DC current.

**Mismatch near the limit without cascodes.** With plain L = 2 units, copy errors from unequal Vds gave 4.6% mismatch at tt over 0.8 to 1.2 V. Every unit, including both references, now has a cascode. The tt figure is 1.4%.

**Source array out of headroom at ss_hot.** The first cascoded pfet units (W/L = 4) ran at about 0.3 V of overdrive, and the W = 4 transmission gate dropped 170 mV at 90 uA. At ss_hot with vp = 1.2 V the up current fell by 10%. The units are now W/L = 16 with W/L = 32 cascodes, and the gates are wider. At ss_hot with vp = 1.2 V the units keep 0.25 V and the cascodes 0.2 V.

**pfet_01v8_lvt at L = 0.15.** The PDK has no pfet_01v8_lvt model bin below L = 0.35, and ngspice stops with no valid model name. Every low-threshold pfet is L = 0.35 or longer.

**Unequal transmission-gate halves.** With a W = 16, L = 0.35 pfet beside a W = 4, L = 0.15 nfet, the net gate charge kicked v_pref by 78 mV p-p and vp by 6.6 mV p-p in the locked pattern. Equal halves reduced that to 29 mV and 3.6 mV.

**False DC solutions in the testbench.** At default tolerances a DC sweep at ff_cold converged to false points (about 94 mA through the forcing source), and an operating point at code 15 landed on a state with v_pref at 4.1 V. Tighter tolerances fixed that sweep once but not on a later run. The bench now ramps vp slowly in a transient instead of sweeping it, measures codes 1, 5 and 15 from a transient that steps the code, and reports ramp_ok. Both transients use gear, because trap rings on the 1 Ohm forcing node at long time steps. Note that a constant level given as a pulse with a short period still places a breakpoint at every edge, which made the first ramp 100 times slower, so the held levels use a period of 2 s.
