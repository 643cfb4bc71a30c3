* NEMIL ring phase response to single injection pulses
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ring.spice
.include ../cells/idac.spice
.include ../cells/outbuf.spice
.include ../cells/div8.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vsupply={vdd}
.csparam vs={vsupply}

* ring code, a negative band searches for the corner's 600 MHz code
.param band=-1 coarse=-1 fine=-1
* pulses: phase_count spread over the cycle, dense_count with tau from dense_from_ps to
* dense_to_ps, each width_ps wide at half height
* tau is the time from the pulse centre to p0's natural fall, so a negative tau is a pulse
* after the 50 % crossing, on the tail of the fall where the lock point sits.
.param phase_count=24
.param dense_count=16 dense_from_ps=-260 dense_to_ps=-40
.param width_ps=100
.csparam band_set={band}
.csparam coarse_set={coarse}
.csparam fine_set={fine}
.csparam phase_count={phase_count}
.csparam dense_count={dense_count}
.csparam dense_from={dense_from_ps*1e-12}
.csparam dense_to={dense_to_ps*1e-12}
.csparam width={width_ps*1e-12}

* supplies
vring vdd_ring 0 {vsupply}
vdac vdd_dac 0 {vsupply}
vload vdd_load 0 {vsupply}

* codes, static levels through 1 kohm
vband0 band0_src 0 pwl(0 0 1 0)
vband1 band1_src 0 pwl(0 0 1 0)
vband2 band2_src 0 pwl(0 0 1 0)
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vcoarse0 coarse0_src 0 pwl(0 0 1 0)
vcoarse1 coarse1_src 0 pwl(0 0 1 0)
vcoarse2 coarse2_src 0 pwl(0 0 1 0)
vcoarse3 coarse3_src 0 pwl(0 0 1 0)
vcoarse4 coarse4_src 0 pwl(0 0 1 0)
vcoarse5 coarse5_src 0 pwl(0 0 1 0)
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rcoarse4 coarse4_src coarse4 1k
rcoarse5 coarse5_src coarse5 1k
vfine0 fine0_src 0 pwl(0 0 1 0)
vfine1 fine1_src 0 pwl(0 0 1 0)
vfine2 fine2_src 0 pwl(0 0 1 0)
vfine3 fine3_src 0 pwl(0 0 1 0)
vfine4 fine4_src 0 pwl(0 0 1 0)
vfine5 fine5_src 0 pwl(0 0 1 0)
vfine6 fine6_src 0 pwl(0 0 1 0)
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k
rfine3 fine3_src fine3 1k
rfine4 fine4_src fine4 1k
rfine5 fine5_src fine5 1k
rfine6 fine6_src fine6 1k

* injection pulse through a kit buffer, 30 ps source edges, parked after the run until used
vpulse pulse_src 0 pulse(0 {vsupply} 1 30p 30p 70p 1)
xinjbuf inj pulse_src vdd_load 0 sg13g2_buf_4

* divider not armed, duty trim at 16
varm arm_src 0 0
rarm arm_src arm 1k
vtrimlow trim_low_src 0 0
vtrimhigh trim_high_src 0 {vsupply}
rtrimlow trim_low_src trim_low 1k
rtrimhigh trim_high_src trim_high 1k

* device under test
xdac vdd_dac 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn idac
xring vdd_ring 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring

* output buffers as in nemil_core, each driving 500 um of route and a kit buffer
xout0 vdd_load 0 p0 trim_low trim_low trim_low trim_low trim_high out0 outbuf
xout1 vdd_load 0 n1 trim_low trim_low trim_low trim_low trim_high out1 outbuf
xout2 vdd_load 0 p2 trim_low trim_low trim_low trim_low trim_high out2 outbuf
xout3 vdd_load 0 n3 trim_low trim_low trim_low trim_low trim_high out3 outbuf
xout4 vdd_load 0 n0 trim_low trim_low trim_low trim_low trim_high out4 outbuf
xout5 vdd_load 0 p1 trim_low trim_low trim_low trim_low trim_high out5 outbuf
xout6 vdd_load 0 n2 trim_low trim_low trim_low trim_low trim_high out6 outbuf
xout7 vdd_load 0 p3 trim_low trim_low trim_low trim_low trim_high out7 outbuf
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

