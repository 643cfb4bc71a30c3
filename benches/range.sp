* NEMIL ring range bench: the slowest and the fastest setting alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ring.spice
.include ../cells/idac.spice
.include ../cells/outbuf.spice
.include ../cells/div8.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vsupply={vdd}
.csparam vs={vsupply}

* supplies, split so ring and idac current can be read apart
vring vdd_ring 0 pwl(0 {vsupply} 1 {vsupply})
vdac vdd_dac 0 pwl(0 {vsupply} 1 {vsupply})
vload vdd_load 0 {vsupply}

* codes, static levels through 1 kohm, stepped inside the tuning runs
vband0 band0_src 0 pwl(0 0 1 0)
vband1 band1_src 0 pwl(0 0 1 0)
vband2 band2_src 0 pwl(0 0 1 0)
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vcoarse0 coarse0_src 0 pwl(0 0 1 0)
vcoarse1 coarse1_src 0 pwl(0 0 1 0)
vcoarse2 coarse2_src 0 pwl(0 0 1 0)
vcoarse3 coarse3_src 0 pwl(0 0 1 0)
vcoarse4 coarse4_src 0 pwl(0 0 1 0)
vcoarse5 coarse5_src 0 pwl(0 0 1 0)
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rcoarse4 coarse4_src coarse4 1k
rcoarse5 coarse5_src coarse5 1k
vfine0 fine0_src 0 pwl(0 0 1 0)
vfine1 fine1_src 0 pwl(0 0 1 0)
vfine2 fine2_src 0 pwl(0 0 1 0)
vfine3 fine3_src 0 pwl(0 0 1 0)
vfine4 fine4_src 0 pwl(0 0 1 0)
vfine5 fine5_src 0 pwl(0 0 1 0)
vfine6 fine6_src 0 pwl(0 0 1 0)
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k
rfine3 fine3_src fine3 1k
rfine4 fine4_src fine4 1k
rfine5 fine5_src fine5 1k
rfine6 fine6_src fine6 1k

* injection held off, divider not armed, duty trim at 16
vinj inj_src 0 pwl(0 0 1 0)
rinj inj_src inj 1k
varm arm_src 0 0
rarm arm_src arm 1k
vtrimlow trim_low_src 0 0
vtrimhigh trim_high_src 0 {vsupply}
rtrimlow trim_low_src trim_low 1k
rtrimhigh trim_high_src trim_high 1k

* device under test
xdac vdd_dac 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn idac
xring vdd_ring 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring

* output buffers as in nemil_core, each driving 500 um of route and a kit buffer
xout0 vdd_load 0 p0 trim_low trim_low trim_low trim_low trim_high out0 outbuf
xout1 vdd_load 0 n1 trim_low trim_low trim_low trim_low trim_high out1 outbuf
xout2 vdd_load 0 p2 trim_low trim_low trim_low trim_low trim_high out2 outbuf
xout3 vdd_load 0 n3 trim_low trim_low trim_low trim_low trim_high out3 outbuf
xout4 vdd_load 0 n0 trim_low trim_low trim_low trim_low trim_high out4 outbuf
xout5 vdd_load 0 p1 trim_low trim_low trim_low trim_low trim_high out5 outbuf
xout6 vdd_load 0 n2 trim_low trim_low trim_low trim_low trim_high out6 outbuf
xout7 vdd_load 0 p3 trim_low trim_low trim_low trim_low trim_high out7 outbuf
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

* divider on the tap, free-running, with its state and div loads
xdiv vdd_load 0 tap inj arm div s0 s1 s2 s3 div8
xls0 ls0 s0 vdd_load 0 sg13g2_inv_1
xls1 ls1 s1 vdd_load 0 sg13g2_inv_1
xls2 ls2 s2 vdd_load 0 sg13g2_inv_1
xls3 ls3 s3 vdd_load 0 sg13g2_inv_1
cw_s0 s0 0 10f
cw_s1 s1 0 10f
cw_s2 s2 0 10f
cw_s3 s3 0 10f
xldg 0 div 0 0 sg13_lv_nmos w=2u l=0.13u
cw_div div 0 20f
xldl ldiv div vdd_load 0 sg13g2_inv_1

* latch holders on p0 and n0, off unless a start case turns them on
* They stay in every run so that every run sees the same node load.
vholdlow hold_low_src 0 pwl(0 0 1 0)
vholdhigh hold_high_src 0 pwl(0 {vsupply} 1 {vsupply})
rholdlow hold_low_src hold_low 1k
rholdhigh hold_high_src hold_high 1k
xholdp0n p0 hold_low 0 0 sg13_lv_nmos w=0.3u l=0.13u
xholdn0n n0 hold_low 0 0 sg13_lv_nmos w=0.3u l=0.13u
xholdp0p p0 hold_high vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u
xholdn0p n0 hold_high vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u

.control
set num_threads=1
option method=trap
option noinit
* The kit's PSP devices add no gmin, so the divider's dynamic nodes float at dc and the
* operating point does not converge. 10 Gohm on every node stands in for leakage.
option rshunt=1e10
let vh = vs/2

* The slowest setting (band 7, coarse 0, fine 0) and the fastest (band 0, coarse 63,
* fine 127), each in its own transient from the dc operating point with p0 and n0 held
* low until 0.1 ns, the start case that converges at every crossing. The bias starts
* settled at its code, so 10 ns cover the ring's start; four periods of p0 are read
* from there, as the ring bench reads its band points. 35 ns hold them down to 160 MHz.
let fmin_mhz = 0
let fmax_mhz = 0
let iring_min_ua = 0
let idac_min_ua = 0
let iring_max_ua = 0
let idac_max_ua = 0
let s = 0
while s < 2
  let band = 7
  let coarse = 0
  let fine = 0
  let tstop = 35n
  if s = 1
    let tstop = 20n
    let band = 0
    let coarse = 63
    let fine = 127
  end
  foreach k 0 1 2
    let val = vs*(floor(band/2^$k) - 2*floor(band/2^($k+1)))
    alter vband$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  alter vinj pwl = [ 0 $&vs 0.1n $&vs 0.12n 0 1 0 ]
  delete all
  destroy all
  save p0 vring#branch vdac#branch
  tran 10p $&tstop 0 25p
  meas tran tfirst when v(p0)=$&vh fall=1 td=10n
  meas tran tlast when v(p0)=$&vh fall=5 td=10n
  meas tran iring avg i(vring) from=$&tfirst to=$&tlast
  meas tran idac avg i(vdac) from=$&tfirst to=$&tlast
  let fmhz = 4e-6/(tlast - tfirst)
  let iring_ua = -1e6*iring
  let idac_ua = -1e6*idac
  echo "setting: band $&band coarse $&coarse fine $&fine f_mhz $&fmhz iring_ua $&iring_ua idac_ua $&idac_ua"
  if s = 0
    let fmin_mhz = fmhz
    let iring_min_ua = iring_ua
    let idac_min_ua = idac_ua
  else
    let fmax_mhz = fmhz
    let iring_max_ua = iring_ua
    let idac_max_ua = idac_ua
  end
  let s = s + 1
end
print fmin_mhz fmax_mhz
print iring_min_ua idac_min_ua iring_max_ua idac_max_ua
rusage time
.endc
.end
