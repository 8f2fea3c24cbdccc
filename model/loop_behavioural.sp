* behavioural loop at tt

* loop parameters
.param vdd=1.8
.param n=20
.param fref=50e6
.param f0=1.0e9 kp=0.4e9 ki=0.6e9
.param v_pref=1.0 v_preset=1.0
.param ip=80e-6 ii=8e-6
.param r=8e3 cr=2e-12 cint=7.5e-12
.param ileak=0.24e-6 itrim=0.24e-6

* start conditions
.param df0=20e6 terr0=1e-9
.param tfirst=10e-9 tstop=5e-6 tmax=10e-12

* derived values
.param tref={1/fref}
.param dvi={df0/ki}
.param phase0={n - (f0 + df0)*(tfirst + terr0)}
.csparam tref={tref}
.csparam tfirst={tfirst}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vth={vdd/2}

* reference clock
vref ref 0 pulse(0 {vdd} {tfirst - 50e-12} 100e-12 100e-12 {tref/2 - 100e-12} {tref})

* phase detector
abridge [ref fb] [refd fbd] to_digital
ahigh high logic_one
aff_up high refd null reset up null flop
aff_dn high fbd null reset dn null flop
areset [up dn] reset overlap
abridge_out [up dn] [up_a dn_a] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.model logic_one d_pullup(load=0)
.model flop d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=50e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model overlap d_and(rise_delay=150e-12 fall_delay=10e-12)

* proportional path
vpref pref 0 {v_pref}
gup_p 0 vp up_a 0 {ip/vdd}
gdn_p vp 0 dn_a 0 {ip/vdd}
rp vp pref {r}
cr vp 0 {cr}

* integral path
gup_i 0 vi up_a 0 {ii/vdd}
gdn_i vi 0 dn_a 0 {ii/vdd}
cint vi 0 {cint}
ileak vi 0 {ileak}
itrim 0 vi {itrim}
.ic v(vi)={v_preset + dvi}

* oscillator
nvco vp vi out fb vco
.model vco oscillator f0={f0} kp={kp} ki={ki} vref_p={v_pref} vref_i={v_preset}
+ n={n} vdd={vdd} phase0={phase0}

.option method=trap
.option seed=1
.option num_threads=1

.control
pre_osdi oscillator.osdi
set num_threads=1
save ref fb vp vi up_a dn_a
tran 1p $&tstop 0 $&tmax

* walk the reference edges
let cycles = floor((tstop - tfirst)/tref) - 1
let k = 1
let run = 0
let run_start = 0
let last = 0
let total = 0
let window = 10
let missing = 0
while k <= cycles
  let tr = -1
  let tf = -1
  meas tran tr when v(ref)=$&vth rise=$&k
  meas tran tf when v(fb)=$&vth rise=$&k
  if tr < 0 or tf < 0
    let missing = missing + 1
    break
  end
  let err = tf - tr
  if abs(err) <= 100e-12 and abs(err - last) < 5e-12 and k > 1
    if run = 0
      let run_start = tr
    end
    let run = run + 1
  else
    let run = 0
  end
  if k > cycles - window
    let total = total + err
  end
  let last = err
  let k = k + 1
end

* measure the reset overlap
meas tran up_width trig v(up_a) val=$&vth rise=$&cycles targ v(up_a) val=$&vth fall=$&cycles
meas tran dn_width trig v(dn_a) val=$&vth rise=$&cycles targ v(dn_a) val=$&vth fall=$&cycles
let overlap_ps = 1e12*(up_width lt dn_width)*up_width + 1e12*(up_width ge dn_width)*dn_width

* print the figures
* A loop that never locks reports the run length as its lock time, a bound
* that a limit on lock_time_us will still catch.
if run = 0
  let run_start = tstop
end
let static_error_ps = total/window*1e12
let lock_time_us = run_start*1e6
let locked_cycles = run
let final_vi = v(vi)[length(v(vi)) - 1]
let final_vp = v(vp)[length(v(vp)) - 1]
echo "static_error_ps = $&static_error_ps"
echo "lock_time_us = $&lock_time_us"
echo "locked_cycles = $&locked_cycles"
echo "overlap_ps = $&overlap_ps"
echo "measured_cycles = $&cycles"
echo "missing_edges = $&missing"
echo "final_vi = $&final_vi"
echo "final_vp = $&final_vp"
.endc
.end
