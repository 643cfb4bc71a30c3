* NEMIL ring bias DAC, rppd-referenced, Iout = Iunit x (Nbase + coarse + fine/32), Nbase near 100 at typical

* Every coarse and base source is built from one unit finger (sg13_lv_nmos w=1u l=4u per
* finger) mirrored from the unit diode, so the weights are exact finger counts.
* vbp is the diode the ring headers mirror (ring header w=20.8u l=0.26u ng=8 is 5.2x xvbp).
* vbn is the diode the ring footers mirror (ring footer w=10.4u l=0.26u ng=4 is 5.2x xvbn).
.subckt idac vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vbp vbn
* reference, constant-gm loop
* The loop current rises with temperature and with low-resistance passives.
* Three identical loops share ref, loop and degen. Each carries Iref, so the operating point
* is that of one loop, and the bias lines settle three times faster.
xref1 ref ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ small gate area so the loop settles fast, Iref near 8 uA
xref2 ref ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ same as xref1
xref3 ref ref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ same as xref1
xloop1 loop ref degen vss sg13_lv_nmos w=16u l=1u ng=8 $ 4x xref1, sets the gm loop gain
xloop2 loop ref degen vss sg13_lv_nmos w=16u l=1u ng=8 $ same as xloop1
xloop3 loop ref degen vss sg13_lv_nmos w=16u l=1u ng=8 $ same as xloop1
xres1 degen vss vss rppd w=1u l=38u $ about 10 kohm, sets Iref near 8 uA
xres2 degen vss vss rppd w=1u l=38u $ same as xres1
xres3 degen vss vss rppd w=1u l=38u $ same as xres1
xloopdiode1 loop loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ short, the loop node carries the whole unit mirror
xloopdiode2 loop loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ same as xloopdiode1
xloopdiode3 loop loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ same as xloopdiode1
xloopmirror1 ref loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ 1:1 with xloopdiode1
xloopmirror2 ref loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ same as xloopmirror1
xloopmirror3 ref loop vdd vdd sg13_lv_pmos w=2u l=1u ng=2 $ same as xloopmirror1
xleak1 ref vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ always-on leak of about 0.5 uA, removes the zero-current state
xleak2 ref vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ same as xleak1
xleak3 ref vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ same as xleak1

* start-up
* sense follows the supply ramp through xsensecap and is held high by xsenseup until the
* unit line carries current. While it is high, xkick pulls the loop gates and xkickfine the
* fine mirror gates down. Once the unit line is up, sense sits near 20 mV and senseb at vdd,
* and only the current of xsenseup is left.
* Each pull-down has a PMOS in series whose gate goes to vdd once started. A lone NMOS at
* 20 mV gate leaked 60 nA at ff and 125 C, which moved Iout by 0.1 %.
xsenseup sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ about 0.5 uA, the only current left once started
xsensecap vdd sense cap_cmim w=4u l=4u $ 24 fF, holds sense above the inverter threshold through the ramp
xsensedown sense unit vss vss sg13_lv_nmos w=4u l=4u ng=4 $ 4 units, releases sense at about a quarter of Iunit
xsenseinvn senseb sense vss vss sg13_lv_nmos w=1u l=0.13u $ strong pull-down, senseb falls once sense passes about 0.35 V
xsenseinvp senseb sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ weak pull-up
xkickswitch loop senseb kick vdd sg13_lv_pmos w=2u l=0.13u $ off with 0.6 V of reverse gate drive once started
xkick kick sense vss vss sg13_lv_nmos w=1u l=0.5u $ tens of uA at full sense, weaker pulls overshoot less but start late
xkickfineswitch fsrc senseb kickfine vdd sg13_lv_pmos w=1u l=0.13u $ same as xkickswitch
xkickfine kickfine sense vss vss sg13_lv_nmos w=0.3u l=1u $ lifts fref within the start window, it would take 80 ns on 2 uA at ss and -40 C
xkickvtswitch vty senseb kickvt vdd sg13_lv_pmos w=1u l=0.13u $ same as xkickswitch
xkickvt kickvt sense vss vss sg13_lv_nmos w=1u l=0.5u $ pulls the threshold loop's mirror gates down, so that loop starts with the unit line

