NEMIL pulsegen testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsup={vdd}
.csparam vsup={vsup}
.options method=trap

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/pulsegen.spice
.include ../cells/ring.spice

* supplies
Vcell vdd_cell 0 {vsup}
Vbench vdd 0 {vsup}

* reference at 75 MHz, first rising edge at 0.5 ns
Vref ref_src 0 PULSE(0 {vsup} 0.5n 100p 100p {20n/3-100p} {40n/3})
Rref ref_src ref_in 100
Xrefbuf ref ref_in vdd 0 sg13g2_buf_2

* enable from a logic flop on ref_clk
* D changes at falling edges, and the pulse at rising edge k follows D at
* edge k - 1, so edges 1 to 5 give pulse, none, none, pulse, pulse.
Vpat pat 0 PWL(0 {vsup} 7.167n {vsup} 7.267n 0 33.833n 0 33.933n {vsup})
Rpat pat pat_in 100
Vrst rst 0 PWL(0 0 0.2n 0 0.3n {vsup})
Xclkbuf clk_logic ref_clk vdd 0 sg13g2_buf_1
Xenflop inj_en clk_logic pat_in rst vdd 0 sg13g2_dfrbpq_1

* delay code, static levels through resistors
Vd0 c0 0 0
Vd1 c1 0 0
Vd2 c2 0 0
Vd3 c3 0 0
Vd4 c4 0 0
Vd5 c5 0 0
Vd6 c6 0 0
Vd7 c7 0 {vsup}
Rd0 c0 dly0 1k
Rd1 c1 dly1 1k
Rd2 c2 dly2 1k
Rd3 c3 dly3 1k
Rd4 c4 dly4 1k
Rd5 c5 dly5 1k
Rd6 c6 dly6 1k
Rd7 c7 dly7 1k

Xdut vdd_cell 0 ref inj_en dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 inj ref_pd ref_clk pulsegen

* inj load: the ring's p0 node load in band 2 with its injection switch
* The stage that drives p0 is replaced by 4 kohm to the supply (about 0.3 mA),
* so p0 falls under the pulse and the switch's gate sees its Miller charge.
Xp0 vdd 0 p0 inj 0 vdd 0 p0_tap ring_load
XCp0_tap p0_tap 0 cap_cmim w=3u l=3u
Rp0 vdd p0 4k
* the divider's two gates on inj (xnsi, xpci)
XMdiv_n div_set inj 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XMdiv_p vdd inj div_clear vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cdiv_set div_set 0 2f
Cdiv_clear div_clear 0 2f

* ref_pd load: the detector's input inverter (xc1p, xc1n)
XMpd_p pd_b ref_pd vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMpd_n pd_b ref_pd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
Cpd_b pd_b 0 3f

.control
set num_threads=1
set noinit
let vs = vsup
let vh = vs/2
let period = 40n/3
let rise0 = 0.55n

* gating run at dly = 128
* The tighter reltol holds the pulse edges to about 0.5 ps without a small
* maximum step across the quiet half cycles.
option reltol=1e-4
tran 2p 69.2n 0 200p
option reltol=1e-3
let expected = vector(5)*0
let expected[0] = 1
let expected[3] = 1
let expected[4] = 1
let peaks = vector(5)*0
let cycle = 0
while cycle lt 5
  let from = rise0 + (cycle + 1)*period - 0.2n
  let to = from + 1.5n
  meas tran peak max v(inj) from=$&from to=$&to
  let peaks[cycle] = peak
  let cycle = cycle + 1
end
let seen = peaks gt vh
let gated_pulses = 5*mean(seen*(1 - expected))
let passed_pulses = 5*mean(seen*expected)
let missed_pulses = 5*mean((1 - seen)*expected)
let gated_inj_max_v = vecmax(peaks*(1 - expected))
let pulse_peak_v = vecmin(peaks*expected + 2*vs*(1 - expected))

* no second pulse on the falling reference edges
let falls = vector(5)
let cycle = 0
while cycle lt 5
  let from = rise0 + cycle*period + period/2 - 0.2n
  let to = from + 2n
  meas tran peak max v(inj) from=$&from to=$&to
  let falls[cycle] = peak
  let cycle = cycle + 1
end
let falling_inj_max_v = vecmax(falls)

* widths of the pulses after edges 1, 4 and 5
let td1 = rise0 + period - 0.5n
let widths = vector(3)
let k = 1
while k le 3
  meas tran width trig v(inj) val=$&vh rise=$&k td=$&td1 targ v(inj) val=$&vh fall=$&k td=$&td1
  let widths[k - 1] = width*1e12
  let k = k + 1
