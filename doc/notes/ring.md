# Ring oscillator

The ring is four current-starved pseudo-differential stages. Each stage holds two inverters (p side and n side) and a cross-coupled keeper pair, all on a shared header and footer. Stage i drives p(i+1) from p(i) and n(i+1) from n(i). Stage 3 closes the loop with a twist (p3 drives n0, n3 drives p0), so the eight nodes sit 45 degrees apart. With p0 falling at 0 degrees, p1 rises at 45 and p2 falls at 90 degrees.

The header (sg13_lv_pmos w=17.6u l=0.26u) and the footer (sg13_lv_nmos w=8.8u l=0.26u) are 4.4x copies of the idac reference diodes `xvbp` and `xvbn`. The starving devices carry twice the minimum length for flicker noise. The switching inverters run at minimum length, because at 0.26u the fastest band reached only about 560 MHz at slow even unstarved. The keepers are half the size of the main inverters (see Start-up).

Every node carries the same load: a 3-bit binary cap_cmim bank (10.5, 21 and 42 fF) switched to vss by NMOS, a PMOS tie on each bottom plate (see Band plates), one NMOS switch to vss, one tap inverter and a 30 um wire estimate. The switch on p0 is the injection switch (gate `inj`). The other seven have their gates on vss. The tap inverter on p2 drives `tap`, the divider clock, which rises 90 degrees after the injected falling edge of p0. The other seven taps drive a 14 fF cap_cmim that stands in for the divider input and its wire.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| inj | in | injection pulse, high pulls p0 low |
| vbp, vbn | in | header and footer gates from idac |
| band0..band2 | in | binary band code, high switches a capacitor in, band 0 is the fastest |
| p0..p3, n0..n3 | out | the eight phases, each loaded by one output buffer outside |
| tap | out | divider clock from p2 |

## Band plates

A capacitor whose bit is low has its bottom plate (`b0`, `b1`, `b2` inside each `ring_load`) cut off from vss by its switch. Left floating, that plate followed the node through the capacitor, swung below ground, and its switch's drain junction conducted on the negative peaks, so the plate charged up over hundreds of nanoseconds and the free period crept (Phase spacing bench, Sequence). Each plate now has a minimum PMOS tie (w=0.15u, l=0.13u) to its own node, with the band bit on its gate and its well on vdd. While the bit is low the tie conducts whenever the node is above |Vtp|, so it holds the capacitor near 0 V once a cycle, near the top of the swing. The plate then follows the node from a few tens of millivolts to the supply, and neither the switch's n+ junction nor the tie's p+ junction is forward biased. The path runs to the node, not to a fixed level, so it cannot take the capacitor back in, whatever its resistance at the ring frequency. While the bit is high the tie's gate is at vdd and it is off, with the switch holding the plate at vss.

The tie figures come from a deck holding the tie alone. The plate figures come from hand runs of the ring bench's circuit at coarse 32, fine 64, over 50 to 60 ns after a start from the operating point (nodes p0, p1, n2 and n3, bands 0, 3, 4 and 6). All are schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| tie resistance with node and plate at the supply, kohm | 7.4 | 11.4 | 4.9 |
| tie resistance with node and plate at half supply, kohm | 80 | 199 | 28 |
| tie resistance with node and plate at a third of the supply, Mohm | 14 | 20 | 2 |
| tie capacitance on the node and plate together at 600 MHz, fF | 0.25 to 0.39 | 0.26 to 0.40 | 0.25 to 0.39 |
| tie leakage, bit high, node at the supply, plate at 0 V, pA | 1.9 | 16 | 1.6 |
| off plate, lowest, V | 0.030 | 0.026 | 0.036 |
| off plate, highest, V (node highest) | 1.214 (1.215) | 1.154 (1.155) | 1.273 (1.274) |
| off plate minus its node, mV | -5 to +46 | -4 to +43 | -6 to +48 |

The three ties of a node add 0.75 to 1.2 fF to it over the swing. Two fingers on each band switch, around one drain on the plate, cut the switch's plate junction by about 40 % and pay that back. Band 0 at coarse 63, fine 127 at slow, read over four periods 25 ns after a start from the operating point (hand runs of the ring bench's circuit):

| Band bank at slow | Band 0 top, MHz |
|---|---|
| before: one-finger switches, floating plates | 691.3 |
| one-finger switches with ties | 683.0 |
| two-finger switches, floating plates | 702.2 |
| two-finger switches with ties (this cell) | 692.7 |

