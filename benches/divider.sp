* divider moduli and power
* The kit's sky130_fd_sc_hd netlist must be loaded with the models, for the reference buffer.
.param fbench=2e9 vcm=0.4 vamp=0.325 trelease=2.125n
.csparam fbench={fbench}
.csparam vddv={vdd}
.option method=trap

* supplies, one each for the buffer, the divider and the detectors
vddd_buf vddd_buf 0 {vdd}
vddd_div vddd_div 0 {vdd}
vddd_det vddd_det 0 {vdd}
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vssd vssd 0 0
vvclk vclk 0 {vdd}

* bias block and the input devices of its other consumers
venable en 0 {vdd}
xbias en ib_pp ib_ip ib_rep ib_vco ib_buf v_pref v_preset vdda vssa bias
xdpp ib_pp ib_pp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ proportional pump unit source
xdip ib_ip ib_ip vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ integral pump diode
xdrep ib_rep ib_rep vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ leakage replica diode
xdvco ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ oscillator diode
xrpref v_pref vp_filter vssa sky130_fd_pr__res_xhigh_po_1p41 l=5.28 $ proportional filter resistor as v_pref's load
xcpref vp_filter vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw_ib_buf ib_buf vssa 3f

* ring stand-in through its output impedance
vsp srcp 0 sin({vcm} {vamp} {fbench} 0 0 0)
vsn srcn 0 sin({vcm} {vamp} {fbench} 0 0 180)
rsp srcp outp 2k
rsn srcn outn 2k
cw_outp outp vssa 3f
cw_outn outn vssa 3f

* output buffer
xbuf outp outn ib_buf clk_out clk_div vdda vssa vddd_buf vssd output_buffer
cload clk_out vssd 50f
cw_clk_out clk_out vssd 10f
cw_clk_div clk_div vssd 4f

* modulus inputs
vp0 ps0 0 0
vp1 ps1 0 0
vp2 ps2 0 0
vp3 ps3 0 0
vp4 ps4 0 0
rp0 ps0 p0 1k
rp1 ps1 p1 1k
rp2 ps2 p2 1k
rp3 ps3 p3 1k
rp4 ps4 p4 1k

* reset, released in the middle of a clk_div high phase
vreset rs 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
rreset rs reset 1k
cw_reset reset vssd 3f

* device under test
xdiv clk_div p4 p3 p2 p1 p0 reset fb vddd_div vssd divider

* fb into the phase detector and the sampler
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xrefbuf ref_src vssd vssd vclk vclk ref_clk sky130_fd_sc_hd__clkbuf_4
venable_pfd pfd_en 0 {vdd}
xpfd ref_clk fb pfd_en up upb dn dnb vddd_det vssd pfd
xsaff ref_clk fb sample sampleb vddd_det vssd saff
cw_ref ref_clk vssd 12f
cw_fb fb vssd 12f
cup up vssa 26f
cupb upb vssa 26f
cdn dn vssa 26f
cdnb dnb vssa 26f
csample sample vssd 5f
csampleb sampleb vssd 5f

.control
set num_threads=1
set noaskquit

* Turn the hidden transient operating point off, so that every run starts from the reset state.
optran 0 1 1 0 1u 0
let tin = 1/fbench
let vth = vddv/2
let tstep = tin/50

* time clk_div, whose phase follows the buffer delay
echo "divider: timing clk_div behind the output buffer"
save clk_div
tran $&tstep 6n 0 $&tstep
let fall = -1
let settle = 3.5*tin
meas tran fall when v(clk_div)=vth fall=1 td=$&settle
if fall < 0
  echo "divider: clk_div does not toggle"
  quit
end
let release = fall + 0.75*tin - 50e-12
set releasev = "$&release"
echo "divider: clk_div falls at $&fall s, reset released at $&release s"
setplot const
destroy all
let release = $releasev
alterparam trelease = $&release
reset

let good = 0
let tried = 0
let widest = 0
let narrowest = 100
compose moduli values 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
let count = length(moduli)
let index = 0
echo "divider: bench clock $&fbench Hz, $&count moduli"
save fb vddd_div#branch

* sweep the moduli
while index < count
  let n = moduli[index]

* split N into bits
  let rest = n
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1

* drive the modulus inputs
  let level = bit0*vddv
  alter vp0 dc = $&level
  let level = bit1*vddv
  alter vp1 dc = $&level
  let level = bit2*vddv
  alter vp2 dc = $&level
  let level = bit3*vddv
  alter vp3 dc = $&level
  let level = bit4*vddv
  alter vp4 dc = $&level

* run from reset to the third fb edge
  let tstop = release + (4 + 3.2*n)*tin
  tran $&tstep $&tstop 0 $&tstep

* measure the first two fb periods after release
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let f2 = -1
  meas tran e1 when v(fb)=vth rise=1
  meas tran e2 when v(fb)=vth rise=2
  meas tran e3 when v(fb)=vth rise=3
  if e2 > 0
    meas tran f2 when v(fb)=vth fall=1 td=$&e2
  end
  let first = (e1 - release)/tin
  let cycles1 = (e2 - e1)/tin
  let cycles2 = (e3 - e2)/tin

* measure the fb pulse width
  let width = (f2 - e2)/tin
  if f2 < e2
    let width = 0
  end
  if width > widest
    let widest = width
  end
  if width < narrowest
    let narrowest = width
  end

* compare with N clock periods and the first period
* Reset falls a quarter period before a clk_div fall, and clk0 is freed 200 to 330 ps after release, so
* that fall is not counted. The Nth counted fall comes N + 0.25 periods after release, and fb follows
* it by about half a period at 2 GHz.
  let start = n + 0.75
  let right = 0
  if e1 > 0 & e3 > 0
    if abs(cycles1 - n) < 0.3 & abs(cycles2 - n) < 0.3 & abs(first - start) < 0.4
      let right = 1
    end
  end
  let good = good + right
  let tried = tried + 1
  echo "divider: N $&n first edge $&first periods $&cycles1 $&cycles2 fb width $&width pass $&right"
  destroy all
  let index = index + 1
end
echo "moduli_tried = $&tried"
echo "moduli_ok = $&good"
echo "fb_width_min = $&narrowest"
echo "fb_width_max = $&widest"

* power at 1 GHz and N = 20
echo "divider: power at 1 GHz, N = 20"
alter @vsp[sin] = [ 0.4 0.325 1e9 0 0 0 ]
alter @vsn[sin] = [ 0.4 0.325 1e9 0 0 180 ]
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = $&vddv
alter vp3 dc = 0
alter vp4 dc = $&vddv
tran 20p 100n
let idd = 0
meas tran idd avg i(vddd_div) from=40n to=100n
let power = -idd*vddv*1000
if power > 0
  echo "div_power_mw = $&power"
else
  echo "divider: power measure failed"
end
.endc
.end
