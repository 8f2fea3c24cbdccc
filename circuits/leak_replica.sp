* leakage replica
.subckt leak_replica vi ib en vdda vssa

* bias input
xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 10 uA, low overdrive keeps ib above 0.6 V
xmpt tail_d ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA for the servo tail
xsen tail_d en tail_g vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cuts the servo bias when en is low
xmtd tail_g tail_g vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=2.4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long for a quiet tail

* enable inverter
xien enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xiep enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n width for mobility

* low-pass copy of vi
* Keep the replica away from loop frequencies, because 50x its displacement current would cancel Cint.
xrf vi vf vssa sky130_fd_pr__res_xhigh_po_0p35 l=217 $ 1.6 MOhm with the 2 pF below gives 50 kHz
xcf vssa vf vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=15 nf=1 ad=5.07 as=5.07 pd=35.6 ps=35.6 $ 2 pF in inversion over the vi window

* replica node
* Minimum devices stand for the pump's steering and preset switches, which weighs those junctions 3 to 10 times too heavily. Their share of the total is small.
* One off unit of each output array stands for the array's own leakage.
xcr vssa vr vssa vssa sky130_fd_pr__nfet_01v8 w=1.32 l=15 nf=1 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ Cint/50, same length as Cint
xrsp vr vdda vf vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off up switch replica, same length as the pump's
xrsn vr vssa vf vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off dn switch replica, same length as the pump's
xrpp vr vdda vf vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off preset pfet replica, same type and length as the pump's
xrpn vr vssa vf vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off preset nfet replica, same type and length as the pump's
xrop vr vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=6 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ off unit of the 50x pfet array
xron vr vssa vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ off unit of the 50x nfet array

* servo amplifier
xmt ftail tail_g vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=2.4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 uA tail, 1:1 with xmtd
xmip fmir vf ftail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for common mode down to 0.75 V
xmin vo vr ftail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmip
xmlp fmir fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ low threshold lets vo reach 1.6 V for vi at 1.25 V
xmln vo fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches xmlp
xcvo vssa vo vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=9 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 0.4 pF slows the servo

* push-pull drive of the replica node
* Any standing current in the followers reaches vi through both 50x copies and cancels there, apart from mirror mismatch.
xfn pp vo vr vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.6 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sources into vr, low threshold for headroom
xfp nn vo vr vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.6 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sinks from vr, low threshold for headroom

* mirror inputs
* The pfet mirror is low threshold, so pp stays above vr at vi 1.25 V and the follower keeps its drain headroom.
xmpd pp pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=6 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ unit, 6 um to cut the array's off current
xmnd nn nn vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=3 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ unit, long for matching at low current

* disable clamps
xcpp pp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, because its off current would be copied 50x
xcnn nn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, because its off current would be copied 50x

* 50x pfet copy into vi
* Each unit is one 7.5 um finger. The kit selects the model bin from the total width, so a narrower finger in the 50-finger array would be evaluated outside its bin and the ratio would drift from 50.
xmop vi pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=375 l=6 nf=50 ad=54.38 as=56.55 pd=389.5 ps=405.1 $ fifty units of xmpd

* 50x nfet copy out of vi
xmon vi nn vssa vssa sky130_fd_pr__nfet_01v8 w=375 l=3 nf=50 ad=54.38 as=56.55 pd=389.5 ps=405.1 $ fifty units of xmnd

* wire loads
cw_tail_d tail_d vssa 0.5f
cw_tail_g tail_g vssa 1f
cw_enb enb vssa 1f
cw_vf vf vssa 2f
cw_vr vr vssa 1f
cw_ftail ftail vssa 0.5f
cw_fmir fmir vssa 0.5f
cw_vo vo vssa 1f
cw_pp pp vssa 20f
cw_nn nn vssa 20f
.ends
