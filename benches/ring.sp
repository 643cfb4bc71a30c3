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

* codes, static levels through 1 kohm, stepped inside the tuning runs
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
vinj inj_src 0 pwl(0 0 1 0)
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
* An operating point that fails gmin and source stepping falls back to a transient operating
* point, by default 10 us long, which a free ring does not finish in hours. 300 ns bound it
* and leave the bias settled.
optran 1 1 1 100p 300n 0
* Every run that starts from a dc operating point starts from a re-parsed circuit, so that
* Newton starts from zero and not from the last run's state: after the tuning runs, the
* creep run's operating point at slow once failed gmin and source stepping and hung in the
* transient operating point. reset drops the options set here and every alter, so each
* reset is followed by the options again. reset also restarts ngspice's analysis time, so
* each part prints its own before it, and the CPU table sums them.
let vh = vs/2
let lo = 0.1*vs
let hi = 0.9*vs
let dip = 0.05*vs
let trelease = 0.1n
let ftarget = 600
let xbottom = -2
let xtop = 63 + 63/32

* tuning and the 600 MHz code
* The codes are stepped inside three transients, each started from the dc operating point
* and paused at every step. A band step leaves the idac current alone and settles within
* 2 ns. A code step moves the bias, which needs 20 ns to come within 0.01 %. Band points
* are read over four periods of p0, the 600 MHz checks over eight, one whole cycle of the
* divider on p2.
* stage 0: bands 0 to 7 at coarse 63, fine 127
* stage 1: coarse 55, fine 64, from the slowest band that reaches 600 MHz at its top towards
*          band 0 until one reaches 600 MHz there (the code600 band), then band 0
* stage 2: bands 7 to 0 at coarse 0, fine 0, in a second transient
* stage 3: fine 127 and fine 0 at the coarse code of 600 MHz, in a third transient
* stages 4 to 6: the 600 MHz code, then coarse 4 above and 4 below it
let bandhigh = vector(8)
let bandlow = vector(8)
let bandmid = vector(8)
let measuredmid = vector(8)
let bandmid = 0*bandmid
let measuredmid = 0*measuredmid
let code600_band = -1
let code600_coarse = -1
let code600_fine = -1
let slowest = -1
let stage = 0
let job = 0
let retried = 0
let finelow = 0
let finehigh = 0
let checkfreq = vector(3)
let checkcoarse = vector(3)
let spacing_error_deg = 0
let iring600_ua = 0
let idac600_ua = 0
let period = 1n
let tnow = 0
let tuning_runs = 0
let midcount = 0
let startnew = 1
let tuning_failed = 0
echo "band,coarse,fine,f_mhz" > ring_tuning.csv
while stage < 7
  let fresh = startnew
  let startnew = 0
  if fresh = 1
    rusage time
    reset
    option method=trap
    option noinit
    option rshunt=1e10
    optran 1 1 1 100p 300n 0
  end
  let settle = 2n
  let falls = 5

  * job of the stage, with an estimate of its period
  if stage = 0
    let band = job
    let coarse = 63
    let fine = 127
    let guess = 1.12*period
    if job = 0
      let settle = 10n
      let guess = 1.2n
    end
  end
  if stage = 1
    let band = job
    let coarse = 55
    let fine = 64
    let guess = 1.03e-6/bandhigh[band]
    if midcount = 0
      let settle = 20n
    end
  end
  if stage = 2
    let band = 7 - job
    let coarse = 0
    let fine = 0
    if job = 0
      let settle = 10n
      let guess = 1.37e-6/bandhigh[band]
    else
      let guess = period*bandhigh[band + 1]/bandhigh[band]
    end
  end
  if stage > 2
    let band = code600_band
    let coarse = code600_coarse
    let fine = code600_fine
    let settle = 20n
    let falls = 9
    let guess = 1e-6/ftarget
  end
  if stage = 3
    let fine = 127
    if job = 1
      let fine = 0
    end
  end
  if stage = 5
    let coarse = code600_coarse + 4
  end
  if stage = 6
    let coarse = code600_coarse - 4
  end
  if coarse > 63
    let coarse = 63
  end
  if coarse < 0
    let coarse = 0
  end

  * codes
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

  * run until the falls needed are in, a quarter of the estimated period at a time
  if fresh = 1
    let tnow = 0
  end
  let clock = tnow + settle
  let tend = clock + (falls - 0.5)*guess
  let tfirst = 0
  let tlast = 0
  let got = 0
  while got = 0
    delete all
    stop when time > $&tend
    if fresh = 1
      let fresh = 0
      destroy all
      save p0 p1 p2 p3 n0 n1 n2 n3 vring#branch vdac#branch
      tran 10p 2u 0 25p
    else
      resume
    end
    meas tran tfirst when v(p0)=$&vh fall=1 td=$&clock > /dev/null
    meas tran tlast when v(p0)=$&vh fall=$&falls td=$&clock > /dev/null
    if tlast > tfirst
      let got = 1
    else
      let tend = tend + guess/4
      if tend > clock + 20*falls*guess
        let got = 2
      end
    end
  end
  let timeline = time
  let tnow = timeline[length(timeline) - 1]
  let fmhz = 0
  if got = 1
    let period = (tlast - tfirst)/(falls - 1)
    let fmhz = 1e-6/period
  else
    let tuning_failed = 1
  end
  let tuning_runs = tuning_runs + 1
  let at_ns = 1e9*clock
  echo "tuning: band $&band coarse $&coarse fine $&fine f_mhz $&fmhz from $&at_ns ns"
  echo "$&band,$&coarse,$&fine,$&fmhz" >> ring_tuning.csv

  * results and next job
  if stage = 0
    let bandhigh[band] = fmhz
    let job = job + 1
    if job = 8
      let stage = 1
      let b = 0
      while b < 8
        if bandhigh[b] >= ftarget
          let slowest = b
        end
        let b = b + 1
      end
      let job = slowest
      if slowest < 0
        let stage = 2
        let job = 0
        let startnew = 1
      end
    end
  else
  if stage = 1
    let bandmid[band] = fmhz
    let measuredmid[band] = 1
    let midcount = midcount + 1
    if code600_band < 0
      if fmhz >= ftarget
        let code600_band = band
      else
        let job = band - 1
      end
    end
    if code600_band >= 0
      let job = 0
    end
    if job < 0
      let job = 0
    end
    if measuredmid[job] = 1
      let stage = 2
      let job = 0
      let startnew = 1
    end
  else
  if stage = 2
    let bandlow[band] = fmhz
    let job = job + 1
    if job = 8
      let stage = 3
      let job = 0
      let startnew = 1
      if code600_band < 0
        let stage = 7
      end
    end
  else
  if stage = 3
    if job = 0
      let finehigh = fmhz
      let job = 1
    else
      let finelow = fmhz
      let job = 0
      let stage = 4
      let code600_fine = floor(127*(ftarget - finelow)/(finehigh - finelow) + 0.5)
      if retried = 0
        if code600_fine < 0
          let stage = 3
        end
        if code600_fine > 127
          let stage = 3
        end
        if stage = 3
          let retried = 1
          let code600_coarse = floor(code600_coarse + (code600_fine - 64)/32)
          if code600_coarse < 0
            let code600_coarse = 0
          end
          if code600_coarse > 63
            let code600_coarse = 63
          end
        end
      end
      if code600_fine > 127
        let code600_fine = 127
      end
      if code600_fine < 0
        let code600_fine = 0
      end
    end
  else
  if stage = 4
    let checkfreq[0] = fmhz
    meas tran iring avg i(vring) from=$&tfirst to=$&tlast > /dev/null
    meas tran idac avg i(vdac) from=$&tfirst to=$&tlast > /dev/null
    let iring600_ua = -1e6*iring
    let idac600_ua = -1e6*idac
    let k = 1
    foreach node n1 p2 n3 n0 p1 n2 p3
      let tnode = 0
      meas tran tnode when v($node)=$&vh fall=1 td=$&tfirst > /dev/null
      let lagdeg = 360*(tnode - tfirst)/period
      let err = lagdeg - 45*k
      echo "spacing $node: lag_deg $&lagdeg"
      if abs(err) > abs(spacing_error_deg)
        let spacing_error_deg = err
      end
      let k = k + 1
    end
    let stage = 5
  else
  if stage = 5
    let checkfreq[1] = fmhz
    let checkcoarse[1] = coarse
    let stage = 6
  else
  if stage = 6
    let checkfreq[2] = fmhz
    let checkcoarse[2] = coarse
    let stage = 7
  end
  end
  end
  end
  end
  end
  end

  * coarse code of the bracket, from the quadratic through the band's points at the bottom,
  * at coarse 55 and at the top
  if stage = 3
    if job = 0
      if retried = 0
        let qf0 = bandlow[code600_band]
        let qf1 = bandmid[code600_band]
        let qf2 = bandhigh[code600_band]
        let d1 = (qf1 - qf0)/(55 - xbottom)
        let d2 = ((qf2 - qf1)/(xtop - 55) - d1)/(xtop - xbottom)
        let xa = xbottom
        let xb = xtop
        repeat 40
          let xm = (xa + xb)/2
          let fm = qf0 + d1*(xm - xbottom) + d2*(xm - xbottom)*(xm - 55)
          if fm < ftarget
            let xa = xm
          else
            let xb = xm
          end
        end
        let code600_coarse = floor(xm)
        if code600_coarse < 0
          let code600_coarse = 0
        end
      end
    end
  end
