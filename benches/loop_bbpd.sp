* NEMIL detector threshold for the closed-loop bench, run on the circuit of benches/bbpd.sp
.control
set num_threads=1

* bisection on the skew, early below the threshold and late above it
set low = -60
set high = 40
set low_skew = 0
set high_skew = 0
set step = 0
while $step lt 7
  let middle = ($low + $high)/2
  let offv = middle*1e-12
  alterparam offset = $&offv
  reset
  tran 2p 9n 0 5p
  let supply = v(vdd)[0]
  let vhalf = supply/2
  meas tran tref1 when v(ref_pd)=$&vhalf rise=2
  meas tran tdiv1 when v(div)=$&vhalf rise=2
  meas tran d1 find v(early) at=4.9n
  meas tran d3 find v(early) at=8.9n
  let skew = (tdiv1 - tref1)*1e12
  let clean1 = (d1 gt 0.9*supply) * (d3 gt 0.9*supply)
  echo "point $&middle skew $&skew d1 $&d1 d3 $&d3"
  if clean1 eq 1
    set low = "$&middle"
    set low_skew = "$&skew"
  else
    set high = "$&middle"
    set high_skew = "$&skew"
  end
  let step = $step + 1
  set step = "$&step"
end

* Both ends must have moved, or the threshold lies outside the bracket.
let moved = ($low gt -60) * ($high lt 40)
let threshold = ($low_skew + $high_skew)/2
echo "bracket_moved = $&moved"
echo "threshold_ps = $&threshold"
rusage time
.endc
.end