* divider on the tap, free-running, with its state and div loads
xdiv vdd_load 0 tap inj arm div s0 s1 s2 s3 div8
xls0 ls0 s0 vdd_load 0 sg13g2_inv_1
xls1 ls1 s1 vdd_load 0 sg13g2_inv_1
xls2 ls2 s2 vdd_load 0 sg13g2_inv_1
xls3 ls3 s3 vdd_load 0 sg13g2_inv_1
cw_s0 s0 0 10f
cw_s1 s1 0 10f
cw_s2 s2 0 10f
cw_s3 s3 0 10f
xldg 0 div 0 0 sg13_lv_nmos w=2u l=0.13u
cw_div div 0 20f
xldl ldiv div vdd_load 0 sg13g2_inv_1

* latch holders as in the ring bench, here pulling p0 alone low until 0.1 ns
* A symmetric hold let the ring's start time, and so its phase at the pulse, depend on
* which of the dc solutions each run found, and at slow alternate runs landed 60 ps apart.
vholdlow hold_low_src 0 pwl(0 {vsupply} 0.1n {vsupply} 0.12n 0 1 0)
vholdhigh hold_high_src 0 {vsupply}
rholdlow hold_low_src hold_low 1k
rholdhigh hold_high_src hold_high 1k
xholdp0n p0 hold_low 0 0 sg13_lv_nmos w=0.3u l=0.13u
xholdn0n n0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xholdp0p p0 hold_high vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u
xholdn0p n0 hold_high vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u

.control
set num_threads=1
option method=trap
option noinit
* The kit's PSP devices add no gmin, so the divider's dynamic nodes float at dc and the
* operating point does not converge. 10 Gohm on every node stands in for leakage.
option rshunt=1e10
let vh = vs/2
let edge0 = 6
let later = 8
let tstop = 32n
let tmax = 10p
let edgetime = 0
let period = 0
let f_mhz = 0
let refp0 = vector(3)
let reftap = vector(3)
let pulses = phase_count + dense_count
let target = vector(pulses + 1)
let uniform = vector(pulses + 1)
let pulsetau = vector(pulses + 1)
let pulsephase = vector(pulses + 1)
let advance = vector(pulses + 1)
let tapshift = vector(pulses + 1)
let offset = 95p
let xlast = 0
let flast = 0
let measure = 1

* 600 MHz code
* The band is the slowest one that reaches 600 MHz at coarse 55 (fine 64), as in the
* ring bench. Coarse and fine come from coarse 32 and 55 in that band and two corrections.
* The band and coarse runs are short, as the ring bench's tuning runs. The fine runs wait
* 30 ns for the bias to settle from the start, as its check runs.
let searching = 0
if band_set < 0
  let searching = 1
end
let code = vector(3)
let code[0] = band_set
let code[1] = coarse_set
let code[2] = fine_set
let bandlow = 0
let bandhigh = 7
let fband55 = 0
let freq = 0
let step = 0
let steps = 0
if searching
  let steps = 7