end
destroy all
delete all

* band ranges and overlap
let b = 0
while b < 8
  let lo_mhz = bandlow[b]
  let hi_mhz = bandhigh[b]
  let tune = 100*(hi_mhz/lo_mhz - 1)
  echo "band$&b: low_mhz $&lo_mhz  high_mhz $&hi_mhz  tuning_pct $&tune"
  let b = b + 1
end
let fmin_mhz = vecmin(bandlow)
let fmax_mhz = vecmax(bandhigh)
let fmax_fmin = fmax_mhz/fmin_mhz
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
let f600_mhz = checkfreq[0]
let fine_lsb_pct = 100*(finehigh - finelow)/127/f600_mhz
let coarse_lsb_pct = 100*(checkfreq[1] - checkfreq[2])/(checkcoarse[1] - checkcoarse[2])/f600_mhz
let power600_mw = 1e-3*vs*(iring600_ua + idac600_ua)

* creep of the free period
* Band 0 leaves all three plates of every node off. Its code for 600 MHz is the 600 MHz code
* when that lies in band 0, and otherwise the quadratic through band 0's points at the
* bottom, at coarse 55 and at the top, put on coarse + (fine - 64)/32. Where band 0 is
* faster than 600 MHz even at coarse 0, fine 0, it runs there. The run starts from the dc
* operating point with p0 held low through inj until 0.1 ns, which converges where the free
* ring's does not, and compares eight periods of p0 after 50 ns with eight after 400 ns.
if code600_band = 0
  let creep_coarse = code600_coarse
  let creep_fine = code600_fine
