* proportional pump testbench
.option method=trap

* feed the pump from the bias block, other outputs into diode loads
vdd vdda 0 {vdd}
ren vdda en 1k
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda 0 bias
xlip ib_ip ib_ip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlrep ib_rep ib_rep vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvco ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbuf ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpre v_preset 0 1p
cw_ib ib_pp 0 20f
cw_vpref v_pref 0 50f
iinj 0 v_pref dc 0 ac 1

* set code 8 through 1 kOhm
vc3 cs3 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vc2 cs2 0 dc 0 pwl(0 0 1 0)
vc1 cs1 0 dc 0 pwl(0 0 1 0)
vc0 cs0 0 dc 0 pwl(0 0 1 0)
rc3 cs3 code3 1k
rc2 cs2 code2 1k
rc1 cs1 code1 1k
rc0 cs0 code0 1k

* drive up, upb, dn and dnb through inverters with 100 ps edges
vua ua 0 dc 0 pulse(0 {vdd} 1n 100p 100p 2n 20n)
vub ub 0 dc {vdd} pulse({vdd} 0 1n 100p 100p 2n 20n)
vda da 0 dc {vdd} pulse({vdd} {vdd} 1n 100p 100p 2n 20n)
vdb db 0 dc 0 pulse(0 0 1n 100p 100p 2n 20n)
xua_p upb ua vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xua_n upb ua 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub_p up ub vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub_n up ub 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda_p dn da vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda_n dn da 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_p dnb db vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb_n dnb db 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* force vp through 1 Ohm, which opens to 1 TOhm where vp must be free
xpump up upb dn dnb code3 code2 code1 code0 ib_pp v_pref vp vdda 0 proportional_pump
cw_vp vp 0 20f
rforce vp vpf 1
vforce vpf 0 dc 1.0 pwl(0 1.0 1 1.0)
.nodeset v(v_pref)=1 v(vp)=1 v(xbias.vref)=1

* skip gmin stepping, because at ff_cold it settles on a false state with v_pref near -1.9 V
.option gminsteps=0

.control
set num_threads=1

echo "pump: currents at code 8, vp = 1.0 V"
op
let vddv = v(vdda)
set vddv = $&vddv
let i_idle = i(vforce)
set i_idle = $&i_idle
let vpref_idle = v(v_pref)
set vpref_idle = $&vpref_idle
alter vua dc = $vddv
alter vub dc = 0
op
let ip_up_ua = 1e6*(i(vforce) - ($i_idle))
print ip_up_ua
set ip_up = $&ip_up_ua
alter vua dc = 0
alter vub dc = $vddv
alter vda dc = 0
alter vdb dc = $vddv
op
let ip_dn_ua = 1e6*(($i_idle) - i(vforce))
print ip_dn_ua
let ip_static_ua = ($ip_up + ip_dn_ua)/2
print ip_static_ua
set ip_static = $&ip_static_ua

* Pulse pairs as the PFD gives them, up and dn ending together 200 ps after the later one starts
echo "pump: charge a cycle against skew, code 8, vp = 1.0 V"
set acc_sq = 0
set acc_ss = 0
foreach skew -10e-12 -5e-12 0 5e-12 10e-12
  let late = (abs($skew) + $skew)/2
  let early = (abs($skew) - $skew)/2
  let up_at = 1n + early
  let dn_at = 1n + late
  let up_top = 150p + late
  let dn_top = 150p + early
  alter @vua[pulse] = [ 0 $vddv $&up_at 50p 50p $&up_top 20n ]
  alter @vub[pulse] = [ $vddv 0 $&up_at 50p 50p $&up_top 20n ]
  alter @vda[pulse] = [ $vddv 0 $&dn_at 50p 50p $&dn_top 20n ]
  alter @vdb[pulse] = [ 0 $vddv $&dn_at 50p 50p $&dn_top 20n ]
  tran 1p 40n 0 5p
  let iq = i(vforce) - ($i_idle)
  meas tran q_cycle integ iq from=20n to=40n
  let q_fc = 1e15*q_cycle
  echo "pump: skew $skew s, charge $&q_fc fC"
  let sq = $acc_sq + $skew*q_cycle
  let ss = $acc_ss + $skew*$skew
  set acc_sq = "$&sq"
  set acc_ss = "$&ss"
