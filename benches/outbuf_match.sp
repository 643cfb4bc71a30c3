NEMIL outbuf delay matching, sixteen buffers at code 16 and 600 MHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/outbuf.spice

.param vsup={vdd} period=1.6667n edge=150p
.csparam vsup={vsup}
.options method=trap

vdd vdd 0 {vsup}
vtrim_hi hi 0 {vsup}

* ring node stand-in with 150 ps edges
vring ring 0 pulse(0 {vsup} 0 {edge} {edge} {period/2-edge} {period})

* one buffer at code 16 with its source resistance and load
.subckt match_leg vdd ring hi out
rsource ring in 2k
xbuf vdd 0 in 0 0 0 0 hi out outbuf
cw_out out 0 100f $ 500 um to the clock spine
xnext next out vdd 0 sg13g2_buf_4
cnext next 0 20f
.ends match_leg

xl1 vdd ring hi out1 match_leg
xl2 vdd ring hi out2 match_leg
xl3 vdd ring hi out3 match_leg
xl4 vdd ring hi out4 match_leg
xl5 vdd ring hi out5 match_leg
xl6 vdd ring hi out6 match_leg
xl7 vdd ring hi out7 match_leg
xl8 vdd ring hi out8 match_leg
xl9 vdd ring hi out9 match_leg
xl10 vdd ring hi out10 match_leg
xl11 vdd ring hi out11 match_leg
xl12 vdd ring hi out12 match_leg
xl13 vdd ring hi out13 match_leg
xl14 vdd ring hi out14 match_leg
xl15 vdd ring hi out15 match_leg
xl16 vdd ring hi out16 match_leg

.control
set num_threads=1
let mid = vsup/2
tran 5p 9n

* fifth cycle, as in the outbuf bench
let rise = vector(16)
let fall = vector(16)
let index = 0
let missing = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  * a failed measure keeps its old value, so clear it first
  let delay_rise = 0
  let delay_fall = 0
  meas tran delay_rise trig v(ring) val=$&mid fall=5 targ v(out$k) val=$&mid rise=5 > /dev/null
  meas tran delay_fall trig v(ring) val=$&mid rise=5 targ v(out$k) val=$&mid fall=5 > /dev/null
  if delay_rise <= 0 | delay_fall <= 0
    let missing = missing + 1
  end
  let rise_ps = 1e12*delay_rise
  let fall_ps = 1e12*delay_fall
  let rise[index] = rise_ps
  let fall[index] = fall_ps
  echo "buffer $k rise $&rise_ps fall $&fall_ps"
  let index = index + 1
end

* spread within this sample, which is what the eight outputs of one die see
let rise_mean = mean(rise)
let fall_mean = mean(fall)
let rise_sd = sqrt(mean((rise - rise_mean)^2)*16/15)
let fall_sd = sqrt(mean((fall - fall_mean)^2)*16/15)
if missing = 0
  echo "delay_rise_ps = $&rise_mean"
  echo "delay_fall_ps = $&fall_mean"
  echo "delay_rise_sd_ps = $&rise_sd"
  echo "delay_fall_sd_ps = $&fall_sd"
else
  echo "outbuf_match: $&missing buffers without both crossings, no figures"
end
rusage time
.endc

.end
