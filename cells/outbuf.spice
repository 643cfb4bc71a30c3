* NEMIL output buffer with 5-bit duty trim

* out is the complement of in. Trim code 0 gives the highest duty and 31 the
* lowest, with code 16 near 50 %. A high bit turns its pull-down leg on and its
* pull-up leg off, so one trim line serves both banks and no complement is made.
* The kit draws length and width mismatch once for each device, whatever its
* width and fingers. The PMOS that set an edge are limited by that length draw
* and are longer than minimum, the NMOS by their threshold and are sized by area.
.subckt outbuf vdd vss in trim0 trim1 trim2 trim3 trim4 out

* input inverter
xin_n a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ ring node load, the ring is sized for it
xin_p a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2:1 for mobility
cw_a a vss 1f $ 5 um

* edge restore
* The trim stage sees a sharp edge from here whatever the ring slew.
xsharp_n b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ sets the rising output edge, area for its threshold
xsharp_p b a vdd vdd sg13_lv_pmos w=2.4u l=0.16u ng=1 $ longer against length mismatch, small to spare node a
cw_b b vss 1f $ 5 um

* trimmed-edge stage
* The banks act as virtual rails sn and sp, held by the bank gate and channel
* capacitance. Each edge dumps charge on them, and the bank strength sets how
* far they move and so how much the next edge is starved. The two input devices
* are wide, so the rail sets the edge and their own threshold matters little.
xtrim_n c b sn vss sg13_lv_nmos w=3.5u l=0.15u ng=1 $ wide, so sn rather than its threshold sets the fall
xtrim_p c b sp vdd sg13_lv_pmos w=4.8u l=0.16u ng=1 $ same for sp, its gate is most of the load on b
cw_c c vss 1f $ 5 um

* pull-down bank
* Every leg is made of 0.15 um fingers because narrow PSP devices carry more
* current per width, and a single wide MSB leg would break monotonicity. The
* unit is two fingers, so the banks keep up with the wide trim stage and the
* large predriver gate.
xdn_base sn vdd vss vss sg13_lv_nmos w=4u l=4.5u ng=1 $ always on, sets the fall edge at code 0 and the range
xdn0 sn trim0 vss vss sg13_lv_nmos w=0.3u l=8u ng=2 $ unit leg, two fingers
xdn1 sn trim1 vss vss sg13_lv_nmos w=0.6u l=8u ng=4 $ 2 units
xdn2 sn trim2 vss vss sg13_lv_nmos w=1.2u l=8u ng=8 $ 4 units
xdn3 sn trim3 vss vss sg13_lv_nmos w=2.4u l=8u ng=16 $ 8 units
xdn4 sn trim4 vss vss sg13_lv_nmos w=4.8u l=8u ng=32 $ 16 units

* pull-up bank
xup_base sp vss vdd vdd sg13_lv_pmos w=5.5u l=1.2u ng=1 $ always on, sets the rise edge at code 31 and the range
xup0 sp trim0 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=2 $ unit leg, balances the pull-down unit
xup1 sp trim1 vdd vdd sg13_lv_pmos w=0.6u l=2u ng=4 $ 2 units
xup2 sp trim2 vdd vdd sg13_lv_pmos w=1.2u l=2u ng=8 $ 4 units
xup3 sp trim3 vdd vdd sg13_lv_pmos w=2.4u l=2u ng=16 $ 8 units
xup4 sp trim4 vdd vdd sg13_lv_pmos w=4.8u l=2u ng=32 $ 16 units

* predriver
xpre_n d c vss vss sg13_lv_nmos w=9.6u l=0.15u ng=4 $ area for its threshold on the slow rise of c, gate sets the trim range
xpre_p d c vdd vdd sg13_lv_pmos w=8u l=0.18u ng=4 $ ratio centres code 16 at 50 %, long against length mismatch
cw_d d vss 1f $ 5 um

* output driver
xdrv_n out d vss vss sg13_lv_nmos w=5.6u l=0.16u ng=4 $ 100 fF wire plus buf_4 in about 100 ps, wider for the spread of the falling edge
xdrv_p out d vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4 $ long against length mismatch, wide to match the fall
.ends outbuf
