* leakage replica testbench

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
vdda vdda 0 {vdd}
vdda_rep vdda_rep 0 {vdd}
rbias_en vdda bias_en 1k
xbias bias_en ib_ip ib_rep v_pref v_preset vdda 0 bench_bias

* pump held idle
vup_n up_n 0 {vdd}
vdn_n dn_n 0 {vdd}
xiu up_n up vdda 0 bench_inv
xiub up up_b vdda 0 bench_inv
xid dn_n dn vdda 0 bench_inv
xidb dn dn_b vdda 0 bench_inv
rpreset 0 preset 1k

* code 8
rc3 vdda code3 1k
rc2 0 code2 1k
rc1 0 code1 1k
rc0 0 code0 1k

* trim DAC at code 64
* The DAC sits on vi as in the core, and its output current is added back to the
* bench source's, so every figure stays that of the pump and the replica.
rdac_high vdda dac_high 1k
rdac_low 0 dac_low 1k
vtrim_meter i_trim i_trim_dac 0
vdac_meter vi vi_dac 0
xdac vi_dac dac_high dac_low dac_low dac_low dac_low dac_low dac_low dac_low i_trim_dac dac_high vdda 0 trim_dac

* replica enable
ven en_s 0 {vdd}
ren en_s en 1k

* vi held by the bench
vhold vi 0 dc 1.0 ac 1 pwl(0 1.0 1 1.0)
vrep vi vi_rep 0

xpump up up_b dn dn_b code3 code2 code1 code0 ib_ip preset v_preset vi i_trim vdda 0 integral_pump
xrep vi_rep ib_rep en vdda_rep 0 leak_replica

.control
set num_threads=1
option method=trap

* measure the residual with the replica on
echo "running operating point, replica enabled"
op
let vsup = v(vdda)
set vhigh = "$&vsup"
let res = (i(vhold)+i(vdac_meter))*1e9
let respct = (i(vhold)+i(vdac_meter))/8e-6*100
let irep = -i(vrep)*1e9
let vrerr = (v(xrep.vr)-v(vi))*1e3
echo "residual_na = $&res"
echo "residual_pct = $&respct"
echo "replica_current_na = $&irep"
echo "replica_node_error_mv = $&vrerr"
let idd = -i(vdda_rep)*1e6
echo "supply_ua = $&idd"

* check the servo at both ends of the vi window
alter vhold dc=0.75
op
let res = (i(vhold)+i(vdac_meter))*1e9
let vrerr = (v(xrep.vr)-v(vi))*1e3
echo "residual_na_0p75 = $&res"
echo "replica_node_error_mv_0p75 = $&vrerr"
alter vhold dc=1.25
op
let res = (i(vhold)+i(vdac_meter))*1e9
let vrerr = (v(xrep.vr)-v(vi))*1e3
echo "residual_na_1p25 = $&res"
echo "replica_node_error_mv_1p25 = $&vrerr"
alter vhold dc=1.0
op

* measure capacitance with the replica on
echo "running ac, replica enabled"
ac lin 1 0.4e6 0.4e6
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*0.4e6)*1e12
echo "cvi_0p4_pf = $&cv"
ac lin 1 2e6 2e6
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*2e6)*1e12
echo "cvi_2_pf = $&cv"
ac lin 1 50e3 50e3
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*50e3)*1e12
echo "cvi_0p05_pf = $&cv"
ac lin 1 10 10
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*10)*1e12
echo "cvi_10hz_pf = $&cv"

* find the corner of the vi filter
ac dec 40 1e3 1e6
meas ac filter_corner_hz when vm(xrep.vf)=0.7071 fall=1
let fk = filter_corner_hz/1e3
echo "filter_corner_khz = $&fk"

* repeat with the replica off
echo "running operating point, replica disabled"
alter ven dc=0
op
let res = (i(vhold)+i(vdac_meter))*1e9
let respct = (i(vhold)+i(vdac_meter))/8e-6*100
echo "residual_off_na = $&res"
echo "residual_off_pct = $&respct"
ac lin 1 0.4e6 0.4e6
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*0.4e6)*1e12
echo "cvi_off_0p4_pf = $&cv"
ac lin 1 2e6 2e6
let cv = -imag(i(vhold)+i(vdac_meter))/(2*pi*2e6)*1e12
echo "cvi_off_2_pf = $&cv"


