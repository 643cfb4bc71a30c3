* NEMIL reference pulse generator

.subckt pulsegen vdd vss ref inj_en dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 inj ref_pd ref_clk

* input buffer
XNin refb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ drives every branch and the flop clocks
XPin refb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
Ccw_refb refb vss 6f $ cw_refb, 30 um

* reference clock for the logic
XNclk ref_clk refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ buf_1 plus 20 fF in about 40 ps
XPclk ref_clk refb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
Ccw_ref_clk ref_clk vss 20f $ cw_ref_clk, 100 um to the logic

* pulse leading edge
* The width is the trailing delay less this one, transistors only, so no
* passive corner can cut it. XNlead2 is weak and a little long, which makes
* this path spread more over process and supply than the trailing one, and
* the difference spreads about 1.55 from fast to slow where an inverter
* chain spreads 2. Both paths use twice the widths the delays need, which
* cuts the mismatch of the width by a third.
XNlead1 lead1 refb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives the weak stage only
XPlead1 lead1 refb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the NMOS
XNlead2 lead2 lead1 vss vss sg13_lv_nmos w=0.3u l=0.22u ng=1 $ weak, its length sets the spread of the path
XPlead2 lead2 lead1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ resets the node
XNlead3 lead3 lead2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ low trip point on the slow fall
XPlead3 lead3 lead2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ weak against XNlead3

* gating
XNgate1 lead4 lead3 gate1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack
XNgate2 gate1 enable vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack
XPgate1 lead4 lead3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as the stack
XPgate2 lead4 enable vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ holds lead low while gated
XNlead5 lead5 lead4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ taper
XPlead5 lead5 lead4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XNlead6 lead6 lead5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ taper
XPlead6 lead6 lead5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XNlead lead lead6 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ sharp edge into 12 um of former gate
XPlead lead lead6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS

* pulse trailing edge
* Stacked inverters loaded by gate capacitors spread the least of the
* inverter delays we tried. XCtrail1 and XCtrail2 set the width.
XNtrail1a trail1 refb trail1n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack
XNtrail1b trail1n refb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack
XPtrail1a trail1 refb trail1p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ twice the NMOS
XPtrail1b trail1p refb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ twice the NMOS
XCtrail1 vss trail1 vss vss sg13_lv_nmos w=1.3u l=1u ng=1 $ gate capacitor, sets the width
XNtrail2a trail2 trail1 trail2n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as XNtrail1a
XNtrail2b trail2n trail1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as XNtrail1b
XPtrail2a trail2 trail1 trail2p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ as XPtrail1a
XPtrail2b trail2p trail1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ as XPtrail1b
XCtrail2 vss trail2 vss vss sg13_lv_nmos w=1.3u l=1u ng=1 $ as XCtrail1
XNtrail3 trail3 trail2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ restores the edge
XPtrail3 trail3 trail2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ twice the NMOS
XNtrail4 trail4 trail3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XNlead5
XPtrail4 trail4 trail3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XNtrail5 trail5 trail4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XNlead6
XPtrail5 trail5 trail4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XNtrail trail trail5 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as XNlead
XPtrail trail trail5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS

* pulse former
* The injection switch, whose drain falls under the pulse, is a heavy load
* for a 100 ps pulse. Smaller former and driver stages left runt pulses at
* slow, so both are sized for full swing there.
XNa1 injb lead na1 vss sg13_lv_nmos w=6u l=0.13u ng=4 $ two-high stack into 18 um of driver gate
XNa2 na1 trail vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ two-high stack
XPa1 injb lead vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ holds inj low between pulses
XPa2 injb trail vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ ends the pulse
XNout inj injb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ ring injection switch, divider input, 50 um
XPout inj injb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ twice the NMOS
Ccw_inj inj vss 10f $ cw_inj, 50 um to the ring and the divider

* enable retiming on the falling reference edge
* Master open while ref is high, slave open while ref is low, so the enable
* changes only after a falling edge and a pulse is never cut.
* The pass gates take both clock phases from their own inverters and never
* load refb. Their gate charge follows the latched enable, and on refb it
* made ref_pd 0.6 ps early on every gated edge.
XNck clk refb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ four gate loads
XPck clk refb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNckb clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two gate loads
XPckb clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNm1 inj_en clk master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ overdrives the keeper
XPm1 inj_en clkb master vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNm2 master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the slave gate
XPm2 master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNm3 master master_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel
XPm3 master master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel
XNs1 master_b clkb slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ overdrives the keeper
XPs1 master_b clk slave vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNs2 enable slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gate of the leading path
XPs2 enable slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XNs3 slave enable vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel
XPs3 slave enable vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel
Ccw_enable enable vss 4f $ cw_enable, 20 um

