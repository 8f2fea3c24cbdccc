* lock_detect mismatch testbench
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
let ends = vector(5)
let pair = vector(4)
let early = vector(2)
let late = vector(2)

* check the bracket ends
* The 25 ps cycles follow 1 ns cycles, so they prove that the flag clears.
echo "checking the flag at 0, 1 ns early, 25 ps late, 1 ns late and 25 ps early"
alterparam sk1 = -1n
alterparam sk2 = 25p
alterparam sk3 = 1n
alterparam sk4 = -25p
reset
tran 10p 22n 0 20p
meas tran half find v(mid) at=1n
meas tran e0 find v(flag) at=4.3n
meas tran e1 find v(flag) at=8.3n
meas tran e2 find v(flag) at=12.3n
meas tran e3 find v(flag) at=16.3n
meas tran e4 find v(flag) at=20.3n
let ends[0] = e0 gt half
let ends[1] = e1 gt half
let ends[2] = e2 gt half
let ends[3] = e3 gt half
let ends[4] = e4 gt half
destroy all
let e0 = ends[0]
let e1 = ends[1]
let e2 = ends[2]
let e3 = ends[3]
let e4 = ends[4]
echo "flag: zero $&e0, 1 ns early $&e1, 25 ps late $&e2, 1 ns late $&e3, 25 ps early $&e4"
let early_ok = ends[1] and not(ends[4])
let late_ok = ends[3] and not(ends[2])
let zero_set = ends[0]
alterparam sk2 = 0
alterparam sk4 = 0

* bisect the window both ways at once
* Cycles 1 and 3 carry fb early and fb late, each after a zero cycle that leaves the flag low.
echo "bisecting the window between 25 ps and 1 ns, fb early and fb late"
let early[0] = low
let early[1] = high
let late[0] = low
let late[1] = high
let step = 0
while step < 7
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
if not(early_ok)
  echo "fb early: the flag was not 0 at 25 ps and 1 at 1 ns"
  let window_early_ps = 0
end
if not(late_ok)
  echo "fb late: the flag was not 0 at 25 ps and 1 at 1 ns"
  let window_late_ps = 0
end
if zero_set gt 0
  echo "the flag was set in $&zero_set zero cycles"
  let window_early_ps = 0
  let window_late_ps = 0
end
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

echo "window_early_ps = $&window_early_ps"
echo "window_late_ps = $&window_late_ps"
echo "window_min_ps = $&window_min_ps"
echo "window_max_ps = $&window_max_ps"
.endc

.end
