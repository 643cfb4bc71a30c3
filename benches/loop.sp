* NEMIL closed loop at 75 MHz: transistor core, controller RTL through d_cosim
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
.include ctrl_cosim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Codes and timing. nemil.transistor sets these lines from the block decks of
* the corner. The values here are a tt start for hand runs.
.param band=1 coarse=27 fine=77 dly=40 lag=4 trim=16
.param tref=13.3333n steps=64 step=50p tstop=1.1u tmax=10p
.param tprobe=90n period=1.6665n phase=0.03 dinj=355p
.csparam tref={tref}
.csparam steps={steps}
.csparam step={step}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tprobe={tprobe}
.csparam period={period}
.csparam phase={phase}
.csparam dinj={dinj}
.csparam vdd={vdd}
.csparam vhalf={vdd/2}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supplies: core measured apart from the logic's drivers and the loads
vcore vdd_core 0 {vdd}
vdig vdd_dig 0 {vdd}

* Reference through a source impedance and a kit buffer. The control block
* sets the first edge once the ring runs. The second source takes over after
* `steps` cycles, `step` later, which gives the phase step.
vref ref_mid 0 pulse(0 {vdd} {tstop} 100p 100p {tref/2-100p} {tref} {steps})
vstep ref_src ref_mid pulse(0 {vdd} {tstop} 100p 100p {tref/2-100p} {tref})
rref ref_src ref_drv 100
xrefbuf ref_in ref_drv vdd_dig 0 sg13g2_buf_2
* d_cosim steps Icarus only on events after t = 0, so a reset pulse at 5 ps
* makes it drive the presets, about 40 ps into the run.
vrst rst_src 0 pwl(0 0 5p 0 6p {vdd} 25p {vdd} 26p 0 1n 0 1.01n {vdd})
rrst rst_src rst_n 1k

* preset straps
vpb2 pb2 0 {vdd*bit(band, 2)}
vpb1 pb1 0 {vdd*bit(band, 1)}
vpb0 pb0 0 {vdd*bit(band, 0)}
vpc5 pc5 0 {vdd*bit(coarse, 5)}
vpc4 pc4 0 {vdd*bit(coarse, 4)}
vpc3 pc3 0 {vdd*bit(coarse, 3)}
vpc2 pc2 0 {vdd*bit(coarse, 2)}
vpc1 pc1 0 {vdd*bit(coarse, 1)}
vpc0 pc0 0 {vdd*bit(coarse, 0)}
vpf6 pf6 0 {vdd*bit(fine, 6)}
vpf5 pf5 0 {vdd*bit(fine, 5)}
vpf4 pf4 0 {vdd*bit(fine, 4)}
vpf3 pf3 0 {vdd*bit(fine, 3)}
vpf2 pf2 0 {vdd*bit(fine, 2)}
vpf1 pf1 0 {vdd*bit(fine, 1)}
vpf0 pf0 0 {vdd*bit(fine, 0)}
vpd7 pd7 0 {vdd*bit(dly, 7)}
vpd6 pd6 0 {vdd*bit(dly, 6)}
vpd5 pd5 0 {vdd*bit(dly, 5)}
vpd4 pd4 0 {vdd*bit(dly, 4)}
vpd3 pd3 0 {vdd*bit(dly, 3)}
vpd2 pd2 0 {vdd*bit(dly, 2)}
vpd1 pd1 0 {vdd*bit(dly, 1)}
vpd0 pd0 0 {vdd*bit(dly, 0)}
vpt4 pt4 0 {vdd*bit(trim, 4)}
vpt3 pt3 0 {vdd*bit(trim, 3)}
vpt2 pt2 0 {vdd*bit(trim, 2)}
vpt1 pt1 0 {vdd*bit(trim, 1)}
vpt0 pt0 0 {vdd*bit(trim, 0)}
vpl3 pl3 0 {vdd*bit(lag, 3)}
vpl2 pl2 0 {vdd*bit(lag, 2)}
vpl1 pl1 0 {vdd*bit(lag, 1)}
vpl0 pl0 0 {vdd*bit(lag, 0)}

