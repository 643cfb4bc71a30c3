* NEMIL output phase spacing: ring, idac and pulse generator locked at 75 MHz, eight loaded outputs
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pulsegen.spice
.include ../cells/bbpd.spice
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/div8.spice
.include ../cells/outbuf.spice
.include ../cells/dccdet.spice
.include ../cells/nemil_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* lag: free-running drift a reference cycle that the locked run is set to
* first_phase: first pulse centre after p0's free-running fall, degrees
* settle, window: locked reference cycles before and inside the measurement
.param tref={1/75e6} lag=5p first_phase=35 settle=1 window=2
.csparam vs={vdd}
.csparam tref={tref}
.csparam lag={lag}
.csparam first_phase={first_phase}
.csparam settle={settle}
.csparam window={window}

vdd vdd 0 {vdd}

* Reference through 100 ohm and a kit buffer. It is held high until the
* control block places its first edge, so the enable latch has taken inj_en.
vref ref_src 0 pulse({vdd} 0 1 100p 100p {tref/2-100p} {tref})
rref ref_src ref_drv 100
xrefbuf ref ref_drv vdd 0 sg13g2_buf_2

* searched codes through 1 kohm
vband0 band0_src 0 dc 0
vband1 band1_src 0 dc 0
vband2 band2_src 0 dc 0
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vcoarse0 coarse0_src 0 dc 0
vcoarse1 coarse1_src 0 dc 0
vcoarse2 coarse2_src 0 dc 0
vcoarse3 coarse3_src 0 dc 0
vcoarse4 coarse4_src 0 dc 0
vcoarse5 coarse5_src 0 dc 0
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rcoarse4 coarse4_src coarse4 1k
rcoarse5 coarse5_src coarse5 1k
vfine0 fine0_src 0 dc 0
vfine1 fine1_src 0 dc 0
vfine2 fine2_src 0 dc 0
vfine3 fine3_src 0 dc 0
vfine4 fine4_src 0 dc 0
vfine5 fine5_src 0 dc 0
vfine6 fine6_src 0 dc 0
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k
rfine3 fine3_src fine3 1k
rfine4 fine4_src fine4 1k
rfine5 fine5_src fine5 1k
rfine6 fine6_src fine6 1k

* static lines through 1 kohm: duty trim 16, delay 128, injection on,
* divider free-running, duty detector clock and chop held low
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
rdly0 dly0 0 1k
rdly1 dly1 0 1k
rdly2 dly2 0 1k
rdly3 dly3 0 1k
rdly4 dly4 0 1k
rdly5 dly5 0 1k
rdly6 dly6 0 1k
rdly7 dly7 vdd 1k
rinj_en inj_en vdd 1k
rarm arm 0 1k
rdcc_clk dcc_clk 0 1k
rdcc_chop dcc_chop 0 1k

* core
xcore vdd 0 ref inj_en arm
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 band0 band1 band2
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ trim0 trim1 trim2 trim3 trim4 dcc_clk dcc_chop
+ ref_clk early div s0 s1 s2 s3 cmp
+ out0 out1 out2 out3 out4 out5 out6 out7 nemil_core

* output loads: 500 um of route (100 fF) and one kit buffer each
cw_out0 out0 0 100f
cw_out1 out1 0 100f
cw_out2 out2 0 100f
cw_out3 out3 0 100f
cw_out4 out4 0 100f
cw_out5 out5 0 100f
cw_out6 out6 0 100f
cw_out7 out7 0 100f
xload0 load0 out0 vdd 0 sg13g2_buf_4
xload1 load1 out1 vdd 0 sg13g2_buf_4
xload2 load2 out2 vdd 0 sg13g2_buf_4
xload3 load3 out3 vdd 0 sg13g2_buf_4
xload4 load4 out4 vdd 0 sg13g2_buf_4
xload5 load5 out5 vdd 0 sg13g2_buf_4
xload6 load6 out6 vdd 0 sg13g2_buf_4
xload7 load7 out7 vdd 0 sg13g2_buf_4