So the ties alone cost 8.3 to 9.5 MHz of the fastest band at slow, and the bank as built gains 1.4 MHz over the one with floating plates. In the ring bench at slow the fastest band reads 691.15 MHz with floating plates and 692.91 MHz with the ties (+1.76 MHz). The earlier bench gave 691.0 MHz with floating plates.

The plan had a MOS element of 0.3 to 1 Mohm from every plate to a shared, decoupled mid-supply level. A plate swings by the full supply, so it stays between ground and the supply only if its mean sits within a few tens of millivolts of half the swing at every corner. A small MOS element to a fixed level conducts far more on one peak than on the other, and its resistance moves by an order of magnitude between slow and fast. A PMOS of w=0.15u, l=1u from each plate to an ideal half-supply source, gate on the band bit, left the plates between -0.36 and +0.82 V at tt and cost 8 MHz of band 0 there, about as much as the ties. The tie to the node needs no bias and no decoupling, and it holds the plate inside the rails at every corner, so we kept it.

### Creep

The ring bench measures the creep in band 0, where all 24 plates are off, at band 0's code for 600 MHz. It starts the ring from the dc operating point and compares eight free periods of p0 after 50 ns with eight after 400 ns, with a 25 ps step limit. `creep_ps` is the magnitude (row `ring_creep`, at most 0.5 ps), and `creep_signed_ps` is negative when the ring speeds up. At fast, band 0 is above 600 MHz even at coarse 0, fine 0, so the run is made there. The cell with floating plates was run through the same bench by hand.

| Creep (schematic, ring bench) | tt | slow | fast |
|---|---|---|---|
| band 0 code (coarse, fine) and frequency, after | 0, 30, 600.0 MHz | 23, 81, 600.0 MHz | 0, 0, 708.2 MHz |
| band 0 code and frequency, before | 0, 28, 599.7 MHz | 23, 96, 600.2 MHz | 0, 0, 709.0 MHz |
| before (floating plates), ps | -8.24 | -12.57 | -5.41 |
| after (ties), ps | +0.09 | +0.01 | +0.21 |

## Start-up

With p(i) = n(i) the eight inverters form one even loop, which has latched states besides the oscillation. In a latch p0, n0, p2 and n2 sit at one level and the other four nodes at the other, and with p0 low the injection switch can do nothing. The keepers work against such a state, because each pair wants its p and n nodes apart. With keepers a third of the main inverters the latch held at tt (p0 = 0.217 V, p1 = 0.97 V, no movement in 40 ns through an injection pulse and a 20 fC push). At half size the latch is still a dc solution at slow (the dc operating point lands in it at some codes, with p0 = n0 at 0.25 V or 0.88 V), but it is unstable. Any difference between p and n grows, the pairs split and the ring oscillates. We kept the keepers at half size, because stronger keepers slow the ring and weaken the injection.

The ring bench checks start-up in six runs at every corner, at the 600 MHz code and at the slowest setting (band 7, coarse 0, fine 0). Case 0 starts from the dc operating point with no `.ic`. Cases 1 and 2 hold p0 and n0 low or high through small bench transistors (NMOS w=0.3u, PMOS w=0.6u) until 0.1 ns, which puts the ring into either latch, and then release them. The ring counts as started from the first swing of p0 through 10 % and 90 % of the supply after which every swing is full and regular to the end of the run. `start_ns` is the worst of the six and must stay below 10 ns (row `ring_start`). The slowest setting was the worst case in every run, because the split grows at a rate set by the stage current and the node capacitance.

| Start, ns (schematic, ring bench) | tt | slow | fast |
|---|---|---|---|
| 600 MHz code, cases 0 / 1 / 2 | 2.29 / 2.56 / 2.08 | 2.51 / 2.20 / 2.20 | 2.07 / 2.36 / 2.34 |
| band 7, coarse 0, fine 0, cases 0 / 1 / 2 | 4.15 / 4.64 / 4.68 | 6.07 / 6.08 / 6.12 | 3.29 / 5.12 / 4.02 |
| `start_ns` | 4.68 | 6.12 | 5.12 |
| `start_ns` of the cell before the plate ties | 4.68 | 6.23 | 5.10 |

The same six cases were run by hand at the crossings, with the tt 600 MHz code (band 1, coarse 29, fine 25) and the slowest setting, from a copy of the ring bench's circuit. These runs were made before the plate ties and have not been repeated.

