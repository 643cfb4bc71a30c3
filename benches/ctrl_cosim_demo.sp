NEMIL controller in d_cosim with a toy detector

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ctrl_cosim.inc

.param vdd=1.2
.param tref={1/75e6}
.param tedge=100p

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* reference and reset
vref ref_src 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref_clk 100
vrst rst_n 0 pwl(0 0 30n 0 {30n+tedge} {vdd})

* toy detector
* Early until 0.6 us, late until 1.0 us, early until 1.3 us, then late. The
* injected sign reverses at 0.6 us, which lets fine move, and the second
* reversal of the gated sign at 1.3 us starts tracking.
vearly early_src 0 pwl(0 {vdd} 0.6u {vdd} {0.6u+tedge} 0 1.0u 0 {1.0u+tedge} {vdd}
+ 1.3u {vdd} {1.3u+tedge} 0)
rearly early_src early 100

* presets: band 3, coarse 32, fine 64, dly 128, trim 16, lag 5
.subckt preset_bit out value=0
vbit out 0 {value}
.ends
xpb2 preset_band2 preset_bit value=0
xpb1 preset_band1 preset_bit value={vdd}
xpb0 preset_band0 preset_bit value={vdd}
xpc5 preset_coarse5 preset_bit value={vdd}
xpc4 preset_coarse4 preset_bit value=0
xpc3 preset_coarse3 preset_bit value=0
xpc2 preset_coarse2 preset_bit value=0
xpc1 preset_coarse1 preset_bit value=0
xpc0 preset_coarse0 preset_bit value=0
xpf6 preset_fine6 preset_bit value={vdd}
xpf5 preset_fine5 preset_bit value=0
xpf4 preset_fine4 preset_bit value=0
xpf3 preset_fine3 preset_bit value=0
xpf2 preset_fine2 preset_bit value=0
xpf1 preset_fine1 preset_bit value=0
xpf0 preset_fine0 preset_bit value=0
xpd7 preset_dly7 preset_bit value={vdd}
xpd6 preset_dly6 preset_bit value=0
xpd5 preset_dly5 preset_bit value=0
xpd4 preset_dly4 preset_bit value=0
xpd3 preset_dly3 preset_bit value=0
xpd2 preset_dly2 preset_bit value=0
xpd1 preset_dly1 preset_bit value=0
xpd0 preset_dly0 preset_bit value=0
xpt4 preset_trim4 preset_bit value={vdd}
xpt3 preset_trim3 preset_bit value=0
xpt2 preset_trim2 preset_bit value=0
xpt1 preset_trim1 preset_bit value=0
xpt0 preset_trim0 preset_bit value=0
xpl3 preset_lag3 preset_bit value=0
xpl2 preset_lag2 preset_bit value={vdd}
xpl1 preset_lag1 preset_bit value=0
xpl0 preset_lag0 preset_bit value={vdd}

* controller
xctrl vdd vss ref_clk rst_n early
+ preset_band2 preset_band1 preset_band0
+ preset_coarse5 preset_coarse4 preset_coarse3 preset_coarse2 preset_coarse1 preset_coarse0
+ preset_fine6 preset_fine5 preset_fine4 preset_fine3 preset_fine2 preset_fine1 preset_fine0
+ preset_dly7 preset_dly6 preset_dly5 preset_dly4 preset_dly3 preset_dly2 preset_dly1 preset_dly0
+ preset_trim4 preset_trim3 preset_trim2 preset_trim1 preset_trim0
+ preset_lag3 preset_lag2 preset_lag1 preset_lag0
+ band2 band1 band0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dly7 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ trim4 trim3 trim2 trim1 trim0
+ inj_en arm dcc_clk dcc_chop tracking
+ ctrl_cosim supply={vdd}

* loads of the next stages
cfine6 fine6 0 5f
cdly0 dly0 0 5f
cinj inj_en 0 5f