* start seed
* The transient has no device noise, so a run whose operating point lands exactly on the
* ring's unstable latched solution never leaves it. 0.2 aC from p0 to n0 at 1 ns stands in
* for that noise and moves a running ring by far less than a femtosecond.
iseed xcore.p0 xcore.n0 pulse(0 2n 1n 10p 10p 100p 1)

.save v(xcore.inj) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3)

.control
set num_threads=1
option method=trap
* The operating point of the whole core fails (gmin and source stepping)
* without a shunt on every node, and at 10 Gohm it still failed for two of
* eight samples at slow. 1 Gohm leaks 0.6 nA at mid supply.
option rshunt=1e9
option noinit

* Every transient starts the ring from the operating point at its codes and
* uses the same 20 ps step limit, because the step moves the free-running
* period by about 0.07 % between 10 and 20 ps and the lag is set in that
* numerics.
setplot const
let vh = vs/2
let lo = 0.1*vs
let edge = 100p
let width = tref/2 - edge
let ftarget = 8/tref
let fslow = 8/(tref + lag)
let ulag = (fslow/ftarget)^2.5
let precise_at = 40n
let transtop = precise_at + 40n + (settle + window + 4)*tref
let band = 0
let coarse = 55
let fine = 64
let runs = 0
let freq = 0
let inj_delay = 0
let inj_width = 0
let free_end = 0
let start = 0
let clock = 0
let tend = 0
let tnow = 0
let guess = 1/ftarget
let got = 0
let held_p0 = 0
let held_n0 = 0
let oscillating = 1

* reference to pulse delay
alter @vref[pulse] = [ $&vs 0 0.1n $&edge $&edge 2n 1 ]
tran 10p 4n 0 20p
meas tran inj_rise when v(xcore.inj)=$&vh rise=1 > /dev/null
meas tran inj_fall when v(xcore.inj)=$&vh fall=1 > /dev/null
let const.inj_delay = (inj_rise + inj_fall)/2 - (0.1n + 1.5*edge + 2n)
let const.inj_width = inj_fall - inj_rise
destroy all
alter @vref[pulse] = [ $&vs 0 1 $&edge $&edge $&width $&tref ]

