* NEMIL injection switch alone: charge taken from p0 with the pulse at phases across the cycle
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The drain follows p0's free-running cycle, repeated, from the kick run (drain.inc,
* written by the kick measure). The pulses come every period + period/points, so each
* lands a share 1/points of the cycle later than the one before.
.param period_ps=1667.4 points=32 width_ps=118.3 first_ps=1000 tstop=60n
.csparam tstop={tstop}

vload vdd_load 0 {vdd}
.include drain.inc

* pulse through the kick deck's driver, 30 ps source edges, width_ps at half height
* of the source, which the kick measure sets so that inj carries the plan's width
vinj inj_src 0 pulse(0 {vdd} {first_ps*1e-12 - width_ps*0.5e-12} 30p 30p {width_ps*1e-12 - 30e-12}
+ {period_ps*1e-12*(1 + 1/points)})
xinjdrv inj inj_src vdd_load 0 sg13g2_buf_4

* switch as xinj of the ring load, and the divider's two gates on inj
xswitch p0 inj 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xdivn div_set inj 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xdivp vdd_load inj div_clear vdd_load sg13_lv_pmos w=1u l=0.13u ng=1
cdivset div_set 0 2f
cdivclear div_clear 0 2f

.control
set num_threads=1
option method=trap
save v(p0) v(inj) i(vdrain)
tran 1p $&tstop 0 2p
wrdata isf_switch.txt v(p0) v(inj) i(vdrain)
echo "switch_done = 1"
rusage time
.endc
.end
