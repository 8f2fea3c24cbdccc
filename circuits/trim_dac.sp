* trim dac
.subckt trim_dac vi code6 code5 code4 code3 code2 code1 code0 trial i_trim en vdda vssa

* reference diode and copies
xmp_ref i_trim i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=49 l=6 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ 7 fingers of the 7 um unit, Ii/7 a finger
xmp_copy vgn i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=6 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 units, 2Ii/7 into the nfet diode
xmp_bcas vcas i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit, Ii/7 cascode bias
xmp_bsplit vc2 i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit, Ii/7 splitter bias
xmn_ref cref vgn vssa vssa sky130_fd_pr__nfet_01v8 w=182 l=20 nf=26 ad=26.39 as=28.42 pd=189.54 ps=204.12 $ 26 fingers, Ii/91 a finger
xmn_ref_cas vgn vcas cref vssa sky130_fd_pr__nfet_01v8 w=91 l=1 nf=13 ad=14.21 as=14.21 pd=102.06 ps=102.06 $ 13 fingers of the segment cascode, puts the diode at the drain voltage of the segments
cw_vgn vgn vssa 40f
cw_cref cref vssa 10f

* bias diodes
xmn_bcas vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long narrow diode puts the cascode sources near 0.23 V at tt
xmn_bsplit vc2 vc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets t2 near 0.5 V at tt
xmn_bsplit_off vc2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stops the splitter while disabled
xmn_vcas_cap vssa vcas vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MOS capacitor, about 2 pF, holds vcas while the cascode gates charge
cw_vcas vcas vssa 30f
cw_vc2 vc2 vssa 80f

* segment sources
xmn_seg0 c0 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg1 c1 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg2 c2 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg3 c3 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
cw_c0 c0 vssa 2f
cw_c1 c1 vssa 2f
cw_c2 c2 vssa 2f
cw_c3 c3 vssa 2f

* segment steering
* Each segment has its own cascode to vi, to t2 and to vdda, and only the one in
* use has its gate at vcas. The cascode drains never move, so a segment that
* changes sides recharges no node from its own current. Dumped segments go to
* vdda, so the dump follower carries only the fine current.
xmn_cvi0 vi gvi0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, because the charge it moves when it turns on or off reaches vi, and long for matching
xmn_ct0 t2 gt0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cdp0 vdda gd0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cvi1 vi gvi1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, because the charge it moves when it turns on or off reaches vi, and long for matching
xmn_ct1 t2 gt1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cdp1 vdda gd1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cvi2 vi gvi2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, because the charge it moves when it turns on or off reaches vi, and long for matching
xmn_ct2 t2 gt2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cdp2 vdda gd2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_ct3 t2 gt3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_cdp3 vdda gd3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the vi cascode
xmn_gvi_up0 vcas on0 gvi0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gvi_dn0 gvi0 on0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_up0 vcas en gtm0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_upb0 gtm0 on0b gt0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dn0 gt0 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dnb0 gt0 on0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_up0 vcas enb gd0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_dn0 gd0 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gvi_up1 vcas on1 gvi1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gvi_dn1 gvi1 on1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_up1 vcas on0 gtm1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_upb1 gtm1 on1b gt1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dn1 gt1 on0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dnb1 gt1 on1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_up1 vcas on0b gd1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_dn1 gd1 on0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gvi_up2 vcas on2 gvi2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gvi_dn2 gvi2 on2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_up2 vcas on1 gtm2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_upb2 gtm2 on2b gt2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dn2 gt2 on1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dnb2 gt2 on2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_up2 vcas on1b gd2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_dn2 gd2 on1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_up3 vcas on2 gt3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gt_dn3 gt3 on2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_up3 vcas on2b gd3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_gd_dn3 gd3 on2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
cw_gvi0 gvi0 vssa 2f
cw_gt0 gt0 vssa 2f
cw_gd0 gd0 vssa 2f
cw_gvi1 gvi1 vssa 2f
cw_gt1 gt1 vssa 2f
cw_gd1 gd1 vssa 2f
cw_gvi2 gvi2 vssa 2f
cw_gt2 gt2 vssa 2f
cw_gd2 gd2 vssa 2f
cw_gt3 gt3 vssa 2f
cw_gd3 gd3 vssa 2f

