* phase-window detector
.subckt lock_detect up dn en flag vddd vssd

* buffer the pulses
* Small inverters keep the load on up and dn to about 1.5 fF, so the pfd's up and upb stay matched.
xmnui ui up vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ timed fall, above minimum for matching
xmpui ui up vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edge not timed
xmndi di dn vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of ui
xmpdi di dn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of ui
cw_ui ui vssd 0.5f
cw_di di vssd 0.5f

* detect both pulses high
* Two NOR gates with swapped inputs share one output, so the later edge takes the same path from either side.
xmbp1 bothstack1 ui vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, wide for a fast timed rise
xmbp2 both di bothstack1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, wide for a fast timed rise
xmbp3 bothstack2 di vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ swapped copy of the pair above
xmbp4 both ui bothstack2 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ swapped copy of the pair above
xmbn1 both ui vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmbn2 both di vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmbn3 both di vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
xmbn4 both ui vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four in parallel
cw_both both vssd 1f
cw_bothstack1 bothstack1 vssd 0.5f
cw_bothstack2 bothstack2 vssd 0.5f

* detect either pulse high
* The swapped stacks give ui and di the same load and the same path here too.
xmap1 any ui vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ timed rise, fast into the delay
xmap2 any di vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ timed rise, fast into the delay
xman1 any ui anystack1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its slow fall holds ck
xman2 anystack1 di vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its slow fall holds ck
xman3 any di anystack2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swapped copy of the stack above
xman4 anystack2 ui vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swapped copy of the stack above
cw_any any vssd 1f
cw_anystack1 anystack1 vssd 0.5f
cw_anystack2 anystack2 vssd 0.5f

* delay the first edge by the window
* Only the rising edge of late is timed. Most of its delay is carried by a long pfet's rising edge,
* because pfet rising edges moved least over the corners in the pfd.
xmnw1 window1 any vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast timed fall
xmpw1 window1 any vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edge not timed
xmnw2 window2 window1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edge not timed
xmpw2 window2 window1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, slow timed rise
xmnw3 window3 window2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast timed fall
xmpw3 window3 window2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edge not timed
xmnw4 late window3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, edge not timed
xmpw4 late window3 vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fast timed rise into the master
cw_window1 window1 vssd 0.5f
cw_window2 window2 vssd 0.5f
cw_window3 window3 vssd 0.5f
cw_late late vssd 0.5f

* make the sampling clock
* ck rises with both and is held by any and itself until any falls after the pfd's reset. The reset
* alone ends both within 160 ps at ss_hot, too soon for the slave latch to settle.
xmcn1 ckb both vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampling edge, slow so the window rests on the long pfet
xmcn2 ckb any ckstack vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds ckb low
xmcn3 ckstack ck vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds ckb low
xmcp1 ckpull both vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ release edge
xmcp2 ckb any ckpull vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ release edge
xmcp3 ckb ck ckpull vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ release edge
xmnck ck ckb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four pass gates and the hold
xmpck ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four pass gates and the hold
cw_ckstack ckstack vssd 0.5f
cw_ckpull ckpull vssd 0.5f
cw_ckb ckb vssd 1f
cw_ck ck vssd 1f

* sample late on the later edge
* The master is open while ck is low and the slave while ck is high.
xmnm1 master ckb late vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmpm1 master ck late vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmnm2 masterb master vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmpm2 masterb master vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmnm3 masterkeep masterb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmpm3 masterkeep masterb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmnm4 master ck masterkeep vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmpm4 master ckb masterkeep vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
cw_master master vssd 0.5f
cw_masterb masterb vssd 0.5f
cw_masterkeep masterkeep vssd 0.5f

* hold the decision, clear it while disabled
* The flag's own driver closes the slave loop, so en low clears it through flagb.
xmns1 slave ck masterkeep vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmps1 slave ckb masterkeep vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmps2 flagb slave vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmps3 flagb en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmns2 flagb slave flagstack vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pair
xmns3 flagstack en vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pair
xmnf flag flagb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the route to the logic
xmpf flag flagb vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the route to the logic
xmns5 slave ckb flag vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xmps5 slave ck flag vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
cw_slave slave vssd 0.5f
cw_flagb flagb vssd 1f
cw_flagstack flagstack vssd 0.5f

.ends lock_detect
