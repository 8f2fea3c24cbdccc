* trim dac start from enable

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* Use gear. Trapezoidal steps of 100 ns ring by about one LSB on the metered current.
.option method=gear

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

* drive the enable pin
* en is a step plus a hold level, so that the running state can be solved first
* and the transient still starts from en low.
vsupply vdda 0 {vdd}
venable_step en_step 0 pwl (0 0 1u 0 1.0002u {vdd})
venable_hold en_drive en_step dc 0
renable en_drive en 1k
cw_en en 0 5f

* start the bias block and the integral pump on the same en
* Preset is high, as in the logic's BIAS state.
xbias en ib rep_bias v_pref v_preset vdda 0 bench_bias
xload_rep rep_bias rep_bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
cw_ib ib 0 3f
rup 0 up 1k
rupb vdda upb 1k
rdn 0 dn 1k
rdnb vdda dnb 1k
rii3 0 ii3 1k
rii2 vdda ii2 1k
rii1 0 ii1 1k
rii0 vdda ii0 1k
rpreset vdda preset 1k
xpump up upb dn dnb ii3 ii2 ii1 ii0 ib preset v_preset vi_pump i_trim_pump vdda 0 integral_pump
vtrim_meter i_trim i_trim_pump 0
vpump_meter vi vi_pump 0
cw_i_trim i_trim 0 3f

* hold the integrating node
vvi vi 0 dc 1.0
vdac_meter vi vi_dac 0
cw_vi vi 0 6f

* set code 64 with the trial unit off, as after reset
rcode6 vdda code6 1k
rcode5 0 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rtrial 0 trial 1k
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
let vsup = 0
let vhold = 0
let ifinal = 0
let itrim = 0
let lsb = 0

* solve the running state
echo "solving the running state at code 64"
op
let vsup = v(vdda)
alter venable_hold dc = $&vsup
op
let vhold = v(v_preset)
alter vvi dc = $&vhold
op
let ifinal = -i(vdac_meter)
let itrim = i(vtrim_meter)
let lsb = itrim/1456
echo "vi held at v_preset = $&vhold V, i_trim = $&itrim A"
if itrim < 1e-6
  echo "error: i_trim is $&itrim A with en high"
  quit 1
end

* start from en low, en rising at 1 us
echo "running 150 us from en rising"
alter venable_hold dc = 0
tran 10n 151u 0 100n
let n = length(time)
if time[n-1] < 150.9e-6
  echo "error: the transient stopped at $&time[n-1] s"
  quit 1
end

* find the last time off by more than half an LSB
let idac = -i(vdac_meter)
let error_lsb = (idac - ifinal)/lsb
let late = (abs(error_lsb) gt 0.5)*(time gt 1u)*time
let last = vecmax(late)
if last < 1u
  let last = 1u
end
let settle_us = 1e6*(last - 1u)
let tail_lsb = error_lsb[n-1]
if abs(tail_lsb) > 0.5
  echo "error: the current is still $&tail_lsb LSB off at the end of the run"
  quit 1
end

* read the error at the earliest MSB vote
* The logic can count its first MSB decision 614 reference cycles (12.28 us) after en rises.
meas tran error_vote_lsb find error_lsb at=13.28u

let lsb_na = 1e9*lsb
let ifinal_na = 1e9*ifinal
let i_trim_ua = 1e6*itrim
let vi_v = vhold

echo "figures"
print settle_us error_vote_lsb tail_lsb lsb_na ifinal_na i_trim_ua vi_v
.endc
.end