else
  let qf0 = bandlow[0]
  let qf1 = bandmid[0]
  let qf2 = bandhigh[0]
  let d1 = (qf1 - qf0)/(55 - xbottom)
  let d2 = ((qf2 - qf1)/(xtop - 55) - d1)/(xtop - xbottom)
  let xa = xbottom
  let xb = xtop
  repeat 40
    let xm = (xa + xb)/2
    let fm = qf0 + d1*(xm - xbottom) + d2*(xm - xbottom)*(xm - 55)
    if fm < ftarget
      let xa = xm
    else
      let xb = xm
    end
  end
  let creep_coarse = floor(xm)
  if creep_coarse < 0
    let creep_coarse = 0
  end
  let creep_fine = floor(64 + 32*(xm - creep_coarse) + 0.5)
  if creep_fine > 127
    let creep_fine = 127
  end
  if creep_fine < 0
    let creep_fine = 0
  end
end
rusage time
reset
option method=trap
option noinit
option rshunt=1e10
optran 1 1 1 100p 300n 0
alter vinj pwl = [ 0 $&vs 0.1n $&vs 0.12n 0 1 0 ]
foreach k 0 1 2
  alter vband$k pwl = [ 0 0 1 0 ]
end
foreach k 0 1 2 3 4 5
  let val = vs*(floor(creep_coarse/2^$k) - 2*floor(creep_coarse/2^($k+1)))
  alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