* Crude search, read over three periods of p0. Bands are tested at coarse 55
* and fine 64 in binary order, in one transient paused 2 ns after each band
* step, for the slowest band that still reaches 600 MHz there, as in the ring
* bench. Coarse 23 in that band gets a transient of its own, because after a
* code step inside the run the bias took over 30 ns to settle at slow. Each
* reading runs on until its falls are in, because the start from the
* operating point takes up to about 9 ns and a fixed run length read a late
* start as a slow ring.
let bandlow = 0
let bandhigh = 7
let bandfreq = vector(8)*0
let crudefreq = 0
let job = 0
let nextjob = 2
let nextcoarse = 23
let level23 = 0
let guess600 = 0
let nearcode = 23
let nearlevel = 0
let farcode = 55
let farlevel = 0
let started = 0
let searching = 1
while searching = 1
  let job = 1
  if bandlow < bandhigh
    let band = floor((bandlow + bandhigh + 1)/2)
  else
    if bandfreq[bandlow] = 0
      let band = bandlow
    else
      let job = nextjob
      let band = bandlow
      let coarse = nextcoarse
      setplot const
      destroy all
      let started = 0
    end
  end

  * codes
  foreach k 0 1 2
    let val = vs*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vband$k dc = $&val
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k dc = $&val
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k dc = $&val
  end
  let runs = runs + 1

  * wait for the ring to start, the first time
  if started = 0
    let started = 1
    let clock = 0
    let tend = 4n
    delete all
    stop when time > $&tend
    tran 10p 200n 0 20p
    set runplot = "$curplot"
    let got = 0
    while got = 0
      let ring_start = 0
      meas tran ring_start when v(xcore.p0)=$&lo fall=1 > /dev/null
      if ring_start > 0
        let got = 1
        let tnow = ring_start
      else
        if tend > 50n
          let got = 2
        else
          let tend = tend + 2n
          delete all
          stop when time > $&tend
          resume
        end
      end
    end
    if got = 2
      let level = v(xcore.p0)
      let const.held_p0 = level[length(level) - 1]
      let level = v(xcore.n0)
      let const.held_n0 = level[length(level) - 1]
      setplot const
      let oscillating = 0
      echo "phases: the ring did not start from its operating point at band $&band coarse $&coarse fine $&fine, p0 rests at $&held_p0 V and n0 at $&held_n0 V"
      break
    end
  end

  * three periods from 2 ns after the start or a band step
  let clock = tnow + 2n
  let tend = clock + 3.5*guess
  let got = 0
  while got = 0
    delete all
    stop when time > $&tend
    resume
    let reading_begin = 0
    let reading_end = 0
    meas tran reading_begin when v(xcore.p0)=$&vh fall=1 td=$&clock > /dev/null
    meas tran reading_end when v(xcore.p0)=$&vh fall=4 td=$&clock > /dev/null
    if reading_end > reading_begin
      let got = 1
      let const.guess = (reading_end - reading_begin)/3
      let const.tnow = reading_end
    else
      let tend = tend + guess/2
      if tend > clock + 40n
        let got = 2
      end
    end
  end
  if got = 2
    setplot const
    let oscillating = 0
    echo "phases: the ring stopped at band $&band coarse $&coarse fine $&fine"
    break
  end
  let crudefreq = 1/guess
  let mhz = 1e-6*crudefreq
  echo "search: band $&band coarse $&coarse fine $&fine crude frequency $&mhz MHz"

  if job = 1
    let bandfreq[band] = crudefreq
    if crudefreq >= ftarget
      let bandlow = band
    else
      let bandhigh = band - 1
    end
  end

  * A line from coarse 23 that puts 600 MHz more than four codes below it
  * is checked by one more reading at that code, because (f/ftarget)^2.5
  * bends there. At slow 600 MHz falls at coarse 8 to 13 in band 0.
  if job = 3
    let nearcode = coarse
    let nearlevel = (crudefreq/ftarget)^2.5
    let farcode = 23
    let farlevel = level23
    let searching = 0
  end
  if job = 2
    let level23 = (crudefreq/ftarget)^2.5
    let nearcode = 23
    let nearlevel = level23
    let farcode = 55
    let farlevel = (bandfreq[band]/ftarget)^2.5
    let searching = 0
    if farlevel > nearlevel
      let guess600 = 23 + (1 - level23)*(55 - 23)/(farlevel - level23)
      if guess600 < 19
        let searching = 1
        let nextjob = 3
        let nextcoarse = floor(guess600 + 0.5)
        if nextcoarse < 0
          let nextcoarse = 0
        end
      end
    end
  end
end
setplot const
destroy all

* Secants on (f/ftarget)^2.5, which is close to linear in the code axis
* coarse + (fine - 64)/32. Coarse is where 600 MHz falls, and fine then sets
* the lag at that coarse code. The crude chord gives the first precise point
* and the slope of the second. Coarse stays put after the first precise point.
* Each precise point is read over the last eight free periods of p0 before
* 40 ns, in its own transient from the operating point. The plates of the
* switched-off band capacitors are tied to their nodes, so nothing creeps and
* no warm-up is needed. The last precise transient goes on into the lock.
let pointcode = vector(4)*0
let pointlevel = vector(4)*0
let pointcoarse = vector(4)*0
let pointfine = vector(4)*0
let pointmiss = vector(4)*0
let repeat = 0
let points = 0
let chord = 0
let code600 = 0
let codelag = 0
let final = 0
if oscillating = 1
  if farlevel <= nearlevel
    let oscillating = 0
    echo "phases: band $&band reads no faster at coarse $&farcode than at coarse $&nearcode, so no code is set"
  end
