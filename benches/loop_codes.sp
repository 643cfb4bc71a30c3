* NEMIL free-running ring with its real loads, one code point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/div8.spice
.include ../cells/outbuf.spice
.include ../cells/bbpd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param band=2 coarse=36 fine=64 trim=16
.param tmeasure=8n periods=16 tstop=38n tmax=10p
.csparam tmeasure={tmeasure}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vhalf={vdd/2}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vcore vdd_core 0 {vdd}
vload vdd_load 0 {vdd}

* codes, static levels through 1 kohm
vband0 band0_src 0 {vdd*bit(band, 0)}
vband1 band1_src 0 {vdd*bit(band, 1)}
vband2 band2_src 0 {vdd*bit(band, 2)}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vcoarse0 coarse0_src 0 {vdd*bit(coarse, 0)}
vcoarse1 coarse1_src 0 {vdd*bit(coarse, 1)}
vcoarse2 coarse2_src 0 {vdd*bit(coarse, 2)}
vcoarse3 coarse3_src 0 {vdd*bit(coarse, 3)}
vcoarse4 coarse4_src 0 {vdd*bit(coarse, 4)}
vcoarse5 coarse5_src 0 {vdd*bit(coarse, 5)}
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rcoarse4 coarse4_src coarse4 1k
rcoarse5 coarse5_src coarse5 1k
vfine0 fine0_src 0 {vdd*bit(fine, 0)}
vfine1 fine1_src 0 {vdd*bit(fine, 1)}
vfine2 fine2_src 0 {vdd*bit(fine, 2)}
vfine3 fine3_src 0 {vdd*bit(fine, 3)}
vfine4 fine4_src 0 {vdd*bit(fine, 4)}
vfine5 fine5_src 0 {vdd*bit(fine, 5)}
vfine6 fine6_src 0 {vdd*bit(fine, 6)}
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k
rfine3 fine3_src fine3 1k
rfine4 fine4_src fine4 1k
rfine5 fine5_src fine5 1k
rfine6 fine6_src fine6 1k
vtrim0 trim0 0 {vdd*bit(trim, 0)}
vtrim1 trim1 0 {vdd*bit(trim, 1)}
vtrim2 trim2 0 {vdd*bit(trim, 2)}
vtrim3 trim3 0 {vdd*bit(trim, 3)}
vtrim4 trim4 0 {vdd*bit(trim, 4)}

* injection held off by the driver the ring bench uses, divider free-running
vinj inj_src 0 0
xinjdrv inj inj_src vdd_load 0 sg13g2_buf_4
varm arm 0 0

* oscillator
xidac vdd_core 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn idac
xring vdd_core 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring
xdiv8 vdd_core 0 tap inj arm div s0 s1 s2 s3 div8

* output buffers as in nemil_core, each with 500 um of route and a kit buffer
xout0 vdd_core 0 p0 trim0 trim1 trim2 trim3 trim4 out0 outbuf
xout1 vdd_core 0 n1 trim0 trim1 trim2 trim3 trim4 out1 outbuf
xout2 vdd_core 0 p2 trim0 trim1 trim2 trim3 trim4 out2 outbuf
xout3 vdd_core 0 n3 trim0 trim1 trim2 trim3 trim4 out3 outbuf
xout4 vdd_core 0 n0 trim0 trim1 trim2 trim3 trim4 out4 outbuf
xout5 vdd_core 0 p1 trim0 trim1 trim2 trim3 trim4 out5 outbuf
xout6 vdd_core 0 n2 trim0 trim1 trim2 trim3 trim4 out6 outbuf
xout7 vdd_core 0 p3 trim0 trim1 trim2 trim3 trim4 out7 outbuf
cw_out0 out0 0 100f
cw_out1 out1 0 100f
cw_out2 out2 0 100f
cw_out3 out3 0 100f
cw_out4 out4 0 100f
cw_out5 out5 0 100f
cw_out6 out6 0 100f
cw_out7 out7 0 100f
xlo0 lo0 out0 vdd_load 0 sg13g2_buf_4
xlo1 lo1 out1 vdd_load 0 sg13g2_buf_4
xlo2 lo2 out2 vdd_load 0 sg13g2_buf_4
xlo3 lo3 out3 vdd_load 0 sg13g2_buf_4
xlo4 lo4 out4 vdd_load 0 sg13g2_buf_4
xlo5 lo5 out5 vdd_load 0 sg13g2_buf_4
xlo6 lo6 out6 vdd_load 0 sg13g2_buf_4
xlo7 lo7 out7 vdd_load 0 sg13g2_buf_4

* divider loads: the detector and the logic inputs of the loop bench
xbbpd vdd_core 0 ref_pd div early bbpd
vrefpd ref_pd 0 0
xldiv div_l div vdd_load 0 sg13g2_inv_1
xls0 s0_l s0 vdd_load 0 sg13g2_inv_1
xls1 s1_l s1 vdd_load 0 sg13g2_inv_1
xls2 s2_l s2 vdd_load 0 sg13g2_inv_1
xls3 s3_l s3 vdd_load 0 sg13g2_inv_1
xlearly early_l early vdd_load 0 sg13g2_buf_1

* The TSPC nodes have no DC value while the tap holds the divider clock
* high, and the operating point does not converge with them free. They are
* held at a legal state (s3..s0 = 0011) for the operating point only.
.ic v(xdiv8.xe0.pre)={vdd} v(xdiv8.xe1.pre)={vdd} v(xdiv8.xe2.pre)=0 v(xdiv8.xe3.pre)=0
+ v(xdiv8.xer.pre)=0 v(xdiv8.latch0)=0 v(xdiv8.latch1)=0 v(xdiv8.latch2)={vdd}
+ v(xdiv8.latch3)={vdd} v(xdiv8.latchr)={vdd}

.control
set num_threads=1
option method=trap
tran 10p $&tstop 0 $&tmax

* free-running period from p0's falling edges
let first = 0
let last = 0
meas tran first when v(p0)=$&vhalf fall=1 td=$&tmeasure
let count = periods + 1
meas tran last when v(p0)=$&vhalf fall=$&count td=$&tmeasure
let period_ps = 1e12*(last - first)/periods
let f_mhz = 1e6/period_ps

* bias over the same window
meas tran vbp_v avg v(vbp) from=$&first to=$&last
meas tran vbn_v avg v(vbn) from=$&first to=$&last

* p0's fall to the tap and to div, each from the fall just before
let tdiv = 0
let tfall = 0
let ttap = 0
meas tran tdiv when v(div)=$&vhalf rise=1 td=$&first
let back = tdiv - period_ps*1e-12
meas tran tfall when v(p0)=$&vhalf fall=1 td=$&back
meas tran ttap when v(tap)=$&vhalf rise=1 td=$&tfall
let p0_to_tap_ps = 1e12*(ttap - tfall)
let p0_to_div_ps = 1e12*(tdiv - tfall)
let tap_to_div_ps = 1e12*(tdiv - ttap)

echo "period_ps = $&period_ps"
echo "f_mhz = $&f_mhz"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "p0_to_tap_ps = $&p0_to_tap_ps"
echo "p0_to_div_ps = $&p0_to_div_ps"
echo "tap_to_div_ps = $&tap_to_div_ps"
rusage time
.endc
.end