end
while step < steps
  if step < 3
    let code[0] = floor((bandlow + bandhigh + 1)/2)
    let code[1] = 55
    let code[2] = 64
  end
  if step = 3
    let code[0] = bandlow
    let code[1] = 55
    let code[2] = 64
  end
  if step = 4
    let code[1] = 32
    let code[2] = 64
  end
  let measure = 1
  if step = 3
    if fband55 > 0
      let measure = 0
      let freq = fband55
    end
  end
  if measure
    let b = code[0]
    let c = code[1]
    let f = code[2]
    foreach k 0 1 2
      let val = vs*(floor(b/2^$k) - 2*floor(b/2^($k+1)))
      alter vband$k pwl = [ 0 $&val 1 $&val ]
    end
    foreach k 0 1 2 3 4 5
      let val = vs*(floor(c/2^$k) - 2*floor(c/2^($k+1)))
      alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
    end
    foreach k 0 1 2 3 4 5 6
      let val = vs*(floor(f/2^$k) - 2*floor(f/2^($k+1)))
      alter vfine$k pwl = [ 0 $&val 1 $&val ]
    end
    if step < 5
      tran 10p 15n 0 25p
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(p0)=$&vh fall=1 td=5n
      meas tran t2 when v(p0)=$&vh fall=5 td=5n
      let freq = 4e-6/(t2 - t1)
      * Five falls missing from 5 to 15 ns mean a ring below 500 MHz, so the band is too slow.
      if t2 <= t1
        let freq = 0
      end
    else
      tran 10p 50n 0 25p
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(p0)=$&vh fall=1 td=30n
      meas tran t2 when v(p0)=$&vh fall=11 td=30n
      let freq = 10e-6/(t2 - t1)
      if t2 <= t1
        let freq = 0
      end
    end
    echo "search $&step: band $&b coarse $&c fine $&f f_mhz $&freq"
    destroy all
  end
  if step < 3
    if freq >= 600
      let bandlow = code[0]
      let fband55 = freq
    else
      let bandhigh = code[0] - 1
    end
  end
  if step = 3
    let fband55 = freq
  end
  if step = 4
    let xlast = 32*55 + 64
    let flast = fband55
  end

  * secant on the code axis 32 coarse + fine through this point and the one before
  * A fine correction alone ran past fine 127 at slow, where the band bends and the
  * line through coarse 32 and 55 put 600 MHz five coarse steps too low.
  if step > 3
    let xnow = 32*code[1] + code[2]
    let xnext = xnow
    if freq <> flast
      let xnext = xnow + (600 - freq)*(xnow - xlast)/(freq - flast)
    end
    let xlast = xnow
    let flast = freq
    let code[1] = floor((xnext - 64)/32)
    if code[1] > 63
      let code[1] = 63
    end
    if code[1] < 0
      let code[1] = 0
    end
    let code[2] = floor(xnext - 32*code[1] + 0.5)
    if code[2] > 127
      let code[2] = 127
    end
    if code[2] < 0
      let code[2] = 0
    end
  end
  let step = step + 1
end
let code600_band = code[0]
let code600_coarse = code[1]
let code600_fine = code[2]
foreach k 0 1 2
  let val = vs*(floor(code600_band/2^$k) - 2*floor(code600_band/2^($k+1)))
  alter vband$k pwl = [ 0 $&val 1 $&val ]
end
foreach k 0 1 2 3 4 5
  let val = vs*(floor(code600_coarse/2^$k) - 2*floor(code600_coarse/2^($k+1)))
  alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
end
foreach k 0 1 2 3 4 5 6
  let val = vs*(floor(code600_fine/2^$k) - 2*floor(code600_fine/2^($k+1)))
  alter vfine$k pwl = [ 0 $&val 1 $&val ]
end

* free-running reference
* Edge edge0 of p0 is the natural fall that the pulse is placed against, and the shift
* is read at the three falls from edge0 + later on.
tran 5p $&tstop 0 $&tmax
let t0 = 0
let t1 = 0
meas tran t0 when v(p0)=$&vh fall=$&edge0
let n = edge0 + 4
meas tran t1 when v(p0)=$&vh fall=$&n
let edgetime = t0
let period = (t1 - t0)/4
let k = 0
while k < 3
  let tp = 0
  let tt = 0
  let n = edge0 + later + k
  meas tran tp when v(p0)=$&vh fall=$&n
  meas tran tt when v(tap)=$&vh rise=$&n
  let refp0[k] = tp
  let reftap[k] = tt
  let k = k + 1
end
let f_mhz = 1e-6/period
destroy all