| Crossing | Worst start, ns | Case |
|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | 8.65 | slowest setting, dc operating point |
| ss, 1.14 V, 125 C, passives bcs | 5.49 | slowest setting, dc operating point |
| ff, 1.26 V, -40 C, passives wcs | 6.22 | slowest setting, p0 and n0 held low |
| ff, 1.14 V, 125 C, passives bcs | not measured | the dc operating point of the first case did not converge (see Open points) |

Note that a start from the dc operating point or from a held latch is seeded in simulation only by the small differences between the nodes' loads (p2 drives the divider, the other taps a capacitor) and by numerical error. In silicon, noise and mismatch give a larger seed, so these times are pessimistic.

## Tuning

A band is chosen by the capacitor code and the frequency inside a band by the idac current. The figures below come from the schematic with wire estimates, in the ring bench (`benches/ring.sp`), with the idac in the loop and the codes driven through 1 kohm. Every node drives the real output buffer (`outbuf` at trim 16) with 100 fF of route and an sg13g2_buf_4 on its output, and `tap` drives the real `div8`, free-running, with its state and `div` outputs loaded as in the core.

Each cell below gives the figure before and after the plate ties. Before is the cell with floating plates in the earlier ring bench (CI run on a clean clone). After is the cell with the ties in the present bench (`signoff sim signoff/nemil.toml ring --corner C`, one thread). CPU is ngspice's total analysis time.

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin_mhz (band 7, coarse 0, fine 0) | 271.1 / 271.1 | 221.8 / 222.2 | 348.0 / 347.5 |
| fmax_mhz (band 0, coarse 63, fine 127) | 811.2 / 812.1 | 691.0 / 692.9 | 962.3 / 961.8 |
| fmax / fmin | 2.99 / 3.00 | 3.12 / 3.12 | 2.77 / 2.77 |
| band_overlap_pct | 52.4 / 52.5 | 42.4 / 42.2 | 58.0 / 58.3 |
| current tuning of the worst band (`tuning_min_pct`), % | 36.3 / 36.2 | 33.1 / 32.8 | 35.9 / 35.8 |
| code600 band, coarse, fine | 1, 28, 57 / 1, 27, 87 | 0, 24, 57 / 0, 23, 81 | 3, 37, 79 / 3, 37, 85 |
| coarse LSB at 600 MHz, % | 0.471 / 0.468 | 0.450 / 0.451 | 0.431 / 0.429 |
| fine LSB at 600 MHz, % | 0.0144 / 0.0145 | 0.0134 / 0.0135 | 0.0142 / 0.0142 |
| worst phase spacing error at 600 MHz, degrees | -0.16 / +0.18 | -0.19 / +0.20 | -0.14 / -0.10 |
| ring supply at 600 MHz, uA | 554 / 553 | 458 / 458 | 710 / 710 |
| idac supply at 600 MHz, uA | 345 / 345 | 341 / 340 | 382 / 382 |
| `start_ns` | 4.68 / 4.68 | 6.23 / 6.12 | 5.10 / 5.12 |
| `creep_ps` | not measured / 0.09 | not measured / 0.01 | not measured / 0.21 |
| CPU time of the bench, s | 1112 / 437 | 895 / 439 | 1241 / 492 |

The cell with floating plates was also run through the present bench by hand, which separates the bench's share of the changes from the cell's. It gave fmin 271.9, 222.8 and 348.4 MHz, fmax 811.4, 691.15 and 962.5 MHz, fmax / fmin 2.98, 3.10 and 2.76, overlap 52.3, 41.9 and 57.9 %, worst current tuning 36.0, 32.6 and 35.7 %, and start 4.68, 6.23 and 5.10 ns at tt, slow and fast, in 420, 412 and 478 s. The present bench reads the band ends 0.1 to 0.5 % higher than the earlier one did (see Ring bench), and the lower ends most, so the worst current tuning comes out about 0.4 points lower. The ties and the two-finger switches then move every figure by less than 0.3 %.

`code600` is the slowest band that reaches 600 MHz at coarse 55, fine 64, which is the rule of the loop's band search and places 600 MHz at the highest coarse code not above 55. `ring_tuning.csv` holds every point the bench measured. `python3 -m nemil.ringplot` (`make ring`) draws the points at fine 64, which are now only those at coarse 55 of the bands searched. The plot in `doc/img` comes from the earlier bench's full grid.

### Ring bench

The bench steps the codes inside a transient and pauses it at each step (`stop when time` and `resume`), instead of starting a new run for every point. Three transients start from the dc operating point with a 25 ps step limit:

1. Band 0 at coarse 63, fine 127, read over four periods from 10 ns, then bands 1 to 7, each read from 2 ns after its band step. The bench then steps to coarse 55, fine 64 and reads, from 20 ns on, the bands from the slowest one that reaches 600 MHz at its top towards band 0, until one reaches 600 MHz (the code600 band), and band 0.
2. Band 7 at coarse 0, fine 0 from 10 ns, then bands 6 to 0 in the same way.
3. In the code600 band, fine 127 and then fine 0 at the coarse code where the quadratic through the band's three points (bottom, coarse 55, top) puts 600 MHz. Fine for 600 MHz is interpolated between them, which also gives the fine LSB. Then the 600 MHz code (frequency, supply currents, spacing of the eight falling edges), and coarse 4 above and 4 below it (coarse LSB). Each is read over eight periods (one cycle of the divider) 20 ns after its step. If 600 MHz falls outside the two fine points, the pair is measured once more at the coarse code that the interpolation gives.

A band step leaves the idac current alone, and the frequency settles within 2 ns (at tt the readings 1 ns and 12 ns after a band step differed by 0.013 % or less). A code step moves the bias. At tt, slow and fast a step of 57 fine LSB or of 4 or 8 coarse LSB came within 0.01 % of the reading 5 ns later in 20 ns. An upward step of 127 fine LSB was still 0.014 % short at tt and 0.024 % at slow, so the bench reads fine 127 before fine 0. The first point of each transient, 10 ns after the start from the operating point, reads 0.01 % (band 7, bottom) and 0.02 % (band 0, top) above the value at 40 ns at tt. The earlier bench started every point from a latch and read it 10 ns later, which was 0.1 to 0.5 % low. For band 7 at its bottom at tt it gave 270.4 MHz with the present cell, against 271.1 MHz at 40 ns from the operating point.

Then come the creep run (416 ns), the six start runs and the idac settling runs of the earlier bench, unchanged. At tt the three tuning transients took about 185 s, the creep run 173 s, the start runs 69 s and the idac settling 17 s (a development run of the same sequence). The earlier bench's dc sweep of 128 idac codes (90 s at tt), its supply-ramp run (127 s) and its grid of five coarse codes at fine 64 in every band (40 runs, about 430 s) are gone (times from a hand run of the earlier bench at tt), and with them `idac_step_error_lsb`, `iout_min_ua`, `iout_max_ua`, `startup_bias_ns` and `startup_f_mhz`. The idac bench measures the coarse step error and the bias start at every corner, and no row or document used the others. The bench's time limit is 30 minutes, more than three times the 492 s of fast.

## Injection and lag

The figures in this section come from the cell before the plate ties.

`benches/ring_phase.sp` finds the corner's 600 MHz code by a short search of its own and drops one 100 ps pulse through an sg13g2_buf_4 onto `inj`, at 24 phases across the cycle and at 16 more on the tail of p0's fall. It compares p0 and `tap` edges eight cycles later with a free-running run. The loads are those of the ring bench. CI runs it at tt among the review decks (`make review`).

The pulse can only pull p0 down. A pulse shortly before p0's fall, or on the fall itself, brings the fall forward. A pulse while p0 rises holds it back. A pulse while p0 is already low moves nothing, and the response is flat from about 45 to 120 degrees after the fall. The one stable zero sits at the start of that flat stretch, where the restoring force is nearly zero, so the frequency loop holds a set lag and the lock point moves onto the tail of the fall, where the advance equals the lag. The lag is chosen as the smallest advance at which the slope of advance against pulse time reaches 0.12 ps per ps, and it must not exceed 5 ps.

| Figure (schematic, phase-response deck) | tt | slow | fast |
|---|---|---|---|
| code (band, coarse, fine) and frequency | 1, 28, 58, 600.2 MHz | 0, 23, 92, 599.9 MHz | 3, 38, 49, 600.5 MHz |
| zeros_per_cycle | 1 | 2 | 1 |
| largest advance, ps | 108.9 | 43.9 | 163.8 |
| largest delay, ps | 223.4 | 140.5 | 217.2 |
| lock range over 8 cycles, % | +0.82 / -1.68 | +0.33 / -1.05 | +1.23 / -1.63 |
| tap_shift_error_ps | 1.48 | 2.10 | 0.76 |
| lag at a slope of 0.12, ps | 3.79 | 4.63 | 3.32 |
| pulse centre at the lock point, ps after the 50 % crossing of p0 | 157 | 141 | 158 |
| CPU time, s | 1268 | 1234 | 1348 |

