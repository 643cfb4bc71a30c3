* NEMIL free-running ring with its real loads: two fine points and the phase window in one run
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/div8.spice
.include ../cells/outbuf.spice
.include ../cells/bbpd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The circuit is that of loop_codes.sp, with the injection source free to pulse.
* Codes and timing. The loop bench sets these lines.
.param band=2 coarse=36 fine=64 trim=16
.param tmeasure=40n periods=8 tstop=220n tmax=10p
.param pulses=6 from_ps=-300 to_ps=0 width_ps=120 spacing=11
.param target_ps=1667.2 step_ps=-0.25 tswitch_settle=15n
.csparam tmeasure={tmeasure}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam pulses={pulses}
.csparam from_tau={from_ps*1e-12}
.csparam to_tau={to_ps*1e-12}
.csparam width={width_ps*1e-12}
.csparam spacing={spacing}
.csparam target={target_ps*1e-12}
.csparam step_ps={step_ps}
.csparam tswitch_settle={tswitch_settle}
.csparam fine_start={fine}
.csparam vs={vdd}
.csparam vhalf={vdd/2}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vcore vdd_core 0 {vdd}
vload vdd_load 0 {vdd}

* codes, static levels through 1 kohm, fine as pwl so that the run can move it
vband0 band0_src 0 {vdd*bit(band, 0)}
vband1 band1_src 0 {vdd*bit(band, 1)}
vband2 band2_src 0 {vdd*bit(band, 2)}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vcoarse0 coarse0_src 0 {vdd*bit(coarse, 0)}
vcoarse1 coarse1_src 0 {vdd*bit(coarse, 1)}
vcoarse2 coarse2_src 0 {vdd*bit(coarse, 2)}
vcoarse3 coarse3_src 0 {vdd*bit(coarse, 3)}
vcoarse4 coarse4_src 0 {vdd*bit(coarse, 4)}
vcoarse5 coarse5_src 0 {vdd*bit(coarse, 5)}
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rcoarse4 coarse4_src coarse4 1k
rcoarse5 coarse5_src coarse5 1k
vfine0 fine0_src 0 pwl(0 {vdd*bit(fine, 0)} 1 {vdd*bit(fine, 0)})
vfine1 fine1_src 0 pwl(0 {vdd*bit(fine, 1)} 1 {vdd*bit(fine, 1)})
vfine2 fine2_src 0 pwl(0 {vdd*bit(fine, 2)} 1 {vdd*bit(fine, 2)})
vfine3 fine3_src 0 pwl(0 {vdd*bit(fine, 3)} 1 {vdd*bit(fine, 3)})
vfine4 fine4_src 0 pwl(0 {vdd*bit(fine, 4)} 1 {vdd*bit(fine, 4)})
vfine5 fine5_src 0 pwl(0 {vdd*bit(fine, 5)} 1 {vdd*bit(fine, 5)})
vfine6 fine6_src 0 pwl(0 {vdd*bit(fine, 6)} 1 {vdd*bit(fine, 6)})
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k
rfine3 fine3_src fine3 1k
rfine4 fine4_src fine4 1k
rfine5 fine5_src fine5 1k
rfine6 fine6_src fine6 1k
vtrim0 trim0 0 {vdd*bit(trim, 0)}
vtrim1 trim1 0 {vdd*bit(trim, 1)}
vtrim2 trim2 0 {vdd*bit(trim, 2)}
vtrim3 trim3 0 {vdd*bit(trim, 3)}
vtrim4 trim4 0 {vdd*bit(trim, 4)}

* injection through the driver the ring bench uses, parked until the run places a pulse
vinj inj_src 0 pulse(0 {vdd} 1 30p 30p 70p 1)
xinjdrv inj inj_src vdd_load 0 sg13g2_buf_4
varm arm 0 0

* oscillator
xidac vdd_core 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn idac
xring vdd_core 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring
xdiv8 vdd_core 0 tap inj arm div s0 s1 s2 s3 div8

