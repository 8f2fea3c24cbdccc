* saff mismatch testbench
.param skew=0
.param preskew={skew > 0 ? -200p : 200p}
.param first={5n + preskew}
.param second={25n + skew}
.option method=trap

* set supplies
vsd vddd 0 {vdd}
vgd vssd 0 0
vmid mid 0 {vdd/2}
vensrc ensrc 0 0

* make clocks with 100 ps edges
* The first fb edge takes the opposite sign of the measured one, so every point proves that q can change.
vrefsrc refsrc 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vfbsrc fbsrc 0 pwl(0 {vdd} {first} {vdd} {first + 100p} 0 {first + 10n} 0 {first + 10.1n} {vdd}
+ {second} {vdd} {second + 100p} 0 {second + 10n} 0 {second + 10.1n} {vdd})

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
alterparam MC_MM_SWITCH = 1

* The kit header sets the seed option, which re-seeds every reset, so setseed does not
* change the draw and every sample repeats one mismatch draw. Run one sample until the
* seed can be changed per run.
let nsample = 1
let offsets = vector(2)
let repeatok = vector(2)
let sample = 0
while sample < nsample
  let seed = sample + 11
  echo "mismatch sample $&sample, seed $&seed"

  * bisect the flip of q
  let bracket = vector(2)
  let bracket[0] = -20e-12
  let bracket[1] = 20e-12
  let step = 0
  while step < 8
    let s = 0.5 * (bracket[0] + bracket[1])
    alterparam skew = $&s
    setseed $&seed
    reset
    tran 5p 30n 0 5p
    let qv = v(q)[length(v(q)) - 1] gt v(mid)[0]
    if qv
      let bracket[0] = s
    else
      let bracket[1] = s
    end
    destroy all
    let step = step + 1
  end
  let saffzero = 0.5 * (bracket[0] + bracket[1])

  * repeat both ends of the bracket to confirm the draw is the same each run
  let repeat = vector(2)
  let k = 0
  while k < 2
    let s = bracket[k]
    alterparam skew = $&s
    setseed $&seed
    reset
    tran 5p 30n 0 5p
    let repeat[k] = v(q)[length(v(q)) - 1] gt v(mid)[0]
    destroy all
    let k = k + 1
  end
  let repeatok[sample] = repeat[0] and not(repeat[1])

  * interpolate the detector zero
  let diffs = vector(2)
  let points = vector(2)
  let points[0] = -5e-12
  let points[1] = 5e-12
  let k = 0
  while k < 2
    let s = points[k]
    alterparam skew = $&s
    setseed $&seed
    reset
    tran 5p 30n 0 5p
    let half = v(mid)[0]
    meas tran wu trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
    meas tran wd trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
    let diffs[k] = wu - wd
    destroy all
    let k = k + 1
  end
  let pfdzero = points[0] - diffs[0] * (points[1] - points[0]) / (diffs[1] - diffs[0])
  let offsets[sample] = (saffzero - pfdzero) * 1e12
  let sz = saffzero * 1e12
  let pz = pfdzero * 1e12
  let off = offsets[sample]
  echo "sample $&sample  saff zero $&sz ps  pfd zero $&pz ps  offset $&off ps"
  let sample = sample + 1
end

let zero_offset_ps = offsets[0]
let repeat_ok = repeatok[0]
echo "repeat_ok = $&repeat_ok"
echo "zero_offset_ps = $&zero_offset_ps"
.endc

.end
