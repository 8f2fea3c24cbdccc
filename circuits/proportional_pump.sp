* proportional pump
.subckt proportional_pump up upb dn dnb code3 code2 code1 code0 ib v_pref vp vdda vssa

* code inverters
xic0p cb0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xic0n cb0 code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xic1p cb1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xic1n cb1 code1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xic2p cb2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xic2n cb2 code2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xic3p cb3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xic3n cb3 code3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
cw_cb0 cb0 vssa 2f
cw_cb1 cb1 vssa 2f
cw_cb2 cb2 vssa 2f
cw_cb3 cb3 vssa 2f

* source reference
xmd pr0 ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, W/L = 16 keeps its overdrive near 0.15 V for headroom at vp = 1.2 V
xmdc ib vcp pr0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, the unit gate hangs on its drain
cw_pr0 pr0 vssa 1f

* cascode bias
xmvc vcn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit copy, accuracy not needed
xmvcn vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the sink unit W/L, so vcn is about two overdrives above a threshold
xmvp vcp vcn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the vcn current without a loop through nbias
xmvpp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the source unit W/L, so the units keep about 0.25 V
cw_vcn vcn vssa 5f
cw_vcp vcp vssa 10f

* sink reference
xmr pr1 ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit copy
xmrc nbias vcp pr1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode
xmrnc nbias vcn nr0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink cascode, low threshold for compliance at vp = 0.8 V, 8 um so the fingered copies share its model bin
xmrn nr0 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, W/L = 2 at 8 um width so the fingered copies share its model bin
cw_pr1 pr1 vssa 1f
cw_nbias nbias vssa 10f
cw_nr0 nr0 vssa 1f

* source array
xgp0 gp0 cb0 ib vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgu0 gp0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bit off
xsu0 ps0 gp0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, matches xmd
xsc0 pu vcp ps0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit cascode, matches xmdc
xgp1 gp1 cb1 ib vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgu1 gp1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bit off
xsu1 ps1 gp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 2 units of xmd as fingers
xsc1 pu vcp ps1 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 2 units of xmdc as fingers
xgp2 gp2 cb2 ib vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgu2 gp2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bit off
xsu2 ps2 gp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 4 units of xmd as fingers
xsc2 pu vcp ps2 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 4 units of xmdc as fingers
xgp3 gp3 cb3 ib vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgu3 gp3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bit off
xsu3 ps3 gp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ 8 units of xmd as fingers
xsc3 pu vcp ps3 vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ 8 units of xmdc as fingers
cw_gp0 gp0 vssa 2f
cw_ps0 ps0 vssa 1f
cw_gp1 gp1 vssa 3f
cw_ps1 ps1 vssa 2f
cw_gp2 gp2 vssa 5f
cw_ps2 ps2 vssa 3f
cw_gp3 gp3 vssa 9f
cw_ps3 ps3 vssa 6f
cw_pu pu vssa 15f

* sink array
xgn0 gn0 code0 nbias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgd0 gn0 cb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the bit off
xsd0 ns0 gn0 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, matches xmrn
xsn0 pd vcn ns0 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode, matches xmrnc
xgn1 gn1 code1 nbias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgd1 gn1 cb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the bit off
xsd1 ns1 gn1 vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units of xmrn as fingers
xsn1 pd vcn ns1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units of xmrnc as fingers
xgn2 gn2 code2 nbias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgd2 gn2 cb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the bit off
xsd2 ns2 gn2 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units of xmrn as fingers
xsn2 pd vcn ns2 vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units of xmrnc as fingers
xgn3 gn3 code3 nbias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pass switch, carries no DC current
xgd3 gn3 cb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the bit off
xsd3 ns3 gn3 vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units of xmrn as fingers
xsn3 pd vcn ns3 vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units of xmrnc as fingers
cw_gn0 gn0 vssa 2f
cw_ns0 ns0 vssa 1f
cw_gn1 gn1 vssa 3f
cw_ns1 ns1 vssa 2f
cw_gn2 gn2 vssa 5f
cw_ns2 ns2 vssa 3f
cw_gn3 gn3 vssa 9f
cw_ns3 ns3 vssa 6f
cw_pd pd vssa 15f

* up steering
xupp pu upb vp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ transmission gate with equal halves, so their gate charge cancels
xupn pu up vp vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ transmission gate with equal halves, so their gate charge cancels
xudp pu up v_pref vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xupp, dumps the current into v_pref while idle
xudn pu upb v_pref vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xupn

* down steering
xdnn pd dn vp vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ transmission gate with equal halves, as for up
xdnp pd dnb vp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ transmission gate with equal halves, as for up
xddn pd dnb v_pref vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xdnn, pulls the current from v_pref while idle
xddp pd dn v_pref vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xdnp

* loop filter
xr1 v_pref r1 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32 $ 2 kOhm unit at small signal, four in series give R = 8 kOhm
xr2 r1 r2 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32 $ 2 kOhm unit
xr3 r2 r3 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32 $ 2 kOhm unit
xr4 r3 vp vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32 $ 2 kOhm unit
xcr vp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Cr = 2 pF sets fp near 10 MHz
cw_r1 r1 vssa 1f
cw_r2 r2 vssa 1f
cw_r3 r3 vssa 1f

.ends proportional_pump