* unit gate line
* The cells hang on their own diode at 12x Iref instead of on ref. Switching kicks
* then recover with the diode's gm in a few ns and never reach the gm loop.
xunitmirror1 unit loop vdd vdd sg13_lv_pmos w=7.93u l=1u ng=8 $ 4x xloopdiode1, width trimmed to the l=2u mirror it replaces
xunitmirror2 unit loop vdd vdd sg13_lv_pmos w=7.93u l=1u ng=8 $ same as xunitmirror1
xunitmirror3 unit loop vdd vdd sg13_lv_pmos w=7.93u l=1u ng=8 $ same as xunitmirror1
xunit1 unit unit vss vss sg13_lv_nmos w=64u l=4u ng=64 $ 192 unit fingers at 12x Iref, so Iunit = Iref/16
xunit2 unit unit vss vss sg13_lv_nmos w=64u l=4u ng=64 $ same as xunit1, the diode current sets how fast the line settles
xunit3 unit unit vss vss sg13_lv_nmos w=64u l=4u ng=64 $ same as xunit1

* base current, always on
* Part of the base runs from a threshold reference, Vgs(xvt1)/R(xvtr). Its current falls with
* temperature and moves little with the supply and the process. Against the gm loop's current,
* which rises with temperature, it keeps the slowest setting under 400 MHz at ff and 125 C and
* the fastest over 600 MHz at ss and -40 C.
xvtr vtg vss vss rppd w=0.5u l=20u $ about 10 kohm, about 31 uA at typical with 0.31 V across it
xvt1 vtx vtg vss vss sg13_lv_nmos w=32u l=2u ng=16 $ sets Vgs near threshold, large gate for little flicker
xvt2 vty vtx vtg vss sg13_lv_nmos w=16u l=1u ng=8 $ follower that holds vtg at Vgs(xvt1)
xvtp vty vty vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ diode of the loop's mirror, short so that vty settles in about a ns
xvtm vtx vty vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ 1:1 with xvtp, feeds xvt1
xvtleak vtx vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ always-on leak of about 0.5 uA, removes the zero-current state
xvto bref vty vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ 1:1 copy of the loop current into the trim diode
xbref1 bref bref vss vss sg13_lv_nmos w=16u l=4u ng=16 $ same finger as the units
xbref2 bref bref vss vss sg13_lv_nmos w=16u l=4u ng=16 $ 64 fingers carry the copy
xbref3 bref bref vss vss sg13_lv_nmos w=16u l=4u ng=16 $ same as xbref1
xbref4 bref bref vss vss sg13_lv_nmos w=16u l=4u ng=16 $ same as xbref1
xbase vbp unit vss vss sg13_lv_nmos w=38u l=4u ng=38 $ 38 units, 5 of them for what xfm takes from vbp at fine 0
xbasetrim vbp bref vss vss sg13_lv_nmos w=71u l=4u ng=71 $ about 70 units, 36.8 uA at typical, 40 to 41 uA at -40 C and 27 to 31 uA at 125 C over ss to ff

* unary coarse cells, 8 units each
* Each cell conducts when coarse[5:3] >= k. The thermometer decode is the series and
* parallel switch network in the cell's own path, which avoids a logic decoder.
* Every cell steers its current between vbp and the dump diode through a PMOS network
* that is the dual of the NMOS one. The source stays in saturation, so a code step does
* not kick the unit gate line.
xu1 u1 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu1a vbp coarse5 u1 vss sg13_lv_nmos w=2u l=0.13u $ switch, wide so three in series drop under 10 mV
xu1b vbp coarse4 u1 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu1c vbp coarse3 u1 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu1d u1 coarse5 u1p vdd sg13_lv_pmos w=2u l=0.13u $ dump path, dual of the switch network
xu1e u1p coarse4 u1q vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu1f u1q coarse3 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu2 u2 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu2a vbp coarse5 u2 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu2b vbp coarse4 u2 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu2d u2 coarse5 u2p vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu2e u2p coarse4 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu3 u3 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu3a vbp coarse5 u3 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu3b vbp coarse4 u3s vss sg13_lv_nmos w=2u l=0.13u $ switch
xu3c u3s coarse3 u3 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu3d u3 coarse5 u3p vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu3e u3p coarse4 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu3f u3p coarse3 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu4 u4 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu4a vbp coarse5 u4 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu4d u4 coarse5 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu5 u5 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu5a vbp coarse5 u5s vss sg13_lv_nmos w=2u l=0.13u $ switch
xu5b u5s coarse4 u5 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu5c u5s coarse3 u5 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu5d u5 coarse5 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu5e u5 coarse4 u5p vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu5f u5p coarse3 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu6 u6 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu6a vbp coarse5 u6s vss sg13_lv_nmos w=2u l=0.13u $ switch
xu6b u6s coarse4 u6 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu6d u6 coarse5 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu6e u6 coarse4 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

xu7 u7 unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units
xu7a vbp coarse5 u7s vss sg13_lv_nmos w=2u l=0.13u $ switch
xu7b u7s coarse4 u7t vss sg13_lv_nmos w=2u l=0.13u $ switch
xu7c u7t coarse3 u7 vss sg13_lv_nmos w=2u l=0.13u $ switch
xu7d u7 coarse5 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu7e u7 coarse4 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump
xu7f u7 coarse3 dump vdd sg13_lv_pmos w=2u l=0.13u $ dump