end
if oscillating = 1
  let chord = (farlevel - nearlevel)/(farcode - nearcode)
  let code600 = nearcode + (1 - nearlevel)/chord
  let codelag = nearcode + (ulag - nearlevel)/chord
  let coarse = floor(code600)
  if coarse > 63
    let coarse = 63
  end
  if coarse < 0
    let coarse = 0
  end
  let fine = floor(64 + 32*(codelag - coarse) + 0.5)
end
while final = 0
  if oscillating = 0
    break
  end
  if fine < 0
    let fine = 0
  end
  if fine > 127
    let fine = 127
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k dc = $&val
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k dc = $&val
  end
  let runs = runs + 1

  * eight free periods before 40 ns, or later if the ring started late
  destroy all
  let clock = precise_at
  delete all
  stop when time > $&clock
  tran 10p $&transtop 0 20p
  set runplot = "$curplot"
  let got = 0
  while got = 0
    let ring_start = 0
    let free_end = 0
    let free_begin = 0
    meas tran ring_start when v(xcore.p0)=$&lo fall=1 > /dev/null
    meas tran free_end when v(xcore.p0)=$&vh fall=last > /dev/null
    let from = free_end - 8.5*tref/8
    meas tran free_begin when v(xcore.p0)=$&vh fall=1 td=$&from > /dev/null
    let lead = free_begin - ring_start
    if ring_start > 0
      if lead > 4n
        let got = 1
      end
    end
    if got = 0
      if clock > 80n
        let got = 2
      else
        let clock = clock + 4n
        delete all
        stop when time > $&clock
        resume
      end
    end
  end
  if got = 2
    setplot const
    let oscillating = 0
    echo "phases: the ring gave no eight periods by 80 ns at band $&band coarse $&coarse fine $&fine"
    break
  end
  let const.freq = 8/(free_end - free_begin)
  let const.free_end = free_end
  let const.start = ring_start
  setplot const
  let drift = 1e12*(8/freq - tref)
  echo "search: band $&band coarse $&coarse fine $&fine free-running drift $&drift ps"

  if repeat = 1
    break
  end
  let pointcode[points] = coarse + (fine - 64)/32
  let pointlevel[points] = (freq/ftarget)^2.5
  let pointcoarse[points] = coarse
  let pointfine[points] = fine
  let pointmiss[points] = abs(drift - 1e12*lag)
  let points = points + 1

  * A slope under a third of the chord, from two codes a few LSB apart
  * across a fine carry far from nominal, is replaced by the chord.
  let last = points - 1
  let slope = chord
  if points > 1
    if pointcode[last] <> pointcode[last - 1]
      let slope = (pointlevel[last] - pointlevel[last - 1])/(pointcode[last] - pointcode[last - 1])
    end
  end
  if slope < 0.3*chord
    let slope = chord
  end
  let nextcoarse = coarse
  if points = 1
    let nextcoarse = floor(pointcode[last] + (1 - pointlevel[last])/slope)
    if nextcoarse > 63
      let nextcoarse = 63
    end
    if nextcoarse < 0
      let nextcoarse = 0
    end
  end
  let codelag = pointcode[last] + (ulag - pointlevel[last])/slope
  let nextfine = floor(64 + 32*(codelag - nextcoarse) + 0.5)

  * A coarse carry, like the fine carry at 64, can step several LSB off its
  * nominal (39, 63 to 38, 91 at tt read 9.7 ps for 5), and that took a third
  * point. So the second point keeps the first point's coarse code when its
  * fine code then stays 16 LSB inside the range and on the same side of 64.
  if points = 1
    let keptfine = floor(64 + 32*(codelag - coarse) + 0.5)
    if keptfine >= 16
      if keptfine <= 111
        if (keptfine - 63.5)*(fine - 63.5) > 0
          let nextcoarse = coarse
          let nextfine = keptfine
        end
      end
    end
  end
  if nextfine < 0
    let nextfine = 0
  end
  if nextfine > 127
    let nextfine = 127
  end
  if nextcoarse = coarse
    if nextfine = fine
      let final = 1
    end
  end
  if pointmiss[last] <= 2
    let final = 1
  end

  * A fine carry can step far from nominal, so the third point may land
  * further from the lag than an earlier one. The best point is then set
  * once more in a fourth transient, which goes on into the lock.
  if final = 0
    if points < 3
      let coarse = nextcoarse
      let fine = nextfine
    else
      let best = 0
      let j = 1
      while j < 3
        if pointmiss[j] < pointmiss[best]
          let best = j
        end
        let j = j + 1
      end
      if best = 2
        let final = 1
      else
        let repeat = 1
        let coarse = pointcoarse[best]
        let fine = pointfine[best]
      end
    end
  end