* output buffers as in nemil_core, each with 500 um of route and a kit buffer
xout0 vdd_core 0 p0 trim0 trim1 trim2 trim3 trim4 out0 outbuf
xout1 vdd_core 0 n1 trim0 trim1 trim2 trim3 trim4 out1 outbuf
xout2 vdd_core 0 p2 trim0 trim1 trim2 trim3 trim4 out2 outbuf
xout3 vdd_core 0 n3 trim0 trim1 trim2 trim3 trim4 out3 outbuf
xout4 vdd_core 0 n0 trim0 trim1 trim2 trim3 trim4 out4 outbuf
xout5 vdd_core 0 p1 trim0 trim1 trim2 trim3 trim4 out5 outbuf
xout6 vdd_core 0 n2 trim0 trim1 trim2 trim3 trim4 out6 outbuf
xout7 vdd_core 0 p3 trim0 trim1 trim2 trim3 trim4 out7 outbuf
cw_out0 out0 0 100f
cw_out1 out1 0 100f
cw_out2 out2 0 100f
cw_out3 out3 0 100f
cw_out4 out4 0 100f
cw_out5 out5 0 100f
cw_out6 out6 0 100f
cw_out7 out7 0 100f
xlo0 lo0 out0 vdd_load 0 sg13g2_buf_4
xlo1 lo1 out1 vdd_load 0 sg13g2_buf_4
xlo2 lo2 out2 vdd_load 0 sg13g2_buf_4
xlo3 lo3 out3 vdd_load 0 sg13g2_buf_4
xlo4 lo4 out4 vdd_load 0 sg13g2_buf_4
xlo5 lo5 out5 vdd_load 0 sg13g2_buf_4
xlo6 lo6 out6 vdd_load 0 sg13g2_buf_4
xlo7 lo7 out7 vdd_load 0 sg13g2_buf_4

* divider loads: the detector and the logic inputs of the loop bench
xbbpd vdd_core 0 ref_pd div early bbpd
vrefpd ref_pd 0 0
xldiv div_l div vdd_load 0 sg13g2_inv_1
xls0 s0_l s0 vdd_load 0 sg13g2_inv_1
xls1 s1_l s1 vdd_load 0 sg13g2_inv_1
xls2 s2_l s2 vdd_load 0 sg13g2_inv_1
xls3 s3_l s3 vdd_load 0 sg13g2_inv_1
xlearly early_l early vdd_load 0 sg13g2_buf_1

* The TSPC nodes have no DC value while the tap holds the divider clock
* high, and the operating point does not converge with them free. They are
* held at a legal state (s3..s0 = 0011) for the operating point only.
.ic v(xdiv8.xe0.pre)={vdd} v(xdiv8.xe1.pre)={vdd} v(xdiv8.xe2.pre)=0 v(xdiv8.xe3.pre)=0
+ v(xdiv8.xer.pre)=0 v(xdiv8.latch0)=0 v(xdiv8.latch1)=0 v(xdiv8.latch2)={vdd}
+ v(xdiv8.latch3)={vdd} v(xdiv8.latchr)={vdd}

.control
set num_threads=1
option method=trap

* The run stops after each step, reads what it needs, places the next pulse
* or code change and resumes, so the bias settles once for every point.
let count = periods + 1
let tnext = tmeasure + (periods + 3)*target
stop when time = $&tnext
tran 10p $&tstop 0 $&tmax

* free-running period, bias and divider delay at the start code
let first = 0
let last = 0
meas tran first when v(p0)=$&vhalf fall=1 td=$&tmeasure
meas tran last when v(p0)=$&vhalf fall=$&count td=$&tmeasure
let period = (last - first)/periods
let period_ps = 1e12*period
let f_mhz = 1e6/period_ps
meas tran vbp_v avg v(vbp) from=$&first to=$&last
meas tran vbn_v avg v(vbn) from=$&first to=$&last
let tdiv = 0
let tfall = 0
meas tran tdiv when v(div)=$&vhalf rise=1 td=$&first
let back = tdiv - period
meas tran tfall when v(p0)=$&vhalf fall=1 td=$&back
let p0_to_div_ps = 1e12*(tdiv - tfall)
echo "period_ps = $&period_ps"
echo "f_mhz = $&f_mhz"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "p0_to_div_ps = $&p0_to_div_ps"

