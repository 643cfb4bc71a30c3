* NEMIL pulse delays for the closed-loop bench, run on the circuit of benches/pulsegen.sp
.control
set num_threads=1
let vh = vsup/2
set vh = "$&vh"
set vs = "$&vsup"

* first pulse at three trim codes
* Each tran opens a new plot, so the constants travel as shell variables.
* The first pulse comes on the second reference edge (13.9 ns) and ref_pd within
* 1.7 ns of it at every code, so each run stops at 17.5 ns.
foreach code 0 128 255
  let bit = 0
  let weight = 1
  while bit lt 8
    let level = $vs*(floor($code/weight) - 2*floor($code/(2*weight)))
    alter vd$&bit dc = $&level
    let bit = bit + 1
    let weight = 2*weight
  end
  tran 1p 17.5n 0 2p
  meas tran t_inj when v(inj)=$vh rise=1
  meas tran t_end when v(inj)=$vh fall=1 td=$&t_inj
  let back = t_inj - 1.5n
  meas tran t_src when v(ref_src)=$vh rise=1 td=$&back
  meas tran t_pd when v(ref_pd)=$vh rise=1 td=$&t_inj
  let inj_to_pd = 1e12*(t_pd - t_inj)
  echo "inj_to_pd_ps_$code = $&inj_to_pd"
  if $code eq 128
    let width = 1e12*(t_end - t_inj)
    let src_to_centre = 1e12*(0.5*(t_inj + t_end) - t_src)
    echo "pulse_width_ps = $&width"
    echo "src_to_inj_centre_ps = $&src_to_centre"
  end
end
rusage time
.endc
.end
