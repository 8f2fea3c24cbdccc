* saff mismatch testbench
.param skew=0
.param preskew={skew > 0 ? -200p : 200p}
.param first={2n + preskew}
.param second={12n + skew}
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
vfbsrc fbsrc 0 pwl(0 {vdd} {first} {vdd} {first + 100p} 0 {first + 5n} 0 {first + 5.1n} {vdd}
+ {second} {vdd} {second + 100p} 0 {second + 5n} 0 {second + 5.1n} {vdd})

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

* run the detector at -5 and +5 ps
echo "running the detector at -5 and +5 ps"
let points = vector(2)
let points[0] = -5e-12
let points[1] = 5e-12
let diffs = vector(2)
let qpoints = vector(2)
let k = 0
while k < 2
  let s = points[k]
  alterparam skew = $&s
  reset
  tran 5p 16n 0 5p
  let half = v(mid)[0]
  meas tran wu trig v(up) val=$&half rise=1 td=10n targ v(up) val=$&half fall=1 td=10n
  meas tran wd trig v(dn) val=$&half rise=1 td=10n targ v(dn) val=$&half fall=1 td=10n
  let diffs[k] = wu - wd
  let qpoints[k] = v(q)[length(v(q)) - 1] gt half
  let dv = diffs[k]
  let qv = qpoints[k]
  echo "skew $&s  q $&qv  up-dn $&dv"
  destroy all
  let k = k + 1
end
let pfdzero = points[0] - diffs[0] * (points[1] - points[0]) / (diffs[1] - diffs[0])

* bracket the flip of q
* A bracket that reaches -20 or +20 ps has no run that proves its outer end, so it is flagged.
let bracket = vector(2)
let nstep = 6
let bracket_ok = 1
if qpoints[0] and not(qpoints[1])
  let bracket[0] = points[0]
  let bracket[1] = points[1]
  let nstep = 5
else
  if qpoints[1]
    let bracket[0] = points[1]
    let bracket[1] = 20e-12
  else
    let bracket[0] = -20e-12
    let bracket[1] = points[0]
  end
end
if not(qpoints[0]) and qpoints[1]
  echo "q is 0 at -5 ps and 1 at +5 ps"
  let bracket_ok = 0
end

* bisect the flip of q
let low = bracket[0]
let high = bracket[1]
echo "bisecting between $&low and $&high"
let step = 0
while step < nstep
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
if bracket[0] le -19e-12
  let bracket_ok = 0
end
if bracket[1] ge 19e-12
  let bracket_ok = 0
end
let saffzero = 0.5 * (bracket[0] + bracket[1])

let saff_zero_ps = saffzero * 1e12
let pfd_zero_ps = pfdzero * 1e12
let zero_offset_ps = saff_zero_ps - pfd_zero_ps
if not(bracket_ok)
  echo "the flip of q lies outside the searched range"
  let zero_offset_ps = 1e6
end
echo "saff_zero_ps = $&saff_zero_ps"
echo "pfd_zero_ps = $&pfd_zero_ps"
echo "zero_offset_ps = $&zero_offset_ps"
.endc

.end
