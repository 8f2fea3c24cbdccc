* output buffer on the ring testbench
.param vpv=1.0 viv=0.944 b3=0 b2=0 b1=1 b0=1
.option method=trap

* power the blocks
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}
vga vssa 0 0
vgd vssd 0 0

* hold the control nodes
vpsrc vpsource 0 {vpv}
rvp vpsource vp 8k
cvp vp 0 2p
visrc visource 0 {viv}
rvi visource vi 100k
cvi vi 0 7.5p

* set the band code
vband3 b3source 0 {b3 * vdd}
vband2 b2source 0 {b2 * vdd}
vband1 b1source 0 {b1 * vdd}
vband0 b0source 0 {b0 * vdd}
rband3 b3source band3 1k
rband2 b2source band2 1k
rband1 b1source band1 1k
rband0 b0source band0 1k

* sink bias currents
iibv ibv 0 10u
iibb ibb 0 10u

* start the ring
* A 10 fC differential pulse stands in for device noise, because the testbench is symmetric.
ikickp 0 outp pulse(0 50u 0.1n 50p 50p 150p 1)
ikickn outn 0 pulse(0 50u 0.1n 50p 50p 150p 1)

xvco vp vi band3 band2 band1 band0 ibv outp outn vdda vssa vco
cw_outp outp 0 2f
cw_outn outn 0 2f
xbuf outp outn ibb clk_out clk_div vdda vssa vddd vssd output_buffer

* load outputs
cload clk_out 0 50f
cdiv clk_div 0 10f
cw_out clk_out 0 3f
cw_div clk_div 0 2f

.control
set num_threads=1
set noaskquit

* list cases by name, band code and vi
set names = ( band3 band0_fast )
set b1list = ( 1 0 )
set b0list = ( 1 0 )
set vilist = ( 0.944 1.25 )
set ncyc = 10
set tsettle = 40e-9

set idx = 1
repeat 2
  set name = $names[$idx]
  set b1v = $b1list[$idx]
  set b0v = $b0list[$idx]
  set viv = $vilist[$idx]
  alterparam b1 = $b1v
  alterparam b0 = $b0v
  alterparam viv = $viv
  reset

  * run transient
  echo "running case $name: band1 $b1v band0 $b0v vi $viv"
  let tstop = $tsettle + 20e-9
  tran 1p $&tstop 0 5p

  let ncyc = $ncyc
  let last = ncyc + 1
  let tstart = $tsettle
  let vh = v(vddd)[0] / 2
  let vd = v(outp) - v(outn)

  * measure ring frequency and swing
  meas tran tin when vd=0 rise=1 td=$&tstart
  meas tran tin2 when vd=0 rise=$&last td=$&tstart
  let fring = ncyc / (tin2 - tin)
  let fring_ghz = fring / 1e9
  meas tran pmax max v(outp) from=$&tin to=$&tin2
  meas tran pmin min v(outp) from=$&tin to=$&tin2
  meas tran pavg avg v(outp) from=$&tin to=$&tin2
  let swing = pmax - pmin

  * measure clk_out duty
  meas tran ta when v(clk_out)=$&vh rise=1 td=$&tin
  meas tran tb when v(clk_out)=$&vh rise=$&last td=$&tin
  let period = (tb - ta) / ncyc
  let high = 0
  let k = 1
  while k <= ncyc
    meas tran tr when v(clk_out)=$&vh rise=$&k td=$&tin
    meas tran tf when v(clk_out)=$&vh fall=$&k td=$&ta
    let high = high + tf - tr
    let k = k + 1
  end
  let duty = 100 * high / ncyc / period
  if (tf < tr) | (tf > tb)
    echo "clk_out edges out of order in case $name"
    let duty = -1
  end
  let fratio = 1 / period / fring

  * measure clk_div duty
  meas tran da when v(clk_div)=$&vh rise=1 td=$&tin
  meas tran db when v(clk_div)=$&vh rise=$&last td=$&tin
  let dperiod = (db - da) / ncyc
  let dhigh = 0
  let k = 1
  while k <= ncyc
    meas tran tr when v(clk_div)=$&vh rise=$&k td=$&tin
    meas tran tf when v(clk_div)=$&vh fall=$&k td=$&da
    let dhigh = dhigh + tf - tr
    let k = k + 1
  end
  let duty_div = 100 * dhigh / ncyc / dperiod
  if (tf < tr) | (tf > db)
    echo "clk_div edges out of order in case $name"
    let duty_div = -1
  end

  * average buffer supply current over whole periods
  let tend = ta + ncyc * period
  meas tran id avg i(vsd) from=$&ta to=$&tend
  let id_ma = -id * 1e3

  * print figures
  echo "fring_{$name}_ghz = $&fring_ghz"
  echo "ring_swing_{$name}_v = $&swing"
  echo "ring_cm_{$name}_v = $&pavg"
  echo "duty_{$name}_pct = $&duty"
  echo "duty_div_{$name}_pct = $&duty_div"
  echo "freq_ratio_{$name} = $&fratio"
  echo "id_{$name}_ma = $&id_ma"

  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
