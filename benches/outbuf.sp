NEMIL outbuf duty trim, delay and power at 600 and 400 MHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/outbuf.spice

.param vsup={vdd} period=1.6667n edge=150p
.csparam vsup={vsup}
.options method=trap

* supplies, the code 16 buffer on its own for power
vdd vdd 0 {vsup}
vdd16 vdd16 0 {vsup}
vtrim_hi hi 0 {vsup}

* ring node stand-in with 150 ps edges
vring ring 0 pulse(0 {vsup} 0 {edge} {edge} {period/2-edge} {period})

* one buffer with its source resistance and load
.subckt bench_leg vdd vload ring t0 t1 t2 t3 t4 out
rsource ring in 2k
xbuf vdd 0 in t0 t1 t2 t3 t4 out outbuf
cw_out out 0 100f $ 500 um to the clock spine
xnext next out vload 0 sg13g2_buf_4
cnext next 0 20f
.ends bench_leg

* trim codes, bits LSB first
xc0 vdd vdd ring 0 0 0 0 0 out0 bench_leg
xc1 vdd vdd ring hi 0 0 0 0 out1 bench_leg
xc15 vdd vdd ring hi hi hi hi 0 out15 bench_leg
xc16 vdd16 vdd ring 0 0 0 0 hi out16 bench_leg
xc17 vdd vdd ring hi 0 0 0 hi out17 bench_leg
xc30 vdd vdd ring 0 hi hi hi hi out30 bench_leg
xc31 vdd vdd ring hi hi hi hi hi out31 bench_leg

.control
set num_threads=1
let mid = vsup/2
foreach mhz 600 400
  if $mhz = 600
    alterparam period=1.6667n
  else
    alterparam period=2.5n
  end
  reset
  tran 5p 15n

  * fifth cycle, well after start-up. out is inverted, so its first event is a fall
  meas tran period_out trig v(out16) val=$&mid rise=5 targ v(out16) val=$&mid rise=6 > /dev/null
  foreach code 0 1 15 16 17 30 31
    meas tran high_$code trig v(out$code) val=$&mid rise=5 targ v(out$code) val=$&mid fall=6 > /dev/null
    let duty_$code = 100*high_$code/period_out
  end
  meas tran delay_rise trig v(ring) val=$&mid fall=5 targ v(out16) val=$&mid rise=5 > /dev/null
  meas tran delay_fall trig v(ring) val=$&mid rise=5 targ v(out16) val=$&mid fall=5 > /dev/null
  let rise_ps = 1e12*delay_rise
  let fall_ps = 1e12*delay_fall
  let delay = (rise_ps+fall_ps)/2
  let lsb_mean = (duty_0-duty_31)/31
  let lsb_mid = (duty_15-duty_17)/2
  let lsb_low = duty_0-duty_1
  let lsb_high = duty_30-duty_31
  let lsb_max = lsb_low
  if lsb_high > lsb_max
    let lsb_max = lsb_high
  end

  echo "duty_code16_pct_$mhz = $&duty_16"
  echo "duty_code0_pct_$mhz = $&duty_0"
  echo "duty_code31_pct_$mhz = $&duty_31"
  echo "trim_lsb_pct_$mhz = $&lsb_mean"
  echo "trim_lsb_mid_pct_$mhz = $&lsb_mid"
  echo "trim_lsb_max_pct_$mhz = $&lsb_max"
  echo "delay_ps_$mhz = $&delay"
  echo "delay_rise_ps_$mhz = $&rise_ps"
  echo "delay_fall_ps_$mhz = $&fall_ps"

  if $mhz = 600
    * three whole cycles
    meas tran supply_current avg i(vdd16) from=8.3335n to=13.3336n > /dev/null
    let power = -1e6*vsup*supply_current
    echo "power_uw = $&power"
  end
end
rusage time
.endc

.end
