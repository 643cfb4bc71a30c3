* NEMIL capacitance of ring node p0 with its stages and loads, for the charge scale of the kicks
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ring.spice
.include ../cells/outbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param band=2 trim=16
.csparam vs={vdd}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* The ring is stopped, header and footer off, so that its devices on p0 give their
* capacitance and no channel current. The other seven nodes are held at half supply,
* and p0 is ramped to the supply at 1 ns and back at 3 ns in 200 ps, as the ring
* bench's node capacitance deck drives each part. p0 carries its own load (band bank
* with ties at the band code, injection switch with inj low, tap inverter into its
* dummy, wire), stage 3's n-side driver and keeper drains, the gates of stage 3's
* p-side keepers and of stage 0's p-side inverter, and the output buffer at trim 16
* with its route and kit buffer.
vcore vdd_core 0 {vdd}
vload vdd_load 0 {vdd}
vbp vbp 0 {vdd}
vbn vbn 0 0
vinj inj 0 0
vband0 band0 0 {vdd*bit(band, 0)}
vband1 band1 0 {vdd*bit(band, 1)}
vband2 band2 0 {vdd*bit(band, 2)}
vtrim0 trim0 0 {vdd*bit(trim, 0)}
vtrim1 trim1 0 {vdd*bit(trim, 1)}
vtrim2 trim2 0 {vdd*bit(trim, 2)}
vtrim3 trim3 0 {vdd*bit(trim, 3)}
vtrim4 trim4 0 {vdd*bit(trim, 4)}
vp0 p0 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0 5n 0)
vp1 p1 0 {vdd/2}
vp2 p2 0 {vdd/2}
vp3 p3 0 {vdd/2}
vn0 n0 0 {vdd/2}
vn1 n1 0 {vdd/2}
vn2 n2 0 {vdd/2}
vn3 n3 0 {vdd/2}
xring vdd_core 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring
ctap tap 0 20f
xout0 vdd_core 0 p0 trim0 trim1 trim2 trim3 trim4 out0 outbuf
cw_out0 out0 0 100f
xlo0 lo0 out0 vdd_load 0 sg13g2_buf_4

.control
set num_threads=1
option method=trap
tran 2p 5n
meas tran qrise integ i(vp0) from=0.9n to=2.9n
meas tran qfall integ i(vp0) from=2.9n to=4.9n
let node_ff = 0.5*(qfall - qrise)/vs*1e15
echo "node_ff = $&node_ff"
rusage time
.endc
.end