* pulse list, target centre times relative to the fall at edge0
* The uniform phases come first, in degrees after the fall, then the dense window.
let j = 0
while j < phase_count
  let target[j] = period*j/phase_count
  let uniform[j] = 1
  let j = j + 1
end
let j = 0
while j < dense_count
  let spacing = 0
  if dense_count > 1
    let spacing = (dense_to - dense_from)/(dense_count - 1)
  end
  let target[phase_count + j] = -(dense_from + spacing*j)
  let uniform[phase_count + j] = 0
  let j = j + 1
end

* one pulse per run
* The buffer and source delay is taken from the previous run, starting from a guess.
let flat = width - 30p
let j = 0
while j < pulses
  let tdelay = edgetime + target[j] - offset
  alter @vpulse[pulse] = [ 0 $&vs $&tdelay 30p 30p $&flat 1 ]
  tran 5p $&tstop 0 $&tmax
  let ton = 0
  let toff = 0
  meas tran ton when v(inj)=$&vh rise=1
  meas tran toff when v(inj)=$&vh fall=1
  let centre = 0.5*(ton + toff)
  let offset = centre - tdelay
  let theta = (centre - edgetime)/period
  let theta = theta - floor(theta)
  let sp = 0
  let st = 0
  let k = 0
  while k < 3
    let tp = 0
    let tt = 0
    let n = edge0 + later + k
    meas tran tp when v(p0)=$&vh fall=$&n
    meas tran tt when v(tap)=$&vh rise=$&n
    let dp = (refp0[k] - tp)/period
    let dt = (reftap[k] - tt)/period
    let dp = dp - floor(dp + 0.5)
    let dt = dt - floor(dt + 0.5)
    let sp = sp + dp*period/3
    let st = st + dt*period/3
    let k = k + 1
  end
  let tau = edgetime - centre
  let tau = tau - period*floor(tau/period + 0.5)
  let pulsetau[j] = 1e12*tau
  let pulsephase[j] = 360*theta
  let advance[j] = 1e12*sp
  let tapshift[j] = 1e12*st
  let a = pulsetau[j]
  let b = pulsephase[j]
  let c = advance[j]
  let d = tapshift[j]
  let u = uniform[j]
  echo "pulse $&j: uniform $&u tau_ps $&a phase_deg $&b advance_ps $&c shift_tap_ps $&d"
  destroy all
  let j = j + 1
end

* tap error over every pulse
let tap_shift_error_ps = 0
let j = 0
while j < pulses
  let err = abs(tapshift[j] - advance[j])
  if err > tap_shift_error_ps
    let tap_shift_error_ps = err
  end
  let j = j + 1
end

* stable zeros and pull range, uniform pulses only
* A stable zero is a change from advance to delay as the pulse moves later. Shifts within
* 0.5 ps of zero (the flat stretch while p0 is low) count as neither, so that ripple of a
* few tenths of a ps there does not count as extra lock points.
let deadband = 0.5
let zeros_per_cycle = 0
let shift_max_ps = 0
let shift_min_ps = 0
let lastsign = 0
let j = 0
while j < 2*phase_count
  let k = j - phase_count*floor(j/phase_count)
  let sign = 0
  if advance[k] > deadband
    let sign = 1
  end
  if advance[k] < -deadband
    let sign = -1
  end
  if sign = -1
    if lastsign = 1
      if j >= phase_count
        let zeros_per_cycle = zeros_per_cycle + 1
      end
    end
  end
  if sign <> 0
    let lastsign = sign
  end
  if advance[k] > shift_max_ps
    let shift_max_ps = advance[k]
  end
  if advance[k] < shift_min_ps
    let shift_min_ps = advance[k]
  end
  let j = j + 1
end
let lock_range_up_pct = 100*shift_max_ps*1e-12/(8*period)
let lock_range_down_pct = -100*shift_min_ps*1e-12/(8*period)

