* NEMIL settling run at 75 MHz: behavioural ring and divider, transistor pulse generator and detector, controller RTL through d_cosim
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pulsegen.spice
.include ../cells/bbpd.spice
.include ../cells/ring.spice
.include settle_cosim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The settling run of the two-run scheme. The ring and the divider are the
* behavioural model benches/behavioural/ring_div8.sv, fitted by nemil.settle
* to the ring's decks at the corner (period against fine, p0 to div, phase
* response) and compiled into the run folder. The pulse generator, the
* detector and the logic are those of the transistor deck.

* Codes and timing. nemil.settle sets these lines. The values here are a tt
* start for hand runs.
.param band=1 coarse=27 fine=77 dly=40 lag=4 trim=16
.param tref=13.3333n tfirst=2n tstop=1.4u tmax=10p tcheck=2u
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tcheck={tcheck}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supplies: pulse generator and detector apart from the logic's drivers and loads
vcore vdd_core 0 {vdd}
vdig vdd_dig 0 {vdd}

* reference through a source impedance and a kit buffer
vref ref_src 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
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
+ trim4 trim3 trim2 trim1 trim0 inj_en arm dcc_clk dcc_chop tracking inj divsrc settle_cosim
+ supply={vdd}

* pulse generator and detector, as in nemil_core
xpulsegen vdd_core 0 ref_in inj_en dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 inj ref_pd ref_clk
+ pulsegen
xbbpd vdd_core 0 ref_pd div early bbpd

* inj load: the ring's p0 node load with its injection switch, and the
* divider's two gates on inj, as in the pulse generator's bench. The stage
* that drives p0 is 4 kohm to the supply, so the switch's gate sees its
* Miller charge, and the tap inverter drives a divider-clock load.
xp0load vdd_core 0 p0load inj 0 vdd_core 0 p0load_tap ring_load
xcp0tap p0load_tap 0 cap_cmim w=3u l=3u
rp0load vdd_core p0load 4k
xmdiv_n div_set inj 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdiv_p vdd_core inj div_clear vdd_core sg13_lv_pmos w=1u l=0.13u ng=1
cdiv_set div_set 0 2f
cdiv_clear div_clear 0 2f

* behavioural ring and divider
* settle_cosim is ctrl_cosim with the ring model in the same Icarus run, inj
* as one more input and the model's divider source (divsrc, inverted, with
* the 60 ps edge of the detector's threshold deck) as one more output. The
* model's p0 stays digital, so the ring's edges cost no analog time steps.
* div as the threshold deck drives it: a kit inv_4 with the divider's route
xdivdrv div divsrc vdd_core 0 sg13g2_inv_4
cw_div div 0 20f $ 100 um of route to the detector and the logic, as in the threshold deck

* logic inputs
xrclk ref_clk_l ref_clk vdd_dig 0 sg13g2_buf_1
xearly early_l early vdd_dig 0 sg13g2_buf_1
xldiv div_l div vdd_dig 0 sg13g2_inv_1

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


.save v(ref_in) v(ref_clk) v(ref_pd) v(div) v(early) v(inj)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(dly7) i(vcore)
+ v(inj_en) v(arm) v(tracking)

.control
set num_threads=1
set wr_vecnames
option method=trap
* trtol stays at the XSPICE default of 1. At 7 the ref_pd edge moved by 0.2 to
* 0.5 ps rms from cycle to cycle at one trim code, which the loop read as noise
* on its samples, for 0.6 of the CPU time.
* The pulse generator holds its width and timing at large steps with a tight
* reltol (see its notes), which costs less than a small step limit. At 2e-4
* the run at fast still locked at edge 118 but none of the 16 windows after it
* met the lock definition.
option reltol=1e-4
set noaskquit
* The bench checks lock at tcheck and at every gating period after it, and
* resumes the run until lock and its share are measured (see nemil.settle).
stop when time = $&tcheck
tran 10p $&tstop 0 $&tmax
wrdata settle.txt v(ref_in) v(ref_clk) v(ref_pd) v(div) v(early) v(inj)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(dly7) i(vcore)
+ v(inj_en) v(arm) v(tracking)
echo "settle paused"
.endc
.end
