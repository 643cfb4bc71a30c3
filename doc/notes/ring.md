# Ring oscillator

The ring is four current-starved pseudo-differential stages. Each stage holds two inverters (p side and n side) and a cross-coupled keeper pair, all on a shared header and footer. Stage i drives p(i+1) from p(i) and n(i+1) from n(i). Stage 3 closes the loop with a twist (p3 drives n0, n3 drives p0), so the eight nodes sit 45 degrees apart. With p0 falling at 0 degrees, p1 rises at 45 and p2 falls at 90 degrees.

The header (sg13_lv_pmos w=17.6u l=0.26u) and the footer (sg13_lv_nmos w=8.8u l=0.26u) are 4.4x copies of the idac reference diodes `xvbp` and `xvbn`. The starving devices carry twice the minimum length for flicker noise. The switching inverters run at minimum length, because at 0.26u the fastest band reached only about 560 MHz at slow even unstarved. The keepers are half the size of the main inverters (see Start-up).

Every node carries the same load: a 3-bit binary cap_cmim bank (10.5, 21 and 42 fF) switched to vss by NMOS, one NMOS switch to vss, one tap inverter and a 30 um wire estimate. The switch on p0 is the injection switch (gate `inj`). The other seven have their gates on vss. The tap inverter on p2 drives `tap`, the divider clock, which rises 90 degrees after the injected falling edge of p0. The other seven taps drive a 14 fF cap_cmim that stands in for the divider input and its wire.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| inj | in | injection pulse, high pulls p0 low |
| vbp, vbn | in | header and footer gates from idac |
| band0..band2 | in | binary band code, high switches a capacitor in, band 0 is the fastest |
| p0..p3, n0..n3 | out | the eight phases, each loaded by one output buffer outside |
| tap | out | divider clock from p2 |

## Start-up

With p(i) = n(i) the eight inverters form one even loop, which has latched states besides the oscillation. In a latch p0, n0, p2 and n2 sit at one level and the other four nodes at the other, and with p0 low the injection switch can do nothing. The keepers work against such a state, because each pair wants its p and n nodes apart. With keepers a third of the main inverters the latch held at tt (p0 = 0.217 V, p1 = 0.97 V, no movement in 40 ns through an injection pulse and a 20 fC push). At half size the latch is still a dc solution at slow (the dc operating point lands in it at some codes, with p0 = n0 at 0.25 V or 0.88 V), but it is unstable. Any difference between p and n grows, the pairs split and the ring oscillates. We kept the keepers at half size, because stronger keepers slow the ring and weaken the injection.

The ring bench checks start-up in six runs at every corner, at the 600 MHz code and at the slowest setting (band 7, coarse 0, fine 0). Case 0 starts from the dc operating point with no `.ic`. Cases 1 and 2 hold p0 and n0 low or high through small bench transistors (NMOS w=0.3u, PMOS w=0.6u) until 0.1 ns, which puts the ring into either latch, and then release them. The ring counts as started from the first swing of p0 through 10 % and 90 % of the supply after which every swing is full and regular to the end of the run. `start_ns` is the worst of the six and must stay below 10 ns (row `ring_start`). The slowest setting was the worst case in every run, because the split grows at a rate set by the stage current and the node capacitance.

| Start, ns (schematic, ring bench) | tt | slow | fast |
|---|---|---|---|
| 600 MHz code, cases 0 / 1 / 2 | 2.53 / 2.56 / 2.64 | 2.53 / 2.22 / 2.36 | 1.87 / 2.36 / 2.34 |
| band 7, coarse 0, fine 0, cases 0 / 1 / 2 | 4.09 / 4.64 / 4.68 | 6.23 / 6.08 / 6.12 | 3.45 / 5.10 / 4.00 |
| `start_ns` | 4.68 | 6.23 | 5.10 |

The same six cases were run by hand at the crossings, with the tt 600 MHz code (band 1, coarse 29, fine 25) and the slowest setting, from a copy of the ring bench's circuit.

| Crossing | Worst start, ns | Case |
|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | 8.65 | slowest setting, dc operating point |
| ss, 1.14 V, 125 C, passives bcs | 5.49 | slowest setting, dc operating point |
| ff, 1.26 V, -40 C, passives wcs | 6.22 | slowest setting, p0 and n0 held low |
| ff, 1.14 V, 125 C, passives bcs | not measured | the dc operating point of the first case did not converge (see Open points) |

