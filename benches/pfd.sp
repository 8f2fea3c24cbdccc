* pfd testbench
.param skew=0 disable=0
.option method=trap

* set supplies
vsd vddd 0 {vdd}
vgd vssd 0 0
vmid mid 0 {vdd/2}

* make clocks with 100 ps edges
vrefsrc refsrc 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vfbsrc fbsrc 0 pulse({vdd} 0 {5n+skew} 100p 100p 9.9n 20n)
vensrc ensrc 0 {vdd*disable}

* buffer the clocks
xnref ref refsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref ref refsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfb fb fbsrc vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfb fb fbsrc vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en ensrc vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen en ensrc vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ref ref 0 3f
cw_fb fb 0 3f
cw_en en 0 2f

xpfd ref fb en up upb dn dnb vddd vssd pfd
xlock up dn en flag vddd vssd lock_detect

* load with the pump switch gates and the phase-window detector
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cflag flag 0 5f

.control
set num_threads=1
set noaskquit

* list the skew points
compose coarse values 1000e-12 500e-12 200e-12 100e-12 100e-12 200e-12 500e-12 1000e-12
let coarse[0] = -coarse[0]
let coarse[1] = -coarse[1]
let coarse[2] = -coarse[2]
let coarse[3] = -coarse[3]
compose fine start=-50e-12 stop=50e-12 step=5e-12
let ncoarse = length(coarse)
let nfine = length(fine)
let diffcoarse = vector(ncoarse)
let widthup = vector(nfine)
let widthdn = vector(nfine)
let difffine = vector(nfine)
let pairskew = vector(2)

* sweep the coarse points
echo "sweeping skew from -1 ns to +1 ns"
let i = 0
while i < ncoarse
  let s = coarse[i]
  alterparam skew = $&s
  reset
  tran 5p 27n 0 5p
  let half = v(mid)[0]
  meas tran wu trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
  meas tran wd trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
  let diffcoarse[i] = wu - wd
  echo "skew $&s  up $&wu  dn $&wd"
  destroy all
  let i = i + 1
end

* sweep the fine points
echo "sweeping skew from -50 ps to +50 ps in 5 ps steps"
let i = 0
while i < nfine
  let s = fine[i]
  alterparam skew = $&s
  reset
  tran 5p 27n 0 5p
  let half = v(mid)[0]
  meas tran wu trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
  meas tran wd trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
  let widthup[i] = wu
  let widthdn[i] = wd
  let difffine[i] = wu - wd
  echo "skew $&s  up $&wu  dn $&wd"
  if i = (nfine - 1) / 2
    meas tran tupr when v(up)=$&half rise=1 td=20n
    meas tran tupbf when v(upb)=$&half fall=1 td=20n
    meas tran tupf when v(up)=$&half fall=1 td=20n
    meas tran tupbr when v(upb)=$&half rise=1 td=20n
    meas tran tdnr when v(dn)=$&half rise=1 td=20n
    meas tran tdnbf when v(dnb)=$&half fall=1 td=20n
    meas tran tdnf when v(dn)=$&half fall=1 td=20n
    meas tran tdnbr when v(dnb)=$&half rise=1 td=20n
    compose pairs values $&tupr $&tupf $&tdnr $&tdnf
    compose pairsb values $&tupbf $&tupbr $&tdnbf $&tdnbr
    let pairskew[0] = vecmax(abs(pairs - pairsb))
  end
  destroy all
  let i = i + 1
end

* take the overlap at zero skew
let center = (nfine - 1) / 2
let overlap_ps = 0.5 * (widthup[center] + widthdn[center]) * 1e12
let centerup = widthup[center]
let centerdn = widthdn[center]
compose centerwidths values $&centerup $&centerdn
let overlap_min_ps = vecmin(centerwidths) * 1e12

* fit the gain near zero
let smean = mean(fine)
let dmean = mean(difffine)
let gain = mean((fine - smean) * (difffine - dmean)) / mean((fine - smean) * (fine - smean))
let gain_wide = (diffcoarse[ncoarse - 1] - diffcoarse[0]) / (coarse[ncoarse - 1] - coarse[0])

* interpolate the timing zero
let zero_ps = 1e6
let i = 0
while i < nfine - 1
  if difffine[i] <= 0
    if difffine[i + 1] > 0
      let zero_ps = (fine[i] - difffine[i] * (fine[i + 1] - fine[i]) / (difffine[i + 1] - difffine[i])) * 1e12
    end
  end
  let i = i + 1
end
let pair_skew_ps = pairskew[0] * 1e12

* check the disabled outputs
echo "checking en = 0"
alterparam skew = 0
alterparam disable = 1
reset
tran 5p 27n 0 5p
meas tran upmax max v(up) from=4n to=27n
meas tran dnmax max v(dn) from=4n to=27n
meas tran upbmin min v(upb) from=4n to=27n
meas tran dnbmin min v(dnb) from=4n to=27n
let vhigh = v(mid)[0] * 2 - 0.1
let disabled_ok = (upmax lt 0.1) and (dnmax lt 0.1) and (upbmin gt vhigh) and (dnbmin gt vhigh)

echo "overlap_ps = $&overlap_ps"
echo "overlap_min_ps = $&overlap_min_ps"
echo "gain = $&gain"
echo "gain_wide = $&gain_wide"
echo "zero_ps = $&zero_ps"
echo "pair_skew_ps = $&pair_skew_ps"
echo "disabled_ok = $&disabled_ok"
.endc

.end
