* NEMIL ring oscillator, four pseudo-differential stages, eight phases at 45 degrees

* Stage: two starved inverters and a cross-coupled keeper pair.
* Header and footer are scaled copies of the idac references. The header mirrors
* the idac vbp diode xvbp (sg13_lv_pmos w=4u l=0.26u ng=2) and the footer mirrors
* the idac vbn diode xvbn (sg13_lv_nmos w=2u l=0.26u ng=1), both at 5.2x.
.subckt ring_stage vdd vss vbp vbn inp inn outp outn
* starving
xhead top vbp vdd vdd sg13_lv_pmos w=20.8u l=0.26u ng=8 $ 5.2x xvbp, up from 4.4x to keep the fastest band at slow with the weaker pull-up
xfoot bot vbn vss vss sg13_lv_nmos w=10.4u l=0.26u ng=4 $ 5.2x xvbn, same

* main inverters
* Minimum length here because 0.26u left the fastest band near 560 MHz at slow.
* The starving devices carry the 2x length for flicker instead.
xpp outp inp top vdd sg13_lv_pmos w=5.28u l=0.13u ng=4 $ 1.6:1 over xpn, weaker so the switch pulls p0 down against it at slow
xpn outp inp bot vss sg13_lv_nmos w=3.3u l=0.13u ng=3 $ drive well above the starved current, so the idac current sets the speed
xnp outn inn top vdd sg13_lv_pmos w=5.28u l=0.13u ng=4 $ equal to xpp
xnn outn inn bot vss sg13_lv_nmos w=3.3u l=0.13u ng=3 $ equal to xpn

* keepers
* With p(i) = n(i) the eight inverters form one even loop. Keepers of a third of the main
* size left that latch stable at tt. At half size it is an unstable dc solution at every corner,
* also in the mismatch samples run, but with little margin where p(i) = n(i) is high and the
* main PMOS fights the keeper NMOS. With that NMOS a fifth narrower, 8 of 24 samples held.
xkpp outp outn top vdd sg13_lv_pmos w=2.64u l=0.13u ng=2 $ half of xpp, the keeper that holds p0 high against the switch
xkpn outp outn bot vss sg13_lv_nmos w=1.65u l=0.13u ng=2 $ half of xpn, two fingers for less drain on the node
xknp outn outp top vdd sg13_lv_pmos w=2.64u l=0.13u ng=2 $ equal to xkpp
xknn outn outp bot vss sg13_lv_nmos w=1.65u l=0.13u ng=2 $ equal to xkpn

* virtual rails
cw_top top vss 3f $ 15 um header strap
cw_bot bot vss 3f $ 15 um footer strap
.ends ring_stage

* Node load, the same on all eight nodes
.subckt ring_load vdd vss node switch band0 band1 band2 tapout
* band bank, a high bit switches its capacitor in
xc0 node b0 cap_cmim w=2.65u l=2.65u $ 10.5 fF unit, first band step near 1.2
xc1 node b1 cap_cmim w=3.75u l=3.75u $ 2x unit area
xc2 node b2 cap_cmim w=5.3u l=5.3u $ 4x unit area
xs0 b0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2 $ Ron far below 1/(wC) of the unit, two fingers around one drain cut the junction on the plate by 40 %
xs1 b1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ 2x bit 0
xs2 b2 band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 4x bit 0

* plate ties
* An off plate has no dc path of its own. Each PMOS joins it to its node whenever the node
* is above |Vtp|, so the capacitor stays near 0 V and the plate follows the node from a few
* tens of mV to the supply, with no junction on it forward biased. The gate is the band
* bit, which turns the tie off while the switch holds the plate at vss.
xt0 node band0 b0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, 0.25 to 0.4 fF on the node over the swing
xt1 node band1 b1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ same as xt0
xt2 node band2 b2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ same as xt0

* injection switch on p0, dummy elsewhere
xinj node switch vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ sized for one stable zero and 0.5 % of pull at slow, ng=4 for low drain cap

* tap inverter
xtp tapout node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives about 20 fF of divider clock
xtn tapout node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2:1 for mobility

cw_node node vss 6f $ 30 um node route
.ends ring_load

.subckt ring vdd vss inj vbp vbn band0 band1 band2 p0 p1 p2 p3 n0 n1 n2 n3 tap
* stages, twist from stage 3 back to stage 0
xstage0 vdd vss vbp vbn p0 n0 p1 n1 ring_stage
xstage1 vdd vss vbp vbn p1 n1 p2 n2 ring_stage
xstage2 vdd vss vbp vbn p2 n2 p3 n3 ring_stage
xstage3 vdd vss vbp vbn p3 n3 n0 p0 ring_stage

* node loads, injection on p0, divider tap on p2
xloadp0 vdd vss p0 inj band0 band1 band2 dummyp0 ring_load
xloadp1 vdd vss p1 vss band0 band1 band2 dummyp1 ring_load
xloadp2 vdd vss p2 vss band0 band1 band2 tap ring_load
xloadp3 vdd vss p3 vss band0 band1 band2 dummyp3 ring_load
xloadn0 vdd vss n0 vss band0 band1 band2 dummyn0 ring_load
xloadn1 vdd vss n1 vss band0 band1 band2 dummyn1 ring_load
xloadn2 vdd vss n2 vss band0 band1 band2 dummyn2 ring_load
xloadn3 vdd vss n3 vss band0 band1 band2 dummyn3 ring_load

* dummy tap loads
xdummyp0 dummyp0 vss cap_cmim w=3u l=3u $ 14 fF, like 3 um of divider gate plus 10 fF wire
xdummyp1 dummyp1 vss cap_cmim w=3u l=3u $ same as xdummyp0
xdummyp3 dummyp3 vss cap_cmim w=3u l=3u $ same as xdummyp0
xdummyn0 dummyn0 vss cap_cmim w=3u l=3u $ same as xdummyp0
xdummyn1 dummyn1 vss cap_cmim w=3u l=3u $ same as xdummyp0
xdummyn2 dummyn2 vss cap_cmim w=3u l=3u $ same as xdummyp0
xdummyn3 dummyn3 vss cap_cmim w=3u l=3u $ same as xdummyp0
.ends ring
