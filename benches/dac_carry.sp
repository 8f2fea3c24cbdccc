* trim dac segment carries

.option reltol=1e-5 abstol=1e-14 vntol=1e-8

* Use gear. Trapezoidal steps ring by about one LSB on the metered current.
* The kit's default charge tolerance (10 fC) is 150 steps of charge here, so the
* time step around each code edge is held to about a sixth of a step of charge.
.option method=gear chgtol=1e-17 trtol=1

.param window=40u
.param edge=100p
.csparam window=40u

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
vsupply vdda 0 {vdd}
rbias_en vdda bias_en 1k
xbias bias_en ib rep_bias v_pref v_preset vdda 0 bench_bias
xload_rep rep_bias rep_bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
cw_ib ib 0 3f

* integral pump idle at the N = 20 code, preset off as in lock
rup 0 up 1k
rupb vdda upb 1k
rdn 0 dn 1k
rdnb vdda dnb 1k
rii3 0 ii3 1k
rii2 vdda ii2 1k
rii1 0 ii1 1k
rii0 vdda ii0 1k
rpreset 0 preset 1k
xpump up upb dn dnb ii3 ii2 ii1 ii0 ib preset v_preset vi i_trim_pump vdda 0 integral_pump
vtrim_meter i_trim i_trim_pump 0
cw_i_trim i_trim 0 3f

* hold vi on the pump's Cint
* A 2 kOhm kit resistor to the held level takes up the DAC's DC current. It moves
* vi by only a few microvolts a step, because every volt on vi charges the DAC's
* own 1.5 pF on that node through the metered pin.
vhold hold 0 dc 1.0
xrhold hold vi 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.32
vdac_meter vi vi_dac 0
cw_vi vi 0 6f

* code pins
* Every bit changes with a 100 ps edge at the move times t1 to t8:
* 31, 32, 31, 63, 64, 63, 95, 96, 95. The moves to 63 and 95 are not measured.
.param t1=40u
.csparam t1=40u
.param t2={t1+window}
.param t3={t1+2*window}
.param t4={t1+3*window}
.param t5={t1+4*window}
.param t6={t1+5*window}
.param t7={t1+6*window}
.param t8={t1+7*window}
vcode6 code6 0 pwl (0 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd})
vcode5 code5 0 pwl (0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd}
+ {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd}
+ {t8} {vdd} {t8+edge} 0)
vfine fine 0 pwl (0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode4 code4 fine 0
vcode3 code3 fine 0
vcode2 code2 fine 0
vcode1 code1 fine 0
vcode0 code0 fine 0
vtrial trial 0 0

* start the dump follower near its running state
* Without a start state the first operating point can fall into a false state.
.nodeset v(xdac.vdump)=1.0 v(xdac.fo)=1.34 v(xdac.fmir)=1.34 v(xdac.fsb)=0.66 v(xdac.tail)=0.40

xdac vi_dac code6 code5 code4 code3 code2 code1 code0 trial i_trim bias_en vdda 0 trim_dac

.control
set num_threads=1
set noaskquit
let vhold = 0
let itrim = 0
let lsb = 0
let tend = 0

* hold vi at v_preset
echo "solving the bias point at code 31"
op
let vhold = v(v_preset)
alter vhold dc = $&vhold
op
let itrim = i(vtrim_meter)
let lsb = itrim/1456
echo "vi held at v_preset = $&vhold V, i_trim = $&itrim A"
if itrim < 1e-6
  echo "error: i_trim is $&itrim A"
  quit 1
end

let tend = t1 + 8*window
echo "running nine code states of $&window s"
tran 10n $&tend 0 50n
let n = length(time)
if time[n-1] < tend - 1n
  echo "error: the transient stopped at $&time[n-1] s"
  quit 1
end

* measure each move's charge beyond its new DC current
* A DC current is the mean of the last 5 us before a move or before the end of
* its window, and the 5 us before that must agree with it within 0.05 LSB.
let i_vi = -i(vdac_meter)
let onestep = lsb*20n
let starts = vector(6)
let starts[0] = 0
let starts[1] = 1
let starts[2] = 3
let starts[3] = 4
let starts[4] = 6
let starts[5] = 7
let rise = vector(6)
let rise[0] = 1
let rise[1] = -1
let rise[2] = 1
let rise[3] = -1
let rise[4] = 1
let rise[5] = -1
let carry = vector(6)
let k = 0
while k < 6
  let ta = t1 + starts[k]*window
  let tb = ta + window
  let tc = tb - 5u
  let td = tb - 10u
  let te = ta - 5u
  let tf = ta - 10u
  meas tran qwindow integ i_vi from=$&ta to=$&tb
  meas tran inew avg i_vi from=$&tc to=$&tb
  meas tran iprior avg i_vi from=$&td to=$&tc
  meas tran iold avg i_vi from=$&te to=$&ta
  meas tran iolder avg i_vi from=$&tf to=$&te
  let drift = (iprior - inew)/lsb
  let drift_old = (iolder - iold)/lsb
  if abs(drift) > 0.05
    echo "error: move $&k still moves $&drift LSB at the end of its window"
    quit 1
  end
  if abs(drift_old) > 0.05
    echo "error: the current before move $&k still moves $&drift_old LSB"
    quit 1
  end
  let step = rise[k]*(inew - iold)/lsb
  if step < 0.5
    echo "error: move $&k changed the current by $&step LSB"
    quit 1
  end
  let charge = (qwindow - inew*window)/onestep
  let carry[k] = charge
  echo "move $&k step $&step LSB, charge $&charge steps"
  let k = k + 1
end

let carry_up_31_32 = carry[0]
let carry_down_32_31 = carry[1]
let carry_up_63_64 = carry[2]
let carry_down_64_63 = carry[3]
let carry_up_95_96 = carry[4]
let carry_down_96_95 = carry[5]
let carry_charge_ratio_max = vecmax(abs(carry))
let lsb_na = 1e9*lsb
let vi_v = vhold

echo "figures"
print carry_charge_ratio_max carry_up_31_32 carry_down_32_31 carry_up_63_64 carry_down_64_63 carry_up_95_96 carry_down_96_95 lsb_na vi_v
.endc
.end
