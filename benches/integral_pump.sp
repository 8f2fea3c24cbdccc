* integral pump testbench

* kit inverter for the logic drive
.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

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
* The bias block has its own supply, so the supply figure stays the pump's own.
* The replica's input diode stands on ib_rep.
vdda vdda 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
rbias_en vdda_bias bias_en 1k
xbias bias_en ib ib_rep v_pref v_preset vdda_bias 0 bench_bias
xload_rep ib_rep ib_rep vdda_bias vdda_bias sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* logic levels, inverted by the drivers
vup_n up_n 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd} 30n {vdd} 30.1n 0 30.3n 0 30.4n {vdd})
vup_p up_p 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 30n 0 30.1n {vdd} 30.3n {vdd} 30.4n 0)
vdn_n dn_n 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 30.1n 0 30.3n 0 30.4n {vdd})
vdn_p dn_p 0 dc 0 pwl(0 0 30n 0 30.1n {vdd} 30.3n {vdd} 30.4n 0)
xiu up_n up vdda 0 bench_inv
xiub up_p upb vdda 0 bench_inv
xid dn_n dn vdda 0 bench_inv
xidb dn_p dnb vdda 0 bench_inv
vpreset preset_s 0 0
rpreset preset_s preset 1k

* code 8
vc3 c3s 0 {vdd}
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* trim DAC at code 64, on its own supply
* The DAC sits on vi as in the core, and the pump's figures are read in its own meter.
vdda_dac vdda_dac 0 {vdd}
rdac_high vdda_dac dac_high 1k
rdac_low 0 dac_low 1k
vtrim i_trim_dac i_trim 0
xdac vi dac_high dac_low dac_low dac_low dac_low dac_low dac_low dac_low i_trim_dac dac_high vdda_dac 0 trim_dac

* vi held by the bench
vhold vi 0 dc 1.0 ac 1
vpump_meter vi_pump vi 0

xdut up upb dn dnb code3 code2 code1 code0 ib preset v_preset vi_pump i_trim vdda 0 integral_pump

* two more pumps in preset with vi free, for the preset settling time, each with its own bias
vdda_pre vdda_pre 0 {vdd}
rbias_en_pre vdda_pre bias_en_pre 1k
xbias_lo bias_en_pre ib_lo ib_rep_lo v_pref_lo v_preset_lo vdda_pre 0 bench_bias
xbias_hi bias_en_pre ib_hi ib_rep_hi v_pref_hi v_preset_hi vdda_pre 0 bench_bias
xload_rep_lo ib_rep_lo ib_rep_lo vdda_pre vdda_pre sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xload_rep_hi ib_rep_hi ib_rep_hi vdda_pre vdda_pre sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
rpre_lo vdda_pre preset_lo 1k
rpre_hi vdda_pre preset_hi 1k
rpre_dac_high vdda_pre pre_dac_high 1k
rpre_dac_low 0 pre_dac_low 1k
xdac_lo vi_lo pre_dac_high pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low trim_lo pre_dac_high vdda_pre 0 trim_dac
xdac_hi vi_hi pre_dac_high pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low pre_dac_low trim_hi pre_dac_high vdda_pre 0 trim_dac
rpre_up 0 up_pre 1k
rpre_upb vdda_pre upb_pre 1k
xpre_lo up_pre upb_pre up_pre upb_pre code3 code2 code1 code0 ib_lo preset_lo v_preset_lo vi_lo trim_lo vdda_pre 0 integral_pump
xpre_hi up_pre upb_pre up_pre upb_pre code3 code2 code1 code0 ib_hi preset_hi v_preset_hi vi_hi trim_hi vdda_pre 0 integral_pump
.ic v(vi_lo)=0.75 v(vi_hi)=1.25

.control
set num_threads=1
option method=trap

* measure idle leakage and the trim copy
echo "running idle operating point"
op
let vsup = v(vdda)
set vhigh = "$&vsup"
let vpre = v(v_preset)
set vpreset = "$&vpre"
echo "v_preset_v = $vpreset"
let leak = i(vpump_meter)*1e9
let itrim = i(vtrim)*1e6
echo "leak_na = $&leak"
echo "i_trim_ua = $&itrim"
let idd = -i(vdda)*1e6
echo "supply_ua = $&idd"
alter vhold dc=0.75
op
let leak075 = i(vpump_meter)*1e9
echo "leak_na_0p75 = $&leak075"
alter vhold dc=1.25
op
let leak125 = i(vpump_meter)*1e9
echo "leak_na_1p25 = $&leak125"