* controller
xctrl vdd_dig 0 ref_clk_l rst_n early_l pb2 pb1 pb0 pc5 pc4 pc3 pc2 pc1 pc0
+ pf6 pf5 pf4 pf3 pf2 pf1 pf0 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 pt4 pt3 pt2 pt1 pt0
+ pl3 pl2 pl1 pl0
+ band2 band1 band0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 dly7 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ trim4 trim3 trim2 trim1 trim0 inj_en arm dcc_clk dcc_chop tracking ctrl_cosim
+ supply={vdd}

* core
xcore vdd_core 0 ref_in inj_en arm
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 band0 band1 band2
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ trim0 trim1 trim2 trim3 trim4 dcc_clk dcc_chop
+ ref_clk early div s0 s1 s2 s3 cmp
+ out0 out1 out2 out3 out4 out5 out6 out7 nemil_core

* logic inputs
xrclk ref_clk_l ref_clk vdd_dig 0 sg13g2_buf_1
xearly early_l early vdd_dig 0 sg13g2_buf_1
xldiv div_l div vdd_dig 0 sg13g2_inv_1
xls0 s0_l s0 vdd_dig 0 sg13g2_inv_1
xls1 s1_l s1 vdd_dig 0 sg13g2_inv_1
xls2 s2_l s2 vdd_dig 0 sg13g2_inv_1
xls3 s3_l s3 vdd_dig 0 sg13g2_inv_1
xlcmp cmp_l cmp vdd_dig 0 sg13g2_buf_1

* output loads: 500 um of route (100 fF) and one kit buffer each
cw_out0 out0 0 100f
cw_out1 out1 0 100f
cw_out2 out2 0 100f
cw_out3 out3 0 100f
cw_out4 out4 0 100f
cw_out5 out5 0 100f
cw_out6 out6 0 100f
cw_out7 out7 0 100f
xlo0 lo0 out0 vdd_dig 0 sg13g2_buf_4
xlo1 lo1 out1 vdd_dig 0 sg13g2_buf_4
xlo2 lo2 out2 vdd_dig 0 sg13g2_buf_4
xlo3 lo3 out3 vdd_dig 0 sg13g2_buf_4
xlo4 lo4 out4 vdd_dig 0 sg13g2_buf_4
xlo5 lo5 out5 vdd_dig 0 sg13g2_buf_4
xlo6 lo6 out6 vdd_dig 0 sg13g2_buf_4
xlo7 lo7 out7 vdd_dig 0 sg13g2_buf_4

* register reset state
* The bridges have no value at the operating point, so the controller's
* output lines are held at the register block's reset state (the presets) for
* the operating point only. The bias and the ring then start from the DC
* state of the preset codes, and the controller drives the same codes from
* about 40 ps on.
.ic v(band2)={vdd*bit(band, 2)} v(band1)={vdd*bit(band, 1)} v(band0)={vdd*bit(band, 0)}
+ v(coarse5)={vdd*bit(coarse, 5)} v(coarse4)={vdd*bit(coarse, 4)}
+ v(coarse3)={vdd*bit(coarse, 3)} v(coarse2)={vdd*bit(coarse, 2)}
+ v(coarse1)={vdd*bit(coarse, 1)} v(coarse0)={vdd*bit(coarse, 0)}
+ v(fine6)={vdd*bit(fine, 6)} v(fine5)={vdd*bit(fine, 5)} v(fine4)={vdd*bit(fine, 4)}
+ v(fine3)={vdd*bit(fine, 3)} v(fine2)={vdd*bit(fine, 2)} v(fine1)={vdd*bit(fine, 1)}
+ v(fine0)={vdd*bit(fine, 0)} v(dly7)={vdd*bit(dly, 7)} v(dly6)={vdd*bit(dly, 6)}
+ v(dly5)={vdd*bit(dly, 5)} v(dly4)={vdd*bit(dly, 4)} v(dly3)={vdd*bit(dly, 3)}
+ v(dly2)={vdd*bit(dly, 2)} v(dly1)={vdd*bit(dly, 1)} v(dly0)={vdd*bit(dly, 0)}
+ v(trim4)={vdd*bit(trim, 4)} v(trim3)={vdd*bit(trim, 3)} v(trim2)={vdd*bit(trim, 2)}
+ v(trim1)={vdd*bit(trim, 1)} v(trim0)={vdd*bit(trim, 0)} v(inj_en)={vdd} v(arm)=0
+ v(dcc_clk)=0 v(dcc_chop)=0 v(tracking)=0

