* vco band sweep on the bias block

.param rest=0 tramp=10p tkick=0.1n
.param vpofs=0 viofs=0 b3=0 b2=0 b1=0 b0=0
.option method=trap
* Finer gmin steps, because the default ones can land on an operating point above the supply at ss_hot.
.option gminsteps=40

* supplies and enable
vsupply vdda 0 pwl(0 {(1-rest)*vdd} {tramp} {vdd})
vground vssa 0 0
venable ensource 0 pwl(0 {(1-rest)*vdd} {tramp} {vdd})
renable ensource en 1k

* bias block
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias

* input devices of the other bias consumers
xdpp ib_pp ib_pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ proportional pump unit source
xdip ib_ip ib_ip vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ integral pump diode
xdrep ib_rep ib_rep vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ leakage replica diode
xdbuf ib_buf ib_buf vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ output buffer diode
cw_ib_pp ib_pp vssa 3f
cw_ib_ip ib_ip vssa 3f
cw_ib_rep ib_rep vssa 3f
cw_ib_buf ib_buf vssa 3f
cw_ib_vco ib_vco vssa 3f
cw_v_pref v_pref vssa 4f
cw_v_preset v_preset vssa 4f

* proportional node at rest, through the pump's filter resistor and ripple capacitor
* The series source is 0 V except while vp is stepped for Kp.
vpstep vpset v_pref {vpofs}
xr1 vpset r1 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr2 r1 r2 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr3 r2 r3 vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xr4 r3 vp vssa sky130_fd_pr__res_xhigh_po_1p41 l=1.32
xcr vp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw_vp vp vssa 4f

* integral node, preset from v_preset onto Cint
* The series source moves vi off v_preset for the window edges, the lock point and Ki.
vistep viset v_preset {viofs}
xrvi viset vi vssa sky130_fd_pr__res_xhigh_po_0p35 l=1.75
xcint vssa vi vssa vssa sky130_fd_pr__nfet_01v8 w=66 l=15 nf=4 ad=9.57 as=14.36 pd=67.16 ps=100.7
cw_vi vi vssa 6f

* band code from logic
vband3 b3source 0 {b3*vdd}
vband2 b2source 0 {b2*vdd}
vband1 b1source 0 {b1*vdd}
vband0 b0source 0 {b0*vdd}
rband3 b3source band3 1k
rband2 b2source band2 1k
rband1 b1source band1 1k
rband0 b0source band0 1k

* buffer inputs and wire
coutp outp 0 12f
coutn outn 0 12f

* start kick
* A 10 fC differential pulse stands in for device noise, because the testbench is perfectly symmetric.
ikickp 0 outp pulse(0 50u {tkick} 50p 50p 150p 1)
ikickn outn 0 pulse(0 50u {tkick} 50p 50p 150p 1)

* ammeters on the bias current and the ring supply
vib ib_vco ib 0
vring vdda vdda_ring 0
xvco vp vi band3 band2 band1 band0 ib outp outn vdda_ring vssa vco

.control
set num_threads=1
set noaskquit

* start from rest in band 7
* The kick comes at 700 ns, because the ring can't run before v_pref and vi have risen through their filters.
echo "start-up from rest, band 7, vi at v_preset"
alterparam rest = 1
alterparam tramp = 20n
alterparam tkick = 700n
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
tran 20p 1u 0 40p
let vd = v(outp)-v(outn)
let late_swing = 0
let tfirst = -1
let tlast = -1
meas tran late_swing pp vd from=950n to=1u
meas tran tfirst when vd=0 rise=1 td=950n
meas tran tlast when vd=0 rise=11 td=950n
let startup_f = 0
if tlast > tfirst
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

* read the bias levels in band 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
let level = v(v_pref)
set vpref = "$&level"
let level = v(v_preset)
set vpreset = "$&level"
let current = -i(vib)*1e6
set ibias = "$&current"
setplot const
destroy all
let vpref = $vpref
let vpreset = $vpreset
echo "ib_ua = $ibias"
echo "v_pref_v = $vpref"
echo "v_preset_v = $vpreset"

* sweep bands at vi = 0.75 V, v_preset and 1.25 V
* Results are kept in the constants plot, because every tran makes a new current plot.
let fslow = vector(16)*0
let fmid = vector(16)*0
let ffast = vector(16)*0
let vlevel = vector(3)
let vlevel[0] = 1.25
let vlevel[1] = vpreset
let vlevel[2] = 0.75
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
    let vint = vlevel[point]
    let offset = vint - vpreset
    alterparam viofs = $&offset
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
      if v(outp)[0] gt v(vdda)[0]
        echo "operating point above the supply"
        let tlast = -1
      end
      let f = 0
      if tlast > tfirst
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
  echo "band $&band: $&fs $&fm $&ff GHz at vi 0.75, $&vpreset, 1.25 V"
  let fprev = 1.05*ffast[band]
  let band = band + 1
