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
xmn_bcas vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode puts the cascode sources near 0.24 V at tt
xmn_bsplit vc2 vc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets t2 near 0.5 V at tt
xmn_bsplit_off vc2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stops the splitter while disabled
cw_vcas vcas vssa 30f
cw_vc2 vc2 vssa 80f

* segment sources
xmn_seg0 c0 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg1 c1 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg2 c2 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_seg3 c3 vgn vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 32 LSB, area for matching
xmn_cas0 s0 vcas c0 vssa sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode in weak inversion, keeps the unit current when its drain moves from vi to t2
xmn_cas1 s1 vcas c1 vssa sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode in weak inversion, keeps the unit current when its drain moves from vi to t2
xmn_cas2 s2 vcas c2 vssa sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode in weak inversion, keeps the unit current when its drain moves from vi to t2
xmn_cas3 s3 vcas c3 vssa sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode in weak inversion, keeps the unit current when its drain moves from vi to t2
cw_c0 c0 vssa 2f
cw_c1 c1 vssa 2f
cw_c2 c2 vssa 2f
cw_c3 c3 vssa 2f
cw_s0 s0 vssa 4f
cw_s1 s1 vssa 4f
cw_s2 s2 vssa 4f
cw_s3 s3 vssa 4f

* segment steering
* A segment that is not on passes to y, where the state of the segment below
* sends it to t2 or to the dump node.
xmn_on0 vi on0 s0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_pass0 y0 on0b s0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_feed0 t2 en y0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, small junction on t2
xmn_dump0 vdump enb y0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_on1 vi on1 s1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_pass1 y1 on1b s1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_feed1 t2 on0 y1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, small junction on t2
xmn_dump1 vdump on0b y1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_on2 vi on2 s2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch off vi, L 0.5 for leakage
xmn_pass2 y2 on2b s2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_feed2 t2 on1 y2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, small junction on t2
xmn_dump2 vdump on1b y2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
xmn_feed3 t2 on2 s3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, small junction on t2
xmn_dump3 vdump on2b s3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the vi switch
cw_y0 y0 vssa 2f
cw_y1 y1 vssa 2f
cw_y2 y2 vssa 2f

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
xmn_tail tail vgn vssa vssa sky130_fd_pr__nfet_01v8 w=112 l=20 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ 8 segments, 1.4 uA tail covers the largest dumped current
xmn_fin_vi fmir vi tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for weak inversion, so the tail keeps headroom at vi 0.75 V
xmn_fin_dump vdump vdump tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mn_fin_vi
xmp_fload_mirror fmir fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so the mirror node stays above the tail at vi 1.25 V
xmp_fload_dump vdump fmir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mp_fload_mirror
xmn_fcap vssa vdump vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MOS capacitor, about 0.13 pF, sets the follower's single pole
cw_tail tail vssa 4f
cw_fmir fmir vssa 4f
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

.ends trim_dac
