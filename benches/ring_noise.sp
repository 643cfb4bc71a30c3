* NEMIL ring stage held at bias points along the cycle: device noise into p0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/idac.spice
.include ../cells/ring.spice
.include ../cells/outbuf.spice

* Codes and sweep. The noise bench sets these lines and the held levels below.
.param band=2 coarse=36 fine=64 trim=16
.param fstart=1k fstop=10g perdecade=10
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam perdecade={perdecade}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vcore vdd 0 {vdd}

* codes
vband0 band0 0 {vdd*bit(band, 0)}
vband1 band1 0 {vdd*bit(band, 1)}
vband2 band2 0 {vdd*bit(band, 2)}
vcoarse0 coarse0 0 {vdd*bit(coarse, 0)}
vcoarse1 coarse1 0 {vdd*bit(coarse, 1)}
vcoarse2 coarse2 0 {vdd*bit(coarse, 2)}
vcoarse3 coarse3 0 {vdd*bit(coarse, 3)}
vcoarse4 coarse4 0 {vdd*bit(coarse, 4)}
vcoarse5 coarse5 0 {vdd*bit(coarse, 5)}
vfine0 fine0 0 {vdd*bit(fine, 0)}
vfine1 fine1 0 {vdd*bit(fine, 1)}
vfine2 fine2 0 {vdd*bit(fine, 2)}
vfine3 fine3 0 {vdd*bit(fine, 3)}
vfine4 fine4 0 {vdd*bit(fine, 4)}
vfine5 fine5 0 {vdd*bit(fine, 5)}
vfine6 fine6 0 {vdd*bit(fine, 6)}
vtrim0 trim0 0 {vdd*bit(trim, 0)}
vtrim1 trim1 0 {vdd*bit(trim, 1)}
vtrim2 trim2 0 {vdd*bit(trim, 2)}
vtrim3 trim3 0 {vdd*bit(trim, 3)}
vtrim4 trim4 0 {vdd*bit(trim, 4)}

* bias
* The idac runs alone, its outputs free. Its noise reaches p0 through the
* header and footer transconductance at each point, read from the transfer
* of the held vbp and vbn to the current into p0.
xidac vdd 0 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 idac_vbp idac_vbn idac

* stage 3, whose outputs are n0 and p0 through the twist
xstage vdd 0 vbp vbn p3 n3 n0 p0 ring_stage

* real loads of n0 and p0, injection switch off
xloadp0 vdd 0 p0 0 band0 band1 band2 dummyp0 ring_load
xloadn0 vdd 0 n0 0 band0 band1 band2 dummyn0 ring_load
xdummyp0 dummyp0 0 cap_cmim w=3u l=3u
xdummyn0 dummyn0 0 cap_cmim w=3u l=3u
xout0 vdd 0 p0 trim0 trim1 trim2 trim3 trim4 out0 outbuf
xout4 vdd 0 n0 trim0 trim1 trim2 trim3 trim4 out4 outbuf
cw_out0 out0 0 100f
cw_out4 out4 0 100f

* held nodes
* ngspice takes only a node voltage as the output of a noise analysis. The
* source holding p0 carries the short-circuit noise current of everything on
* the node, and hsense turns it into a voltage at 1 V per A, so the densities
* read in A^2/Hz. The current of vp0 is positive into p0 from the circuit.
vp3 p3 0 0 ac 1
vn3 n3 0 0
vn0 n0 0 0
vp0 p0 0 0
vvbp vbp 0 0
vvbn vbn 0 0
hsense sense 0 vp0 1

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* held levels, one entry a bias point
setplot const
compose held_p3 values 0
compose held_n3 values 0
compose held_n0 values 0
compose held_p0 values 0
compose held_vbp values 0
compose held_vbn values 0

* The last argument of each noise line (one point a summary) makes ngspice
* list every device's contribution. A noise run leaves its integrated plot
* current, so setplot goes back to the densities before they are written.

* idac noise on vbp, on vbn and on their difference, which gives the sign
* of each device's share on vbn against vbp
noise v(idac_vbp) vp3 dec $&const.perdecade $&const.fstart $&const.fstop 1
setplot previous
write idac_vbp.raw
noise v(idac_vbn) vp3 dec $&const.perdecade $&const.fstart $&const.fstop 1
setplot previous
write idac_vbn.raw
noise v(idac_vbp, idac_vbn) vp3 dec $&const.perdecade $&const.fstart $&const.fstop 1
setplot previous
write idac_diff.raw
op
let level = v(idac_vbp)
echo "idac_vbp_v = $&level"
let level = v(idac_vbn)
echo "idac_vbn_v = $&level"

* one noise run a point, densities of every device into p0, and the
* transfer of vbp and vbn to the current into p0
foreach k 0
  let level = const.held_p3[$k]
  alter vp3 dc = $&level
  echo "held_p3_$k = $&level"
  let level = const.held_n3[$k]
  alter vn3 dc = $&level
  echo "held_n3_$k = $&level"
  let level = const.held_n0[$k]
  alter vn0 dc = $&level
  echo "held_n0_$k = $&level"
  let level = const.held_p0[$k]
  alter vp0 dc = $&level
  echo "held_p0_$k = $&level"
  let level = const.held_vbp[$k]
  alter vvbp dc = $&level
  echo "held_vbp_$k = $&level"
  let level = const.held_vbn[$k]
  alter vvbn dc = $&level
  echo "held_vbn_$k = $&level"
  tf i(vp0) vvbp
  echo "gbp_$k = $&transfer_function"
  tf i(vp0) vvbn
  echo "gbn_$k = $&transfer_function"
  noise v(sense) vp3 dec $&const.perdecade $&const.fstart $&const.fstop 1
  setplot previous
  write ring_noise_{$k}.raw
end
rusage time
.endc
.end
