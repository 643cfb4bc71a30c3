* NEMIL ring phase response to a train of injection pulses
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
* Each shift is read at falls later to later + 2 after the fall that its pulse is placed
* against, and the next pulse comes after the tap edge that follows the last of them.
.param phase_count=16
.param dense_count=16 dense_from_ps=-260 dense_to_ps=-40
.param width_ps=100
.param later=8
.csparam band_set={band}
.csparam coarse_set={coarse}
.csparam fine_set={fine}
.csparam phase_count={phase_count}
.csparam dense_count={dense_count}
.csparam dense_from={dense_from_ps*1e-12}
.csparam dense_to={dense_to_ps*1e-12}
.csparam width={width_ps*1e-12}
.csparam later={later}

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
set wr_vecnames
option method=trap
option noinit
* The kit's PSP devices add no gmin, so the divider's dynamic nodes float at dc and the
* operating point does not converge. 10 Gohm on every node stands in for leakage.
option rshunt=1e10

* Vectors made while a transient's plot is current go with it, so every one is made here.
let vh = vs/2
let tstop = 4u
let tnow = 0
let fresh = 1
let clock = 0
let settle = 0
let tend = 0
let falls = 0
let guess = 1/600e6
let got = 0
let tfirst = 0
let tlast = 0
let freq = 0
let period = 0
let f_mhz = 0
let free_from_ns = 0
let timeline = 0
let changed = 0
let final = 0
let measure = 0
let b = 0
let c = 0
let f = 0
let val = 0
let at_ns = 0
let xnow = 0
let xnext = 0
let last = vector(3)
let last[0] = -1
let last[1] = -1
let last[2] = -1
let pulses = phase_count + dense_count
let target = vector(pulses + 1)
let spacing = 0
let flat = width - 30p
let offset = 150p
let lastfall = 0
let edge = 0
let tdelay = 0
let ton = 0
let toff = 0
let j = 0
let code600_band = 0
let code600_coarse = 0
let code600_fine = 0

* 600 MHz code
* The band is the slowest one that reaches 600 MHz at coarse 55 (fine 64), as in the
* ring bench. Coarse and fine come from coarse 32 and 55 in that band and two secant
* steps. The readings share one transient with a 25 ps step limit, each over four
* periods. A band step is read 2 ns after it and a coarse or fine step 20 ns after it,
* because the bias follows a code step with a time constant of about 4 ns (at tt the
* step to coarse 32 still read 0.4 % fast 10 ns after it).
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
let xlast = 0
let flast = 0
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
    let changed = 0
    if c <> last[1]
      let changed = 1
    end
    if f <> last[2]
      let changed = 1
    end
    let last[0] = b
    let last[1] = c
    let last[2] = f
    let settle = 2n
    if changed
      let settle = 20n
    end
    if fresh
      let settle = 5n
    end
    let falls = 5

    * run until the falls are in, a period at a time
    * A band below 500 MHz gives no five falls in the first 8 ns, and the run goes on
    * until it does or until twenty times the falls' time has gone.
    let clock = tnow + settle
    let tend = clock + (falls - 0.5)*guess
    let got = 0
    while got = 0
      delete all
      stop when time > $&tend
      if fresh
        let fresh = 0
        save p0
        tran 10p $&tstop 0 25p
      else
        resume
      end
      let tfirst = 0
      let tlast = 0
      meas tran tfirst when v(p0)=$&vh fall=1 td=$&clock
      meas tran tlast when v(p0)=$&vh fall=$&falls td=$&clock
      if tlast > tfirst
        let got = 1
      else
        let tend = tend + guess
        if tend > clock + 20*falls*guess
          let got = 2
        end
      end
    end
    let timeline = time
    let tnow = timeline[length(timeline) - 1]
    let freq = 0
    if got = 1
      let freq = 1e-6*(falls - 1)/(tlast - tfirst)
    end
    let at_ns = 1e9*clock
    echo "search $&step: band $&b coarse $&c fine $&f f_mhz $&freq from $&at_ns ns"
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
if searching
  rusage time
end
let code600_band = code[0]
let code600_coarse = code[1]
let code600_fine = code[2]
let b = code600_band
let c = code600_coarse
let f = code600_fine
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

* free ring at the code, from its operating point with a 10 ps step limit
* The bias follows the running ring for about 40 ns (at tt the period is 0.31 ps short
* at 8 ns), and the pulses are read against a free period, so eight periods from 40 ns
* set it.
delete all
destroy all
let clock = 40n
let tend = clock + 8.5*guess
let fresh = 1
let got = 0
while got = 0
  delete all
  stop when time > $&tend
  if fresh
    let fresh = 0
    save p0 tap inj
    tran 5p $&tstop 0 10p
  else
    resume
  end
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(p0)=$&vh fall=1 td=$&clock
  meas tran tlast when v(p0)=$&vh fall=9 td=$&clock
  if tlast > tfirst
    let got = 1
  else
    let tend = tend + guess
    if tend > clock + 180*guess
      let got = 2
    end
  end
end
let free_from_ns = 1e9*clock
let timeline = time
let tnow = timeline[length(timeline) - 1]

* A ring that gives no nine falls gets no pulses, and the bench fails on the count.
if got = 1
  let period = (tlast - tfirst)/8
  let f_mhz = 1e-6/period
else
  let pulses = 0
end

* pulse list, target centre times after the fall that each pulse is placed against
* The uniform phases come first, in degrees after the fall, then the dense window.
let j = 0
while j < phase_count
  let target[j] = period*j/phase_count
  let j = j + 1
end
let j = 0
while j < dense_count
  if dense_count > 1
    let spacing = (dense_to - dense_from)/(dense_count - 1)
  end
  let target[phase_count + j] = -(dense_from + spacing*j)
  let j = j + 1
end

* pulse train
* Each pulse is placed against the first fall, extrapolated from the last one seen at
* the pause, whose pulse source starts after the pause. The run stops after the tap
* edge that follows the last fall read. The buffer and source delay comes from the pulse
* before, and for the first pulse from a run at tt.
let j = 0
while j < pulses
  meas tran lastfall when v(p0)=$&vh fall=last
  let edge = lastfall + period
  let tdelay = edge + target[j] - offset
  while tdelay < tnow + 20p
    let edge = edge + period
    let tdelay = tdelay + period
  end
  alter @vpulse[pulse] = [ 0 $&vs $&tdelay 30p 30p $&flat 1 ]
  let tend = edge + (later + 2.75)*period
  delete all
  stop when time > $&tend
  resume
  let timeline = time
  let tnow = timeline[length(timeline) - 1]
  meas tran ton when v(inj)=$&vh rise=last
  meas tran toff when v(inj)=$&vh fall=last
  let offset = 0.5*(ton + toff) - tdelay
  let at_ns = 1e9*edge
  echo "pulse $&j: placed against the fall at $&at_ns ns"
  let j = j + 1
end
wrdata ring_train.txt v(p0) v(tap) v(inj)

echo "code600_band = $&code600_band"
echo "code600_coarse = $&code600_coarse"
echo "code600_fine = $&code600_fine"
echo "f_mhz = $&f_mhz"
echo "free_from_ns = $&free_from_ns"
echo "pulse_count = $&pulses"
rusage time
.endc
.end