* codes read back as numbers
bband band_code 0 v=(4*v(band2)+2*v(band1)+v(band0))/{vdd}
bcoarse coarse_code 0 v=(32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0))/{vdd}
bfine fine_code 0 v=(64*v(fine6)+32*v(fine5)+16*v(fine4)+8*v(fine3)+4*v(fine2)+2*v(fine1)+v(fine0))/{vdd}
bdly dly_code 0 v=(128*v(dly7)+64*v(dly6)+32*v(dly5)+16*v(dly4)+8*v(dly3)+4*v(dly2)+2*v(dly1)+v(dly0))/{vdd}
btrim trim_code 0 v=(16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/{vdd}

.control
set num_threads=1
option method=trap
tran 20p 2.5u 0 50p

* Thresholds are typed in because .control does not see .param values.
meas tran band_code find v(band_code) at=0.2u
meas tran coarse_code find v(coarse_code) at=0.2u
meas tran trim_code find v(trim_code) at=0.2u
meas tran fine_start find v(fine_code) at=0.2u
meas tran dly_start find v(dly_code) at=0.2u
meas tran fine_turn find v(fine_code) at=0.99u
meas tran dly_turn find v(dly_code) at=0.99u
meas tran fine_end find v(fine_code) at=2.49u
meas tran dly_end find v(dly_code) at=2.49u
meas tran tracking_end find v(tracking) at=2.49u
meas tran tracking_time when v(tracking)=0.6 rise=1
meas tran dcc_period trig v(dcc_clk) val=0.6 rise=2 targ v(dcc_clk) val=0.6 rise=3
meas tran inj_fall when v(inj_en)=0.6 fall=1
meas tran gate_acquire trig v(inj_en) val=0.6 fall=2 targ v(inj_en) val=0.6 fall=3
meas tran gate_track trig v(inj_en) val=0.6 td=2u fall=1 targ v(inj_en) val=0.6 td=2u fall=2

* set lag around one gated edge in tracking
* inj_en rises just after the gated edge, and each trim is read 2 ns before
* the rising edge it serves.
meas tran gated_rise when v(inj_en)=0.6 rise=1 td=2u
let t_before = gated_rise - 13.3333e-9 - 2e-9
let t_gated = gated_rise - 2e-9
let t_after = gated_rise + 13.3333e-9 - 2e-9
meas tran dly_before find v(dly_code) at=$&t_before
meas tran dly_gated find v(dly_code) at=$&t_gated
meas tran dly_after find v(dly_code) at=$&t_after
let t_from = gated_rise - 13.3333e-9
let lag_level = dly_before + 2.5
meas tran lag_on when v(dly_code)=$&lag_level rise=1 from=$&t_from

let tracking_us = tracking_time*1e6
let dcc_period_ns = dcc_period*1e9
* ref_clk crosses half supply 2.05 ns after a multiple of the period
let inj_edge = inj_fall - 2.05e-9
let inj_delay_ps = (inj_edge - floor(inj_edge*75e6)/75e6)*1e12
let lag_edge = lag_on - 2.05e-9 - 0.5/75e6
let lag_delay_ps = (lag_edge - floor(lag_edge*75e6)/75e6)*1e12
let lag_code = dly_gated - dly_before
let gate_acquire_ns = gate_acquire*1e9
let gate_track_ns = gate_track*1e9
echo "band_code = $&band_code"
echo "coarse_code = $&coarse_code"
echo "trim_code = $&trim_code"
echo "fine_start = $&fine_start"
echo "fine_turn = $&fine_turn"
echo "fine_end = $&fine_end"
echo "dly_start = $&dly_start"
echo "dly_turn = $&dly_turn"
echo "dly_end = $&dly_end"
echo "tracking_end = $&tracking_end"
echo "tracking_us = $&tracking_us"
echo "dcc_period_ns = $&dcc_period_ns"
echo "inj_delay_ps = $&inj_delay_ps"
echo "gate_acquire_ns = $&gate_acquire_ns"
echo "gate_track_ns = $&gate_track_ns"
echo "dly_before = $&dly_before"
echo "dly_gated = $&dly_gated"
echo "dly_after = $&dly_after"
echo "lag_code = $&lag_code"
echo "lag_delay_ps = $&lag_delay_ps"
.endc

.end
