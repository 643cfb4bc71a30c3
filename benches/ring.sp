* NEMIL ring and idac tuning bench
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

* supplies, split so ring and idac current can be read apart
vring vdd_ring 0 pwl(0 {vsupply} 1 {vsupply})
vdac vdd_dac 0 pwl(0 {vsupply} 1 {vsupply})
vload vdd_load 0 {vsupply}

* codes, static levels through 1 kohm, steps only in the settling run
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

* injection held off, divider not armed, duty trim at 16
vinj inj_src 0 0
rinj inj_src inj 1k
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

* latch holders on p0 and n0, off unless a start case turns them on
* They stay in every run so that every run sees the same node load.
vholdlow hold_low_src 0 pwl(0 0 1 0)
vholdhigh hold_high_src 0 pwl(0 {vsupply} 1 {vsupply})
rholdlow hold_low_src hold_low 1k
rholdhigh hold_high_src hold_high 1k
xholdp0n p0 hold_low 0 0 sg13_lv_nmos w=0.3u l=0.13u
xholdn0n n0 hold_low 0 0 sg13_lv_nmos w=0.3u l=0.13u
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
let lo = 0.1*vs
let hi = 0.9*vs
let dip = 0.05*vs
let trelease = 0.1n

* idac steps at dc
* Each coarse step is compared with the 32 fine LSB that replace it at a handover.
* inj holds p0 low here. The free ring has a balanced and two latched dc solutions at slow,
* and source stepping can stall between them, which these 128 points do not need.
alter vinj dc = $&vs
let dcbase = vector(64)
let dchalf = vector(64)
let c = 0
while c < 64
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(c/2^$k) - 2*floor(c/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  alter vfine5 pwl = [ 0 0 1 0 ]
  op
  let dcbase[c] = @n.xdac.xvbp.nsg13_lv_pmos[ids]
  destroy all
  alter vfine5 pwl = [ 0 $&vs 1 $&vs ]
  op
  let dchalf[c] = @n.xdac.xvbp.nsg13_lv_pmos[ids]
  destroy all
  let c = c + 1
end
alter vfine5 pwl = [ 0 0 1 0 ]
alter vinj dc = 0
let idac_step_error_lsb = 0
let c = 0
while c < 63
  let err = 32*((dcbase[c+1] - dcbase[c])/(dchalf[c] - dcbase[c]) - 1)
  if abs(err) > abs(idac_step_error_lsb)
    let idac_step_error_lsb = err
  end
  let c = c + 1
end
let iout_min_ua = 1e6*dcbase[0]
let iout_max_ua = 1e6*dcbase[63]

* job list
let pointcoarse = vector(7)
let pointfine = vector(7)
compose pointcoarse values 0 63 0 16 32 48 63
compose pointfine values 0 127 64 64 64 64 64
let jobs = 56
let jobband = vector(56)
let jobcoarse = vector(56)
let jobfine = vector(56)
let jobfreq = vector(56)
let i = 0
while i < jobs
  let jobband[i] = floor(i/7)
  let k = i - 7*floor(i/7)
  let jobcoarse[i] = pointcoarse[k]
  let jobfine[i] = pointfine[k]
  let i = i + 1
end

echo "band,coarse,fine,f_mhz" > ring_tuning.csv

* tuning sweep
* Each run starts from the latched state (p0 and n0 held low for 0.1 ns), which the ring
* leaves by itself (start cases below), and is measured over four periods from 10 ns on,
* the longest start allowed. A window from 5 ns ran out before the fifth fall in band 6 at
* slow, where the ring starts late and its first cycles are long. The bias is still
* recovering from the start then, so these frequencies read up to 0.3 % low. The check runs
* below wait for it.
alter vholdlow pwl = [ 0 $&vs 0.1n $&vs 0.12n 0 1 0 ]
let i = 0
while i < jobs
  let band = jobband[i]
  let coarse = jobcoarse[i]
  let fine = jobfine[i]
  foreach k 0 1 2
    let val = vs*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vband$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  let tstop = 22n + 2.5n*band
  if i > 7*band
    let tstop = 10n + 5.5e-6/jobfreq[7*band]
  end
  let tmax = 25p*(1 + 0.25*band)
  tran 10p $&tstop 0 $&tmax
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(p0)=$&vh fall=1 td=10n
  meas tran t2 when v(p0)=$&vh fall=5 td=10n
  let period = (t2 - t1)/4
  let fmhz = 1e-6/period
  if t2 <= t1
    let fmhz = 0
  end
  let jobfreq[i] = fmhz
  echo "$&band,$&coarse,$&fine,$&fmhz" >> ring_tuning.csv
  destroy all
  let i = i + 1
end

* band ranges and overlap
let bandlow = vector(8)
let bandhigh = vector(8)
let b = 0
while b < 8
  let bandlow[b] = jobfreq[7*b]
  let bandhigh[b] = jobfreq[7*b + 1]
  let lo_mhz = bandlow[b]
  let hi_mhz = bandhigh[b]
  let tune = 100*(hi_mhz/lo_mhz - 1)
  echo "band$&b: low_mhz = $&lo_mhz  high_mhz = $&hi_mhz  tuning_pct = $&tune"
  let b = b + 1
end
let fmin_mhz = vecmin(bandlow)
let fmax_mhz = vecmax(bandhigh)
let band_overlap_pct = 1000
let tuning_min_pct = 1000
let b = 0
while b < 7
  let span_fast = bandhigh[b] - bandlow[b]
  let span_slow = bandhigh[b+1] - bandlow[b+1]
  let span = span_fast
  if span_slow < span_fast
    let span = span_slow
  end
  let overlap = 100*(bandhigh[b+1] - bandlow[b])/span
  if overlap < band_overlap_pct
    let band_overlap_pct = overlap
  end
  let b = b + 1
end
let b = 0
while b < 8
  let tune = 100*(bandhigh[b]/bandlow[b] - 1)
  if tune < tuning_min_pct
    let tuning_min_pct = tune
  end
  let b = b + 1
end

* 600 MHz code
* Of the bands that reach 600 MHz at coarse 55 or below, take the one with the highest
* coarse code, where the LSB is smallest in percent.
let gridcoarse = vector(5)
compose gridcoarse values 0 16 32 48 63
let code600_band = -1
let code600_real = -1
let b = 0
while b < 8
  let k = 0
  while k < 4
    let fa = jobfreq[7*b + 2 + k]
    let fb = jobfreq[7*b + 3 + k]
    if fa <= 600
      if fb >= 600
        let creal = gridcoarse[k] + (gridcoarse[k+1] - gridcoarse[k])*(600 - fa)/(fb - fa)
        if creal <= 55
          if creal > code600_real
            let code600_band = b
            let code600_real = creal
          end
        end
      end
    end
    let k = k + 1
  end
  let b = b + 1
end
let code600_coarse = floor(code600_real)
let code600_fine = floor(64 + 32*(code600_real - code600_coarse) + 0.5)

* check runs around the 600 MHz code
* Run 0 and 1 set the code, 2 and 3 give the fine LSB, 4 and 5 the coarse LSB.
* Each is read from 30 ns on, once the bias has settled from the start to 0.01 %.
* Run 1 also gives the supply currents and the spacing of the eight falling edges.
let checkfreq = vector(6)
let checkiring = 0
let checkidac = 0
let coarselow = 0
let coarsehigh = 0
let spacing_error_deg = 0
let r = 0
while r < 6
  let band = code600_band
  let coarse = code600_coarse
  let fine = code600_fine
  if r = 2
    let fine = 0
  end
  if r = 3
    let fine = 127
  end
  if r = 4
    let coarse = code600_coarse - 4
  end
  if r = 5
    let coarse = code600_coarse + 4
  end
  if coarse < 0
    let coarse = 0
  end
  if coarse > 63
    let coarse = 63
  end
  foreach k 0 1 2
    let val = vs*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vband$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  tran 10p 50n 0 25p
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(p0)=$&vh fall=1 td=30n
  meas tran t2 when v(p0)=$&vh fall=11 td=30n
  meas tran iring avg i(vring) from=$&t1 to=$&t2
  meas tran idac avg i(vdac) from=$&t1 to=$&t2
  let fmhz = 1e-6*10/(t2 - t1)
  let checkfreq[r] = fmhz
  echo "check $&r: band $&band coarse $&coarse fine $&fine f_mhz $&fmhz"
  if r = 0
    let slope = (jobfreq[7*band + 6] - jobfreq[7*band + 2])/63/32
    let code600_fine = code600_fine + floor((600 - fmhz)/slope + 0.5)
    if code600_fine > 127
      let code600_fine = 127
    end
    if code600_fine < 0
      let code600_fine = 0
    end
  end
  if r = 1
    let checkiring = -iring
    let checkidac = -idac
    let tperiod = (t2 - t1)/10
    let k = 1
    foreach node n1 p2 n3 n0 p1 n2 p3
      let tnode = 0
      meas tran tnode when v($node)=$&vh fall=1 td=$&t1
      let lagdeg = 360*(tnode - t1)/tperiod
      let err = lagdeg - 45*k
      echo "spacing $node: lag_deg $&lagdeg"
      if abs(err) > abs(spacing_error_deg)
        let spacing_error_deg = err
      end
      let k = k + 1
    end
  end
  if r = 4
    let coarselow = coarse
  end
  if r = 5
    let coarsehigh = coarse
  end
  destroy all
  let r = r + 1
end
let f600_mhz = checkfreq[1]
let fine_lsb_pct = 100*(checkfreq[3] - checkfreq[2])/127/checkfreq[1]
let coarse_lsb_pct = 100*(checkfreq[5] - checkfreq[4])/(coarsehigh - coarselow)/checkfreq[1]
let iring600_ua = 1e6*checkiring
let idac600_ua = 1e6*checkidac
let power600_mw = 1e3*vs*(checkiring + checkidac)

* start cases
* Case 0 starts from the dc operating point, case 1 from p0 and n0 held low (the latch
* with p0 = n0 = p2 = n2 low), case 2 from them held high, each released at 0.1 ns.
* The ring oscillates from the first crossing of 10 % or 90 % of the supply after which
* every swing of p0 crosses both, the swings keep coming until the end of the run, and at
* least six follow. A ring that never gets there reports the length of its run.
alter vholdlow pwl = [ 0 0 1 0 ]
let start_ns = 0
let s = 0
while s < 6
  let setting = floor(s/3)
  let startcase = s - 3*setting
  let band = code600_band
  let coarse = code600_coarse
  let fine = code600_fine
  let tstop = 10n + 5/600e6
  if setting = 1
    let band = 7
    let coarse = 0
    let fine = 0
    let tstop = 10n + 5e-6/fmin_mhz
  end
  foreach k 0 1 2
    let val = vs*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vband$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  alter vholdlow pwl = [ 0 0 1 0 ]
  alter vholdhigh pwl = [ 0 $&vs 1 $&vs ]
  if startcase = 1
    alter vholdlow pwl = [ 0 $&vs 0.1n $&vs 0.12n 0 1 0 ]
  end
  if startcase = 2
    alter vholdhigh pwl = [ 0 0 0.1n 0 0.12n $&vs 1 $&vs ]
  end
  tran 10p $&tstop 0 20p

  * p0 swing tracker, toggles at 10 % and 90 %, a turn short of the far level is a bad swing
  let wave = v(p0)
  let tv = time
  let points = length(tv)
  let toggles = vector(200)
  let count = 0
  let state = 0
  let valley = wave[0]
  let peak = wave[0]
  let lastbad = 0
  let i = 0
  while i < points
    let w = wave[i]
    let toggled = 0
    if state = 1
      if w > hi
        let state = 2
        let toggled = 1
      else
        if w < valley
          let valley = w
          let peak = w
        end
        if w > peak
          let peak = w
        end
        if peak - w > dip
          let lastbad = tv[i]
          let valley = w
          let peak = w
        end
      end
    else
      if state = 2
        if w < lo
          let state = 1
          let toggled = 1
        else
          if w > peak
            let peak = w
            let valley = w
          end
          if w < valley
            let valley = w
          end
          if w - valley > dip
            let lastbad = tv[i]
            let valley = w
            let peak = w
          end
        end
      else
        if w > hi
          let state = 2
          let toggled = 1
        end
        if w < lo
          let state = 1
          let toggled = 1
        end
      end
    end
    if toggled
      let peak = w
      let valley = w
      if count < 200
        let toggles[count] = tv[i]
        let count = count + 1
      end
    end
    let i = i + 1
  end

  * oscillating from the earliest toggle with only regular gaps and no bad swing after it
  let started = 1e9*tstop
  if count > 7
    let gap = (toggles[count-1] - toggles[count-7])/6
    if tstop - toggles[count-1] < 2*gap
      let k = count - 1
      let going = 1
      while going
        let going = 0
        if k > 0
          if toggles[k] - toggles[k-1] < 2*gap
            if toggles[k-1] > lastbad
              let k = k - 1
              let going = 1
            end
          end
        end
      end
      if count - k > 6
        let started = 1e9*toggles[k]
        if startcase > 0
          let started = started - 1e9*trelease
        end
      end
    end
  end
  echo "start band $&band coarse $&coarse fine $&fine case $&startcase: start_case_ns = $&started"
  if started > start_ns
    let start_ns = started
  end
  destroy all
  let s = s + 1
end
alter vholdlow pwl = [ 0 0 1 0 ]
alter vholdhigh pwl = [ 0 $&vs 1 $&vs ]

* idac settling
* Step 0 is a handover carry, coarse 31 to 32 at fine 64, judged to 1/32 of its size.
* Step 1 is the first coarse search step, coarse 0 to 32 at fine 0, judged to 1/1024.
* The ring is held still by inj so the bias lines carry no ripple.
alter vinj dc = $&vs
foreach k 0 1 2
  alter vband$k pwl = [ 0 0 1 0 ]
end
let idac_settle_ns = 0
let idac_settle_search_ns = 0
foreach step 0 1
  if $step = 0
    foreach k 0 1 2 3 4
      alter vcoarse$k pwl = [ 0 $&vs 20n $&vs 20.05n 0 1 0 ]
    end
    foreach k 0 1 2 3 4 5
      alter vfine$k pwl = [ 0 0 1 0 ]
    end
    alter vfine6 pwl = [ 0 $&vs 1 $&vs ]
    let fine_lsb_steps = 32
  else
    foreach k 0 1 2 3 4
      alter vcoarse$k pwl = [ 0 0 1 0 ]
    end
    alter vfine6 pwl = [ 0 0 1 0 ]
    let fine_lsb_steps = 1024
  end
  alter vcoarse5 pwl = [ 0 0 20n 0 20.05n $&vs 1 $&vs ]
  tran 50p 150n 0 100p
  foreach node vbn vbp
    let vstart = v($node)[0]
    let vend = v($node)[length(v($node)) - 1]
    let lsb = abs(vend - vstart)/fine_lsb_steps
    let upper = vend + lsb
    let lower = vend - lsb
    let tup = 20n
    let tlow = 20n
    meas tran tup when v($node)=$&upper cross=last
    meas tran tlow when v($node)=$&lower cross=last
    let settle = 1e9*(tup - 20n)
    if tlow > tup
      let settle = 1e9*(tlow - 20n)
    end
    echo "settle step $step $node: lsb_uv = $&lsb settle_ns = $&settle"
    if $step = 0
      if settle > idac_settle_ns
        let idac_settle_ns = settle
      end
    else
      if settle > idac_settle_search_ns
        let idac_settle_search_ns = settle
      end
    end
  end
  destroy all
end
alter vinj dc = 0

* start-up, supplies ramp from 0 in 20 ns at the 600 MHz code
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
alter vring pwl = [ 0 0 20n $&vs 1 $&vs ]
alter vdac pwl = [ 0 0 20n $&vs 1 $&vs ]
let startup_bias_ns = 0
let startup_f_mhz = 0
tran 10p 250n 0 25p uic
let vbnend = v(vbn)[length(v(vbn)) - 1]
let target = 0.99*vbnend
let tbias = 0
meas tran tbias when v(vbn)=$&target cross=1
let startup_bias_ns = 1e9*tbias
let t1 = 0
let t2 = 0
meas tran t1 when v(p0)=$&vh fall=1 td=220n
meas tran t2 when v(p0)=$&vh fall=11 td=220n
let startup_f_mhz = 1e-6*10/(t2 - t1)
destroy all

echo "idac_step_error_lsb = $&idac_step_error_lsb"
echo "idac_settle_ns = $&idac_settle_ns"
echo "idac_settle_search_ns = $&idac_settle_search_ns"
echo "startup_bias_ns = $&startup_bias_ns"
echo "startup_f_mhz = $&startup_f_mhz"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "band_overlap_pct = $&band_overlap_pct"
echo "tuning_min_pct = $&tuning_min_pct"
echo "code600_band = $&code600_band"
echo "code600_coarse = $&code600_coarse"
echo "code600_fine = $&code600_fine"
echo "f600_mhz = $&f600_mhz"
echo "fine_lsb_pct = $&fine_lsb_pct"
echo "coarse_lsb_pct = $&coarse_lsb_pct"
echo "spacing_error_deg = $&spacing_error_deg"
echo "iring600_ua = $&iring600_ua"
echo "idac600_ua = $&idac600_ua"
echo "power600_mw = $&power600_mw"
echo "start_ns = $&start_ns"
rusage time
.endc
.end