* phase window
* Each pulse is placed against a natural fall predicted from the last fall
* read, and its advance is read at the eighth to tenth falls after it, as in
* the ring phase deck. The next pulse comes a whole spacing of periods later.
let base = last
let offset = 95p
let flat = width - 30p
let step = 0
if pulses > 1
  let step = (to_tau - from_tau)/(pulses - 1)
end
echo "phase_deg,tau_ps,shift_p0_ps" > loop_response.csv
let j = 0
while j < pulses
  let now = time[length(time) - 1]
  let natural = base + period*(floor((now - base)/period) + 1)
  if natural - now < 300p
    let natural = natural + period
  end
  let tau_target = from_tau + step*j
  let tdelay = natural - tau_target - offset
  alter @vinj[pulse] = [ 0 $&vs $&tdelay 30p 30p $&flat 1 ]
  let tnext = natural + (spacing - 0.5)*period
  stop when time = $&tnext
  resume
  let ton = 0
  let toff = 0
  let back = tdelay - 50p
  meas tran ton when v(inj)=$&vhalf rise=1 td=$&back
  meas tran toff when v(inj)=$&vhalf fall=1 td=$&ton
  let centre = 0.5*(ton + toff)
  let offset = centre - tdelay
  let tau_ps = 1e12*(natural - centre)
  let theta = (centre - natural)/period
  let phase_deg = 360*(theta - floor(theta))
  let shift = 0
  let k = 8
  while k < 11
    let tp = 0
    let after = natural + (k - 0.5)*period
    meas tran tp when v(p0)=$&vhalf fall=1 td=$&after
    let shift = shift + (natural + k*period - tp)/3
    let base = tp
    let k = k + 1
  end
  let shift_ps = 1e12*shift
  echo "pulse $&j: tau_ps $&tau_ps phase_deg $&phase_deg advance_ps $&shift_ps"
  echo "$&phase_deg,$&tau_ps,$&shift_ps" >> loop_response.csv
  let j = j + 1
end

* second fine point
* The code aims at the target period, four codes off when it lands on the
* start code. The bench refuses a code outside 0 to 127.
let other = floor(fine_start + (1e12*target - period_ps)/step_ps)
if other = fine_start
  let other = fine_start + 4
  if other > 127
    let other = fine_start - 4
  end
end
let other_fine = other
if other < 0
  let other = 0
end
if other > 127
  let other = 127
end
let now = time[length(time) - 1]
let tswitch = now + 100p
let tswitched = tswitch + 20p
foreach k 0 1 2 3 4 5 6
  let old = vs*(floor(fine_start/2^$k) - 2*floor(fine_start/2^($k+1)))
  let new = vs*(floor(other/2^$k) - 2*floor(other/2^($k+1)))
  alter vfine$k pwl = [ 0 $&old $&tswitch $&old $&tswitched $&new 1 $&new ]
end
let settled = tswitch + tswitch_settle
resume
let first = 0
let last = 0
meas tran first when v(p0)=$&vhalf fall=1 td=$&settled
meas tran last when v(p0)=$&vhalf fall=$&count td=$&settled
let other_period_ps = 1e12*(last - first)/periods
meas tran other_vbp_v avg v(vbp) from=$&first to=$&last
meas tran other_vbn_v avg v(vbn) from=$&first to=$&last
let tdiv = 0
let tfall = 0
meas tran tdiv when v(div)=$&vhalf rise=1 td=$&first
let back = tdiv - other_period_ps*1e-12
meas tran tfall when v(p0)=$&vhalf fall=1 td=$&back
let other_p0_to_div_ps = 1e12*(tdiv - tfall)
echo "other_fine = $&other_fine"
echo "other_period_ps = $&other_period_ps"
echo "other_vbp_v = $&other_vbp_v"
echo "other_vbn_v = $&other_vbn_v"
echo "other_p0_to_div_ps = $&other_p0_to_div_ps"
rusage time
.endc
.end
