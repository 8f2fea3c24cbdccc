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

* start state of every operating point
* Under the kit's hsa reading ngspice solves each point of a dc sweep from scratch, with gmin
* stepping, so every point is seeded here with the bias point of its own segment state. The
* defaults are the bias point at tt and only seed the first operating points.
.param seed1=0.73 seed2=1.20 seed3=0.66 seed4=1.00 seed5=1.00 seed6=1.00 seed7=1.00 seed8=0.33 seed9=0.32 seed10=0.32
+ seed11=0.32 seed12=0.32 seed13=1.59 seed14=1.39 seed15=1.20 seed16=0.80 seed17=0.60 seed18=0.40 seed19=0.20 seed20=1.11
+ seed21=1.79 seed22=0.00 seed23=1.12 seed24=0.75 seed25=0.05 seed26=0.86 seed27=0.01 seed28=0.23 seed29=0.58 seed30=1.02
+ seed31=0.76 seed32=0.97 seed33=1.00 seed34=1.00 seed35=0.68 seed36=1.80 seed37=0.68 seed38=1.80 seed39=0.51 seed40=0.38
+ seed41=1.80 seed42=0.00 seed43=0.00 seed44=0.36 seed45=0.00 seed46=0.36 seed47=1.80 seed48=0.00 seed49=0.90 seed50=0.68
+ seed51=0.72 seed52=1.23 seed53=0.70 seed54=1.80 seed55=1.24 seed56=0.99 seed57=0.51 seed58=0.32 seed59=0.86 seed60=0.91
+ seed61=0.46 seed62=0.98 seed63=0.39 seed64=1.33 seed65=0.21 seed66=0.76 seed67=1.08 seed68=0.22 seed69=0.22 seed70=0.22
+ seed71=0.22 seed72=1.00 seed73=1.00 seed74=0.99 seed75=0.99 seed76=0.99 seed77=0.98 seed78=0.98 seed79=0.98 seed80=0.98
+ seed81=0.98 seed82=0.98 seed83=1.34 seed84=0.00 seed85=0.66 seed86=0.86 seed87=0.00 seed88=0.00 seed89=0.86 seed90=1.80
+ seed91=0.00 seed92=0.00 seed93=0.00 seed94=1.80 seed95=1.80 seed96=1.80 seed97=1.42 seed98=1.80 seed99=1.80 seed100=0.36
.nodeset v(xbias.ib_buf)={seed1} v(xbias.ib_pp)={seed2} v(xbias.ib_vco)={seed3} v(xbias.r1)={seed4}
+ v(xbias.r2)={seed5} v(xbias.r3)={seed6} v(xbias.vp)={seed7} v(xbias.xbias.c1)={seed8}
+ v(xbias.xbias.c2)={seed9} v(xbias.xbias.c3)={seed10} v(xbias.xbias.c4)={seed11} v(xbias.xbias.c5)={seed12}
+ v(xbias.xbias.d1)={seed13} v(xbias.xbias.d2)={seed14} v(xbias.xbias.d3)={seed15} v(xbias.xbias.d5)={seed16}
+ v(xbias.xbias.d6)={seed17} v(xbias.xbias.d7)={seed18} v(xbias.xbias.d8)={seed19} v(xbias.xbias.dl)={seed20}
+ v(xbias.xbias.dtop)={seed21} v(xbias.xbias.enb)={seed22} v(xbias.xbias.gp)={seed23} v(xbias.xbias.nd)={seed24}
+ v(xbias.xbias.nsrc)={seed25} v(xbias.xbias.sns)={seed26} v(xbias.xbias.su)={seed27} v(xbias.xbias.tail)={seed28}
+ v(xbias.xbias.vbn)={seed29} v(xbias.xbias.vbp)={seed30} v(xbias.xbias.vbu)={seed31} v(xbias.xbias.vcas)={seed32}
+ v(xbias.xbias.vdec)={seed33} v(xbias.xbias.vref)={seed34} v(xpump.c0d)={seed35} v(xpump.c1d)={seed36}
+ v(xpump.c2d)={seed37} v(xpump.c3d)={seed38} v(xpump.fmir)={seed39} v(xpump.ftail)={seed40}
+ v(xpump.gd_off)={seed41} v(xpump.gd_off_s)={seed42} v(xpump.gd_on)={seed43} v(xpump.gd_on_s)={seed44}
+ v(xpump.gu_off)={seed45} v(xpump.gu_off_s)={seed46} v(xpump.gu_on)={seed47} v(xpump.gu_on_s)={seed48}
+ v(xpump.nd)={seed49} v(xpump.nref)={seed50} v(xpump.ntail_g)={seed51} v(xpump.pdrain)={seed52}
+ v(xpump.pref)={seed53} v(xpump.presetb)={seed54} v(xpump.pu)={seed55} v(xpump.vbuf)={seed56}
+ v(xdac.vgn)={seed57} v(xdac.cref)={seed58} v(xdac.vcas)={seed59} v(xdac.vc2)={seed60}
+ v(xdac.t2)={seed61} v(xdac.vdump)={seed62} v(xdac.tail)={seed63} v(xdac.fmir)={seed64}
+ v(xdac.oc)={seed65} v(xdac.od)={seed66} v(xdac.so)={seed67} v(xdac.c0)={seed68}
+ v(xdac.c1)={seed69} v(xdac.c2)={seed70} v(xdac.c3)={seed71} v(xdac.e0)={seed72}
+ v(xdac.e1)={seed73} v(xdac.e2)={seed74} v(xdac.e3)={seed75} v(xdac.e4)={seed76}
+ v(xdac.etr)={seed77} v(xdac.dummy0)={seed78} v(xdac.dummy1)={seed79} v(xdac.dummy2)={seed80}
+ v(xdac.dummy3)={seed81} v(xdac.dummy4)={seed82} v(xdac.fo)={seed83} v(xdac.gd3)={seed84}
+ v(xdac.fsb)={seed85} v(xdac.gvi0)={seed86} v(xdac.gt0)={seed87} v(xdac.gd0)={seed88}
+ v(xdac.gt3)={seed89} v(xdac.on0)={seed90} v(xdac.on1)={seed91} v(xdac.on2)={seed92}
+ v(xdac.on0b)={seed93} v(xdac.on1b)={seed94} v(xdac.on2b)={seed95} v(xdac.on0_p)={seed96}
+ v(xdac.on0_n)={seed97} v(xdac.on1_p)={seed98} v(xdac.on2_p0)={seed99} v(xdac.on2_p1)={seed100}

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
let part = vector(32)
let count = 0
let state = 0
let first = 0
let middle = 0
let last = 0
let step = 0
let index = 0
let level = 0
let moved = 0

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

