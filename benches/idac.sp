* NEMIL idac bench: start-up from the supply ramp with the ring as load, dead state, dc transfer
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/outbuf.spice
.include ../cells/div8.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The middle case is a mid-range code. Code 0 and full scale bracket the codes
* of every corner, so the bench runs all three at any corner.
.param vsupply={vdd}
.param tramp=20n tsettle=200n tlsb=50n
.param band=2 coarse=37 fine=53
.csparam vs={vsupply}
.csparam tramp={tramp}
.csparam tsettle={tsettle}
.csparam tlsb={tlsb}
.csparam midcoarse={coarse}
.csparam midfine={fine}

* supplies ramp from 0, split so the idac current can be read apart
vdac vdd_dac 0 pwl(0 0 {tramp} {vsupply})
vring vdd_ring 0 pwl(0 0 {tramp} {vsupply})
vload vdd_load 0 pwl(0 0 {tramp} {vsupply})

* codes through 1 kohm
vband0 band0_src 0 pwl(0 0 {tramp} {vsupply*(band-2*floor(band/2))})
vband1 band1_src 0 pwl(0 0 {tramp} {vsupply*(floor(band/2)-2*floor(band/4))})
vband2 band2_src 0 pwl(0 0 {tramp} {vsupply*(floor(band/4)-2*floor(band/8))})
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

* injection and divider arm held low, buffer trim at 16
vlow low_src 0 0
rinj low_src inj 1k
rarm low_src arm 1k
rtrim0 low_src trim0 1k
rtrim1 low_src trim1 1k
rtrim2 low_src trim2 1k
rtrim3 low_src trim3 1k
vtrim4 trim4_src 0 pwl(0 0 {tramp} {vsupply})
rtrim4 trim4_src trim4 1k

* device under test and its load
xdac vdd_dac 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn idac
xring vdd_ring 0 inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap ring

* ring loads as in the core
xout0 vdd_load 0 p0 trim0 trim1 trim2 trim3 trim4 out0 outbuf
xout1 vdd_load 0 n1 trim0 trim1 trim2 trim3 trim4 out1 outbuf
xout2 vdd_load 0 p2 trim0 trim1 trim2 trim3 trim4 out2 outbuf
xout3 vdd_load 0 n3 trim0 trim1 trim2 trim3 trim4 out3 outbuf
xout4 vdd_load 0 n0 trim0 trim1 trim2 trim3 trim4 out4 outbuf
xout5 vdd_load 0 p1 trim0 trim1 trim2 trim3 trim4 out5 outbuf
xout6 vdd_load 0 n2 trim0 trim1 trim2 trim3 trim4 out6 outbuf
xout7 vdd_load 0 p3 trim0 trim1 trim2 trim3 trim4 out7 outbuf
xdiv8 vdd_load 0 tap inj arm div s0 s1 s2 s3 div8

* dead reference for the uic runs, ignored without uic
cdeadloop xdac.loop 0 1f ic={vsupply}
cdeadfsrc xdac.fsrc 0 1f ic={vsupply}
cdeadvbp vbp 0 1f ic={vsupply}

* output loads: 500 um of route (100 fF) and one kit buffer each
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

.control
set num_threads=1
option method=trap
let vh = vs/2
let tstep = tramp + tsettle
let tstop = tstep + tlsb

let casecoarse = vector(3)
let casefine = vector(3)
compose casecoarse values 0 $&midcoarse 63
compose casefine values 0 $&midfine 127
let casestart = vector(3)
let casedrift = vector(3)
let caseunit = vector(3)
let vbp_settled_v = 0
let vbn_settled_v = 0
let fine_lsb_vbp_uv = 0
let fine_lsb_vbn_uv = 0
let ring_mhz = 0
let idac_supply_ua = 0
let startup_residual_ua = 0
let kick_leak_na = 0