The tail of the fall at each corner, from the 16 dense pulses (advance in ps at the middle of each step between neighbouring pulses, and the slope over that step in ps per ps):

| Pulse centre, ps after p0's 50 % crossing | tt | slow | fast |
|---|---|---|---|
| 253 | -0.07 / 0.011 | -0.21 / 0.012 | -0.06 / 0.007 |
| 238 | 0.14 / 0.017 | 0.03 / 0.020 | 0.08 / 0.012 |
| 223 | 0.40 / 0.020 | 0.36 / 0.025 | 0.27 / 0.013 |
| 209 | 0.73 / 0.024 | 0.76 / 0.029 | 0.49 / 0.017 |
| 194 | 1.15 / 0.033 | 1.20 / 0.032 | 0.82 / 0.028 |
| 179 | 1.78 / 0.053 | 1.73 / 0.040 | 1.42 / 0.054 |
| 165 | 2.84 / 0.092 | 2.46 / 0.059 | 2.55 / 0.099 |
| 150 | 4.58 / 0.143 | 3.57 / 0.093 | 4.36 / 0.149 |
| 135 | 6.98 / 0.186 | 5.25 / 0.136 | 6.88 / 0.195 |
| 121 | 9.91 / 0.214 | 7.55 / 0.177 | 9.97 / 0.227 |

The lag is the smallest advance at which the slope reaches 0.12 ps per ps, interpolated between these steps. At slow the injection is much weaker. A pulse earlier than about 30 degrees before the fall moves the ring by less than 6 ps, because the keepers hold p0 high against the switch, and a pulse 45 degrees before the fall delays it by 3.2 ps, which gives a second, shallow zero (`zeros_per_cycle` = 2). It stays below 5 ps at every corner: 3.79 ps at tt, 4.63 ps at slow and 3.32 ps at fast.

The `tap` edge moves with p0 to within 0.11 ps wherever the pulse advances the ring. It lags p0's shift by 1.5 to 2.1 ps only for pulses that hold p0 back (195 to 300 degrees), far from the lock point. The earlier deck, with a single inverter on `tap` and smaller keepers, showed 0.13 ps everywhere.

The LAG register counts delay-trim steps, so the loop rounds the lag up to whole steps (four steps of about 1.07 ps at tt, 4.3 ps, slope about 0.13).

## Design failures met

