* vco band sweep

.param vdd=1.8
.param rest=0 tramp=10p tkick=0.1n
.param vpv=1.0 viv=1.0 b3=0 b2=0 b1=0 b0=0
.option method=trap

* supplies
vsupply vdda 0 pwl(0 {(1-rest)*vdd} {tramp} {vdd})
vground vssa 0 0

* proportional node with its filter
vpref vpsource 0 {vpv}
rvp vpsource vp 8k
cvp vp 0 2p

* integral node with its capacitor
vpreset visource 0 {viv}
rvi visource vi 100k
cvi vi 0 7.5p

* band code from logic
vband3 b3source 0 {b3*vdd}
vband2 b2source 0 {b2*vdd}
vband1 b1source 0 {b1*vdd}
vband0 b0source 0 {b0*vdd}
rband3 b3source band3 1k
rband2 b2source band2 1k
rband1 b1source band1 1k
rband0 b0source band0 1k

* bias stand-in
iib ib 0 10u

* buffer inputs and wire
coutp outp 0 12f
coutn outn 0 12f

* start kick
* A 10 fC differential pulse stands in for device noise, because the testbench is perfectly symmetric.
ikickp 0 outp pulse(0 50u {tkick} 50p 50p 150p 1)
ikickn outn 0 pulse(0 50u {tkick} 50p 50p 150p 1)

xvco vp vi band3 band2 band1 band0 ib outp outn vdda vssa vco

.control
set num_threads=1
set noaskquit

* start from rest in band 7
echo "start-up from rest, band 7, vi = 1.0 V"
alterparam rest = 1
alterparam tramp = 20n
alterparam tkick = 10n
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
tran 15p 300n 0 15p
let vd = v(outp)-v(outn)
meas tran late_swing pp vd from=280n to=300n
let tfirst = -1
let tlast = -1
meas tran tfirst when vd=0 rise=1 td=270n
meas tran tlast when vd=0 rise=11 td=270n
let startup_f = 0
if tlast > 0
  let startup_f = 10/(tlast-tfirst)/1e9
end
let startup_swing = late_swing/2
echo "startup_swing_v = $&startup_swing"
echo "startup_f_ghz = $&startup_f"
alterparam rest = 0
alterparam tramp = 10p
alterparam tkick = 0.1n
setplot const
destroy all

* sweep bands and the integral port
* Results are kept in the constants plot, because every tran makes a new current plot.
let fslow = vector(16)*0
let fmid = vector(16)*0
let ffast = vector(16)*0
let fprev = 2.5e9
let band = 0
while band < 16
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let point = 0
  while point < 3
    let vint = 1.25 - 0.25*point
    alterparam viv = $&vint
    let f = 0
    let attempt = 0
    while attempt < 3
      reset
      let tmax = 1/(60*fprev)
      let tsettle = 10/fprev
      let tstop = 19/fprev
      tran $&tmax $&tstop 0 $&tmax
      let vd = v(outp)-v(outn)
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when vd=0 rise=1 td=$&tsettle
      meas tran tlast when vd=0 rise=5 td=$&tsettle
      let f = 0
      if tlast > 0
        let f = 4/(tlast-tfirst)
      end
      set fnow = "$&f"
      setplot const
      destroy all
      if $fnow > 0
        let fprev = $fnow
        let attempt = 3
      else
        let fprev = fprev/1.6
        let attempt = attempt + 1
      end
    end
    if $fnow = 0
      echo "no oscillation in band $&band at vi = $&vint V"
    end
    if point = 0
      let ffast[band] = $fnow
    end
    if point = 1
      let fmid[band] = $fnow
    end
    if point = 2
      let fslow[band] = $fnow
    end
    let point = point + 1
  end
  let fs = fslow[band]/1e9
  let fm = fmid[band]/1e9
  let ff = ffast[band]/1e9
  echo "band $&band: $&fs $&fm $&ff GHz at vi 0.75 1.0 1.25 V"
  let fprev = 1.05*ffast[band]
  let band = band + 1
end

