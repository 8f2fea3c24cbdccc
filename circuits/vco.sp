* differential ring oscillator

.subckt vco vp vi band3 band2 band1 band0 ib outp outn vdda vssa

* bias mirror
xmdiode ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ diode for the 10 uA from bias, L 0.5 um for matching and low flicker; 3.2 um rather than 4 um gives each tail 1.25 times the current, which the ring needs for gain at ff_cold

* tail gate filter
xrfilter ib tailbias vssa sky130_fd_pr__res_xhigh_po_0p35 l=13.7 $ about 100 kOhm at tt against some 6 pF of tail gates, a pole near 230 kHz inside the loop bandwidth; longer cuts jitter further but leaves the tails unsettled when the band search starts 5.12 us after enable

* band inverters for the tail steps
xminv2n band2b band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xminv2p band2b band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input
xminv3n band3b band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xminv3p band3b band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static input

* stage 1 (inputs crossed to close the ring)
xmt1 tail1 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=16 ad=52.2 as=58.73 pd=364.6 ps=410.2 $ 90x the diode, near 0.8 mA a stage, in 22.5 um fingers to keep the drawn ring small to simulate
xma1 added1 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=4 ad=13.05 as=19.58 pd=91.16 ps=136.7 $ 22.5x the diode, added when band2 is set
xmas1 tail1 band2b added1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 0.1 V drop at the added current
xme1 extra1 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=8 ad=26.1 as=32.63 pd=182.3 ps=227.9 $ 45x the diode, added when band3 is set
xmes1 tail1 band3b extra1 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ under 0.1 V drop at the added current
xmi1p s1p outp tail1 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ minimum L for speed; 72 um rather than 96 um, because the drawn ring carries about 60 fF of wiring on each node
xmi1n s1n outn tail1 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ matches the other input
xmp1p s1p vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv1p s1p vi dv1p vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv1p dv1p vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx1p s1p s1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr1p s1p vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki
xmp1n s1n vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv1n s1n vi dv1n vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv1n dv1n vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx1n s1n s1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr1n s1n vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki

* stage 1 band bank
xcp10 s1p bp10 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xcn10 s1n bn10 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xms10 bp10 band0 bn10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp10 bp10 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp10 bp10 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn10 bn10 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn10 bn10 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp11 s1p bp11 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xcn11 s1n bn11 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xms11 bp11 band1 bn11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp11 bp11 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp11 bp11 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn11 bn11 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn11 bn11 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp12 s1p bp12 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xcn12 s1n bn12 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xms12 bp12 band2 bn12 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp12 bp12 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp12 bp12 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn12 bn12 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn12 bn12 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp13 s1p bp13 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xcn13 s1n bn13 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xms13 bp13 band3 bn13 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp13 bp13 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp13 bp13 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn13 bn13 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn13 bn13 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on

* stage 2
xmt2 tail2 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=16 ad=52.2 as=58.73 pd=364.6 ps=410.2 $ 90x the diode, near 0.8 mA a stage, in 22.5 um fingers to keep the drawn ring small to simulate
xma2 added2 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=4 ad=13.05 as=19.58 pd=91.16 ps=136.7 $ 22.5x the diode, added when band2 is set
xmas2 tail2 band2b added2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 0.1 V drop at the added current
xme2 extra2 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=8 ad=26.1 as=32.63 pd=182.3 ps=227.9 $ 45x the diode, added when band3 is set
xmes2 tail2 band3b extra2 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ under 0.1 V drop at the added current
xmi2p s2p s1n tail2 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ minimum L for speed; 72 um rather than 96 um, because the drawn ring carries about 60 fF of wiring on each node
xmi2n s2n s1p tail2 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ matches the other input
xmp2p s2p vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv2p s2p vi dv2p vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv2p dv2p vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx2p s2p s2n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr2p s2p vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki
xmp2n s2n vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv2n s2n vi dv2n vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv2n dv2n vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx2n s2n s2p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr2n s2n vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki

* stage 2 band bank
xcp20 s2p bp20 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xcn20 s2n bn20 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xms20 bp20 band0 bn20 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp20 bp20 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp20 bp20 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn20 bn20 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn20 bn20 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp21 s2p bp21 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xcn21 s2n bn21 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xms21 bp21 band1 bn21 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp21 bp21 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp21 bp21 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn21 bn21 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn21 bn21 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp22 s2p bp22 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xcn22 s2n bn22 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xms22 bp22 band2 bn22 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp22 bp22 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp22 bp22 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn22 bn22 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn22 bn22 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp23 s2p bp23 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xcn23 s2n bn23 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xms23 bp23 band3 bn23 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp23 bp23 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp23 bp23 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn23 bn23 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn23 bn23 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on

* stage 3
xmt3 tail3 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=16 ad=52.2 as=58.73 pd=364.6 ps=410.2 $ 90x the diode, near 0.8 mA a stage, in 22.5 um fingers to keep the drawn ring small to simulate
xma3 added3 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=4 ad=13.05 as=19.58 pd=91.16 ps=136.7 $ 22.5x the diode, added when band2 is set
xmas3 tail3 band2b added3 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 0.1 V drop at the added current
xme3 extra3 tailbias vdda vdda sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=8 ad=26.1 as=32.63 pd=182.3 ps=227.9 $ 45x the diode, added when band3 is set
xmes3 tail3 band3b extra3 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ under 0.1 V drop at the added current
xmi3p outp s2n tail3 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ minimum L for speed; 72 um rather than 96 um, because the drawn ring carries about 60 fF of wiring on each node
xmi3n outn s2p tail3 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ matches the other input
xmp3p outp vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv3p outp vi dv3p vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv3p dv3p vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx3p outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr3p outp vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki
xmp3n outn vp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.35 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ proportional load, Kp about half of Ki
xmv3n outn vi dv3n vssa sky130_fd_pr__nfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56 $ integral load, lvt so it still conducts at vi = 0.75 V; four times the old 2.3 um, so that its source resistor sets its conductance at the top of vi
xrv3n dv3n vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=0.7 $ about 0.9 kOhm at ff_cold; caps the integral load's conductance, which would otherwise stop the ring at ff_cold with vi at 1.25 V and above
xmx3n outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, conducts only near the top of the swing
xr3n outn vssa vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.55 $ fixed 2.3 kOhm share of the load dilutes Kp and Ki

* stage 3 band bank
xcp30 outp bp30 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xcn30 outn bn30 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 1 unit, 43 fF
xms30 bp30 band0 bn30 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp30 bp30 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp30 bp30 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn30 bn30 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn30 bn30 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp31 outp bp31 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xcn31 outn bn31 sky130_fd_pr__cap_mim_m3_1 w=6.426 l=6.426 $ 2 units, 86 fF
xms31 bp31 band1 bn31 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp31 bp31 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp31 bp31 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn31 bn31 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn31 bn31 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp32 outp bp32 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xcn32 outn bn32 sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15 $ 4 units, 173 fF
xms32 bp32 band2 bn32 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp32 bp32 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp32 bp32 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn32 bn32 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn32 bn32 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xcp33 outp bp33 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xcn33 outn bn33 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 8 units, 346 fF
xms33 bp33 band3 bn33 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ scales with the bit at half the first size, which cuts each plate's load on the ring while the bit is off
xmgp33 bp33 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhp33 bp33 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on
xmgn33 bn33 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the plate at vssa while the bit is on
xmhn33 bn33 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate at vdda while the bit is off, near 250 kOhm at tt, under 5 uS on the ring; its on channel adds about 7 fF to the plate, which the top band steps count on

.ends vco