* fine splitter
* A unit is four 7 um fingers at L 19.6, the longest length inside the kit's
* bins, because the 4 nA units sit deep in weak inversion and match only by area.
xmn_split4 e4 vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=448 l=19.6 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 $ 16 units, 16 LSB
xmn_split3 e3 vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=224 l=19.6 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 $ 8 units, 8 LSB
xmn_split2 e2 vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=112 l=19.6 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 4 units, 4 LSB
xmn_split1 e1 vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=56 l=19.6 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 2 units, 2 LSB
xmn_split0 e0 vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=28 l=19.6 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ one unit, 1 LSB
xmn_split_trial etr vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=14 l=19.6 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ half unit, two of the unit's fingers
xmn_split_fixed vi vc2 t2 vssa sky130_fd_pr__nfet_01v8 w=14 l=19.6 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ same as the trial half, always on vi

* leakage dummies
* Each element's drain junction, and its share of the junctions on t2, leak
* through the element's own switch, so at 125 C every element carries about 5 %
* more than its weight and each segment carry comes out short by 1.7 LSB. A
* dummy node per element is switched the other way, so vi draws that leakage in
* either state. Each dummy is an off nfet with drain and source on its node, and
* its finger count was set by simulation at ss, 125 C.
xmn_dummy4 dummy4 vssa dummy4 vssa sky130_fd_pr__nfet_01v8 w=504 l=19.6 nf=72 ad=73.08 as=75.11 pd=524.88 ps=539.46 $ 72 fingers for split4
xmn_dummy_on4 vi code4 dummy4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy_off4 vdump code4b dummy4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy3 dummy3 vssa dummy3 vssa sky130_fd_pr__nfet_01v8 w=238 l=19.6 nf=34 ad=34.51 as=36.54 pd=247.86 ps=262.44 $ 34 fingers for split3
xmn_dummy_on3 vi code3 dummy3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy_off3 vdump code3b dummy3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy2 dummy2 vssa dummy2 vssa sky130_fd_pr__nfet_01v8 w=112 l=19.6 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 16 fingers for split2
xmn_dummy_on2 vi code2 dummy2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy_off2 vdump code2b dummy2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy1 dummy1 vssa dummy1 vssa sky130_fd_pr__nfet_01v8 w=42 l=19.6 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 6 fingers for split1
xmn_dummy_on1 vi code1 dummy1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy_off1 vdump code1b dummy1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy0 dummy0 vssa dummy0 vssa sky130_fd_pr__nfet_01v8 w=14 l=19.6 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers for split0
xmn_dummy_on0 vi code0 dummy0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
xmn_dummy_off0 vdump code0b dummy0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the element's switches
* The splitter's wires are twice as long as with 7 um units.
cw_t2 t2 vssa 60f
cw_e4 e4 vssa 8f
cw_e3 e3 vssa 8f
cw_e2 e2 vssa 6f
cw_e1 e1 vssa 6f
cw_e0 e0 vssa 6f
cw_etr etr vssa 6f
cw_dummy4 dummy4 vssa 3f
cw_dummy3 dummy3 vssa 3f
cw_dummy2 dummy2 vssa 3f
cw_dummy1 dummy1 vssa 3f
cw_dummy0 dummy0 vssa 3f

* fine switches
xmn_eon4 vi code4b e4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_eoff4 vdump code4 e4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop
xmn_eon3 vi code3b e3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_eoff3 vdump code3 e3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop
xmn_eon2 vi code2b e2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_eoff2 vdump code2 e2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop
xmn_eon1 vi code1b e1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_eoff1 vdump code1 e1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop
xmn_eon0 vi code0b e0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_eoff0 vdump code0 e0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop
xmn_tron vi trial etr vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_troff vdump trialb etr vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch so both see one drop

