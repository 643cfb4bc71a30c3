* NEMIL ring impulse sensitivity: small charge kicks into p0 of the free-running ring
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/div8.spice
.include ../cells/outbuf.spice
.include ../cells/bbpd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The circuit is that of loop_response.sp, injection parked low, with a current source
* that pushes charge into p0. The kick measure sets these lines.
.param band=2 coarse=40 fine=78 trim=16
.param tlimited=3n tfree=24n tsettle=36n periods=2 tstop=400n tmax=10p target_ps=1667.4
.param kicks=32 halves=4 gap=2 dq_fc=2 kick_sigma_ps=10
* The kick phases, as shares of the period after p0's fall, are the list on the
* compose line below, which the kick measure writes.
.csparam tlimited={tlimited}
.csparam tfree={tfree}
.csparam tsettle={tsettle}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam target={target_ps*1e-12}
.csparam kicks={kicks}
.csparam halves={halves}
.csparam gap={gap}
.csparam dq={dq_fc*1e-15}
.csparam sigma={kick_sigma_ps*1e-12}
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
vfine0 fine0_src 0 pwl(0 {vdd*bit(fine, 0)} 1 {vdd*bit(fine, 0)})
vfine1 fine1_src 0 pwl(0 {vdd*bit(fine, 1)} 1 {vdd*bit(fine, 1)})
vfine2 fine2_src 0 pwl(0 {vdd*bit(fine, 2)} 1 {vdd*bit(fine, 2)})
vfine3 fine3_src 0 pwl(0 {vdd*bit(fine, 3)} 1 {vdd*bit(fine, 3)})
vfine4 fine4_src 0 pwl(0 {vdd*bit(fine, 4)} 1 {vdd*bit(fine, 4)})
vfine5 fine5_src 0 pwl(0 {vdd*bit(fine, 5)} 1 {vdd*bit(fine, 5)})
vfine6 fine6_src 0 pwl(0 {vdd*bit(fine, 6)} 1 {vdd*bit(fine, 6)})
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

* injection through the driver the ring bench uses, parked until the run places a pulse
vinj inj_src 0 pulse(0 {vdd} 1 30p 30p 70p 1)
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

* charge kick into p0, a gaussian parked far after the run until the run places one
* ngspice keeps no breakpoints at the corners of a pulse altered during the run, so
* a pulse shorter than a few steps would deliver a charge that depends on where the
* steps fall. A gaussian of sigma at least the step limit is integrated exactly on
* any steps. Its centre (ns) and amplitude (mA) are the levels of two sources.
vkickat kickat 0 1e6
vkicklevel kicklevel 0 0
bkick 0 p0 i = 1e-3*v(kicklevel)*exp(-0.5*((time - 1e-9*v(kickat))/(kick_sigma_ps*1e-12))^2)

.control
set num_threads=1
option method=trap

* free period once the bias has settled with the ring running, for placing the kicks
* The start from the operating point keeps the step limit, and the settle after it
* runs on the truncation error alone (nostepsizelimit) up to tfree, which carries the
* bias and the band plates in 40 % of the steps. ngspice takes the limit (here the
* print step, as no limit is given) up again when the paused run resumes. The period
* then creeps by about 0.005 ps for 10 ns, so the limit comes back 12 ns before the
* kicks.
let count = periods + 1
let tnext = tsettle + (periods + 1.5)*target
save p0 tap p3 n3 n0 vbp vbn
stop when time > $&tlimited
tran $&tmax $&tstop
set nostepsizelimit
delete all
stop when time > $&tfree
resume
unset nostepsizelimit
delete all
stop when time > $&tnext
resume
let first = 0
let last = 0
meas tran first when v(p0)=$&vhalf fall=1 td=$&tsettle
meas tran last when v(p0)=$&vhalf fall=$&count td=$&tsettle
let period = (last - first)/periods
let period_ps = 1e12*period
echo "period_ps = $&period_ps"
rusage time

* kicks
* Each kick is placed against the natural fall predicted from the last fall read, at
* least gap periods after the kick before it, so that a whole cycle of p0 and tap
* edges lies between gap - 1 periods after a kick and the next kick. The run stops
* gap - 0.5 periods after each kick. The shift printed here is a rough one, from the
* last fall before the stop, and only picks the phases of the half kicks. The bench
* reads the shifts from the waves.
compose shares values 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875
let total = kicks + halves
let tkick = 0
let rough = vector(kicks)
let picked = vector(halves)
let width = sqrt(2*pi)*sigma
echo "kick,centre_s,charge_c,sigma_s" > isf_kicks.csv
let j = 0
while j < total
  if j < kicks
    let share = shares[j]
    let charge = dq
  else
    let share = picked[j - kicks]
    let charge = dq/2
  end
  let level = 1e3*charge/width
  let timeline = time
  let now = timeline[length(timeline) - 1]
  let lastfall = 0
  meas tran lastfall when v(p0)=$&vhalf fall=last
  let natural = lastfall + period
  let tcentre = natural + share*period
  while (tcentre - 6*sigma < now) | (tcentre < tkick + gap*period)
    let natural = natural + period
    let tcentre = tcentre + period
  end
  let at_ns = 1e9*tcentre
  alter vkickat dc = $&at_ns
  alter vkicklevel dc = $&level
  let tkick = tcentre
  let tnext = tcentre + (gap - 0.5)*period
  delete all
  stop when time > $&tnext
  resume
  let tread = 0
  meas tran tread when v(p0)=$&vhalf fall=last
  let turns = floor((tread - natural)/period + 0.5)
  let advance = natural + turns*period - tread
  if j < kicks
    let rough[j] = advance
  end
  let advance_ps = 1e12*advance
  echo "kick $&j: share $&share advance_ps $&advance_ps"
  echo "$&j,$&tcentre,$&charge,$&sigma" >> isf_kicks.csv

  * half kicks at the phases of the largest shifts
  if j = kicks - 1
    let size = abs(rough)
    let h = 0
    while h < halves
      let best = 0
      let top = -1
      let k = 0
      while k < kicks
        if size[k] > top
          let top = size[k]
          let best = k
        end
        let k = k + 1
      end
      let picked[h] = shares[best]
      let size[best] = -1
      let h = h + 1
    end
  end
  let j = j + 1
end

* the last kick's reading
let tnext = tkick + (gap + 0.5)*period
delete all
stop when time > $&tnext
resume
wrdata isf_kicks.txt v(p0) v(tap) v(p3) v(n3) v(n0) v(vbp) v(vbn)
echo "kick_count = $&total"
rusage time
.endc
.end
