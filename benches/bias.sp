* bias testbench
.option method=trap

* measure a steady copy, loaded like the pump (8 kOhm and 2 pF)
vdd1 vdda1 0 {vdd}
ren1 vdda1 en1 1k
vib_pp1 ib_pp1 0 1.0
vib_ip1 ib_ip1 0 1.0
vib_rep1 ib_rep1 0 1.0
vib_vco1 ib_vco1 0 1.0
vib_buf1 ib_buf1 0 1.0
rpump1 v_pref1 vp1 8k
cpump1 vp1 0 2p
cpre1 v_preset1 0 1p
iinj1 0 v_pref1 dc 0 ac 1 pwl(0 0 6.5u 0 6.501u 150u 7.5u 150u 7.501u -150u 8.5u -150u 8.501u 0)
cw_port1 v_pref1 0 20f
x1 en1 ib_pp1 ib_ip1 ib_rep1 ib_vco1 ib_buf1 v_pref1 v_preset1 vdda1 0 bias

* start a second copy from a 1 us supply ramp
vdd2 vdda2 0 dc {vdd} pwl(0 0 1u {vdd})
ren2 vdda2 en2 1k
vam2 ibm2 ib_pp2 0
xl2a ibm2 ibm2 vdda2 vdda2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2b ib_ip2 ib_ip2 vdda2 vdda2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2c ib_rep2 ib_rep2 vdda2 vdda2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2d ib_vco2 ib_vco2 vdda2 vdda2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2e ib_buf2 ib_buf2 vdda2 vdda2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rpump2 v_pref2 vp2 8k
cpump2 vp2 0 2p
cpre2 v_preset2 0 1p
x2 en2 ib_pp2 ib_ip2 ib_rep2 ib_vco2 ib_buf2 v_pref2 v_preset2 vdda2 0 bias

* start a third copy from en, driven through an inverter
vdd3 vdda3 0 {vdd}
vstep3 enin3 0 pulse({vdd} 0 1u 100p 100p 1 2)
xinvp3 en3 enin3 vdda3 vdda3 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 en3 enin3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vam3 ibm3 ib_pp3 0
xl3a ibm3 ibm3 vdda3 vdda3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3b ib_ip3 ib_ip3 vdda3 vdda3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3c ib_rep3 ib_rep3 vdda3 vdda3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3d ib_vco3 ib_vco3 vdda3 vdda3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3e ib_buf3 ib_buf3 vdda3 vdda3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rpump3 v_pref3 vp3 8k
cpump3 vp3 0 2p
cpre3 v_preset3 0 1p
x3 en3 ib_pp3 ib_ip3 ib_rep3 ib_vco3 ib_buf3 v_pref3 v_preset3 vdda3 0 bias

.control
set num_threads=1
echo "bias: operating point"
op
let ib_pp_ua = -i(vib_pp1)*1e6
let ib_ip_ua = -i(vib_ip1)*1e6
let ib_rep_ua = -i(vib_rep1)*1e6
let ib_vco_ua = -i(vib_vco1)*1e6
let ib_buf_ua = -i(vib_buf1)*1e6
let v_pref_v = v(v_pref1)
let v_preset_v = v(v_preset1)
let idd_ua = -i(vdd1)*1e6
set v0 = $&v_pref_v
set ib0 = $&ib_pp_ua
print ib_pp_ua ib_ip_ua ib_rep_ua ib_vco_ua ib_buf_ua v_pref_v v_preset_v idd_ua
print v(x1.vbn) v(x1.vbp) v(x1.vcas) v(x1.gp) v(x1.nd) v(x1.vref) v(x1.c1) v(x1.su)

echo "bias: load shift at +-150 uA"
alter iinj1 dc = 150u
op
let vsrc = v(v_pref1)
set vsrc = $&vsrc
alter iinj1 dc = -150u
op
let vsnk = v(v_pref1)
set vsnk = $&vsnk
alter iinj1 dc = 0
let dsrc = 1000*($vsrc - ($v0))
let dsnk = 1000*($vsnk - ($v0))
let vpref_shift_mv = abs(dsrc)
if abs(dsnk) gt abs(dsrc)
  let vpref_shift_mv = abs(dsnk)
end
print vpref_shift_mv dsrc dsnk

echo "bias: output compliance 0.5 to 1.3 V"
dc vib_pp1 0.5 1.3 0.02
let ib = -i(vib_pp1)
let ib_span_pct = 100*(vecmax(ib) - vecmin(ib))/vecmax(ib)
print ib_span_pct

echo "bias: v_pref output impedance"
ac dec 20 10k 100meg
meas ac zout_0p1_ohm find vm(v_pref1) at=0.1meg
meas ac zout_0p4_ohm find vm(v_pref1) at=0.4meg
meas ac zout_2_ohm find vm(v_pref1) at=2meg
meas ac zout_10_ohm find vm(v_pref1) at=10meg
meas ac zout_peak_ohm max vm(v_pref1) from=10k to=100meg

echo "bias: start-up, then a +-150 uA load step on v_pref"
tran 2n 9.5u 0 1n
meas tran ib_off find i(vam3) at=0.9u
meas tran idd_off find i(vdd3) at=0.9u
meas tran v_pref_off_v find v(v_pref3) at=0.9u
meas tran vstep_max max v(v_pref1) from=6.4u to=9.5u
meas tran vstep_min min v(v_pref1) from=6.4u to=9.5u
meas tran vstep_end find v(v_pref1) at=9.4u
meas tran ib_ramp find i(vam2) at=5.9u
meas tran ib_en find i(vam3) at=5.9u
meas tran v_pref_ramp_v find v(v_pref2) at=5.9u
meas tran v_pref_en_v find v(v_pref3) at=5.9u
let thr = 0.9*ib_ramp
set thr = $&thr
meas tran t_ramp when i(vam2)=$thr cross=1
meas tran t_en when i(vam3)=$thr cross=1
let startup_en_us = (t_en - 1u)*1e6
let startup_ramp_us = t_ramp*1e6
let ok_ramp = (abs(ib_ramp*1e6 - $ib0) lt 0.02*$ib0) * (abs(v_pref_ramp_v - ($v0)) lt 0.02)
let ok_en = (abs(ib_en*1e6 - $ib0) lt 0.02*$ib0) * (abs(v_pref_en_v - ($v0)) lt 0.02) * (abs(ib_off) lt 0.1u)
let startup_ok = ok_ramp * ok_en
let ib_off_ua = ib_off*1e6
let idd_off_ua = -idd_off*1e6
let vpref_step_mv = 1000*(vstep_max - vstep_min)
let vpref_step_end_mv = 1000*(vstep_end - ($v0))
let ib_ramp_ua = ib_ramp*1e6
let ib_en_ua = ib_en*1e6
print startup_ok startup_ramp_us startup_en_us ib_off_ua idd_off_ua ib_ramp_ua ib_en_ua vpref_step_mv vpref_step_end_mv
.endc
.end
