* saff testbench
.param skew=0
.param preskew={skew > 0 ? -200p : 200p}
.param first={2n + preskew}
.param second={12n + skew}
.param fbwidth=5n
.option method=trap

* set supplies
vsd vddd 0 {vdd}
vgd vssd 0 0
vmid mid 0 {vdd/2}
vensrc ensrc 0 0

* make clocks with 100 ps edges
* The clocks run at 100 MHz to halve the cost of a run. Both blocks settle within 2 ns of an edge.
* The first fb edge takes the opposite sign of the measured one, so every point proves that q can change.
vrefsrc refsrc 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfbsrc fbsrc 0 pwl(0 {vdd} {first} {vdd} {first + 100p} 0 {first + fbwidth} 0 {first + fbwidth + 100p} {vdd}
+ {second} {vdd} {second + 100p} 0 {second + fbwidth} 0 {second + fbwidth + 100p} {vdd})

* buffer the clocks
xnref ref refsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref ref refsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfb fb fbsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfb fb fbsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en ensrc vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen en ensrc vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ref ref 0 4f
cw_fb fb 0 4f
cw_en en 0 2f

* place sampler and detector on the same clocks
xsaff ref fb q qb vddd vssd saff
xpfd ref fb en up upb dn dnb vddd vssd pfd

* load the outputs
cq q 0 5f
cqb qb 0 5f
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

.control
set num_threads=1
set noaskquit

* check the sign far from zero
echo "checking the sign at +-100 ps and +-1 ns"
compose wide values 1000e-12 100e-12 100e-12 1000e-12
let wide[0] = -wide[0]
let wide[1] = -wide[1]
let nwide = length(wide)
let qwide = vector(nwide)
let i = 0
while i < nwide
  let s = wide[i]
  alterparam skew = $&s
  reset
  tran 5p 16n 0 5p
  let qwide[i] = v(q)[length(v(q)) - 1] gt v(mid)[0]
  let qv = qwide[i]
  echo "skew $&s  q $&qv"
  destroy all
  let i = i + 1
end
let sign_ok = qwide[0] and qwide[1] and not(qwide[2]) and not(qwide[3])

* sweep in 2 ps steps
echo "sweeping skew from -10 ps to +10 ps in 2 ps steps"
compose fine start=-10e-12 stop=10e-12 step=2e-12
let nfine = length(fine)
let qfine = vector(nfine)
let difffine = vector(nfine)
let i = 0
while i < nfine
  let s = fine[i]
  alterparam skew = $&s
  reset
  tran 5p 16n 0 5p
  let half = v(mid)[0]
  meas tran wu trig v(up) val=$&half rise=1 td=10n targ v(up) val=$&half fall=1 td=10n
  meas tran wd trig v(dn) val=$&half rise=1 td=10n targ v(dn) val=$&half fall=1 td=10n
  let difffine[i] = wu - wd
  let qfine[i] = v(q)[length(v(q)) - 1] gt half
  let qv = qfine[i]
  let dv = difffine[i]
  echo "skew $&s  q $&qv  up-dn $&dv"
  destroy all
  let i = i + 1
end

* bracket the flip of q
* Without a flip inside the sweep the bracket stays at +-11 ps and the result is flagged below.
let low = -11e-12
let high = 11e-12
let i = 0
while i < nfine - 1
  if qfine[i] and not(qfine[i + 1])
    let low = fine[i]
    let high = fine[i + 1]
  end
  let i = i + 1
end

* refine the flip by bisection
echo "bisecting between $&low and $&high"
let bracket = vector(2)
let bracket[0] = low
let bracket[1] = high
let step = 0
while step < 6
  let s = 0.5 * (bracket[0] + bracket[1])
  alterparam skew = $&s
  reset
  tran 5p 16n 0 5p
  let qv = v(q)[length(v(q)) - 1] gt v(mid)[0]
  echo "skew $&s  q $&qv"
  if qv
    let bracket[0] = s
  else
    let bracket[1] = s
  end
  destroy all
  let step = step + 1
end
let saff_zero_ps = 0.5 * (bracket[0] + bracket[1]) * 1e12
if abs(saff_zero_ps) gt 10
  echo "q does not flip between -10 and +10 ps"
  let saff_zero_ps = 1e6
end

* interpolate the detector zero
let pfd_zero_ps = 1e6
let i = 0
while i < nfine - 1
  if difffine[i] <= 0
    if difffine[i + 1] > 0
      let pfd_zero_ps = (fine[i] - difffine[i] * (fine[i + 1] - fine[i]) / (difffine[i + 1] - difffine[i])) * 1e12
    end
  end
  let i = i + 1
end
let zero_offset_ps = saff_zero_ps - pfd_zero_ps

* check a 2 ns fb pulse
echo "checking a 2 ns fb pulse at -2 and +2 ps"
let narrow = vector(2)
alterparam fbwidth = 2n
alterparam skew = -2e-12
reset
tran 5p 16n 0 5p
let narrow[0] = v(q)[length(v(q)) - 1] gt v(mid)[0]
destroy all
alterparam skew = 2e-12
reset
tran 5p 16n 0 5p
let narrow[1] = v(q)[length(v(q)) - 1] gt v(mid)[0]
destroy all
let narrow_ok = narrow[0] and not(narrow[1])

* check the divider's narrowest fb 1 ns early and 1 ns late
* The divider holds fb for at least 4 clk periods, which at N = 20 and 1.0 GHz is 3.9 ns once its edge delays are taken off.
echo "checking a 3.9 ns fb pulse 1 ns early and 1 ns late"
let wide_skew = vector(2)
let wide_skew[0] = -1e-9
let wide_skew[1] = 1e-9
let divider_fb = vector(2)
alterparam fbwidth = 3.9n
let i = 0
while i < 2
  let s = wide_skew[i]
  alterparam skew = $&s
  reset
  tran 5p 16n 0 5p
  let divider_fb[i] = v(q)[length(v(q)) - 1] gt v(mid)[0]
  let qv = divider_fb[i]
  echo "skew $&s  q $&qv"
  destroy all
  let i = i + 1
end
let narrow_fb_right = divider_fb[0] + not(divider_fb[1])

echo "sign_ok = $&sign_ok"
echo "narrow_ok = $&narrow_ok"
echo "narrow_fb_right = $&narrow_fb_right"
echo "saff_zero_ps = $&saff_zero_ps"
echo "pfd_zero_ps = $&pfd_zero_ps"
echo "zero_offset_ps = $&zero_offset_ps"
.endc

.end