end
foreach k 0 1 2 3 4 5 6
  let val = vs*(floor(creep_fine/2^$k) - 2*floor(creep_fine/2^($k+1)))
  alter vfine$k pwl = [ 0 $&val 1 $&val ]
end
let creepwindow = 9.5/ftarget*1e-6
let earlyend = 50n + creepwindow
let creepstop = 400n + creepwindow
let creep_signed_ps = 0
let creep_ps = 0
let creep_f_mhz = 0

* The two windows need a 10 ps step limit. A free ring keeps every integration error in its
* phase, and at 25 ps eight periods wandered by up to 3 ps from window to window at fast with
* the output buffers as loads, against 0.03 ps at 10 ps. The limit holds from the start to
* the end of the first window and from 5 ns before the second, and between them the run goes
* on the truncation error alone.
delete all
save p0 p1 p2 p3 n0 n1 n2 n3 vbp vbn vring#branch vdac#branch
stop when time > $&earlyend
tran 10p $&creepstop 0
delete all
stop when time > 395n
set nostepsizelimit
resume
unset nostepsizelimit
delete all
resume
meas tran tearly when v(p0)=$&vh fall=1 td=50n > /dev/null
meas tran tearly8 when v(p0)=$&vh fall=9 td=50n > /dev/null
meas tran tlate when v(p0)=$&vh fall=1 td=400n > /dev/null
meas tran tlate8 when v(p0)=$&vh fall=9 td=400n > /dev/null
let creep_signed_ps = 1e12*((tlate8 - tlate) - (tearly8 - tearly))
let creep_ps = abs(creep_signed_ps)
let creep_f_mhz = 8e-6/(tearly8 - tearly)
let early8_ps = 1e12*(tearly8 - tearly)
let late8_ps = 1e12*(tlate8 - tlate)
echo "creep: band 0 coarse $&creep_coarse fine $&creep_fine f_mhz $&creep_f_mhz"
echo "creep: eight periods $&early8_ps ps from 50 ns, $&late8_ps ps from 400 ns"
destroy all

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
  rusage time
  reset
  option method=trap
  option noinit
  option rshunt=1e10
  optran 1 1 1 100p 300n 0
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
    alter vinj pwl = [ 0 $&vs 0.1n $&vs 0.12n 0 1 0 ]
  end
  if startcase = 2
    alter vholdhigh pwl = [ 0 0 0.1n 0 0.12n $&vs 1 $&vs ]
  end
  delete all
  save p0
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
rusage time
reset
option method=trap
option noinit
option rshunt=1e10
optran 1 1 1 100p 300n 0
alter vinj pwl = [ 0 $&vs 1 $&vs ]
foreach k 0 1 2
  alter vband$k pwl = [ 0 0 1 0 ]
end
delete all
save vbp vbn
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
alter vinj pwl = [ 0 0 1 0 ]

* A band that did not oscillate leaves the range and overlap rows without figures.
if tuning_failed = 0
  echo "fmin_mhz = $&fmin_mhz"
  echo "fmax_mhz = $&fmax_mhz"
  echo "fmax_fmin = $&fmax_fmin"
  echo "band_overlap_pct = $&band_overlap_pct"
  echo "tuning_min_pct = $&tuning_min_pct"
end
echo "tuning_runs = $&tuning_runs"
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
echo "creep_ps = $&creep_ps"
echo "creep_signed_ps = $&creep_signed_ps"
echo "creep_f_mhz = $&creep_f_mhz"
echo "start_ns = $&start_ns"
echo "idac_settle_ns = $&idac_settle_ns"
echo "idac_settle_search_ns = $&idac_settle_search_ns"
rusage time
.endc
.end