* lag from the dense window
* The dense pulses are sorted by tau. Walking up from the latest pulse, the slope of the
* advance against tau is taken between neighbours, and the lag is the advance where it
* first reaches 0.12 ps per ps, interpolated between the middles of two segments.
let order = vector(dense_count + 1)
let j = 0
while j < dense_count
  let order[j] = phase_count + j
  let j = j + 1
end
let j = 1
while j < dense_count
  let k = j
  let going = 1
  while going
    let going = 0
    if k > 0
      let here = order[k]
      let before = order[k-1]
      if pulsetau[here] < pulsetau[before]
        let order[k] = before
        let order[k-1] = here
        let k = k - 1
        let going = 1
      end
    end
  end
  let j = j + 1
end
let slopemin = 0.12
let lag_found = 0
let lag_ps = 0
let lag_slope = 0
let lag_tau_ps = 0
let maxlag = 5
let slope_best = 0
let lastslope = 0
let lasttau = 0
let lastadvance = 0
let j = 0
while j < dense_count - 1
  let here = order[j]
  let next = order[j+1]
  let dtau = pulsetau[next] - pulsetau[here]
  if dtau > 0
    let segslope = (advance[next] - advance[here])/dtau
    let segtau = 0.5*(pulsetau[next] + pulsetau[here])
    let segadvance = 0.5*(advance[next] + advance[here])
    if lag_found = 0
      if segslope >= slopemin
        let lag_found = 1
        let lag_slope = segslope
        let lag_tau_ps = segtau
        let lag_ps = segadvance
        if j = 0
          echo "dense window starts on the steep side, make dense_from_ps more negative"
          let lag_found = 0
          let j = dense_count
        else
          let w = (slopemin - lastslope)/(segslope - lastslope)
          let lag_slope = slopemin
          let lag_tau_ps = lasttau + w*(segtau - lasttau)
          let lag_ps = lastadvance + w*(segadvance - lastadvance)
        end
      end
    end
    let lastslope = segslope
    let lasttau = segtau
    let lastadvance = segadvance
    if segadvance <= maxlag
      if segslope > slope_best
        let slope_best = segslope
      end
    end
  end
  let j = j + 1
end

* response table, sorted by phase
let byphase = vector(pulses + 1)
let j = 0
while j < pulses
  let byphase[j] = j
  let j = j + 1
end
let j = 1
while j < pulses
  let k = j
  let going = 1
  while going
    let going = 0
    if k > 0
      let here = byphase[k]
      let before = byphase[k-1]
      if pulsephase[here] < pulsephase[before]
        let byphase[k] = before
        let byphase[k-1] = here
        let k = k - 1
        let going = 1
      end
    end
  end
  let j = j + 1
end
echo "phase_deg,tau_ps,shift_p0_ps,shift_tap_ps,uniform" > ring_phase.csv
let j = 0
while j < pulses
  let k = byphase[j]
  let a = pulsephase[k]
  let b = pulsetau[k]
  let c = advance[k]
  let d = tapshift[k]
  let u = uniform[k]
  echo "$&a,$&b,$&c,$&d,$&u" >> ring_phase.csv
  let j = j + 1
end

echo "code600_band = $&code600_band"
echo "code600_coarse = $&code600_coarse"
echo "code600_fine = $&code600_fine"
echo "f_mhz = $&f_mhz"
echo "tap_shift_error_ps = $&tap_shift_error_ps"
if phase_count >= 16
  echo "zeros_per_cycle = $&zeros_per_cycle"
  echo "shift_max_ps = $&shift_max_ps"
  echo "shift_min_ps = $&shift_min_ps"
  echo "lock_range_up_pct = $&lock_range_up_pct"
  echo "lock_range_down_pct = $&lock_range_down_pct"
end
echo "slope_best_5ps = $&slope_best"
echo "lag_found = $&lag_found"
if lag_found
  echo "lag_ps = $&lag_ps"
  echo "lag_slope = $&lag_slope"
  echo "lag_tau_ps = $&lag_tau_ps"
end
rusage time
.endc
.end