* The run starts from the operating point, so the bias and the ring start
* from their own DC state. The divider's TSPC nodes have no DC value while
* the tap holds its clock high, and the operating point does not converge
* with them free, so they are held at a legal state (s3..s0 = 0011) for the
* operating point only.
.ic v(xcore.xdiv8.xe0.pre)={vdd} v(xcore.xdiv8.xe1.pre)={vdd}
+ v(xcore.xdiv8.xe2.pre)=0 v(xcore.xdiv8.xe3.pre)=0 v(xcore.xdiv8.xer.pre)=0
+ v(xcore.xdiv8.latch0)=0 v(xcore.xdiv8.latch1)=0 v(xcore.xdiv8.latch2)={vdd}
+ v(xcore.xdiv8.latch3)={vdd} v(xcore.xdiv8.latchr)={vdd}

.save v(ref_in) v(ref_clk) v(xcore.ref_pd) v(div) v(early) v(xcore.inj) v(out0) v(out4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(dly7) i(vcore)
+ v(xcore.p0) v(xcore.tap) v(xcore.vbp) v(xcore.vbn) v(inj_en) v(arm) v(tracking)
+ v(xcore.xpulsegen.enable)

.control
set num_threads=1
set wr_vecnames
option method=trap
* XSPICE parts cut trtol to 1 by default, which costs steps without a gain
* here because the step limit already sets the edge resolution.
option xtrtol=7
stop when time = $&tprobe
tran 10p $&tstop 0 $&tmax

* first pulse placed on the free-running ring
* The pulse comes at the first edge if the pulse generator's enable latch
* came up set at the operating point, otherwise at the second.
meas tran fall_last when v(xcore.p0)=$&vhalf fall=last
let back = fall_last - 8.5*period
meas tran fall_back when v(xcore.p0)=$&vhalf fall=1 td=$&back
meas tran enable_v find v(xcore.xpulsegen.enable) at=$&tprobe
let ring_period = (fall_last - fall_back)/8
let edge = 2 - (enable_v gt vhalf)
let delay = 50p + dinj + (edge - 1)*tref
let centre = fall_last + phase*ring_period
let count = ceil((tprobe + 0.5n + delay - centre)/ring_period)
let centre = centre + count*ring_period
let tfirst = centre - delay
let tsecond = tfirst + steps*tref + step
let width = tref/2 - 100p
alter @vref[pulse] = [ 0 $&vdd $&tfirst 100p 100p $&width $&tref $&steps ]
alter @vstep[pulse] = [ 0 $&vdd $&tsecond 100p 100p $&width $&tref ]
resume
let ring_period_ps = 1e12*ring_period
let tfirst_ns = 1e9*tfirst
let tstep_ns = 1e9*tsecond
let pulse_edge = edge
echo "ring_period_ps = $&ring_period_ps"
echo "tfirst_ns = $&tfirst_ns"
echo "tstep_ns = $&tstep_ns"
echo "pulse_edge = $&pulse_edge"

* bias over the ring cycle before the first pulse
* The pulse itself kicks vbn by some 0.3 mV, so the value at its edge is not the bias.
let tpulse = 0
meas tran tpulse when v(xcore.inj)=$&vhalf rise=1
let tfrom = tpulse - ring_period
meas tran vbp_first_v avg v(xcore.vbp) from=$&tfrom to=$&tpulse
meas tran vbn_first_v avg v(xcore.vbn) from=$&tfrom to=$&tpulse
echo "vbp_first_v = $&vbp_first_v"
echo "vbn_first_v = $&vbn_first_v"

wrdata loop.txt v(ref_in) v(ref_clk) v(xcore.ref_pd) v(div) v(early) v(xcore.inj) v(out0) v(out4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(dly7) i(vcore)
+ v(xcore.p0) v(xcore.tap) v(xcore.vbp) v(xcore.vbn) v(inj_en) v(arm) v(tracking)
rusage time
.endc
.end