* measure capacitance on vi
echo "running ac at three vi levels"
alter vhold dc=0.75
ac lin 1 1e6 1e6
let cv = -imag(i(vpump_meter))/(2*pi*1e6)*1e12
echo "cint_pf_0p75 = $&cv"
set c075 = "$&cv"
alter vhold dc=1.0
ac lin 1 1e6 1e6
let cv = -imag(i(vpump_meter))/(2*pi*1e6)*1e12
echo "cint_pf_1p0 = $&cv"
alter vhold dc=1.25
ac lin 1 1e6 1e6
let cv = -imag(i(vpump_meter))/(2*pi*1e6)*1e12
echo "cint_pf_1p25 = $&cv"
set c125 = "$&cv"
alter vhold dc=$vhigh
ac lin 1 1e6 1e6
let cv = -imag(i(vpump_meter))/(2*pi*1e6)*1e12
echo "cint_inv_pf = $&cv"
let cratio = 100*$c075/cv
echo "cint_min_pct_of_inv = $&cratio"

* sweep vi with up asserted
echo "running up sweep"
alter vhold dc=1.0
alter vup_n dc=0
alter vup_p dc=$vhigh
dc vhold 0.75 1.25 0.05
let iup = i(vpump_meter)*1e6
let iup100 = iup[5]
let iup075 = iup[0]
let iup125 = iup[10]
let cup = 100*(vecmax(iup)-vecmin(iup))/iup100
set up100 = "$&iup100"
echo "ii_up_ua = $&iup100"
echo "ii_up_ua_0p75 = $&iup075"
echo "ii_up_ua_1p25 = $&iup125"
echo "compliance_up_pct = $&cup"
alter vup_n dc=$vhigh
alter vup_p dc=0

* sweep vi with dn asserted
echo "running dn sweep"
alter vdn_n dc=0
alter vdn_p dc=$vhigh
dc vhold 0.75 1.25 0.05
let idn = -i(vpump_meter)*1e6
let idn100 = idn[5]
let idn075 = idn[0]
let idn125 = idn[10]
let cdn = 100*(vecmax(idn)-vecmin(idn))/idn100
let mism = 200*($up100 - idn100)/($up100 + idn100)
set dn100 = "$&idn100"
echo "ii_dn_ua = $&idn100"
echo "ii_dn_ua_0p75 = $&idn075"
echo "ii_dn_ua_1p25 = $&idn125"
echo "compliance_dn_pct = $&cdn"
echo "mismatch_pct = $&mism"
alter vdn_n dc=$vhigh
alter vdn_p dc=0

* sweep vi at the legal code limits
echo "running code 15 and code 5 sweeps"
alter vc2 dc=$vhigh
alter vc1 dc=$vhigh
alter vc0 dc=$vhigh
alter vup_n dc=0
alter vup_p dc=$vhigh
dc vhold 0.75 1.25 0.05
let iup = i(vpump_meter)*1e6
let iupmid = iup[5]
let cup = 100*(vecmax(iup)-vecmin(iup))/iupmid
echo "ii_up_ua_code15 = $&iupmid"
echo "compliance_up_pct_code15 = $&cup"
alter vup_n dc=$vhigh
alter vup_p dc=0
alter vdn_n dc=0
alter vdn_p dc=$vhigh
dc vhold 0.75 1.25 0.05
let idn = -i(vpump_meter)*1e6
let idnmid = idn[5]
let cdn = 100*(vecmax(idn)-vecmin(idn))/idnmid
echo "ii_dn_ua_code15 = $&idnmid"
echo "compliance_dn_pct_code15 = $&cdn"
alter vc3 dc=0
alter vc1 dc=0
op
let idn5 = -i(vpump_meter)*1e6
echo "ii_dn_ua_code5 = $&idn5"
alter vdn_n dc=$vhigh
alter vdn_p dc=0
alter vup_n dc=0
alter vup_p dc=$vhigh
op
let iup5 = i(vpump_meter)*1e6
echo "ii_up_ua_code5 = $&iup5"
alter vup_n dc=$vhigh
alter vup_p dc=0
alter vc3 dc=$vhigh
alter vc2 dc=0
alter vc0 dc=0
alter vhold dc=1.0

