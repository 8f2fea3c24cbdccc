* edge-order sampler
.subckt saff ref fb q qb vddd vssd

* arbitrate the first edge
xmarp1 arbref ref vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.3 on both sides, matching sets the zero
xmarp2 arbref arbfb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size on both sides
xmarn1 arbref arbfb arbrefstack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gain, second in the zero's spread
xmarn2 arbrefstack ref vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ request at the rail end, its threshold moves the zero most
xmafp1 arbfb fb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ref side
xmafp2 arbfb arbref vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ref side
xmafn1 arbfb arbref arbfbstack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ref side
xmafn2 arbfbstack fb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ref side
cw_arbref arbref vssd 1.5f
cw_arbfb arbfb vssd 1.5f
cw_arbrefstack arbrefstack vssd 0.5f
cw_arbfbstack arbfbstack vssd 0.5f

* detect both edges high
* Two NAND gates with swapped inputs share one output, so ref and fb see exactly the same load.
xmsp1 bothb ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmsp2 bothb fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmsp3 bothb fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmsp4 bothb ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmsn1 bothb ref bothstack1 vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two stacks in parallel
xmsn2 bothstack1 fb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two stacks in parallel
xmsn3 bothb fb bothstack2 vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swapped copy of the stack above
xmsn4 bothstack2 ref vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swapped copy of the stack above
cw_bothb bothb vssd 1f
cw_bothstack1 bothstack1 vssd 0.5f
cw_bothstack2 bothstack2 vssd 0.5f

* delay the strobe
xmdn1 strobe1 bothb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xmdp1 strobe1 bothb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xmdn2 strobe2 strobe1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xmdp2 strobe2 strobe1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xmdn3 strobe3 strobe2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xmdp3 strobe3 strobe2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xmdn4 strobe4 strobe3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xmdp4 strobe4 strobe3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xmdn5 strobe strobe4 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four precharge gates
xmdp5 strobe strobe4 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates
cw_strobe1 strobe1 vssd 0.5f
cw_strobe2 strobe2 vssd 0.5f
cw_strobe3 strobe3 vssd 0.5f
cw_strobe4 strobe4 vssd 0.5f
cw_strobe strobe vssd 2f

* sample the arbiter
xmtail tail strobe vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice an input device
xmin1 setsrc arbref tail vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail-to-rail input, offset is irrelevant
xmin2 resetsrc arbfb tail vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail-to-rail input, offset is irrelevant
xmln1 setb resetb setsrc vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the input pair
xmln2 resetb setb resetsrc vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the input pair
xmlp1 setb resetb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side
xmlp2 resetb setb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side
xmpp1 setb strobe vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within a gate delay
xmpp2 resetb strobe vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within a gate delay
xmpp3 setsrc strobe vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the inner nodes, minimum
xmpp4 resetsrc strobe vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the inner nodes, minimum
cw_tail tail vssd 0.5f
cw_setsrc setsrc vssd 0.5f
cw_resetsrc resetsrc vssd 0.5f
cw_setb setb vssd 1f
cw_resetb resetb vssd 1f

* hold the decision
xmqp1 q setb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input
xmqp2 q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input
xmqn1 q setb qstack vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the unit
xmqn2 qstack qb vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the unit
xmbp1 qb resetb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q
xmbp2 qb q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q
xmbn1 qb resetb qbstack vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q
xmbn2 qbstack q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of q
cw_qstack qstack vssd 0.5f
cw_qbstack qbstack vssd 0.5f

.ends saff