Note that a start from the dc operating point or from a held latch is seeded in simulation only by the small differences between the nodes' loads (p2 drives the divider, the other taps a capacitor) and by numerical error. In silicon, noise and mismatch give a larger seed, so these times are pessimistic.

## Tuning

A band is chosen by the capacitor code and the frequency inside a band by the idac current. The figures below come from the schematic with wire estimates, in the ring bench (`benches/ring.sp`), with the idac in the loop and the codes driven through 1 kohm. Every node drives the real output buffer (`outbuf` at trim 16) with 100 fF of route and an sg13g2_buf_4 on its output, and `tap` drives the real `div8`, free-running, with its state and `div` outputs loaded as in the core.

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin_mhz (band 7, code 0) | 271.1 | 221.8 | 348.0 |
| fmax_mhz (band 0, coarse 63, fine 127) | 811.2 | 691.0 | 962.3 |
| band_overlap_pct | 52.4 | 42.4 | 58.0 |
| current tuning of the worst band, % | 36.3 | 33.1 | 35.9 |
| code600 band, coarse, fine | 1, 28, 57 | 0, 24, 57 | 3, 37, 79 |
| coarse LSB at 600 MHz, % | 0.471 | 0.450 | 0.431 |
| fine LSB at 600 MHz, % | 0.0144 | 0.0134 | 0.0142 |
| worst phase spacing error at 600 MHz, degrees | -0.16 | -0.19 | -0.14 |
| ring supply at 600 MHz, uA | 554 | 458 | 710 |
| CPU time of the bench, s | 1112 | 895 | 1241 |

`code600` is the band that reaches 600 MHz at the highest coarse code not above 55, which matches the window of the coarse search. The per-band ranges and tuning curves are in `ring_tuning.csv`, and `python3 -m nemil.ringplot` draws them (`make ring`).

## Injection and lag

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
- At slow a tuning run in band 6 ended before the fifth fall of p0, because the ring started late and its first cycles were long, and the bench then had no `fmin_mhz`. The tuning runs now measure from 10 ns, the longest start allowed, and run 5.5 periods past it.
- The ring bench's dc sweep of the idac codes now holds p0 low through `inj`, because the free ring's dc solutions made source stepping stall there, and those 128 points need no ring.
- At slow the phase-response deck gave five zeros a cycle and no lag, because alternate runs started the ring 60 ps apart. Each run held p0 and n0 low until 0.1 ns, and the start time from that symmetric state depended on which dc solution the run found. The deck now holds p0 alone, which gives every run the same start. The tt and fast figures above come from the symmetric hold, whose runs showed no such alternation.
- With the ring slower at slow, the deck's first search run (band 4) saw fewer than five falls and printed a negative frequency, which happened to send the search the right way. It now reads such a run as 0 MHz, too slow.

## Open points

- The fine LSB at 600 MHz depends on where 600 MHz falls inside a band, because the LSB in percent shrinks as the coarse code rises.
- The start from a latch relies on the split between p and n growing from a small seed. At the slowest setting it takes 6.2 ns at slow and 8.65 ns at ss, 1.14 V and -40 C, against 10 ns. A start-up device that pushes p0 out of the latch without breaking the dc symmetry would give margin.
- At ff, 1.14 V and 125 C the dc operating point of the ring bench's circuit at the tt 600 MHz code (band 1, coarse 29, fine 25) did not converge: gmin and source stepping failed, and the transient operating point was stopped after 7.7 CPU minutes. The start at that crossing is not measured. The free ring has a balanced and two latched dc solutions, so every deck that starts it from its operating point can meet this. A nodeset on the eight nodes, or a bench that holds p0 through `inj` while the operating point is found, would avoid it.
- At slow the largest advance is 43.9 ps against 108.9 ps at tt, so the lock range towards a fast ring is only 0.33 %, and a second shallow zero appears 45 degrees before the fall. A larger injection switch or weaker keepers at slow would recover it, and the start-up margin must be checked again after either.
- No mismatch run has been made.
