* leakage replica testbench

* kit inverter for the logic drive
.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies and bias
vdda vdda 0 {vdd}
vdda_rep vdda_rep 0 {vdd}
ibias_ip ib_ip 0 10u
ibias_rep ib_rep 0 10u
vpre_src vpre_s 0 1.0
rpre vpre_s v_preset 200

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

* trim DAC input estimate
xtrim i_trim i_trim vdda vdda sky130_fd_pr__pfet_01v8 w=14.4 l=1.8 nf=1 ad=4.18 as=4.18 pd=29.4 ps=29.4

* replica enable
ven en_s 0 {vdd}
ren en_s en 1k

* vi held by the bench
vhold vi 0 dc 1.0 ac 1 pwl(0 1.0 2u 1.0 3u 1.1 40u 1.1 41u 1.0)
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
let res = i(vhold)*1e9
let respct = i(vhold)/8e-6*100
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
let res = i(vhold)*1e9
let vrerr = (v(xrep.vr)-v(vi))*1e3
echo "residual_na_0p75 = $&res"
echo "replica_node_error_mv_0p75 = $&vrerr"
alter vhold dc=1.25
op
let res = i(vhold)*1e9
let vrerr = (v(xrep.vr)-v(vi))*1e3
echo "residual_na_1p25 = $&res"
echo "replica_node_error_mv_1p25 = $&vrerr"
alter vhold dc=1.0
op

* measure capacitance with the replica on
echo "running ac, replica enabled"
ac lin 1 0.4e6 0.4e6
let cv = -imag(i(vhold))/(2*pi*0.4e6)*1e12
echo "cvi_0p4_pf = $&cv"
ac lin 1 2e6 2e6
let cv = -imag(i(vhold))/(2*pi*2e6)*1e12
echo "cvi_2_pf = $&cv"
ac lin 1 50e3 50e3
let cv = -imag(i(vhold))/(2*pi*50e3)*1e12
echo "cvi_0p05_pf = $&cv"
ac lin 1 10 10
let cv = -imag(i(vhold))/(2*pi*10)*1e12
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
let res = i(vhold)*1e9
let respct = i(vhold)/8e-6*100
echo "residual_off_na = $&res"
echo "residual_off_pct = $&respct"
ac lin 1 0.4e6 0.4e6
let cv = -imag(i(vhold))/(2*pi*0.4e6)*1e12
echo "cvi_off_0p4_pf = $&cv"
ac lin 1 2e6 2e6
let cv = -imag(i(vhold))/(2*pi*2e6)*1e12
echo "cvi_off_2_pf = $&cv"

* step vi by 100 mV and back with the replica on
echo "running vi step transient"
alter ven dc=$vhigh
tran 20n 80u
let irep_t = -i(vrep)*1e9
let verr_t = (v(xrep.vr)-v(xrep.vf))*1e3
meas tran irep_peak_na max irep_t from=2u to=40u
meas tran irep_min_na min irep_t from=40u to=80u
meas tran irep_end_na find irep_t at=79u
meas tran vr_err_end_mv find verr_t at=79u
meas tran vr_err_peak_mv max verr_t from=2u to=40u
wrdata step.txt irep_t verr_t v(xrep.vf) v(xrep.vo)
.endc
.end
