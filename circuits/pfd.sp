* phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vddd vssd

* set up on the ref edge
xmpu1 ustackp rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge has half a period
xmpu2 xu ref ustackp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only, its threshold does not move the zero
xmnu1 xu rst vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for matching, wide because reset-loop nfet edges vary most over corners
xmpu3 yu xu vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ ends the pulse, long because short pfets match worst
xmnu2 yu ref ustackn vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.225 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ clocked, 4.5/0.225 matches better at the same drive
xmnu3 ustackn xu vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ wider so the longer clocked nfet still pulls yu fast
cw_ustackp ustackp vssd 0.5f
cw_xu xu vssd 1f
cw_yu yu vssd 2f
cw_ustackn ustackn vssd 0.5f

* set dn on the fb edge
xmpd1 dstackp rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the ref side
xmpd2 xd fb dstackp vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the ref side
xmnd1 xd rst vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the ref side
xmpd3 yd xd vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ mirror of the ref side
xmnd2 yd fb dstackn vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.225 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ mirror of the ref side
xmnd3 dstackn xd vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ mirror of the ref side
cw_dstackp dstackp vssd 0.5f
cw_xd xd vssd 1f
cw_yd yd vssd 2f
cw_dstackn dstackn vssd 0.5f

* tap the states for reset
* The reset delay is built from gate delays carried mostly by pfet rising edges. A poly
* resistor and MIM delay varied more over the corners than the gates did.
xmnu11 upset yu vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small load on yu
xmpu11 upset yu vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pfet edge carries part of the reset delay
xmnd11 dnset yd vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of upset
xmpd11 dnset yd vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of upset
cw_upset upset vssd 1f
cw_dnset dnset vssd 1f

* detect both set
xmnr1 bothb upset rsumstack vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide so the nfet edge stays short
xmnr2 rsumstack dnset vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide so the nfet edge stays short
xmpr1 bothb upset vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit
xmpr2 bothb dnset vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit
cw_rsumstack rsumstack vssd 0.5f
cw_bothb bothb vssd 1f

* drive reset, hold it while disabled
xmpr6 rst bothb vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sets most of the reset delay, widened for the larger set devices
xmpr7 rst en vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ holds reset while disabled
xmnr6 rst bothb rststack vssd sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, twice the unit
xmnr7 rststack en vssd vssd sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, twice the unit
cw_rststack rststack vssd 0.5f
cw_rst rst vssd 3f

* drive up and upb
xmnu4 upinv yu vssd vssd sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ inverting branch, half again the old width for matching
xmpu4 upinv yu vddd vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ inverting branch, half again the old width for matching
xmnu5 uppass vddd yu vssd sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ pass branch, sized to the inverter delay
xmpu5 uppass vssd yu vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ pass branch, sized to the inverter delay
xmnu6 uppass upinv vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple, long so its mismatch barely moves the edges
xmpu6 uppass upinv vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple, long so its mismatch barely moves the edges
xmnu7 upinv uppass vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple, long so its mismatch barely moves the edges
xmpu7 upinv uppass vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple, long so its mismatch barely moves the edges
xmnu8 up uppass vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 20 fF of pump switches
xmpu8 up uppass vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 20 fF of pump switches
xmnu9 upb upinv vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 20 fF of pump switches
xmpu9 upb upinv vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 20 fF of pump switches
cw_upinv upinv vssd 1f
cw_uppass uppass vssd 1f

* drive dn and dnb
xmnd4 dninv yd vssd vssd sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ mirror of the up outputs
xmpd4 dninv yd vddd vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ mirror of the up outputs
xmnd5 dnpass vddd yd vssd sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ mirror of the up outputs
xmpd5 dnpass vssd yd vddd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ mirror of the up outputs
xmnd6 dnpass dninv vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the up outputs
xmpd6 dnpass dninv vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the up outputs
xmnd7 dninv dnpass vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the up outputs
xmpd7 dninv dnpass vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the up outputs
xmnd8 dn dnpass vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of the up outputs
xmpd8 dn dnpass vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the up outputs
xmnd9 dnb dninv vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of the up outputs
xmpd9 dnb dninv vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the up outputs
cw_dninv dninv vssd 1f
cw_dnpass dnpass vssd 1f

.ends pfd
