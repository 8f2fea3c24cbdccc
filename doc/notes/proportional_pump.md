# proportional_pump

The proportional pump is a current-steering charge pump with a 4-bit binary current code, and it holds the proportional loop filter. The 10 uA from the bias block ends in a cascoded pfet_01v8_lvt unit (W/L = 16) whose gate hangs on the cascode drain, so the ib node sits near 1.19 V at tt. Each bit of the source array is that unit and its cascode drawn with 1, 2, 4 or 8 fingers of 16 um. A unit copy feeds the nfet reference (W/L = 8/4 with an 8/1 low-threshold cascode), and the sink array is built from that cascoded unit with 1, 2, 4 or 8 fingers of 8 um. Each bit is switched at the unit gates: a pass device connects the gates to the reference while the bit is set, and a park device pulls them to the rail while it is clear, so no switch carries DC current.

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

The testbench is `benches/proportional_pump.sp`, run with the kit's models at the corner and the real bias block included. Currents are taken at code 8 with vp forced to 1.0 V, as the difference from the idle state. Mismatch is the worst of |Iup - Idn| over their mean while vp is ramped from 0.8 to 1.2 V in 4 us. The v_pref impedance is taken with the pump idle and vp free. The locked pattern is up and dn together for 250 ps at 50 MHz, and the pulse area is the 50 MHz component of vp expressed as the area of one pulse (the area that the reference spur estimate uses).

| Figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| Ip up, code 8 (uA) | 78.8 | 87.3 | 78.8 | 117.6 |
| Ip dn, code 8 (uA) | 79.4 | 88.0 | 79.4 | 117.5 |
| Worst mismatch, vp 0.8 to 1.2 V (%) | 1.38 | 1.63 | 1.25 | 0.34 |
| v_pref impedance at 0.4 MHz (Ohm) | 22 | 27 | 20 | 53 |
| v_pref impedance at 2 MHz (Ohm) | 45 | 60 | 35 | 65 |
| v_pref impedance at 10 MHz (Ohm) | 215 | 297 | 155 | 214 |
| v_pref shift, up held on (mV) | -0.15 | -0.54 | -0.04 | -1.29 |
| v_pref shift, dn held on (mV) | 0.01 | 0.24 | 0.00 | 0.40 |
| Locked pattern, pulse area (pV s) | 3.2 | 2.9 | 5.8 | 0.7 |
| Locked pattern, vp ripple (mV p-p) | 2.9 | 2.5 | 3.6 | 3.7 |
| Locked pattern, v_pref ripple (mV p-p) | 28 | 26 | 30 | 34 |
| 2 ns up pulses, v_pref ripple (mV p-p) | 54 | 61 | 49 | 64 |

At tt the code steps are linear: up 9.86, 49.3, 78.8 and 147.4 uA at codes 1, 5, 8 and 15 (dn 9.93, 49.6, 79.4 and 148.8 uA). The bench also runs once at ss_cold and at ff_hot with 1.71 V. The worst mismatch there is 2.03% (ss_cold, Ip = 53 uA) and 1.17% (ff_hot at 1.71 V, Ip = 114 uA).

With up held on, vp stops at about 1.57 V (tt) instead of v_pref + Ip R = 1.64 V, because the source array runs out of headroom. The v_pref shift is small in that state, because the idle sink current still returns through v_pref.

### Charge per unit skew

The bench also drives up and dn as the PFD does, both ending together 200 ps after the later one rises, with the later one 0, 5 or 10 ps behind, and integrates the current into vp over the second of two 20 ns cycles with vp forced to 1.0 V. `ip_incremental_ua` is the slope of a line through the five charges, printed beside `ip_static_ua` (the mean of the up and dn currents). A run at tt (code 8, `signoff sim` on a configuration that holds this bench at tt, 95 CPU-seconds for the whole bench) gave:

| Skew, fb late (ps) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| Charge into vp (fC) | -3.160 | -2.556 | -1.951 | -1.486 | -1.019 |

| Figure (tt, code 8) | Value |
|---|---|
| `ip_static_ua` | 79.09 uA |
| `ip_incremental_ua` | 107.04 uA |
| `ip_incremental_ratio` | 1.35 |