* binary coarse cells
xc2 c2 unit vss vss sg13_lv_nmos w=4u l=4u ng=4 $ 4 units
xc2s vbp coarse2 c2 vss sg13_lv_nmos w=0.5u l=0.13u $ switch
xc2d c2 coarse2 dump vdd sg13_lv_pmos w=1u l=0.13u $ dump
xc1 c1 unit vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 2 units
xc1s vbp coarse1 c1 vss sg13_lv_nmos w=0.5u l=0.13u $ switch
xc1d c1 coarse1 dump vdd sg13_lv_pmos w=1u l=0.13u $ dump
xc0 c0 unit vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 1 unit
xc0s vbp coarse0 c0 vss sg13_lv_nmos w=0.5u l=0.13u $ switch
xc0d c0 coarse0 dump vdd sg13_lv_pmos w=1u l=0.13u $ dump

* fine reference
* Four identical chains of eight units each feed fcas and fref. The fine cells mirror fref
* through cascodes on fcas, so every cell sits at the drain voltage of its diode and the fine
* weights are finger counts at every corner.
xfsrc1 fsrc unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ 8 units, so the fine cells carry 8 times their share of Iout
xfsrc2 fsrc unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ same as xfsrc1
xfsrc3 fsrc unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ same as xfsrc1
xfsrc4 fsrc unit vss vss sg13_lv_nmos w=8u l=4u ng=8 $ same as xfsrc1
xfdiode1 fsrc fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ PMOS mirror
xfdiode2 fsrc fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfdiode1
xfdiode3 fsrc fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfdiode1
xfdiode4 fsrc fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfdiode1
xfmirror1 fcas fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ 1:1 with xfdiode1
xfmirror2 fcas fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfmirror1
xfmirror3 fcas fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfmirror1
xfmirror4 fcas fsrc vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as xfmirror1
xfcas1 fcas fcas fref vss sg13_lv_nmos w=12.25u l=0.5u ng=35 $ cascode diode, one finger over each xfref1 finger
xfcas2 fcas fcas fref vss sg13_lv_nmos w=12.25u l=0.5u ng=35 $ same as xfcas1
xfcas3 fcas fcas fref vss sg13_lv_nmos w=12.25u l=0.5u ng=35 $ same as xfcas1
xfcas4 fcas fcas fref vss sg13_lv_nmos w=12.25u l=0.5u ng=35 $ same as xfcas1
xfref1 fref fref vss vss sg13_lv_nmos w=12.25u l=1.4u ng=35 $ 140 fingers, so one finger is 8 fine LSB, because the chains carry about 10 % over their 32 units
xfref2 fref fref vss vss sg13_lv_nmos w=12.25u l=1.4u ng=35 $ same as xfref1
xfref3 fref fref vss vss sg13_lv_nmos w=12.25u l=1.4u ng=35 $ same as xfref1
xfref4 fref fref vss vss sg13_lv_nmos w=12.25u l=1.4u ng=35 $ same as xfref1

