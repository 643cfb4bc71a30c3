* NEMIL ring node capacitance, part by part
.lib cornerMOSlv.lib mos_tt
.include ../cells/outbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vsupply={vdd}
.csparam vs={vsupply}
vdd vdd 0 {vsupply}
vlow low 0 0
vhigh high 0 {vsupply}

* Every part has its own source, ramped to the supply at 1 ns and back at 3 ns in 200 ps.

* band bank, bits low and high, with ties
vb0 n_off 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xc0 n_off b0 cap_cmim w=2.65u l=2.65u
xc1 n_off b1 cap_cmim w=3.75u l=3.75u
xc2 n_off b2 cap_cmim w=5.3u l=5.3u
xs0 b0 low 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xs1 b1 low 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xs2 b2 low 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xt0 n_off low b0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xt1 n_off low b1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xt2 n_off low b2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
vb1 n_on 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xd0 n_on d0 cap_cmim w=2.65u l=2.65u
xd1 n_on d1 cap_cmim w=3.75u l=3.75u
xd2 n_on d2 cap_cmim w=5.3u l=5.3u
xe0 d0 high 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xe1 d1 high 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xe2 d2 high 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xu0 n_on high d0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xu1 n_on high d1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xu2 n_on high d2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* ties alone, bit low, plate held by a 10.5 fF ideal capacitor to the node
vti n_tie 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
ctie n_tie p_tie 10.5f
xtie n_tie low p_tie vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
rtie p_tie 0 1e9

* switch as built and at its earlier w=8u
vsw20 n_sw20 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xsw20 n_sw20 low 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
vsw8 n_sw8 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xsw8 n_sw8 low 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* tap inverter into the 14 fF dummy
vtap n_tap 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xtp tout n_tap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn tout n_tap 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xdum tout 0 cap_cmim w=3u l=3u

* output buffer at trim 16 with its route and load
vob n_ob 0 pwl(0 0 1n 0 1.2n {vsupply} 3n {vsupply} 3.2n 0 5n 0)
xout vdd 0 n_ob low low low low high out outbuf
cw_out out 0 100f
xlo lo out vdd 0 sg13g2_buf_4

.control
set num_threads=1
option method=trap
tran 2p 5n
foreach part vb0 vb1 vti vsw20 vsw8 vtap vob
  meas tran qr integ i($part) from=0.9n to=2.9n
  meas tran qf integ i($part) from=2.9n to=4.9n
  let c_rise = -qr/vs*1e15
  let c_fall = qf/vs*1e15
  echo "cap $part rise_ff = $&c_rise fall_ff = $&c_fall"
end
.endc
.end
