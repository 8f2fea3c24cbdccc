* lock_detect testbench
.param period=4n fbwidth=1.5n disable_at=1
.param sk0=0 sk1=0 sk2=0 sk3=0 sk4=0 sk5=0 sk6=0 sk7=0
.param f0={2n + sk0} f1={2n + period + sk1} f2={2n + 2*period + sk2} f3={2n + 3*period + sk3}
.param f4={2n + 4*period + sk4} f5={2n + 5*period + sk5} f6={2n + 6*period + sk6} f7={2n + 7*period + sk7}
.option method=trap

* set supplies
vsd vddd 0 {vdd}
vgd vssd 0 0
vmid mid 0 {vdd/2}

* make clocks with 100 ps edges
* en rises at 1 ns, so the pfd and the detector leave the operating point cleared.
* Each cycle k has its own fb skew sk<k>, positive when fb is late.
vrefsrc refsrc 0 pulse({vdd} 0 2n 100p 100p {period/2 - 100p} {period})
vfbsrc fbsrc 0 pwl(0 {vdd}
+ {f0} {vdd} {f0 + 100p} 0 {f0 + fbwidth} 0 {f0 + fbwidth + 100p} {vdd}
+ {f1} {vdd} {f1 + 100p} 0 {f1 + fbwidth} 0 {f1 + fbwidth + 100p} {vdd}
+ {f2} {vdd} {f2 + 100p} 0 {f2 + fbwidth} 0 {f2 + fbwidth + 100p} {vdd}
+ {f3} {vdd} {f3 + 100p} 0 {f3 + fbwidth} 0 {f3 + fbwidth + 100p} {vdd}
+ {f4} {vdd} {f4 + 100p} 0 {f4 + fbwidth} 0 {f4 + fbwidth + 100p} {vdd}
+ {f5} {vdd} {f5 + 100p} 0 {f5 + fbwidth} 0 {f5 + fbwidth + 100p} {vdd}
+ {f6} {vdd} {f6 + 100p} 0 {f6 + fbwidth} 0 {f6 + fbwidth + 100p} {vdd}
+ {f7} {vdd} {f7 + 100p} 0 {f7 + fbwidth} 0 {f7 + fbwidth + 100p} {vdd})
vensrc ensrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {disable_at} 0 {disable_at + 100p} {vdd})

* buffer the clocks
xnref ref refsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref ref refsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfb fb fbsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfb fb fbsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en ensrc vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen en ensrc vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ref ref 0 4f
cw_fb fb 0 4f
cw_en en 0 3f

* place the detector behind the pfd
xpfd ref fb en up upb dn dnb vddd vssd pfd
xlock up dn en flag vddd vssd lock_detect

* load the outputs
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cflag flag 0 8f

.control
set num_threads=1
set noaskquit
let low = 25e-12
let high = 1e-9
let quiet_flags = vector(8)
let en_times = vector(2)
let pair = vector(4)
let early = vector(2)
let late = vector(2)
let zero_set = 0
let settle = vector(9)

* check the flag at zero, at +-25 ps and at +-1 ns, then clear it with en
* Every 25 ps or zero cycle follows a 1 ns cycle, so it proves that the flag clears.
echo "checking the flag at 0, +-25 ps and +-1 ns, and en low"
let quiet = vector(7)
let quiet[0] = 1e-9
let quiet[1] = 0
let quiet[2] = -1e-9
let quiet[3] = 25e-12
let quiet[4] = -1e-9
let quiet[5] = -25e-12
let quiet[6] = 1e-9
let expected = 0 * vector(7)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let expected[6] = 1
alterparam sk0 = 1n
alterparam sk1 = 0
alterparam sk2 = -1n
alterparam sk3 = 25p
alterparam sk4 = -1n
alterparam sk5 = -25p
alterparam sk6 = 1n
alterparam disable_at = 28.5n
reset
tran 10p 30n 0 20p
meas tran half find v(mid) at=1n
let i = 0
while i < 7
  let t = 2e-9 + (i + 1) * 4e-9 - 1.7e-9
  meas tran fq find v(flag) at=$&t
  let quiet_flags[i] = fq gt half
  let i = i + 1
end
meas tran fen find v(flag) at=29.8n
let quiet_flags[7] = fen gt half
* A flag that never rose leaves tclear at the end of the run.
let tclear = 30e-9
meas tran ten when v(en)=$&half fall=1
meas tran tclear when v(flag)=$&half fall=1 td=28n
let en_times[0] = ten
let en_times[1] = tclear
destroy all
let i = 0
while i < 7
  let fv = quiet_flags[i]
  let sq = quiet[i]
  echo "cycle $&i  skew $&sq  flag $&fv"
  let i = i + 1
end
let en_clear_ns = (en_times[1] - en_times[0]) * 1e9
let flag_zero = quiet_flags[1]
let flag_static_late = quiet_flags[3]
let flag_static_early = quiet_flags[5]
let flag_en_low = quiet_flags[7]
let quiet_wrong = 0
let i = 0
while i < 7
  if quiet_flags[i] ne expected[i]
    let quiet_wrong = quiet_wrong + 1
  end
  let i = i + 1
end
if flag_en_low ne 0
  let quiet_wrong = quiet_wrong + 1
end
echo "en low: flag $&flag_en_low, cleared $&en_clear_ns ns after en fell"
alterparam disable_at = 1
alterparam sk0 = 0
alterparam sk2 = 0
alterparam sk4 = 0
alterparam sk5 = 0
alterparam sk6 = 0

