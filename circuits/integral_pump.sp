* integral pump
.subckt integral_pump up upb dn dnb code3 code2 code1 code0 ib preset v_preset vi i_trim vdda vssa

* bias input
* Every pfet unit is one 8 um finger. The kit selects the model bin from the total width, so narrower fingers would be evaluated outside their bin.
xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ ten 1 uA units, low overdrive keeps ib above 0.6 V

* code current units
xmc0 c0d ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 1 uA
xmc1 c1d ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units
xmc2 c2d ib vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four units
xmc3 c3d ib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=2.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ eight units

* code switches
xsc0 c0d code0 nref vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low threshold, because nref sits near 0.8 V at ss cold
xsc1 c1d code1 nref vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low threshold, because nref sits near 0.8 V at ss cold
xsc2 c2d code2 nref vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low threshold, because nref sits near 0.8 V at ss cold
xsc3 c3d code3 nref vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low threshold, because nref sits near 0.8 V at ss cold

* pump reference mirror
xmnr nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=3.6 nf=1 ad=2.09 as=2.09 pd=15 ps=15 $ low overdrive for code switch headroom at ss cold, long for low output conductance
xmnp pref nref vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=3.6 nf=1 ad=2.09 as=2.09 pd=15 ps=15 $ matches xmnr, feeds the up mirror
* The dummy switch puts the up diode's drain where pu sits, so both see the same drain voltage.
xmpr pdrain pref vdda vdda sky130_fd_pr__pfet_01v8 w=28.8 l=1.8 nf=1 ad=8.35 as=8.35 pd=58.2 ps=58.2 $ low overdrive keeps the up source saturated at vi 1.25 V
xsur pref vssa pdrain vdda sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the on up switch
xmtr i_trim nref vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=3.6 nf=1 ad=2.09 as=2.09 pd=15 ps=15 $ 1:1 copy of Ii for the trim DAC

* output current sources
xmup pu pref vdda vdda sky130_fd_pr__pfet_01v8 w=28.8 l=1.8 nf=1 ad=8.35 as=8.35 pd=58.2 ps=58.2 $ 1:1 with xmpr
xmdn nd nref vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=3.6 nf=1 ad=2.09 as=2.09 pd=15 ps=15 $ 1:1 with xmnr

* steering switches
xsu1 vi gu_on pu vdda sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 um length for low off leakage
xsu2 vbuf gu_off pu vdda sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xsu1 so pu does not move when steered
xsd1 vi gd_on nd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um length for low off leakage
xsd2 vbuf gd_off nd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsd1 so nd does not move when steered

* switch drive
* Preset steers both currents into vbuf, so the sources keep running and vi sees no pump current.
xinp presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xipp presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n width for mobility
xgu1n1 gu_on up gu_on_s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair doubled
xgu1n2 gu_on_s presetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair doubled
xgu1p1 gu_on up vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the 20 fF switch gate in about 50 ps
xgu1p2 gu_on presetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the 20 fF switch gate in about 50 ps
xgu2p1 gu_off_s upb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair doubled
xgu2p2 gu_off preset gu_off_s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair doubled
xgu2n1 gu_off upb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgu2n2 gu_off preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgd1p1 gd_on_s dnb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair doubled
xgd1p2 gd_on preset gd_on_s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair doubled
xgd1n1 gd_on dnb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgd1n2 gd_on preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgd2n1 gd_off dn gd_off_s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair doubled
xgd2n2 gd_off_s presetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair doubled
xgd2p1 gd_off dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the gu_on gate
xgd2p2 gd_off presetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the gu_on gate

* follower bias
xmfb ntail_g ib vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ twenty units, 20 uA
xmfd ntail_g ntail_g vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low overdrive leaves tail headroom at vi 0.75 V

* follower
* The follower keeps the idle side of each switch at vi, so no charge is shared when a switch closes.
xmft ftail ntail_g vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 uA tail covers a 15 uA step
xmfin fmir vi ftail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low threshold for common mode down to 0.75 V
xmfip vbuf vbuf ftail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xmfin
xmfln fmir fmir vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, 1.2 um for gain
xmflp vbuf fmir vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmfln
xcbuf vssa vbuf vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=9 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6 $ 0.5 pF holds vbuf through the switch edges

* preset switch
* Low-threshold devices are used because both halves of a standard gate sit near threshold at 1 V at ss cold. When off, each gate is at least 0.75 V beyond its source, so they still leak little.
xspn vi preset v_preset vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 um length for low off leakage
xspp vi presetb v_preset vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ twice the nfet for mobility

* integrating capacitor
xcint vssa vi vssa vssa sky130_fd_pr__nfet_01v8 w=66 l=15 nf=4 ad=9.57 as=14.36 pd=67.16 ps=100.7 $ 7.5 pF in inversion

* wire loads
cw_c0d c0d vssa 1f
cw_c1d c1d vssa 1f
cw_c2d c2d vssa 1f
cw_c3d c3d vssa 1f
cw_nref nref vssa 3f
cw_pref pref vssa 2f
cw_pdrain pdrain vssa 0.5f
cw_pu pu vssa 1f
cw_nd nd vssa 1f
cw_vbuf vbuf vssa 3f
cw_presetb presetb vssa 2f
cw_gu_on gu_on vssa 1f
cw_gu_on_s gu_on_s vssa 0.5f
cw_gu_off gu_off vssa 1f
cw_gu_off_s gu_off_s vssa 0.5f
cw_gd_on gd_on vssa 1f
cw_gd_on_s gd_on_s vssa 0.5f
cw_gd_off gd_off vssa 1f
cw_gd_off_s gd_off_s vssa 0.5f
cw_ntail_g ntail_g vssa 1f
cw_ftail ftail vssa 1f
cw_fmir fmir vssa 1f
.ends