* range and overlap
let fmin = vecmin(fslow)/1e9
let fmax = vecmax(ffast)/1e9
let overlap = 1000
let k = 0
while k < 15
  let spanfast = ffast[k] - fslow[k]
  let spanslow = ffast[k+1] - fslow[k+1]
  let narrow = spanfast
  if spanslow < spanfast
    let narrow = spanslow
  end
  let share = 100*(ffast[k+1] - fslow[k])/narrow
  if share < overlap
    let overlap = share
  end
  let k = k + 1
end

* reach from the preset point
let reachup = 1000
let reachdown = 1000
let k = 0
while k < 16
  if k > 0
    let up = (ffast[k] - fmid[k])/(fmid[k-1] - fmid[k])
    if up < reachup
      let reachup = up
    end
  end
  if k < 15
    let down = (fmid[k] - fslow[k])/(fmid[k] - fmid[k+1])
    if down < reachdown
      let reachdown = down
    end
  end
  let k = k + 1
end
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "reach_up_min = $&reachup"
echo "reach_down_min = $&reachdown"

* pick the band for 1.0 GHz as the search would
let target = 1e9
let pick = -1
let best = 1e12
let k = 0
while k < 16
  if fslow[k] <= target
    if ffast[k] >= target
      let distance = abs(fmid[k] - target)
      if distance < best
        let best = distance
        let pick = k
      end
    end
  end
  let k = k + 1
end
if pick < 0
  echo "1.0 GHz is outside every band"
  let pick = 0
end

* set the band and interpolate vi
let bit3 = floor(pick/8)
let bit2 = floor(pick/4) - 2*floor(pick/8)
let bit1 = floor(pick/2) - 2*floor(pick/4)
let bit0 = pick - 2*floor(pick/2)
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
if fmid[pick] > target
  let vtry = 1.0 - 0.25*(fmid[pick] - target)/(fmid[pick] - fslow[pick])
  let slope = (fmid[pick] - fslow[pick])/0.25
else
  let vtry = 1.0 + 0.25*(target - fmid[pick])/(ffast[pick] - fmid[pick])
  let slope = (ffast[pick] - fmid[pick])/0.25
end

* refine vi by secant steps
let tmax = 1/(100*target)
let tsettle = 10/target
let tstop = 22/target
let iteration = 0
while iteration < 3
  alterparam viv = $&vtry
  alterparam vpv = 1.0
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vd = v(outp)-v(outn)
  meas tran tfirst when vd=0 rise=1 td=$&tsettle
  meas tran tlast when vd=0 rise=11 td=$&tsettle
  meas tran idd avg i(vsupply) from=tfirst to=tlast
  let f = 10/(tlast-tfirst)
  set fnow = "$&f"
  let current = -idd*1e3
  set idd_ma = "$&current"
  setplot const
  destroy all
  echo "vi $&vtry V gives $fnow Hz"
  if iteration > 0
    let slope = ($fnow - flast)/(vtry - vlast)
  end
  let vlast = vtry
  let flast = $fnow
  let vtry = vtry + (target - flast)/slope
  let iteration = iteration + 1
end
let vpoint = vlast
let fpoint = flast

* gains around the 1.0 GHz point
let step = 0.025
let fgain = vector(4)*0
let index = 0
while index < 4
  let sign = 1 - 2*(index - 2*floor(index/2))
  let vport = 1.0 + sign*step
  let viport = vpoint
  if index > 1
    let vport = 1.0
    let viport = vpoint + sign*step
  end
  alterparam vpv = $&vport
  alterparam viv = $&viport
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vd = v(outp)-v(outn)
  meas tran tfirst when vd=0 rise=1 td=$&tsettle
  meas tran tlast when vd=0 rise=11 td=$&tsettle
  let f = 10/(tlast-tfirst)
  set fnow = "$&f"
  setplot const
  destroy all
  let fgain[index] = $fnow
  echo "vp $&vport V, vi $&viport V gives $fnow Hz"
  let index = index + 1
end
let kp = (fgain[0] - fgain[1])/(2*step)/1e9
let ki = (fgain[2] - fgain[3])/(2*step)/1e9
let f1 = fpoint/1e9
echo "band_1ghz = $&pick"
echo "vi_1ghz_v = $&vpoint"
echo "f_at_point_ghz = $&f1"
echo "kp_ghz_per_v = $&kp"
echo "ki_ghz_per_v = $&ki"
echo "idd_1ghz_ma = $idd_ma"
.endc

.end