* step vi out by 250 mV up, 250 mV down and 100 mV up, and back 200 us later, with the replica on
* The tail is the replica path's current into vi less its DC value at the new vi,
* taken from 50 ns after each 250 ns ramp, which is the integral pump's fastest
* slew, so the displacement current of the ramp itself is left out. A trim
* LSB is Ii/1456, with Ii read from the pump's copy on i_trim. At ff_hot the
* nanoamp mirrors add a rebound of the opposite sign that decays over tens of
* microseconds, so each edge is held for 200 us.
echo "running vi step transients"
alter ven dc=$vhigh
alter vhold dc=1.0
op
let ii = abs(i(vtrim_meter))
let ii_ua = ii*1e6
let half_lsb_na = ii/1456/2*1e9
set halflsb = "$&half_lsb_na"
echo "ii_ua = $&ii_ua"
echo "half_lsb_na = $halflsb"
set settle_worst = 0
foreach dv 0.25 -0.25 0.1
  let level = 1.0 + $dv
  set level = "$&level"
  let dvmv = $dv*1000
  if dvmv > 200
    set step = up250
  end
  if dvmv < 0
    set step = down250
  end
  if dvmv > 0 & dvmv < 200
    set step = up100
  end

  * DC current at both levels
  alter vhold dc=$level
  op
  let idc = -i(vrep)*1e9
  set idc_out = "$&idc"
  alter vhold dc=1.0
  op
  let idc = -i(vrep)*1e9
  set idc_back = "$&idc"

  alter @vhold[pwl] = [ 0 1.0 2u 1.0 2.25u $level 202u $level 202.25u 1.0 402u 1.0 ]
  tran 50n 402u 0 200n
  let verr_t = (v(xrep.vr)-v(xrep.vf))*1e3
  foreach edge 0 1
    if $edge = 0
      set t0 = 2u
      set te = 2.3u
      set tw = 202u
      set idc = $idc_out
      set name = $step
    else
      set t0 = 202u
      set te = 202.3u
      set tw = 402u
      set idc = $idc_back
      set name = {$step}_back
    end
    let dev = -i(vrep)*1e9 - $idc
    let adev = abs(dev)

    * largest magnitude, with its sign
    let pk_hi = 0
    let pk_lo = 0
    meas tran pk_hi max dev from=$te to=$tw
    meas tran pk_lo min dev from=$te to=$tw
    let peak = pk_hi
    let rebound = pk_lo
    if abs(pk_lo) > abs(pk_hi)
      let peak = pk_lo
      let rebound = pk_hi
    end
    let verr_hi = 0
    let verr_lo = 0
    meas tran verr_hi max verr_t from=$t0 to=$tw
    meas tran verr_lo min verr_t from=$t0 to=$tw
    let verr_peak = verr_hi
    if abs(verr_lo) > abs(verr_hi)
      let verr_peak = verr_lo
    end

    * time constant from the fall through 1/e and 1/e^3 of the peak
    let level1 = abs(peak)*exp(-1)
    let level3 = abs(peak)*exp(-3)
    let t1 = -1
    let t3 = -1
    meas tran t1 when adev=$&level1 fall=last from=$te to=$tw
    meas tran t3 when adev=$&level3 fall=last from=$te to=$tw
    if t1 < 0 | t3 < 0
      echo "error: no tail time constant for $name"
      quit 1
    end
    let tau = (t3 - t1)/2*1e6

    * rebound time constant, from its fall through 1/2 and 1/(2e) of its extreme
    let rebound_tau = 0
    if abs(rebound) > $halflsb
      let level1 = abs(rebound)/2
      let level2 = abs(rebound)/2*exp(-1)
      let t1 = -1
      let t2 = -1
      meas tran t1 when adev=$&level1 fall=last from=$te to=$tw
      meas tran t2 when adev=$&level2 fall=last from=$te to=$tw
      if t1 < 0 | t2 < 0
        echo "error: no rebound time constant for $name"
        quit 1
      end
      let rebound_tau = (t2 - t1)*1e6
      echo "tail_rebound_tau_us_$name = $&rebound_tau"
    end

    * last crossing of half an LSB, from the start of the ramp
    let tend = 1e30
    meas tran tend find dev at=$tw
    if tend > 1e29
      echo "error: no tail current for $name at the end of its window"
      quit 1
    end
    if abs(tend) > $halflsb
      echo "error: tail of $name is still above half an LSB at the end of its window"
      quit 1
    end
    let settle = 0.25
    if abs(peak) > $halflsb
      let tset = -1
      meas tran tset when adev=$halflsb cross=last from=$te to=$tw
      if tset < 0
        echo "error: no half-LSB crossing found for $name"
        quit 1
      end
      let settle = (tset - $t0)*1e6
    end
    echo "tail_peak_na_$name = $&peak"
    echo "tail_tau_us_$name = $&tau"
    echo "settle_us_$name = $&settle"
    echo "tail_rebound_na_$name = $&rebound"
    echo "tail_end_na_$name = $&tend"
    echo "vr_err_peak_mv_$name = $&verr_peak"
    let worse = settle - $settle_worst
    if worse > 0
      set settle_worst = "$&settle"
    end
  end
end

* worst edge, in reference cycles of 20 ns
let settle_us = $settle_worst
let settle_cycles = settle_us/0.02
echo "settle_us = $&settle_us"
echo "settle_cycles = $&settle_cycles"
.endc
.end