The loop uses the slope that the model fit measures with the PFD driving the pumps (model fit notes, Pump gains), 1.45 to 1.63 times the static current at code 5 over the sign-off corners. The other corners have not been run with these transients.

## Limitations

- Ip follows the bias current, so it spans about 53 uA (ss_cold) to 118 uA (ff_hot) at code 8. Ip R varies only with absolute temperature, because R and the bias resistor are the same material.
- At ff_hot the code 1 currents differ by 5.3% (15.6 uA up, 14.8 uA dn at vp = 1.0 V). The difference is below 1% from code 5 up, and the cause has not been traced.
- The edges of up and dn kick v_pref by about 30 mV for about 1 ns, and longer up pulses move it by up to 70 mV. vp sees this only through R and Cr.

## Design failures

**Code switches in the source path.** The first array switched each bit with a device in series with its unit sources. At 80 uA the drop across the code switch came straight off the unit Vgs, and the currents fell to 66 uA (up) and 72 uA (dn). The bits are now switched at the unit gates, where the switches carry no DC current.

**Mismatch near the limit without cascodes.** With plain L = 2 units, copy errors from unequal Vds gave 4.6% mismatch at tt over 0.8 to 1.2 V. Every unit, including both references, now has a cascode. The tt figure is 1.4%.

**Source array out of headroom at ss_hot.** The first cascoded pfet units (W/L = 4) ran at about 0.3 V of overdrive, and the W = 4 transmission gate dropped 170 mV at 90 uA. At ss_hot with vp = 1.2 V the up current fell by 10%. The units are now W/L = 16 with W/L = 32 cascodes, and the gates are wider. At ss_hot with vp = 1.2 V the units keep 0.25 V and the cascodes 0.2 V.

**pfet_01v8_lvt at L = 0.15.** The PDK has no pfet_01v8_lvt model bin below L = 0.35, and ngspice stops with no valid model name. Every low-threshold pfet is L = 0.35 or longer.

**Unequal transmission-gate halves.** With a W = 16, L = 0.35 pfet beside a W = 4, L = 0.15 nfet, the net gate charge kicked v_pref by 78 mV p-p and vp by 6.6 mV p-p in the locked pattern. Equal halves reduced that to 29 mV and 3.6 mV.

**False DC solutions in the testbench.** At default tolerances a DC sweep at ff_cold converged to false points (about 94 mA through the forcing source), and an operating point at code 15 landed on a state with v_pref at 4.1 V. Tighter tolerances fixed that sweep once but not on a later run. The bench now ramps vp slowly in a transient instead of sweeping it, measures codes 1, 5 and 15 from a transient that steps the code, and reports ramp_ok. Both transients use gear, because trap rings on the 1 Ohm forcing node at long time steps. Note that a constant level given as a pulse with a short period still places a breakpoint at every edge, which made the first ramp 100 times slower, so the held levels use a period of 2 s. After the unit arrays were merged, the first operating point at ff_cold settled on another false state (v_pref at -1.9 V, 93 mA through the forcing source). The bench now skips gmin stepping, which finds the right point at all six corners with the merged arrays.

**Closed loop too slow to simulate.** Every 10 uA unit and its cascode was a separate instance, 102 MOSFETs in the pump out of about 1100 in the loop. The BSIM4 model costs about the same per instance and Newton iteration whatever the device size, so the arrays set a large part of the loop run time. Each bit is now one unit device and one cascode with a finger per unit, and the pump has 58 instances. The models choose the bin from the total width but evaluate it at the finger width, and only the bin for widths of 7 um and up holds both, so every multi-finger device must have fingers of at least 7 um. The pfet fingers were already 16 um. The nfet unit (W/L = 4/2) and its cascode (4/0.5) were redrawn as 8/4 and 8/1, in the reference as well as the array. The code currents moved by less than 0.5% and the mismatch by less than 0.1 percentage point at every corner. The locked-pattern pulse area changed more (3.2 instead of 5.4 pV s at tt, 2.9 instead of 0.9 pV s at ss_hot), and the worst case fell from 7.3 to 5.8 pV s.
