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
.param tref={1/75e6} lag=5p first_phase=35 settle=6 window=2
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
let edge = 100p
let width = tref/2 - edge
let ftarget = 8/tref
let fslow = 8/(tref + lag)
let warm = 150n
let hold = 3*tref
let clock = 0
let started = 0
let transtop = warm + 5*hold + (settle + window + 4)*tref
let band = 0
let coarse = 55
let fine = 64
let runs = 0
let freq = 0
let inj_delay = 0
let inj_width = 0
let free_end = 0
let start = 0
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

* Jobs: three band tests at coarse 55 and fine 64, coarse 23, then up to
* four precise steps in one transient. The band is the slowest one that
* still reaches 600 MHz at coarse 55, as in the ring bench.
let bandlow = 0
let bandhigh = 7
let bandfreq = vector(8)*0
let pointcode = vector(8)*0
let pointfreq = vector(8)*0
let pointcoarse = vector(8)*0
let pointprecise = vector(8)*0
let points = 0
let final = 0
let rerun = 0
while final = 0
  let bandjob = 0
  let precise = 1
  if bandlow < bandhigh
    let bandjob = 1
    let precise = 0
    let band = floor((bandlow + bandhigh + 1)/2)
    let coarse = 55
    let fine = 64
  else
    if points < 2
      let precise = 0
      let coarse = 55 - 32*points
      let fine = 64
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

  if precise = 0
    * crude frequency, three periods from 4 ns after the first fall
    tran 10p 16n 0 20p
    let first_fall = 16n
    let crude_begin = 0
    let crude_end = 0
    meas tran first_fall when v(xcore.p0)=$&vh fall=1 > /dev/null
    let from = first_fall + 4n
    meas tran crude_begin when v(xcore.p0)=$&vh fall=1 td=$&from > /dev/null
    meas tran crude_end when v(xcore.p0)=$&vh fall=4 td=$&from > /dev/null
    let rate = 0
    if crude_end > crude_begin
      let rate = 3/(crude_end - crude_begin)
    end
    let const.freq = rate
    if first_fall >= 16n
      let const.oscillating = 0
    end
    destroy all
    let mhz = 1e-6*freq
    echo "search: band $&band coarse $&coarse fine $&fine crude frequency $&mhz MHz"
  else
    * The bottom plates of the band capacitors that are switched off float
    * and charge up for hundreds of ns, which speeds the ring by about 0.1 %.
    * So the precise steps share one transient that has run warm first, and
    * each later step changes the codes in the run and waits hold.
    if started = 0
      let started = 1
      let clock = warm
      stop when time > $&clock
      tran 10p $&transtop 0 20p
    else
      let clock = clock + hold
      setplot $runplot
      delete all
      stop when time > $&clock
      resume
    end

    * free-running period over the last eight falls before the stop
    let free_end = 0
    let free_begin = 0
    meas tran first_fall when v(xcore.p0)=$&vh fall=1 > /dev/null
    meas tran free_end when v(xcore.p0)=$&vh fall=last > /dev/null
    let from = free_end - 8.5*tref/8
    meas tran free_begin when v(xcore.p0)=$&vh fall=1 td=$&from > /dev/null
    let const.free_end = free_end
    let const.start = first_fall
    if free_begin > 0
      let const.freq = 8/(free_end - free_begin)
    else
      let const.oscillating = 0
    end
    set runplot = "$curplot"
    setplot const
    let drift = 1e12*(8/freq - tref)
    let at_ns = 1e9*clock
    echo "search: band $&band coarse $&coarse fine $&fine free-running drift $&drift ps at $&at_ns ns"
  end

  if oscillating = 0
    echo "phases: the ring did not oscillate from its operating point at band $&band coarse $&coarse fine $&fine"
    break
  end

  if bandjob = 1
    let bandfreq[band] = freq
    if freq >= ftarget
      let bandlow = band
    else
      let bandhigh = band - 1
    end
    if bandlow = bandhigh
      let band = bandlow
      if bandfreq[band] > 0
        let pointcode[0] = 55
        let pointfreq[0] = bandfreq[band]
        let points = 1
      end
    end
  else
    let pointcode[points] = coarse + (fine - 64)/32
    let pointfreq[points] = freq
    let pointcoarse[points] = coarse
    let pointprecise[points] = precise
    let points = points + 1
  end

  * Secant through the last point and the other one nearest the target, on
  * a code axis of coarse plus (fine - 64)/32. Coarse is where 600 MHz falls,
  * and fine then sets the lag at that coarse code. Coarse stays put after
  * the first precise run, and a precise run at the same coarse code is
  * taken as partner first, so a coarse step error does not enter the slope.
  let secant = 0
  if points >= 2
    let secant = 1
  end
  if rerun = 1
    let secant = 0
    let final = 1
  end
  if secant = 1
    let last = points - 1
    let other = 0
    let gap = 1e30
    let j = 0
    while j < last
      let distance = abs(pointfreq[j] - fslow)
      if pointprecise[j] = 0
        let distance = distance + 1e20
      end
      if pointcoarse[j] <> pointcoarse[last]
        let distance = distance + 1e20
      end
      if pointcode[j] <> pointcode[last]
        if distance < gap
          let gap = distance
          let other = j
        end
      end
      let j = j + 1
    end

    * A code set twice has no slope with itself, so the chord stands in.
    let chord = (pointfreq[0] - pointfreq[1])/(pointcode[0] - pointcode[1])
    let slope = chord
    if pointcode[other] <> pointcode[last]
      let slope = (pointfreq[last] - pointfreq[other])/(pointcode[last] - pointcode[other])
    end
    * Two codes a few LSB apart can straddle a fine carry whose step is far
    * from nominal, and the crude points read low at slow. A slope under a
    * third of the chord through the two crude points is replaced by the chord.
    if slope < 0.3*chord
      let slope = chord
    end
    let code600 = pointcode[last] + (ftarget - pointfreq[last])/slope
    let codelag = pointcode[last] + (fslow - pointfreq[last])/slope
    let nextcoarse = coarse
    if points <= 3
      let nextcoarse = floor(code600)
    end
    let nextfine = floor(64 + 32*(codelag - nextcoarse) + 0.5)
    if nextfine < 0
      let nextfine = 0
    end
    if nextfine > 127
      let nextfine = 127
    end
    if precise = 1
      if nextcoarse = coarse
        if nextfine = fine
          let final = 1
        end
      end
    end
    if final = 0
      let coarse = nextcoarse
      let fine = nextfine
    end

    * After four steps the code the secant gives is set and measured once
    * more, and kept. An earlier reading is not reused, because the creep
    * has moved it by up to 2 ps since.
    if precise = 1
      if points = 6
        if final = 0
          let rerun = 1
        end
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
  * pulse that still moves by degrees a cycle means a ring that runs fast of
  * the reference and slides through the flat stretch, which the bottom plate
  * drift caused before the search ran warm. A fine search that ended off the
  * reference's eighth leaves the ring at another frequency, and the pulse then
  * lands near p0's fall only by chance.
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
