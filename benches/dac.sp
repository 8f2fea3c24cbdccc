* trim dac sign-off bench

* The steps are differences of about 4 nA on currents up to 260 nA, so the
* tolerances sit well below the defaults.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* bias block, each spare output loaded as its consumer loads it
* ib_pp ends in the proportional pump's unit source, and v_pref in its R and Cr.
.subckt bench_bias en ib_ip ib_rep v_pref v_preset vdda vssa
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias
xload_pp ib_pp ib_pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_vco ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr1 v_pref r1 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr2 r1 r2 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr3 r2 r3 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr4 r3 vp vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xcr vp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw_ib_pp ib_pp vssa 3f
cw_ib_ip ib_ip vssa 3f
cw_ib_rep ib_rep vssa 3f
cw_ib_vco ib_vco vssa 3f
cw_ib_buf ib_buf vssa 3f
cw_v_pref v_pref vssa 4f
cw_v_preset v_preset vssa 4f
.ends

* supplies and bias
* The replica's input diode stands on ib_rep.
vsupply vdda 0 {vdd}
rbias_en vdda bias_en 1k
xbias bias_en ib rep_bias v_pref v_preset vdda 0 bench_bias
xload_rep rep_bias rep_bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
cw_ib ib 0 3f

* integral pump at the N = 20 code
* PUMP_CODE_N20 is 8'h55, so Ii is code 5 (code2 and code0 high).
vup up_s 0 dc 0
vupb upb_s 0 dc {vdd}
vdn dn_s 0 dc 0
vdnb dnb_s 0 dc {vdd}
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
rii3 0 ii3 1k
rii2 vdda ii2 1k
rii1 0 ii1 1k
rii0 vdda ii0 1k
rpreset 0 preset 1k
xpump up upb dn dnb ii3 ii2 ii1 ii0 ib preset v_preset vi_pump i_trim_pump vdda 0 integral_pump

* reference and output meters
vtrim_meter i_trim i_trim_pump 0
vpump_meter vi vi_pump 0
vdac_meter vi vi_dac 0
cw_i_trim i_trim 0 3f

* integrating node, held at v_preset once the bias point is known
vvi vi 0 dc 1.0
cw_vi vi 0 6f

* code bits decoded from one control level, each through 1 kOhm
vcode code_level 0 dc 64
vtrial_set trial_level 0 dc 0
bcode6 code6_drive 0 v = {vdd}*(floor(v(code_level)/64+0.01) - 2*floor(v(code_level)/128+0.005))
bcode5 code5_drive 0 v = {vdd}*(floor(v(code_level)/32+0.01) - 2*floor(v(code_level)/64+0.005))
bcode4 code4_drive 0 v = {vdd}*(floor(v(code_level)/16+0.01) - 2*floor(v(code_level)/32+0.005))
bcode3 code3_drive 0 v = {vdd}*(floor(v(code_level)/8+0.01) - 2*floor(v(code_level)/16+0.005))
bcode2 code2_drive 0 v = {vdd}*(floor(v(code_level)/4+0.01) - 2*floor(v(code_level)/8+0.005))
bcode1 code1_drive 0 v = {vdd}*(floor(v(code_level)/2+0.01) - 2*floor(v(code_level)/4+0.005))
bcode0 code0_drive 0 v = {vdd}*(floor(v(code_level)+0.01) - 2*floor(v(code_level)/2+0.005))
btrial trial_drive 0 v = {vdd}*v(trial_level)
rcode6 code6_drive code6 1k
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
rtrial trial_drive trial 1k
renable vdda en 1k
cw_code6 code6 0 5f
cw_code5 code5 0 5f
cw_code4 code4 0 5f
cw_code3 code3 0 5f
cw_code2 code2 0 5f
cw_code1 code1 0 5f
cw_code0 code0 0 5f
cw_trial trial 0 5f

xdac vi_dac code6 code5 code4 code3 code2 code1 code0 trial i_trim en vdda 0 trim_dac

.control
set num_threads=1
set noaskquit

* results live in the constant plot, so every analysis can update them
let vsup = 0
let vhold = 0
let ileak = 0
let itrim = 0
let iup = 0
let idn = 0
let ii = 0
let codes = vector(128)
let itrial = vector(8)
let count = 0

* hold vi at the preset level
echo "solving the bias point"
op
let vsup = v(vdda)
let vhold = v(v_preset)
alter vvi dc = $&vhold
op
let ileak = i(vpump_meter)
let itrim = i(vtrim_meter)
echo "vi held at v_preset = $&vhold V"

* measure Ii with up and then dn asserted
echo "measuring the integral pump current"
alter vup dc = $&vsup
alter vupb dc = 0
op
let iup = ileak - i(vpump_meter)
alter vup dc = 0
alter vupb dc = $&vsup
alter vdn dc = $&vsup
alter vdnb dc = 0
op
let idn = i(vpump_meter) - ileak
alter vdn dc = 0
alter vdnb dc = $&vsup
if iup < 1e-6 | idn < 1e-6 | itrim < 1e-6
  echo "error: pump currents up $&iup A, dn $&idn A, i_trim $&itrim A"
  quit 1
end
let ii = (iup + idn)/2

* sweep every code with trial low
echo "sweeping 128 codes"
dc vcode 0 127 1
let codes = -i(vdac_meter)
let count = length(codes)
if count < 128
  echo "error: the code sweep stopped after $&count codes"
  quit 1
end

* repeat codes 0 to 112 in steps of 16 with trial high
echo "sweeping eight codes with trial high"
alter vtrial_set dc = 1
dc vcode 0 112 16
let itrial = -i(vdac_meter)
let count = length(itrial)
if count < 8
  echo "error: the trial sweep stopped after $&count codes"
  quit 1
end

* reduce the sweeps to figures
let steps = codes[1,127] - codes[0,126]
let lsb = (codes[127] - codes[0])/127
let step_pct = 100*vecmax(abs(steps))/ii
let step_min_pct = 100*vecmin(steps)/ii
let lsb_pct = 100*lsb/ii
let dnl_max_lsb = vecmax(abs(steps/lsb - 1))
let range_pos_pct = 100*codes[127]/ii
let range_neg_pct = -100*codes[0]/ii
let range_pct = range_pos_pct
if range_neg_pct < range_pos_pct
  let range_pct = range_neg_pct
end
let trial_all = vector(8)
let n = 0
while n < 8
  let trial_all[n] = (itrial[n] - codes[16*n])/lsb
  let n = n + 1
end
let trial_lsb = mean(trial_all)
let trial_min_lsb = vecmin(trial_all)
let trial_max_lsb = vecmax(trial_all)
let zero_na = 1e9*(codes[63] + codes[64])/2
let ii_ua = 1e6*ii
let i_trim_ua = 1e6*itrim
let up_dn_pct = 100*(iup - idn)/ii
let vi_v = vhold

echo "figures"
print step_pct range_pct lsb_pct dnl_max_lsb step_min_pct range_pos_pct range_neg_pct
print trial_lsb trial_min_lsb trial_max_lsb zero_na ii_ua i_trim_ua up_dn_pct vi_v
.endc
.end