* fixed delay, 6 stages of about 60 ps at tt
* With seven stages the loop bench put the divided edge 54 ps before trim
* code 0 at slow and at code 135 at fast, so one stage went: the loop bench
* now plans dly at 87, 26 and 194 at tt, slow and fast (600 MHz).
* Add or drop stages here to move ref_pd against inj, the trim is unaffected.
Xfix1 vdd vss refb fix1 pulsegen_stage
Xfix2 vdd vss fix1 fix2 pulsegen_stage
Xfix3 vdd vss fix2 fix3 pulsegen_stage
Xfix4 vdd vss fix3 fix4 pulsegen_stage
Xfix5 vdd vss fix4 fix5 pulsegen_stage
Xfix6 vdd vss fix5 fixed pulsegen_stage

* trim driver
* The pre-driver keeps the driver's input edge short against the smallest
* bank time constant, otherwise the low codes get larger steps than the high.
* Only the rising edge at trim is timed, so the PMOS carries the width.
XNtp1 taper fixed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ taper to the pre-driver
XPtp1 taper fixed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
XNtp2 tgate taper vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ fast fall at the driver gate
XPtp2 tgate taper vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ rise is not timed
XPtd tdrv tgate vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 $ on-resistance well below XRt
XNtd tdrv tgate vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ empties the bank within the shortest low phase
XRt tdrv trim vss rppd w=1u l=2.2u $ sets the LSB with the unit capacitor
Ccw_trim trim vss 10f $ cw_trim, 50 um along the bank
* The fixed load keeps even code 0 well into the RC regime, which flattens
* the trim curve at the low codes.
XCfix trim vss cap_cmim w=14u l=14u $ 296 fF, about 128 units

* binary capacitor bank
* Every switch is 0.3 um fingers in proportion to its capacitor, so each
* bit sees the same switch time constant. The capacitors are sized with
* their perimeter so that each bit is exactly twice the one below at tt.
XC0 trim bit0 cap_cmim w=1.2u l=1.2u $ unit, 2.35 fF
XC1 trim bit1 cap_cmim w=1.7u l=1.737u $ 2 units
XC2 trim bit2 cap_cmim w=2.4u l=2.504u $ 4 units
XC3 trim bit3 cap_cmim w=3.4u l=3.58u $ 8 units
XC4 trim bit4 cap_cmim w=4.8u l=5.116u $ 16 units
XC5 trim bit5 cap_cmim w=6.8u l=7.268u $ 32 units
XC6 trim bit6 cap_cmim w=9.6u l=10.315u $ 64 units less 0.17 for switch junctions
XC7 trim bit7 cap_cmim w=13.6u l=14.595u $ 128 units less 0.45 for switch junctions
XS0 bit0 dly0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 1 finger
XS1 bit1 dly1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ 2 fingers
XS2 bit2 dly2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 $ 4 fingers
XS3 bit3 dly3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ 8 fingers
XS4 bit4 dly4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 $ 16 fingers
XS5 bit5 dly5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32 $ 32 fingers
XS6 bit6 dly6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64 $ 64 fingers
XS7 bit7 dly7 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=128 $ 128 fingers

* detector reference output
* The receiver trips low on the bank ramp, where the ramp is steep, and drives
* a light load. A slow receiver here adds a delay that grows with the square
* root of the bank time constant and bends the trim curve.
XNrx rx trim vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong pull-down gives a low trip point
XPrx rx trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak, sets the low trip point
XNbf1 bf1 rx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on the receiver
XPbf1 bf1 rx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XNbf2 bf2 bf1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ taper to the output driver
XPbf2 bf2 bf1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XNpd ref_pd bf2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ detector input plus 20 fF
XPpd ref_pd bf2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the NMOS
Ccw_ref_pd ref_pd vss 20f $ cw_ref_pd, 100 um to the detector

.ends pulsegen

* one fixed delay stage, two inverters
.subckt pulsegen_stage vdd vss a y
XN1 mid a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small first inverter
XP1 mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
XN2 y mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives the next stage or the taper
XP2 y mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the NMOS
.ends pulsegen_stage