end
alterparam viofs = 0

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

* reach from v_preset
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

* lock points at 1.0 and 0.5 GHz
let targets = vector(2)
let targets[0] = 1e9
let targets[1] = 0.5e9
let goal = 0
while goal < 2
  let target = targets[goal]

  * keep the band nearest the target at v_preset, as the search does
  let pick = 0
  let best = 1e12
  let k = 0
  while k < 16
    let distance = abs(fmid[k] - target)
    if distance < best
      let best = distance
      let pick = k
    end
    let k = k + 1
  end
  let bit3 = floor(pick/8)
  let bit2 = floor(pick/4) - 2*floor(pick/8)
  let bit1 = floor(pick/2) - 2*floor(pick/4)
  let bit0 = pick - 2*floor(pick/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * interpolate vi from the sweep
  if fmid[pick] > target
    let slope = (fmid[pick] - fslow[pick])/(vpreset - 0.75)
  else
    let slope = (ffast[pick] - fmid[pick])/(1.25 - vpreset)
  end
  let vtry = vpreset + (target - fmid[pick])/slope

  * refine vi by secant steps
  let tmax = 1/(100*target)
  let tsettle = 10/target
  let tstop = 22/target
  let vlast = vtry
  let flast = 0
  let iteration = 0
  while iteration < 4
    let offset = vtry - vpreset
    alterparam viofs = $&offset
    alterparam vpofs = 0
    reset
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp)-v(outn)
    let tfirst = -1
    let tlast = -1
    let iring = 0
    meas tran tfirst when vd=0 rise=1 td=$&tsettle
    meas tran tlast when vd=0 rise=11 td=$&tsettle
    if v(outp)[0] gt v(vdda)[0]
      echo "operating point above the supply"
      let tlast = -1
    end
    meas tran iring avg i(vring) from=$&tsettle to=$&tstop
    let f = 0
    if tlast > tfirst
      let f = 10/(tlast-tfirst)
    end
    set fnow = "$&f"
    let current = iring*1e3
    set idd_ma = "$&current"
    setplot const
    destroy all
    if $fnow = 0
      echo "no oscillation at vi = $&vtry V"
      let iteration = 4
    else
      echo "vi $&vtry V gives $fnow Hz"
      if iteration > 0
        let slope = ($fnow - flast)/(vtry - vlast)
      end
      let vlast = vtry
      let flast = $fnow
      let vtry = vtry + (target - flast)/slope
      let iteration = iteration + 1
      * Stop once a step lands on the target, because the next secant would divide by zero.
      if abs(vtry - vlast) < 1e-6
        let iteration = 4
      end
    end
  end
  let vpoint = vlast
  let fpoint = flast

  * gains by 10 mV steps either side of the lock point
  let step = 0.01
  let fgain = vector(4)*0
  let index = 0
  while index < 4
    let sign = 1 - 2*(index - 2*floor(index/2))
    let pofs = sign*step
    let iofs = vpoint - vpreset
    if index > 1
      let pofs = 0
      let iofs = vpoint - vpreset + sign*step
    end
    alterparam vpofs = $&pofs
    alterparam viofs = $&iofs
    reset
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp)-v(outn)
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vd=0 rise=1 td=$&tsettle
    meas tran tlast when vd=0 rise=11 td=$&tsettle
    if v(outp)[0] gt v(vdda)[0]
      echo "operating point above the supply"
      let tlast = -1
    end
    let f = 0
    if tlast > tfirst
      let f = 10/(tlast-tfirst)
    end
    set fnow = "$&f"
    setplot const
    destroy all
    let fgain[index] = $fnow
    echo "vp offset $&pofs V, vi offset $&iofs V gives $fnow Hz"
    let index = index + 1
  end
  alterparam vpofs = 0
  alterparam viofs = 0
  let kp = (fgain[0] - fgain[1])/(2*step)/1e9
  let ki = (fgain[2] - fgain[3])/(2*step)/1e9
  if vecmin(fgain) = 0
    let kp = 0
    let ki = 0
  end
  let fghz = fpoint/1e9
  if goal = 0
    echo "band_1g0 = $&pick"
    echo "vi_1g0_v = $&vpoint"
    echo "f_1g0_ghz = $&fghz"
    echo "kp_1g0_ghz_per_v = $&kp"
    echo "ki_1g0_ghz_per_v = $&ki"
    echo "idd_1g0_ma = $idd_ma"
  else
    echo "band_0g5 = $&pick"
    echo "vi_0g5_v = $&vpoint"
    echo "f_0g5_ghz = $&fghz"
    echo "kp_0g5_ghz_per_v = $&kp"
    echo "ki_0g5_ghz_per_v = $&ki"
    echo "idd_0g5_ma = $idd_ma"
  end
  let goal = goal + 1
end
.endc

.end
