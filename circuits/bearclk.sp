* bearclk analog core

* blocks
.include bias.sp
.include pfd.sp
.include proportional_pump.sp
.include integral_pump.sp
.include leak_replica.sp
.include trim_dac.sp
.include saff.sp
.include lock_detect.sp
.include vco.sp
.include output_buffer.sp
.include divider.sp

.subckt bearclk vdda vssa vddd vssd ref_clk clk_out en pfd_en preset div_reset
+ band3 band2 band1 band0 ip3 ip2 ip1 ip0 ii3 ii2 ii1 ii0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial p4 p3 p2 p1 p0 sample sampleb phase_flag

* bias
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias

* phase detection
xpfd ref_clk fb pfd_en up upb dn dnb vddd vssd pfd
xsaff ref_clk fb sample sampleb vddd vssd saff

* loop filter paths
xpp up upb dn dnb ip3 ip2 ip1 ip0 ib_pp v_pref vp vdda vssa proportional_pump
xip up upb dn dnb ii3 ii2 ii1 ii0 ib_ip preset v_preset vi i_trim vdda vssa integral_pump

* leakage compensation
xrep vi ib_rep en vdda vssa leak_replica
xdac vi trim6 trim5 trim4 trim3 trim2 trim1 trim0 trial i_trim en vdda vssa trim_dac

* oscillator and output
xvco vp vi band3 band2 band1 band0 ib_vco outp outn vdda vssa vco
xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd vssd output_buffer
xdiv clk_div p4 p3 p2 p1 p0 div_reset fb vddd vssd divider

* phase window for the lock detector
xlock up dn pfd_en phase_flag vddd vssd lock_detect

* wire loads between blocks
cw_ref ref_clk vssd 12f $ ref runs to the pfd and the sampler
cw_div_reset div_reset vssd 3f $ from the logic
cw_fb fb vssd 12f $ fb runs back from the divider to the pfd and the sampler
cw_up up vssa 6f $ up and dn reach both pumps
cw_upb upb vssa 6f
cw_dn dn vssa 6f
cw_dnb dnb vssa 6f
cw_phase_flag phase_flag vssd 5f $ from the detector to the logic
cw_vp vp vssa 4f
cw_vi vi vssa 6f $ vi joins pump, replica, trim and oscillator
cw_outp outp vssa 3f
cw_outn outn vssa 3f
cw_clk_div clk_div vssd 4f
cw_clk_out clk_out vssd 10f $ route to the output pad
cw_v_pref v_pref vssa 4f
cw_v_preset v_preset vssa 4f
cw_i_trim i_trim vssa 3f
cw_ib_pp ib_pp vssa 3f
cw_ib_ip ib_ip vssa 3f
cw_ib_rep ib_rep vssa 3f
cw_ib_vco ib_vco vssa 3f
cw_ib_buf ib_buf vssa 3f
.ends bearclk