end
let pulse_width_min_ps = vecmin(widths)
let pulse_width_max_ps = vecmax(widths)

* timing at edge 4, the second of two passed pulses
let td4 = rise0 + 4*period - 0.5n
meas tran t_src when v(ref_src)=$&vh rise=1 td=$&td4
meas tran t_ref when v(ref)=$&vh rise=1 td=$&td4
meas tran t_inj when v(inj)=$&vh rise=1 td=$&td4
meas tran t_inj_fall when v(inj)=$&vh fall=1 td=$&td4
meas tran t_clk when v(ref_clk)=$&vh rise=1 td=$&td4
let pulse_width_ps = (t_inj_fall - t_inj)*1e12
let ref_to_inj_ps = (t_inj - t_ref)*1e12
let src_to_ref_ps = (t_ref - t_src)*1e12
let ref_to_ref_clk_ps = (t_clk - t_ref)*1e12
let from = td4
let to = from + period
meas tran i_cell avg i(vcell) from=$&from to=$&to
let power_75mhz_uw = -i_cell*vs*1e6

print gated_pulses passed_pulses missed_pulses gated_inj_max_v falling_inj_max_v
print pulse_width_ps pulse_width_min_ps pulse_width_max_ps pulse_peak_v
print ref_to_inj_ps src_to_ref_ps ref_to_ref_clk_ps power_75mhz_uw

* delay code runs, first rising edge from the operating point
* The bank is empty at the operating point, as it is after every low phase,
* so the first edge gives the steady delay. ref_pd rises in about 20 ps, and
* a 5 ps maximum step keeps the interpolated crossing within 0.6 ps, the
* same for every code. Code 255 runs first and sets the stop time of the
* others. Each tran opens a new plot, so constants travel as shell variables.
set vh = "$&vh"
set vs = "$&vs"
alter vd0 dc = $vs
alter vd1 dc = $vs
alter vd2 dc = $vs
alter vd3 dc = $vs
alter vd4 dc = $vs
alter vd5 dc = $vs
alter vd6 dc = $vs
alter vd7 dc = $vs
tran 1p 4n 0 5p
meas tran t_ref when v(ref)=$vh rise=1
meas tran t_pd when v(ref_pd)=$vh rise=1
let delay_top = (t_pd - t_ref)*1e12
let stop = t_pd + 0.3n
set top = "$&delay_top"
set stop = "$&stop"

set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 254 )
set delays = ( )
echo "code,ref_to_ref_pd_ps" > pulsegen_trim.csv
foreach code $codes
  let bit = 0
  let weight = 1
  while bit lt 8
    let level = $vs*(floor($code/weight) - 2*floor($code/(2*weight)))
    alter vd$&bit dc = $&level
    let bit = bit + 1
    let weight = 2*weight
  end
  tran 1p $stop 0 5p
  meas tran t_ref when v(ref)=$vh rise=1
  meas tran t_pd when v(ref_pd)=$vh rise=1
  let delay = (t_pd - t_ref)*1e12
  set delays = ( $delays "$&delay" )
  echo "$code,$&delay" >> pulsegen_trim.csv
end
echo "255,$top" >> pulsegen_trim.csv

let delays = vector(17)
let n = 0
foreach value $delays $top
  let delays[n] = $value
  let n = n + 1
end
let ref_to_ref_pd_code0_ps = delays[0]
let ref_to_ref_pd_code128_ps = delays[14]
let ref_to_ref_pd_code255_ps = delays[16]
let trim_range_ps = delays[16] - delays[0]
let trim_lsb_ps = trim_range_ps/255

* steps at every carry and at the ends
let steps = vector(9)
let steps[0] = delays[1] - delays[0]
let steps[1] = delays[2] - delays[1]
let steps[2] = delays[4] - delays[3]
let steps[3] = delays[6] - delays[5]
let steps[4] = delays[8] - delays[7]
let steps[5] = delays[10] - delays[9]
let steps[6] = delays[12] - delays[11]
let steps[7] = delays[14] - delays[13]
let steps[8] = delays[16] - delays[15]
let trim_step_min_ps = vecmin(steps)
let trim_step_max_ps = vecmax(steps)
print ref_to_ref_pd_code0_ps ref_to_ref_pd_code128_ps ref_to_ref_pd_code255_ps
print trim_lsb_ps trim_range_ps trim_step_min_ps trim_step_max_ps
rusage time
.endc

.end