* node list of the start state, in the order of the seed parameters
set seeded = ( xbias.ib_buf xbias.ib_pp xbias.ib_vco xbias.r1 xbias.r2 xbias.r3 )
set seeded = ( $seeded xbias.vp xbias.xbias.c1 xbias.xbias.c2 xbias.xbias.c3 xbias.xbias.c4 xbias.xbias.c5 )
set seeded = ( $seeded xbias.xbias.d1 xbias.xbias.d2 xbias.xbias.d3 xbias.xbias.d5 xbias.xbias.d6 xbias.xbias.d7 )
set seeded = ( $seeded xbias.xbias.d8 xbias.xbias.dl xbias.xbias.dtop xbias.xbias.enb xbias.xbias.gp xbias.xbias.nd )
set seeded = ( $seeded xbias.xbias.nsrc xbias.xbias.sns xbias.xbias.su xbias.xbias.tail xbias.xbias.vbn xbias.xbias.vbp )
set seeded = ( $seeded xbias.xbias.vbu xbias.xbias.vcas xbias.xbias.vdec xbias.xbias.vref xpump.c0d xpump.c1d )
set seeded = ( $seeded xpump.c2d xpump.c3d xpump.fmir xpump.ftail xpump.gd_off xpump.gd_off_s )
set seeded = ( $seeded xpump.gd_on xpump.gd_on_s xpump.gu_off xpump.gu_off_s xpump.gu_on xpump.gu_on_s )
set seeded = ( $seeded xpump.nd xpump.nref xpump.ntail_g xpump.pdrain xpump.pref xpump.presetb )
set seeded = ( $seeded xpump.pu xpump.vbuf xdac.vgn xdac.cref xdac.vcas xdac.vc2 )
set seeded = ( $seeded xdac.t2 xdac.vdump xdac.tail xdac.fmir xdac.oc xdac.od )
set seeded = ( $seeded xdac.so xdac.c0 xdac.c1 xdac.c2 xdac.c3 xdac.e0 )
set seeded = ( $seeded xdac.e1 xdac.e2 xdac.e3 xdac.e4 xdac.etr xdac.dummy0 )
set seeded = ( $seeded xdac.dummy1 xdac.dummy2 xdac.dummy3 xdac.dummy4 xdac.fo xdac.gd3 )
set seeded = ( $seeded xdac.fsb xdac.gvi0 xdac.gt0 xdac.gd0 xdac.gt3 xdac.on0 )
set seeded = ( $seeded xdac.on1 xdac.on2 xdac.on0b xdac.on1b xdac.on2b xdac.on0_p )
set seeded = ( $seeded xdac.on0_n xdac.on1_p xdac.on2_p0 xdac.on2_p1 )

* sweep each segment state from its own start state
* Each state holds 32 codes with trial low and two with trial high, at its first code and 16 above.
let state = 0
while state < 4
  let first = 32*state
  let middle = first + 16
  let last = first + 31
  set first = $&first
  set middle = $&middle
  set last = $&last

  * seed the start state from the middle code
  echo "segment state $&state, codes $&first to $&last"
  alter vcode dc = $&middle
  alter vtrial_set dc = 0
  op
  let moved = abs(i(vtrim_meter) - itrim)
  if moved > 1e-3*itrim
    echo "error: i_trim moved by $&moved A at code $&middle"
    quit 1
  end
  let index = 1
  foreach node $seeded
    let level = v($node)
    alterparam seed$&index = $&level
    let index = index + 1
  end
  reset
  alter vvi dc = $&vhold

  * sweep the state's codes with trial low
  dc vcode $first $last 1
  let part = -i(vdac_meter)
  let count = length(part)
  if count < 32
    echo "error: the sweep from code $&first stopped after $&count codes"
    quit 1
  end
  let step = 0
  while step < 32
    let codes[first + step] = part[step]
    let step = step + 1
  end

  * repeat its first code and the one 16 above with trial high
  alter vtrial_set dc = 1
  dc vcode $first $middle 16
  let part = -i(vdac_meter)
  let count = length(part)
  if count < 2
    echo "error: the trial sweep from code $&first stopped after $&count codes"
    quit 1
  end
  let itrial[2*state] = part[0]
  let itrial[2*state + 1] = part[1]
  let state = state + 1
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