* fine bits 6 to 0
* Each cell steers its current between fsum and fdump, two matched diodes that the ring never
* sees. xfm feeds an eighth of fsum's current into vbp, so xvbp carries that much less. A
* bit that switches moves its charge into fsum, and only an eighth of it reaches vbp.
xf6 fc6 fref vss vss sg13_lv_nmos w=22.4u l=1.4u ng=64 $ 64 fine LSB
xf6c f6 fcas fc6 vss sg13_lv_nmos w=22.4u l=0.5u ng=64 $ cascode, same finger density as xfcas1
xf6i fineb6 fine6 vss vss sg13_lv_nmos w=0.15u l=0.13u $ local inverter for the fsum switch
xf6j fineb6 fine6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ local inverter
xf6s fsum fineb6 f6 vss sg13_lv_nmos w=2.4u l=0.13u $ to fsum while the bit is low, width with the bit from bit 3 on so that every cascode keeps its headroom
xf6d fdump fine6 f6 vss sg13_lv_nmos w=2.4u l=0.13u $ to fdump while the bit is high, same as xf6s
xf5 fc5 fref vss vss sg13_lv_nmos w=11.2u l=1.4u ng=32 $ 32 fine LSB
xf5c f5 fcas fc5 vss sg13_lv_nmos w=11.2u l=0.5u ng=32 $ cascode
xf5i fineb5 fine5 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf5j fineb5 fine5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf5s fsum fineb5 f5 vss sg13_lv_nmos w=1.2u l=0.13u $ switch
xf5d fdump fine5 f5 vss sg13_lv_nmos w=1.2u l=0.13u $ switch
xf4 fc4 fref vss vss sg13_lv_nmos w=5.6u l=1.4u ng=16 $ 16 fine LSB
xf4c f4 fcas fc4 vss sg13_lv_nmos w=5.6u l=0.5u ng=16 $ cascode
xf4i fineb4 fine4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf4j fineb4 fine4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf4s fsum fineb4 f4 vss sg13_lv_nmos w=0.6u l=0.13u $ switch
xf4d fdump fine4 f4 vss sg13_lv_nmos w=0.6u l=0.13u $ switch
xf3 fc3 fref vss vss sg13_lv_nmos w=2.8u l=1.4u ng=8 $ 8 fine LSB
xf3c f3 fcas fc3 vss sg13_lv_nmos w=2.8u l=0.5u ng=8 $ cascode
xf3i fineb3 fine3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf3j fineb3 fine3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf3s fsum fineb3 f3 vss sg13_lv_nmos w=0.3u l=0.13u $ switch
xf3d fdump fine3 f3 vss sg13_lv_nmos w=0.3u l=0.13u $ switch
xf2 fc2 fref vss vss sg13_lv_nmos w=1.4u l=1.4u ng=4 $ 4 fine LSB
xf2c f2 fcas fc2 vss sg13_lv_nmos w=1.4u l=0.5u ng=4 $ cascode
xf2i fineb2 fine2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf2j fineb2 fine2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf2s fsum fineb2 f2 vss sg13_lv_nmos w=0.15u l=0.13u $ switch, minimum
xf2d fdump fine2 f2 vss sg13_lv_nmos w=0.15u l=0.13u $ switch
xf1 fc1 fref vss vss sg13_lv_nmos w=0.7u l=1.4u ng=2 $ 2 fine LSB
xf1c f1 fcas fc1 vss sg13_lv_nmos w=0.7u l=0.5u ng=2 $ cascode
xf1i fineb1 fine1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf1j fineb1 fine1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf1s fsum fineb1 f1 vss sg13_lv_nmos w=0.15u l=0.13u $ switch, minimum
xf1d fdump fine1 f1 vss sg13_lv_nmos w=0.15u l=0.13u $ switch
xf0 fc0 fref vss vss sg13_lv_nmos w=0.35u l=1.4u ng=1 $ 1 fine LSB
xf0c f0 fcas fc0 vss sg13_lv_nmos w=0.35u l=0.5u ng=1 $ cascode
xf0i fineb0 fine0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xf0j fineb0 fine0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ inverter
xf0s fsum fineb0 f0 vss sg13_lv_nmos w=0.15u l=0.13u $ switch, minimum
xf0d fdump fine0 f0 vss sg13_lv_nmos w=0.15u l=0.13u $ switch

* fine pedestal and sum
* 32 fingers on each side keep fsum and fdump carrying current at every code, so they stay
* within about 0.2 V of each other and settle in about a ns. xbase makes up for what xfm takes.
xfped1 fcp1 fref vss vss sg13_lv_nmos w=11.2u l=1.4u ng=32 $ 32 fingers into fsum
xfped1c fsum fcas fcp1 vss sg13_lv_nmos w=11.2u l=0.5u ng=32 $ cascode
xfped2 fcp2 fref vss vss sg13_lv_nmos w=11.2u l=1.4u ng=32 $ 32 fingers into fdump
xfped2c fdump fcas fcp2 vss sg13_lv_nmos w=11.2u l=0.5u ng=32 $ cascode
xfsum fsum fsum vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ carries the low bits and the pedestal, 5 to 22 uA at typical
xfdump fdump fdump vdd vdd sg13_lv_pmos w=8u l=1u ng=8 $ same as xfsum, carries the high bits and the pedestal
xfm vbp fsum vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ one finger of xfsum, so vbp sees an eighth of fsum

* dump diode of the coarse cells
xdump dump dump vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ same as xvbp

* output references
xvbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ carries Iout, ring headers are 5.2x
xmirror vbn vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ 1:1 copy of Iout into xvbn
xvbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.26u ng=1 $ carries Iout, ring footers are 5.2x

* decoupling
xcvbp vbp vdd cap_cmim w=26u l=26u $ 1 pF, keeps header gates quiet, tau near 2 ns
xcvbn vbn vss cap_cmim w=26u l=26u $ 1 pF, same for footer gates

* bias routes to the four ring stages
cw_vbp vbp vss 40f $ 200 um, 50 um to the ring and 150 um along its stages
cw_vbn vbn vss 40f $ 200 um, same route as vbp
.ends idac