let case = 0
while case < 3
  let coarse = casecoarse[case]
  let fine = casefine[case]

  * codes rise with the supply, fine moves one LSB at tstep
  let nextfine = fine + 1
  if fine = 127
    let nextfine = 126
  end
  let tedge = tstep + 50p
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 0 $&tramp $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    let nextval = vs*(floor(nextfine/2^$k) - 2*floor(nextfine/2^($k+1)))
    alter vfine$k pwl = [ 0 0 $&tramp $&val $&tstep $&val $&tedge $&nextval 1 $&nextval ]
  end
  save all @n.xdac.xsenseup.nsg13_lv_pmos[ids] @n.xdac.xkick.nsg13_lv_nmos[ids] @n.xdac.xkickfine.nsg13_lv_nmos[ids]
  tran 10p $&tstop 0 25p

  * settled values over ten ring periods before the step and at the end
  let tlate = tstep - 40n
  meas tran tset1 when v(p0)=$&vh fall=1 td=$&tlate
  meas tran tset11 when v(p0)=$&vh fall=11 td=$&tlate
  let period = (tset11 - tset1)/10
  meas tran vbpset avg v(vbp) from=$&tset1 to=$&tset11
  meas tran vbnset avg v(vbn) from=$&tset1 to=$&tset11
  meas tran unitset avg v(xdac.unit) from=$&tset1 to=$&tset11
  let caseunit[case] = unitset
  let tlast = tstop - 10*period
  meas tran vbplast avg v(vbp) from=$&tlast to=$&tstop
  meas tran vbnlast avg v(vbn) from=$&tlast to=$&tstop
  let lsbvbp = abs(vbplast - vbpset)
  let lsbvbn = abs(vbnlast - vbnset)

  * drift check over ten periods ending 10 ns before the settled window
  let tearly = tset1 - 10n - 10*period
  let tearly2 = tearly + 10*period
  meas tran vbpearly avg v(vbp) from=$&tearly to=$&tearly2
  meas tran vbnearly avg v(vbn) from=$&tearly to=$&tearly2
  let driftp = abs(vbpearly - vbpset)/lsbvbp
  let driftn = abs(vbnearly - vbnset)/lsbvbn
  let drift = driftp
  if driftn > drift
    let drift = driftn
  end

  * The ripple at the ring frequency is far above one LSB, so each node is
  * averaged over windows of one settled ring period, counted back from tset1.
  let settled = tramp
  let tright = tset1
  while tright > tramp
    let tleft = tright - period
    meas tran windowvbp avg v(vbp) from=$&tleft to=$&tright
    meas tran windowvbn avg v(vbn) from=$&tleft to=$&tright
    if abs(windowvbp - vbpset) > lsbvbp
      let settled = tright
      break
    end
    if abs(windowvbn - vbnset) > lsbvbn
      let settled = tright
      break
    end
    let tright = tleft
  end
  let start = 1e9*(settled - tramp)
  if drift > 0.5
    let start = 1e9*tsettle
  end
  if tset11 > tstep
    let start = 1e9*tsettle
  end
  let casestart[case] = start
  let casedrift[case] = drift
  let lsbp = 1e6*lsbvbp
  let lsbn = 1e6*lsbvbn
  let mhz = 1e-6/period
  echo "case $&case: coarse $&coarse fine $&fine start_ns $&start drift_lsb $&drift ring_mhz $&mhz"
  echo "case $&case: vbp $&vbpset vbn $&vbnset lsb_vbp_uv $&lsbp lsb_vbn_uv $&lsbn"

  if case = 1
    let vbp_settled_v = vbpset
    let vbn_settled_v = vbnset
    let fine_lsb_vbp_uv = lsbp
    let fine_lsb_vbn_uv = lsbn
    let ring_mhz = mhz
    meas tran idacua avg i(vdac) from=$&tset1 to=$&tset11
    let idac_supply_ua = -1e6*idacua

    * start-up current left in the settled state
    meas tran senseua avg @n.xdac.xsenseup.nsg13_lv_pmos[ids] from=$&tset1 to=$&tset11
    meas tran kickna avg @n.xdac.xkick.nsg13_lv_nmos[ids] from=$&tset1 to=$&tset11
    meas tran kickfinena avg @n.xdac.xkickfine.nsg13_lv_nmos[ids] from=$&tset1 to=$&tset11
    let startup_residual_ua = 1e6*senseua
    let kick_leak_na = 1e9*(abs(kickna) + abs(kickfinena))
  end
  destroy all
  let case = case + 1
end

* dead state
* Each code starts again with the supply already up and the reference held dead by the
* initial conditions below, so only the sense path can start it. The ring and its loads
* stay unpowered, which keeps these runs short, and the codes only steer cell drains, so
* the three codes stand for all of them. A code counts as dead when the unit line has not
* come within 5 % of its settled value by the end of the run.
alter vring pwl = [ 0 0 1 0 ]
alter vload pwl = [ 0 0 1 0 ]
alter vdac pwl = [ 0 $&vs 1 $&vs ]
let deadstop = 150n
let casewake = vector(3)
let dead_codes = 0
let case = 0
while case < 3
  let coarse = casecoarse[case]
  let fine = casefine[case]
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  tran 10p $&deadstop 0 100p uic
  let unitlive = 0.95*caseunit[case]
  let wake_time = -1
  meas tran wake_time when v(xdac.unit)=$&unitlive rise=1
  if wake_time < 0
    let dead_codes = dead_codes + 1
    let wake = 1e9*deadstop
  else
    let wake = 1e9*wake_time
  end
  let casewake[case] = wake
  echo "dead state, case $&case: coarse $&coarse fine $&fine wake_ns $&wake"
  destroy all
  let case = case + 1
end
let dead_wake_ns = vecmax(casewake)