- Main inverters at l=0.26u gave a fastest band of 560 MHz at slow without starving. They went to l=0.13u and the header and footer kept 0.26u.
- With main inverters of 2.2u and 4.5u the current tuned only 26 % at slow, because the ring was barely starved there (the slope of log f over log I was 0.46). Wider inverters (3.3u and 6.6u) under the same header current raised it above 33 %.
- An injection switch of w=2u gave a lock range of only +0.38 % / -0.98 % at tt (phase-response deck). At w=8u with ng=4 the advance reached 142 ps, and ng=4 keeps the added drain load on all eight nodes small.
- The larger switch slowed every band by about 5 %. 600 MHz then fell at coarse 21 at tt and coarse 13 at slow, where the fine LSB was 0.016 % and 0.017 %. Raising the header and footer from 4x to 4.4x of the idac diodes moved it back to the upper half of a band, at the cost of the fast corner's lowest frequency.
- In the bench, `alter @vcoarse$k[pwl] = ...` silently changed nothing, because ngspice reads `$k[pwl]` as an indexed variable. The deck uses `alter vcoarse$k pwl = [ ... ]`.
- Keepers a third of the main inverters left the common-mode latch stable at tt, and every bench had started the ring by `.ic`, which hid it. The keepers went to half size, and the ring bench now starts from the dc operating point and from both latches.
- An inverting C-element from n0 and p2 onto p0 (NMOS w=0.3u and PMOS w=0.6u, two in series each) pushed p0 out of either latch and cut the start from a held latch to about 2 ns at slow and slow-cold. It also broke the p/n symmetry of the balanced dc solution, and at slow the operating point then failed to converge at some codes (gmin and source stepping failed, then the transient operating point stopped with "timestep too small", for example band 0, coarse 13, fine 0). It was removed. The starts without it are in the table above.
- The stronger keepers and the real loads cut the largest advance at tt from 141 ps to 109 ps and the lock range towards a fast ring from 1.06 % to 0.82 %.
- At slow a tuning run in band 6 ended before the fifth fall of p0, because the ring started late and its first cycles were long, and the bench then had no `fmin_mhz`. The tuning runs then measured from 10 ns, the longest start allowed, and ran 5.5 periods past it. The present bench runs each reading on until its falls are in.
- The earlier bench's dc sweep of the idac codes held p0 low through `inj`, because the free ring's dc solutions made source stepping stall there, and those 128 points need no ring. The present bench has no dc sweep.
- At slow the phase-response deck gave five zeros a cycle and no lag, because alternate runs started the ring 60 ps apart. Each run held p0 and n0 low until 0.1 ns, and the start time from that symmetric state depended on which dc solution the run found. The deck now holds p0 alone, which gives every run the same start. The tt and fast figures above come from the symmetric hold, whose runs showed no such alternation.
- With the ring slower at slow, the deck's first search run (band 4) saw fewer than five falls and printed a negative frequency, which happened to send the search the right way. It now reads such a run as 0 MHz, too slow.
- The bottom plates of switched-off band capacitors had no dc path. They swung below ground with the node, the switch junctions conducted on the negative peaks and the plates charged up over hundreds of nanoseconds. Eight free periods of band 0 shortened by 8.2, 12.6 and 5.4 ps between 50 and 400 ns at tt, slow and fast (ring bench), and by 18 ps over 300 ns in the phases bench at tt in band 1. A PMOS tie from each plate to its node, gated by the band bit, now holds the capacitor near 0 V (see Band plates).
- The ties alone cost 8.3 MHz of band 0's top at slow (691.3 to 683.0 MHz). Splitting each band switch into two fingers around one drain on the plate gave 10.9 MHz back.
- A PMOS of w=0.15u, l=1u from each plate to an ideal half-supply source, as the plan's divider element, rectified the swing (plates between -0.36 and +0.82 V at tt) and cost 8 MHz at tt. The divider was not built.
- A first version of the stepped bench searched a coarse grid across bands. At tt it lost track of the band, set band 1, coarse 46, fine 0 (643.9 MHz) as the 600 MHz code, and ran the creep at band 0's top (811 MHz). The search was rewritten: one transient reads coarse 55 band by band, and a fine pair brackets 600 MHz at one coarse code.
- With a 50 ps step limit the creep run's eight periods jumped by 15 ps between 200 and 300 ns where the cell has no creep, and at 33 ps they scattered by 1 ps. The creep run keeps 25 ps, where they stay within 0.1 ps.
- Figures first computed while a transient's plot was current vanished with `destroy all`, so the first creep figures printed empty. They are now created before the run. `delete all`, which clears the pauses, also clears `save`, so `save` is repeated before every new transient.

## Open points

- The fine LSB at 600 MHz depends on where 600 MHz falls inside a band, because the LSB in percent shrinks as the coarse code rises.
- The start from a latch relies on the split between p and n growing from a small seed. At the slowest setting it takes 6.2 ns at slow and 8.65 ns at ss, 1.14 V and -40 C, against 10 ns. A start-up device that pushes p0 out of the latch without breaking the dc symmetry would give margin.
- At ff, 1.14 V and 125 C the dc operating point of the ring bench's circuit at the tt 600 MHz code (band 1, coarse 29, fine 25) did not converge: gmin and source stepping failed, and the transient operating point was stopped after 7.7 CPU minutes. The start at that crossing is not measured. The free ring has a balanced and two latched dc solutions, so every deck that starts it from its operating point can meet this. A nodeset on the eight nodes, or a bench that holds p0 through `inj` while the operating point is found, would avoid it.
- At slow the largest advance is 43.9 ps against 108.9 ps at tt, so the lock range towards a fast ring is only 0.33 %, and a second shallow zero appears 45 degrees before the fall. A larger injection switch or weaker keepers at slow would recover it, and the start-up margin must be checked again after either.
- No mismatch run has been made.
- The ties cost 8.3 to 9.5 MHz of the fastest band at slow, which the two-finger switches pay back. The drawn node must keep the switches' shared drains and the ties' minimum diffusions, or band 0 loses that margin against the 660 MHz of the drawn ring.
- At fast band 0 stays above 600 MHz even at coarse 0, fine 0, so its creep is measured at 708 MHz.
- The phase-response deck and the starts at the crossings have not been rerun with the ties by hand. The loop bench runs the phase-response deck at each corner and no longer presets the band plates (see the closed-loop notes).