end

* First pulse first_phase degrees after a free-running fall of p0. The ring
* ran from its operating point up to here, and the reference is held high
* until it falls, half a cycle before its first rising edge.
if oscillating = 1
  let period = 1/freq
  let lag_ps = 1e12*(8*period - tref)
  let start_ns = 1e9*start
  let earliest = clock + 0.1n + tref/2 + edge/2 + inj_delay
  let cycles_ahead = floor((earliest - free_end)/period - first_phase/360) + 1
  let centre = free_end + (cycles_ahead + first_phase/360)*period
  let delay = centre - inj_delay - tref/2 - edge/2
  let first_edge = delay + tref/2 + edge/2
  let window_start = first_edge + settle*tref
  let run_end = window_start + window*tref + 2n
  alter @vref[pulse] = [ $&vs 0 $&delay $&edge $&edge $&width $&tref ]
  setplot $runplot
  delete all
  stop when time > $&run_end
  resume

  * Crossings in the window. Ring cycle m starts at the rise of out0 for the
  * outputs and at the fall of p0 for the ring nodes, which fall in the
  * order p0, n1, p2, n3, n0, p1, n2, p3.
  let cycles = 8*window
  foreach kind out node
    let start_$kind = vector(cycles + 1)
    let gaps_$kind = vector(8*cycles)
  end
  let m = 0
  while m <= cycles
    let n = m + 1
    meas tran crossing when v(out0)=$&vh rise=$&n td=$&window_start > /dev/null
    let start_out[m] = crossing
    meas tran crossing when v(xcore.p0)=$&vh fall=$&n td=$&window_start > /dev/null
    let start_node[m] = crossing
    let m = m + 1
  end
  let m = 0
  while m < cycles
    let previous = start_out[m]
    foreach k 1 2 3 4 5 6 7
      meas tran crossing when v(out$k)=$&vh rise=1 td=$&previous > /dev/null
      let gaps_out[8*m + $k - 1] = crossing - previous
      let previous = crossing
    end
    let gaps_out[8*m + 7] = start_out[m + 1] - previous
    let previous = start_node[m]
    let k = 0
    foreach node n1 p2 n3 n0 p1 n2 p3
      meas tran crossing when v(xcore.$node)=$&vh fall=1 td=$&previous > /dev/null
      let gaps_node[8*m + k] = crossing - previous
      let previous = crossing
      let k = k + 1
    end
    let gaps_node[8*m + 7] = start_node[m + 1] - previous
    let m = m + 1
  end

  * mean and single-cycle spacing in degrees of the mean ring period
  foreach kind out node
    let gaps = gaps_$kind
    let starts = start_$kind
    let ringperiod = (starts[cycles] - starts[0])/cycles
    let spacing = vector(8)*0
    let worst = 0
    let worst_cycle = 0
    let m = 0
    while m < cycles
      let k = 0
      while k < 8
        let degrees = 360*gaps[8*m + k]/ringperiod
        let spacing[k] = spacing[k] + degrees/cycles
        if abs(degrees - 45) > worst_cycle
          let worst_cycle = abs(degrees - 45)
        end
        let k = k + 1
      end
      let m = m + 1
    end
    let k = 0
    while k < 8
      if abs(spacing[k] - 45) > worst
        let worst = abs(spacing[k] - 45)
      end
      let k = k + 1
    end
    let spacing_$kind = spacing
    let error_$kind = worst
    let cycle_error_$kind = worst_cycle
  end
  let ringperiod = (start_out[cycles] - start_out[0])/cycles
  let f_locked_mhz = 1e-6/ringperiod

  * pulse centre against p0's falling crossing, every locked cycle
  let pulses = settle + window
  let pulse_deg = vector(pulses)
  let j = 0
  while j < pulses
    let from = first_edge + j*tref
    meas tran pulse_on when v(xcore.inj)=$&vh rise=1 td=$&from > /dev/null
    meas tran pulse_off when v(xcore.inj)=$&vh fall=1 td=$&from > /dev/null
    let pulse_centre = (pulse_on + pulse_off)/2
    let from = pulse_centre - ringperiod/2
    meas tran p0_fall when v(xcore.p0)=$&vh fall=1 td=$&from > /dev/null
    let pulse_deg[j] = 360*(pulse_centre - p0_fall)/ringperiod
    let j = j + 1
  end
  let j = 0
  while j < pulses
    let value = pulse_deg[j]
    echo "pulse $&j at $&value degrees"
    let j = j + 1
  end
  let first_pulse_deg = pulse_deg[0]
  let pulse_position_deg = 0
  let j = settle
  while j < pulses
    let pulse_position_deg = pulse_position_deg + pulse_deg[j]/window
    let j = j + 1
  end
  let pulse_step_deg = pulse_deg[pulses - 1] - pulse_deg[pulses - 2]
  let inj_delay_ps = 1e12*inj_delay
  let inj_width_ps = 1e12*inj_width

  * A pulse far from p0's fall means the ring locked on the rising edge. A
  * pulse that still moves by degrees a cycle means a ring that is still being
  * pulled in, or one that runs fast of the reference and slides through the
  * flat stretch. A fine search that ended off the reference's eighth leaves
  * the ring at another frequency, and the pulse then lands near p0's fall
  * only by chance.
  let f_target_mhz = 8e-6/tref
  let locked = 0
  if abs(pulse_position_deg) < 90
    if abs(pulse_step_deg) < 1.5
      if abs(f_locked_mhz - f_target_mhz) < 0.5
        let locked = 1
      end
    end
  end
  echo "locked = $&locked"
  if locked = 0
    echo "phases: the pulse sits $&pulse_position_deg degrees from p0's fall and moves $&pulse_step_deg degrees a cycle, the ring runs at $&f_locked_mhz MHz and the search ended at band $&band coarse $&coarse fine $&fine with a lag of $&lag_ps ps, so no spacing is given"
  else
    echo "spacing_error_deg = $&error_out"
    echo "spacing_error_cycle_deg = $&cycle_error_out"
    echo "ring_spacing_error_deg = $&error_node"
    echo "ring_spacing_error_cycle_deg = $&cycle_error_node"
    foreach k 0 1 2 3 4 5 6 7
      let value = spacing_out[$k]
      echo "spacing_deg_$k = $&value"
    end
    foreach k 0 1 2 3 4 5 6 7
      let value = spacing_node[$k]
      echo "ring_spacing_deg_$k = $&value"
    end
    echo "code_band = $&band"
    echo "code_coarse = $&coarse"
    echo "code_fine = $&fine"
    echo "lag_ps = $&lag_ps"
    echo "f_locked_mhz = $&f_locked_mhz"
    echo "pulse_position_deg = $&pulse_position_deg"
    echo "first_pulse_deg = $&first_pulse_deg"
    echo "pulse_step_deg = $&pulse_step_deg"
    echo "inj_delay_ps = $&inj_delay_ps"
    echo "inj_width_ps = $&inj_width_ps"
    echo "start_ns = $&start_ns"
    echo "search_runs = $&runs"
  end
end
rusage time
.endc
.end