end
let ip_incremental_ua = 1e6*$acc_sq/$acc_ss
let ip_incremental_ratio = ip_incremental_ua/$ip_static
print ip_incremental_ua ip_incremental_ratio

echo "pump: mismatch over vp 0.8 to 1.2 V"

* ramp vp slowly in time rather than sweep it, because DC sweeps at ff_cold converge to false points
option method=gear
alter @vforce[pwl] = [ 0 1.0 0.2u 1.0 1.2u 0.8 5.2u 1.2 ]
alter @vua[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vub[pulse] = [ $vddv $vddv 1n 100p 100p 1 2 ]
alter @vda[pulse] = [ $vddv $vddv 1n 100p 100p 1 2 ]
alter @vdb[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 10n 5.2u 0 10n
linearize
let iidle = i(vforce)
set pidle = $curplot

* repeat with up held on
alter @vua[pulse] = [ $vddv $vddv 1n 100p 100p 1 2 ]
alter @vub[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 10n 5.2u 0 10n
linearize
let iup = i(vforce) - {$pidle}.iidle
set pup = $curplot

* repeat with dn held on
alter @vua[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vub[pulse] = [ $vddv $vddv 1n 100p 100p 1 2 ]
alter @vda[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vdb[pulse] = [ $vddv $vddv 1n 100p 100p 1 2 ]
tran 10n 5.2u 0 10n
linearize
let idn = {$pidle}.iidle - i(vforce)

* keep the points from 1.2 us, where vp runs from 0.8 to 1.2 V
let iu = {$pup}.iup[120,520]
let id = idn[120,520]
let mis = 200*abs(iu - id)/(iu + id)
let mismatch_pct = vecmax(mis)
let ip_up_min_ua = 1e6*vecmin(iu)
let ip_up_max_ua = 1e6*vecmax(iu)
let ip_dn_min_ua = 1e6*vecmin(id)
let ip_dn_max_ua = 1e6*vecmax(id)
let ramp_ok = vecmax(abs({$pidle}.iidle)) lt 100u
print mismatch_pct ip_up_min_ua ip_up_max_ua ip_dn_min_ua ip_dn_max_ua ramp_ok
option method=trap
alter @vforce[pwl] = [ 0 1.0 1 1.0 ]

echo "pump: v_pref impedance seen by R, vp free"
alter vda dc = $vddv
alter vdb dc = 0
alter rforce = 1e12
ac dec 20 10k 100meg
meas ac zpref_0p1_ohm find vm(v_pref) at=0.1meg
meas ac zpref_0p4_ohm find vm(v_pref) at=0.4meg
meas ac zpref_2_ohm find vm(v_pref) at=2meg
meas ac zpref_10_ohm find vm(v_pref) at=10meg

echo "pump: v_pref shift at full duty"
op
let v0 = v(v_pref)
set v0 = $&v0
alter vua dc = $vddv
alter vub dc = 0
op
let vpref_up_mv = 1000*(v(v_pref) - ($v0))
let vp_up_v = v(vp)
print vpref_up_mv vp_up_v
set vup = $&vpref_up_mv
alter vua dc = 0
alter vub dc = $vddv
alter vda dc = 0
alter vdb dc = $vddv
op
let vpref_dn_mv = 1000*(v(v_pref) - ($v0))
let vp_dn_v = v(vp)
let vpref_full_duty_mv = abs($vup)
if abs(vpref_dn_mv) gt vpref_full_duty_mv
  let vpref_full_duty_mv = abs(vpref_dn_mv)
end
print vpref_dn_mv vp_dn_v vpref_full_duty_mv

echo "pump: locked pattern, 250 ps up and dn overlap at 50 MHz"
alter @vua[pulse] = [ 0 $vddv 1n 100p 100p 150p 20n ]
alter @vub[pulse] = [ $vddv 0 1n 100p 100p 150p 20n ]
alter @vda[pulse] = [ $vddv 0 1n 100p 100p 150p 20n ]
alter @vdb[pulse] = [ 0 $vddv 1n 100p 100p 150p 20n ]
tran 2p 300n 0 10p
let vdiff = v(vp) - v(v_pref)
let vpc = v(vp)*cos(2*pi*50e6*time)
let vps = v(vp)*sin(2*pi*50e6*time)
meas tran offset_int integ vdiff from=200n to=300n
meas tran cos_int integ vpc from=200n to=300n
meas tran sin_int integ vps from=200n to=300n
meas tran vp_max max v(vp) from=200n to=300n
meas tran vp_min min v(vp) from=200n to=300n
meas tran vpref_max max v(v_pref) from=200n to=300n
meas tran vpref_min min v(v_pref) from=200n to=300n
let pulse_area_pvs = 1e12*sqrt(cos_int^2 + sin_int^2)/5
let vp_offset_mv = 1e3*offset_int/100n
let vp_ripple_mv = 1000*(vp_max - vp_min)
let vpref_ripple_mv = 1000*(vpref_max - vpref_min)
print pulse_area_pvs vp_offset_mv vp_ripple_mv vpref_ripple_mv

echo "pump: acquisition pattern, 2 ns up pulses at 50 MHz"
alter @vua[pulse] = [ 0 $vddv 1n 100p 100p 1.9n 20n ]
alter @vub[pulse] = [ $vddv 0 1n 100p 100p 1.9n 20n ]
alter @vda[pulse] = [ $vddv $vddv 1n 100p 100p 1.9n 20n ]
alter @vdb[pulse] = [ 0 0 1n 100p 100p 1.9n 20n ]
tran 2p 200n 0 10p
meas tran vpref_amax max v(v_pref) from=100n to=200n
meas tran vpref_amin min v(v_pref) from=100n to=200n
let vpref_acq_ripple_mv = 1000*(vpref_amax - vpref_amin)
print vpref_acq_ripple_mv

* step the code in time, because a DC operating point at code 15 converges to a false solution
* use gear here, because trap rings on the 1 Ohm and Cr forcing node at long time steps
echo "pump: currents at codes 1, 5 and 15, vp = 1.0 V"
alter rforce = 1
option method=gear
alter @vc3[pwl] = [ 0 $vddv 1u $vddv 1.001u 0 7u 0 7.001u $vddv ]
alter @vc2[pwl] = [ 0 0 4u 0 4.001u $vddv ]
alter @vc1[pwl] = [ 0 0 7u 0 7.001u $vddv ]
alter @vc0[pwl] = [ 0 0 1u 0 1.001u $vddv ]
alter @vua[pulse] = [ 0 $vddv 2u 100p 100p 1u 3u ]
alter @vub[pulse] = [ $vddv 0 2u 100p 100p 1u 3u ]
alter @vda[pulse] = [ $vddv 0 3u 100p 100p 1u 3u ]
alter @vdb[pulse] = [ 0 $vddv 3u 100p 100p 1u 3u ]
tran 1n 10u 0 20n
meas tran i_idle find i(vforce) at=1.9u
meas tran i_up find i(vforce) at=2.9u
meas tran i_dn find i(vforce) at=3.9u
let ip_up_code1_ua = 1e6*(i_up - i_idle)
let ip_dn_code1_ua = 1e6*(i_idle - i_dn)
print ip_up_code1_ua ip_dn_code1_ua
meas tran i_idle find i(vforce) at=4.9u
meas tran i_up find i(vforce) at=5.9u
meas tran i_dn find i(vforce) at=6.9u
let ip_up_code5_ua = 1e6*(i_up - i_idle)
let ip_dn_code5_ua = 1e6*(i_idle - i_dn)
print ip_up_code5_ua ip_dn_code5_ua
meas tran i_idle find i(vforce) at=7.9u
meas tran i_up find i(vforce) at=8.9u
meas tran i_dn find i(vforce) at=9.9u
let ip_up_code15_ua = 1e6*(i_up - i_idle)
let ip_dn_code15_ua = 1e6*(i_idle - i_dn)
print ip_up_code15_ua ip_dn_code15_ua
.endc
.end