* bisect the window both ways at once
* Cycles 1 and 3 carry fb early and fb late, each after a zero cycle that leaves the flag low.
echo "bisecting the window between 25 ps and 1 ns, fb early and fb late"
let early[0] = low
let early[1] = high
let late[0] = low
let late[1] = high
let step = 0
while step < 8
  let se = 0.5 * (early[0] + early[1])
  let sl = 0.5 * (late[0] + late[1])
  let sen = -se
  alterparam sk1 = $&sen
  alterparam sk3 = $&sl
  reset
  tran 10p 18n 0 20p
  meas tran half find v(mid) at=1n
  meas tran f0 find v(flag) at=5.8n
  meas tran f1 find v(flag) at=9.8n
  meas tran f2 find v(flag) at=13.8n
  meas tran f3 find v(flag) at=17.8n
  let pair[0] = f0 gt half
  let pair[1] = f1 gt half
  let pair[2] = f2 gt half
  let pair[3] = f3 gt half
  destroy all
  let zero_set = zero_set + pair[0] + pair[2]
  let fe = pair[1]
  let fl = pair[3]
  echo "fb early $&se  flag $&fe    fb late $&sl  flag $&fl"
  if fe
    let early[1] = se
  else
    let early[0] = se
  end
  if fl
    let late[1] = sl
  else
    let late[0] = sl
  end
  let step = step + 1
end
let window_early_ps = 0.5 * (early[0] + early[1]) * 1e12
let window_late_ps = 0.5 * (late[0] + late[1]) * 1e12

* print a window of 0 where a bracket end did not hold
if flag_static_early or not(quiet_flags[4])
  echo "fb early: the flag was not 0 at 25 ps and 1 at 1 ns"
  let window_early_ps = 0
end
if flag_static_late or not(quiet_flags[2])
  echo "fb late: the flag was not 0 at 25 ps and 1 at 1 ns"
  let window_late_ps = 0
end
if zero_set gt 0
  echo "the flag was set in $&zero_set zero cycles of the bisection"
  let quiet_wrong = quiet_wrong + zero_set
end
let flag_quiet_ok = quiet_wrong eq 0
if window_early_ps lt window_late_ps
  let window_min_ps = window_early_ps
  let window_max_ps = window_late_ps
else
  let window_min_ps = window_late_ps
  let window_max_ps = window_early_ps
end
if window_min_ps eq 0
  let window_max_ps = 1e6
end

* time the flag with a 5 ns error at 50 MHz
echo "timing the flag with fb 5 ns late and 5 ns early at 50 MHz"
alterparam period = 20n
alterparam fbwidth = 4n
alterparam sk1 = 5n
alterparam sk3 = -5n
reset
tran 10p 80n 0 20p
meas tran half find v(mid) at=1n
let top = 1.8 * half
meas tran tref1 when v(ref)=$&half rise=2
meas tran tref3 when v(ref)=$&half rise=4
meas tran tfall1 when v(ref)=$&half fall=2
meas tran tfall3 when v(ref)=$&half fall=4
* A flag that never rose leaves tset1 and tset3 at the end of the run.
let tset1 = 80e-9
let tset3 = 80e-9
meas tran tset1 when v(flag)=$&top rise=1 td=20n
meas tran tset3 when v(flag)=$&top rise=1 td=60n
meas tran fhigh1 find v(flag) at=$&tfall1
meas tran fhigh3 find v(flag) at=$&tfall3
meas tran flow2 find v(flag) at=61.5n
let settle[0] = tref1
let settle[1] = tref3
let settle[2] = tfall1
let settle[3] = tset1
let settle[4] = tset3
let settle[5] = fhigh1 lt top
let settle[6] = fhigh3 lt top
let settle[7] = flow2 gt half
destroy all
let flag_settle_late_ns = (settle[3] - settle[0]) * 1e9
let flag_settle_early_ns = (settle[4] - settle[1]) * 1e9
let ref_high_ns = (settle[2] - settle[0]) * 1e9
let settle_wrong = settle[5] + settle[6] + settle[7]
let flag_settle_ns = flag_settle_late_ns
if flag_settle_early_ns gt flag_settle_ns
  let flag_settle_ns = flag_settle_early_ns
end
echo "fb 5 ns late: flag set $&flag_settle_late_ns ns after ref rose"
echo "fb 5 ns early: flag set $&flag_settle_early_ns ns after ref rose"
echo "ref high for $&ref_high_ns ns, $&settle_wrong flags wrong"
if settle_wrong gt 0
  let flag_settle_ns = 1e6
end

echo "flag_zero = $&flag_zero"
echo "flag_static_early = $&flag_static_early"
echo "flag_static_late = $&flag_static_late"
echo "flag_en_low = $&flag_en_low"
echo "en_clear_ns = $&en_clear_ns"
echo "flag_quiet_ok = $&flag_quiet_ok"
echo "window_early_ps = $&window_early_ps"
echo "window_late_ps = $&window_late_ps"
echo "window_min_ps = $&window_min_ps"
echo "window_max_ps = $&window_max_ps"
echo "flag_settle_late_ns = $&flag_settle_late_ns"
echo "flag_settle_early_ns = $&flag_settle_early_ns"
echo "flag_settle_ns = $&flag_settle_ns"
.endc

.end