* dump follower
* Two stages, so that vdump stays within a fraction of a millivolt of vi while
* the dumped fine current moves by 31 LSB. Every node that changes sides draws
* its capacitance times vi - vdump from vi, and the dummies alone hold about 1 pF.
xmn_tail tail vgn vssa vssa sky130_fd_pr__nfet_01v8 w=112 l=20 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 segments, 1.4 uA tail
xmn_fin_dump fmir vdump tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for weak inversion, so the tail keeps headroom at vi 0.75 V
xmn_fin_vi fo vi tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mn_fin_dump
xmp_fload_mirror fmir fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so the mirror node stays above the tail at vi 1.25 V
xmp_fload_out fo fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mp_fload_mirror
xmp_fout vdump fo vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ width set by simulation so that fo sits at fmir at tt, which leaves vdump within 0.1 mV of vi
xmp_fsink_copy fsb i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=6 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 4 units, 4Ii/7 for the output stage
xmn_fsink_diode fsb fsb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, low gate load
xmn_fsink vdump fsb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xcc fo vdump sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF Miller capacitor, bandwidth about 2 MHz, below the output pole
xmn_fcap vssa vdump vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MOS capacitor, about 0.13 pF
cw_tail tail vssa 4f
cw_fmir fmir vssa 4f
cw_fo fo vssa 4f
cw_fsb fsb vssa 4f
cw_vdump vdump vssa 30f

* offset source
* Draw the 64 LSB offset with two segment units and turn it around in a pfet
* mirror, so that it tracks the array across corners.
xmn_offset oc vgn vssa vssa sky130_fd_pr__nfet_01v8 w=28 l=20 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ two segments, 64 LSB
xmn_offset_cas od vcas oc vssa sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two cascode units, same density as the segments
xmp_offset_diode od od vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ L 4 puts the diode voltage nearest the output Vsd at vi 1.0 V
xmp_offset_out so od vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the diode
xmp_offset_sw vi enb so vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
cw_oc oc vssa 2f
cw_od od vssa 6f
cw_so so vssa 4f

* enable and segment thermometer
xmp_enb enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_enb enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_on0_en on0_p enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with the code pair, widened
xmp_on0_6 on0 code6 on0_p vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with enb, widened
xmp_on0_5 on0 code5 on0_p vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with enb, widened
xmn_on0_en on0 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_on0_6 on0 code6 on0_n vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, widened
xmn_on0_5 on0_n code5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, widened
xmp_on1_en on1_p enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series stack, widened
xmp_on1_6 on1 code6 on1_p vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series stack, widened
xmn_on1_en on1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_on1_6 on1 code6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_on2_en on2_p0 enb vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series stack, widened
xmp_on2_6 on2_p1 code6 on2_p0 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series stack, widened
xmp_on2_5 on2 code5 on2_p1 vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series stack, widened
xmn_on2_en on2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_on2_6 on2 code6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_on2_5 on2 code5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_on0b on0b on0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_on0b on0b on0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_on1b on1b on1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_on1b on1b on1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_on2b on2b on2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_on2b on2b on2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
cw_enb enb vssa 15f
cw_on0 on0 vssa 6f
cw_on1 on1 vssa 6f
cw_on2 on2 vssa 6f
cw_on0b on0b vssa 4f
cw_on1b on1b vssa 4f
cw_on2b on2b vssa 4f
cw_on0_p on0_p vssa 0.5f
cw_on0_n on0_n vssa 0.5f
cw_on1_p on1_p vssa 0.5f
cw_on2_p0 on2_p0 vssa 0.5f
cw_on2_p1 on2_p1 vssa 0.5f

* fine bit inverters
xmp_code4b code4b code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_code4b code4b code4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_code3b code3b code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_code3b code3b code3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_code2b code2b code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_code2b code2b code2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_code1b code1b code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_code1b code1b code1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_code0b code0b code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_code0b code0b code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_trialb trialb trial vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xmn_trialb trialb trial vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
cw_code4b code4b vssa 3f
cw_code3b code3b vssa 3f
cw_code2b code2b vssa 3f
cw_code1b code1b vssa 3f
cw_code0b code0b vssa 3f
cw_trialb trialb vssa 3f

* vi cascode charge cancellers
* A vi cascode that turns off pulls about 0.7 fC from vi, and one that turns on
* returns it. A small nfet with source and drain on vi and its gate on the
* complement of the cascode's enable moves about the same charge the other way.
* Its width (0.55 um) was set by simulation to balance the carry charge between
* ss_hot and ff_cold. It carries no DC current, so the steps do not move.
xmn_cancel0 vi on0b vi vssa sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ canceller for the vi cascode of segment 0
xmn_cancel1 vi on1b vi vssa sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ canceller for the vi cascode of segment 1
xmn_cancel2 vi on2b vi vssa sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ canceller for the vi cascode of segment 2

.ends trim_dac
