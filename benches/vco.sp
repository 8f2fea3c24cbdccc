* vco band sweep on the bias block

.param vpofs=0 viofs=0 b3=0 b2=0 b1=0 b0=0
.option method=trap

* supplies and enable
vsupply vdda 0 {vdd}
vground vssa 0 0
venable ensource 0 {vdd}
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

* ammeters on the bias current and the ring supply
vib ib_vco ib 0
vring vdda vdda_ring 0
xvco vp vi band3 band2 band1 band0 ib outp outn vdda_ring vssa vco

* ring start state
* Hold the ring nodes near their balance while the operating point is found, because without
* them the solver can land above the supply or fall back to a hidden transient. The 80 mV
* offsets start the ring. Offsets of 0.3 V left the ring in a static state at ff_hot.
.ic v(outp)=0.49 v(outn)=0.41 v(xvco.s1p)=0.41 v(xvco.s1n)=0.49 v(xvco.s2p)=0.45 v(xvco.s2n)=0.45

.control
set num_threads=1
set noaskquit

* read the bias levels in band 0
* A plain op ignores .ic, so the levels come from the first point of a short transient.
echo "vco: bias levels"
tran 1p 2p
let level = v(v_pref)[0]
set vpref = "$&level"
let level = v(v_preset)[0]
set vpreset = "$&level"
let current = -i(vib)[0]*1e6
set ibias = "$&current"
setplot const
destroy all
let vpref = $vpref
let vpreset = $vpreset
echo "ib_ua = $ibias"
echo "v_pref_v = $vpref"
echo "v_preset_v = $vpreset"

* sweep bands at both ends of the vi window
* Each run lasts 12 periods of its guess. The swing of periods 8 to 12 must be at least
* 0.1 V and no less than 0.95 of that of periods 5 to 7, or the band counts as dead.
* Results are kept in the constants plot, because every tran makes a new current plot.
let fslow = vector(16)*0
let ffast = vector(16)*0
let vlevel = vector(2)
let vlevel[0] = 1.25
let vlevel[1] = 0.75
let swingmin = 10
let dead = 0
let fguess = 1.5e9
let ratio = 0.5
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
  while point < 2
    let vint = vlevel[point]
    let offset = vint - vpreset
    alterparam viofs = $&offset
    let f = 0
    let attempt = 0
    while attempt < 3
      reset
      let period = 1/fguess
      let tmax = period/50
      let tstop = 12*period
      let tearly = 4*period
      let tmid = 7*period
      tran $&tmax $&tstop 0 $&tmax
      let vd = v(outp)-v(outn)
      let early = 0
      let late = 0
      let tfirst = -1
      let tlast = -1
      let idd = 0
      meas tran idd avg i(vring) from=$&tmid to=$&tstop
      meas tran early pp vd from=$&tearly to=$&tmid
      meas tran late pp vd from=$&tmid to=$&tstop
      meas tran tfirst when vd=0 rise=1 td=$&tmid
      meas tran tlast when vd=0 rise=3 td=$&tmid
      let f = 0
      if tlast > tfirst
        let f = 2/(tlast-tfirst)
      end
      let steady = 0
      if late >= 0.1 & late >= 0.95*early
        let steady = 1
      end
      let idd = abs(idd)*1e3
      set fnow = "$&f"
      set iddnow = "$&idd"
      set swingnow = "$&late"
      set steadynow = "$&steady"
      setplot const
      destroy all
      let f = $fnow
      if $steadynow = 0
        let f = 0
        let attempt = 3
      else
        if f > 0
          let attempt = 3
        else
          let fguess = fguess/1.6
          let attempt = attempt + 1
        end
      end
    end
    if f = 0
      echo "vco: no steady oscillation in band $&band at vi = $&vint V (swing $swingnow V)"
      let dead = dead + 1
    else
      if $swingnow < swingmin
        let swingmin = $swingnow
      end
    end

    * guess the next run from this one
    if point = 0
      let ffast[band] = f
      if band = 0
        echo "idd_fmax_ma = $iddnow"
      end
      if f > 0
        let fguess = ratio*f
      end
    else
      let fslow[band] = f
      if f > 0 & ffast[band] > 0
        let ratio = 0.9*f/ffast[band]
        let fguess = 0.85*ffast[band]
      end
    end
    let point = point + 1
  end
  let fs = fslow[band]/1e9
  let ff = ffast[band]/1e9
  echo "vco: band $&band: $&fs GHz at vi 0.75 V, $&ff GHz at 1.25 V"
  let band = band + 1
end
alterparam viofs = 0
echo "dead_runs = $&dead"
echo "swing_min_v = $&swingmin"

* range and overlap, only when every run oscillated
if dead = 0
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
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_pct = $&overlap"
end
rusage all

.endc

.end