* check that preset stops the pump, with vi at v_preset
echo "running preset check"
alter vhold dc=$vpreset
alter vup_n dc=0
alter vup_p dc=$vhigh
alter vpreset dc=$vhigh
op
let ipre = i(vpump_meter)*1e9
echo "preset_up_na = $&ipre"

* measure the preset switch resistance at both ends of the window
alter vhold dc=0.75
op
let ron = (v(v_preset)-v(vi))/i(vpump_meter)/1e3
echo "preset_ron_kohm_0p75 = $&ron"
alter vhold dc=1.25
op
let ron = (v(v_preset)-v(vi))/i(vpump_meter)/1e3
echo "preset_ron_kohm_1p25 = $&ron"
alter vpreset dc=0
alter vup_n dc=$vhigh
alter vup_p dc=0
alter vhold dc=1.0

* charge of one 2 ns up pulse and of a 200 ps up and dn overlap
echo "running pulse transient"
tran 10p 50n
let iq = i(vpump_meter)
meas tran q_up integ iq from=5n to=25n
meas tran q_ovl integ iq from=25n to=45n
let qup = q_up*1e15
let qovl = q_ovl*1e15
echo "q_up_fc = $&qup"
echo "q_overlap_fc = $&qovl"

* charge a cycle against skew, with up and dn ending together 200 ps after the later one starts as the PFD gives them
echo "running skew transients"
let ii_static_ua = ($up100 + $dn100)/2
set ii_static = "$&ii_static_ua"
echo "ii_static_ua = $ii_static"
set acc_sq = 0
set acc_ss = 0
foreach skew -10e-12 -5e-12 0 5e-12 10e-12
  let late = (abs($skew) + $skew)/2
  let early = (abs($skew) - $skew)/2
  let u1 = 1n + early
  let d1 = 1n + late
  let e1 = 1n + abs($skew) + 200p
  let u2 = u1 + 20n
  let d2 = d1 + 20n
  let e2 = e1 + 20n
  let u1r = u1 + 50p
  let d1r = d1 + 50p
  let e1r = e1 + 50p
  let u2r = u2 + 50p
  let d2r = d2 + 50p
  let e2r = e2 + 50p
  alter @vup_n[pwl] = [ 0 $vhigh $&u1 $vhigh $&u1r 0 $&e1 0 $&e1r $vhigh $&u2 $vhigh $&u2r 0 $&e2 0 $&e2r $vhigh ]
  alter @vup_p[pwl] = [ 0 0 $&u1 0 $&u1r $vhigh $&e1 $vhigh $&e1r 0 $&u2 0 $&u2r $vhigh $&e2 $vhigh $&e2r 0 ]
  alter @vdn_n[pwl] = [ 0 $vhigh $&d1 $vhigh $&d1r 0 $&e1 0 $&e1r $vhigh $&d2 $vhigh $&d2r 0 $&e2 0 $&e2r $vhigh ]
  alter @vdn_p[pwl] = [ 0 0 $&d1 0 $&d1r $vhigh $&e1 $vhigh $&e1r 0 $&d2 0 $&d2r $vhigh $&e2 $vhigh $&e2r 0 ]
  tran 1p 40n 0 5p
  let iq = i(vpump_meter)
  meas tran q_cycle integ iq from=20n to=40n
  let q_fc = 1e15*q_cycle
  echo "skew $skew s, charge $&q_fc fC"
  let sq = $acc_sq + $skew*q_cycle
  let ss = $acc_ss + $skew*$skew
  set acc_sq = "$&sq"
  set acc_ss = "$&ss"
end
let ii_incremental_ua = 1e6*$acc_sq/$acc_ss
let ii_incremental_ratio = ii_incremental_ua/$ii_static
echo "ii_incremental_ua = $&ii_incremental_ua"
echo "ii_incremental_ratio = $&ii_incremental_ratio"

* time for preset to bring vi within 5 mV of v_preset from both ends of the window
echo "running preset transient"
tran 2n 6u
let dlo = v(v_preset_lo)-v(vi_lo)
let dhi = v(vi_hi)-v(v_preset_hi)
meas tran t_lo when dlo=5m fall=1
meas tran t_hi when dhi=5m fall=1
let tlo = t_lo*1e6
let thi = t_hi*1e6
echo "preset_settle_us_0p75 = $&tlo"
echo "preset_settle_us_1p25 = $&thi"
.endc
.end