* transfer at dc, ring still unpowered
* The kit's PSP devices add no gmin, and the unpowered ring's nodes float at dc, so the
* operating point failed at ss and -40 C. 10 Gohm on every node stands in for leakage.
option rshunt=1e10
* Each coarse step is compared with fine bit 5 (32 fine LSB) at the same coarse code,
* which is what a handover at that code replaces.
let dcbase = vector(64)
let dchalf = vector(64)
let dcfine = vector(130)
foreach k 0 1 2 3 4 6
  alter vfine$k pwl = [ 0 0 1 0 ]
end
let c = 0
while c < 64
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(c/2^$k) - 2*floor(c/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  alter vfine5 pwl = [ 0 0 1 0 ]
  op
  let dcbase[c] = @n.xdac.xvbp.nsg13_lv_pmos[ids]
  destroy all
  alter vfine5 pwl = [ 0 $&vs 1 $&vs ]
  op
  let dchalf[c] = @n.xdac.xvbp.nsg13_lv_pmos[ids]
  destroy all
  let c = c + 1
end
alter vfine5 pwl = [ 0 0 1 0 ]

* fine sweep at coarse 0, where the LSB is largest, then the top end at coarse 63
let f = 0
while f < 130
  let coarse = 0
  let fine = f
  if f > 127
    let coarse = 63
    let fine = 127*(f - 128)
  end
  foreach k 0 1 2 3 4 5
    let val = vs*(floor(coarse/2^$k) - 2*floor(coarse/2^($k+1)))
    alter vcoarse$k pwl = [ 0 $&val 1 $&val ]
  end
  foreach k 0 1 2 3 4 5 6
    let val = vs*(floor(fine/2^$k) - 2*floor(fine/2^($k+1)))
    alter vfine$k pwl = [ 0 $&val 1 $&val ]
  end
  op
  let dcfine[f] = @n.xdac.xvbp.nsg13_lv_pmos[ids]
  destroy all
  let f = f + 1
end

let coarse_monotonic = 1
let step_error_lsb = 0
let c = 0
while c < 63
  if dcbase[c+1] <= dcbase[c]
    let coarse_monotonic = 0
  end
  let err = 32*((dcbase[c+1] - dcbase[c])/(dchalf[c] - dcbase[c]) - 1)
  if abs(err) > abs(step_error_lsb)
    let step_error_lsb = err
  end
  let c = c + 1
end
let lsb = (dcfine[127] - dcfine[0])/127
let fine_monotonic = 1
let fine_dnl_lsb = 0
let f = 0
while f < 127
  let dnl = (dcfine[f+1] - dcfine[f])/lsb - 1
  if dnl <= -1
    let fine_monotonic = 0
  end
  if abs(dnl) > abs(fine_dnl_lsb)
    let fine_dnl_lsb = dnl
  end
  let f = f + 1
end
let fine_lsb_low_pct = 100*lsb/dcfine[0]
let fine_lsb_high_pct = 100*(dcfine[129] - dcfine[128])/127/dcfine[129]
let fine_range_coarse = 63*(dcfine[127] - dcfine[0])/(dcbase[63] - dcbase[0])
let iout_min_ua = 1e6*dcbase[0]
let iout_max_ua = 1e6*dcfine[129]

let start_ns = vecmax(casestart)
let start_code0_ns = casestart[0]
let start_mid_ns = casestart[1]
let start_full_ns = casestart[2]
let drift_lsb = vecmax(casedrift)
echo "start_ns = $&start_ns"
echo "start_code0_ns = $&start_code0_ns"
echo "start_mid_ns = $&start_mid_ns"
echo "start_full_ns = $&start_full_ns"
echo "drift_lsb = $&drift_lsb"
echo "vbp_settled_v = $&vbp_settled_v"
echo "vbn_settled_v = $&vbn_settled_v"
echo "fine_lsb_vbp_uv = $&fine_lsb_vbp_uv"
echo "fine_lsb_vbn_uv = $&fine_lsb_vbn_uv"
echo "ring_mhz = $&ring_mhz"
echo "idac_supply_ua = $&idac_supply_ua"
echo "startup_residual_ua = $&startup_residual_ua"
echo "kick_leak_na = $&kick_leak_na"
echo "dead_codes = $&dead_codes"
echo "dead_wake_ns = $&dead_wake_ns"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"
echo "coarse_monotonic = $&coarse_monotonic"
echo "fine_monotonic = $&fine_monotonic"
echo "step_error_lsb = $&step_error_lsb"
echo "fine_dnl_lsb = $&fine_dnl_lsb"
echo "fine_lsb_low_pct = $&fine_lsb_low_pct"
echo "fine_lsb_high_pct = $&fine_lsb_high_pct"
echo "fine_range_coarse = $&fine_range_coarse"
rusage time
.endc
.end
