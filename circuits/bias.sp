* bearclk bias
.subckt bias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa

* enable inverter
xmi1 enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, static load
xmi2 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter, static load

* beta multiplier core
xmp1 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold leaves headroom for the nfet pair, 2 um for mirror accuracy
xmp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmp1
xmn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ W/L = 40 keeps the pair in weak inversion, so the current follows T/R rather than 1/(mu R^2)
xmn2 vbp vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ K = 4
xrs nsrc vssa vssa sky130_fd_pr__res_xhigh_po_0p69 l=1.65 $ n Vt ln 4 across it sets 10 uA per branch
cw_vbn vbn vssa 10f
cw_vbp vbp vssa 5f
cw_nsrc nsrc vssa 2f

* unit nfet reference
xmu1 vbu vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy
xmu2 vbu vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 0.13 V overdrive at 10 uA, all nfet mirrors hang on it
cw_vbu vbu vssa 10f
xmd6 vbu enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* start-up
xms1 su enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long so it draws little once running
xms2 su vbu vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses the unit reference, which sits higher than the weak-inversion vbn, and overpowers xms1
xms3 vbp su vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks both gates out of the zero-current state
xms4 su enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start-up off while disabled
cw_su su vssa 1f
cw_enb enb vssa 3f

* power down
xmd1 vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmd2 vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmd3 vcas enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xmd4 gp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmd5 v_pref enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to keep its leakage off v_pref

* cascode bias
xmc1 vcas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy
xmc2 vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the unit W/L, so vcas is about two overdrives above a threshold
cw_vcas vcas vssa 8f

* current outputs
xmo1 ib_pp vcas c1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold cascode keeps the current flat down to 0.5 V
xmo1m c1 vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmu2
xmo2 ib_ip vcas c2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold cascode keeps the current flat down to 0.5 V
xmo2m c2 vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmu2
xmo3 ib_rep vcas c3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold cascode keeps the current flat down to 0.5 V
xmo3m c3 vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmu2
xmo4 ib_vco vcas c4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold cascode keeps the current flat down to 0.5 V
xmo4m c4 vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmu2
xmo5 ib_buf vcas c5 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold cascode keeps the current flat down to 0.5 V
xmo5m c5 vbu vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmu2
cw_c1 c1 vssa 0.5f
cw_c2 c2 vssa 0.5f
cw_c3 c3 vssa 0.5f
cw_c4 c4 vssa 0.5f
cw_c5 c5 vssa 0.5f

* reference divider
xmdv dtop enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide so its drop stays under 0.5% of the divider
xrd1 dtop d1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit, 4 units above the tap
xrd2 d1 d2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd3 d2 d3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd4 d3 vref vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd5 vref d5 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit, 5 units below the tap give 5/9 of vdda
xrd6 d5 d6 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd7 d6 d7 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd8 d7 d8 vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xrd9 d8 vssa vssa sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kOhm unit
xcref vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF filters the divider noise near 700 kHz
cw_dtop dtop vssa 1f
cw_d1 d1 vssa 1f
cw_d2 d2 vssa 1f
cw_d3 d3 vssa 1f
cw_vref vref vssa 3f
cw_d5 d5 vssa 1f
cw_d6 d6 vssa 1f
cw_d7 d7 vssa 1f
cw_d8 d8 vssa 1f

* follower input stage
xmt tail vbu vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the unit width, about 20 uA tail, accuracy not needed
xmi3 dl v_pref tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um length for offset
xmi4 gp vref tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmi3
xml1 dl dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, its gate level sets the output stage current
xml2 gp dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xml1
cw_tail tail vssa 2f
cw_dl dl vssa 2f
cw_gp gp vssa 3f

* push-pull output
xmpo v_pref gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 55 uA quiescent, sources well over 150 uA
xmps sns gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/8 sense copy of xmpo
xmns1 sns sns vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the sense current
xmns2 nd sns vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmns1
xmfx nd vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA from which the sense current is taken
xmnd nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries the remainder, 1/20 of xmno
xmno v_pref nd vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks up to 200 uA
xcc gp v_pref sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF Miller capacitor, about 60 MHz unity gain
xrd v_pref vdec vssa sky130_fd_pr__res_xhigh_po_2p85 l=0.77 $ 600 Ohm damps the follower inductive output against xcd
xcd vdec vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF holds v_pref through fast steps of the pump current
cw_vdec vdec vssa 2f
cw_sns sns vssa 1f
cw_nd nd vssa 2f

* preset output
xrps v_pref v_preset vssa sky130_fd_pr__res_xhigh_po_0p69 l=3.1 $ 10 kOhm keeps preset transients off v_pref
xcps v_preset vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF holds v_preset while vi is preset

.ends bias
