# Ring oscillator

The ring is four current-starved pseudo-differential stages. Each stage holds two inverters (p side and n side) and a cross-coupled keeper pair, all on a shared header and footer. Stage i drives p(i+1) from p(i) and n(i+1) from n(i). Stage 3 closes the loop with a twist (p3 drives n0, n3 drives p0), so the eight nodes sit 45 degrees apart. With p0 falling at 0 degrees, p1 rises at 45 and p2 falls at 90 degrees.

The header (sg13_lv_pmos w=20.8u l=0.26u) and the footer (sg13_lv_nmos w=10.4u l=0.26u) are 5.2x copies of the idac reference diodes `xvbp` and `xvbn`. The starving devices carry twice the minimum length for flicker noise. The switching inverters run at minimum length, because at 0.26u the fastest band reached only about 560 MHz at slow even unstarved. The main inverters are PMOS w=5.28u and NMOS w=3.3u, and the keepers are half their size (see Start-up). Both PMOS were cut by a fifth and the starving raised from 4.4x to 5.2x so that the injection switch can pull p0 down against them at slow (see Injection and lag).

Every node carries the same load: a 3-bit binary cap_cmim bank (10.5, 21 and 42 fF) switched to vss by NMOS, a PMOS tie on each bottom plate (see Band plates), one NMOS switch to vss, one tap inverter and a 30 um wire estimate. The switch on p0 is the injection switch (gate `inj`). The other seven have their gates on vss. The tap inverter on p2 drives `tap`, the divider clock, which rises 90 degrees after the injected falling edge of p0. The other seven taps drive a 14 fF cap_cmim that stands in for the divider input and its wire.

### Node capacitance

Each part was driven alone from a ramp between 0 V and the supply in 200 ps, as fast as a ring edge, and its capacitance is the charge drawn over the ramp divided by the supply (mean of rise and fall, schematic, `benches/handrun.sh benches/nodecap.sp CORNER DIR` at each corner). The bank is given with its ties. A tie alone was measured with its plate behind an ideal 10.5 fF capacitor. The tap inverter drives the 14 fF dummy and the output buffer sits at trim 16 with its 100 fF route and buf_4.

| Part of each node, fF | tt | slow | fast |
|---|---|---|---|
| band bank with ties, every bit low (band 0) | 3.25 | 3.29 | 3.22 |
| band bank with ties, every bit high (band 7) | 76.0 | 83.4 | 68.6 |
| one plate tie, bit low | 0.32 | 0.32 | 0.32 |
| switch, w=20u (injection on p0, dummy elsewhere) | 12.0 | 12.3 | 11.9 |
| switch before, w=8u | 4.8 | 4.9 | 4.8 |
| tap inverter | 3.0 | 2.9 | 3.1 |
| output buffer input | 6.0 | 5.7 | 6.3 |
| wire estimate `cw_node` | 6 | 6 | 6 |
| sum in band 0 | 30.2 | 30.2 | 30.5 |
| sum in band 7 | 103.0 | 110.3 | 95.9 |

The bank swings 68.6 to 83.4 fF between corners because cap_cmim moves by ±10 %. The larger switch adds 7.2 fF to every node, since the seven dummies copy the injection switch so that the eight nodes stay alike. In band 0 that is a third more load than before, which the 5.2x starving and the smaller PMOS pay for. The stage's own drains and the next stage's gates come on top and are not in the table.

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

The ring bench measures the creep in band 0, where all 24 plates are off, at band 0's code for 600 MHz. It starts the ring from the dc operating point with p0 held low through `inj` until 0.1 ns and compares eight free periods of p0 after 50 ns with eight after 400 ns. The step limit is 10 ps from the start to the end of the first window and again from 395 ns to the end of the run, and in between the steps follow the truncation error alone (see Step limit of the creep run). `creep_ps` is the magnitude (row `ring_creep`, at most 0.5 ps), and `creep_signed_ps` is negative when the ring speeds up. At fast, band 0 is above 600 MHz even at coarse 0, fine 0, so the run is made there. The cell with floating plates was run through the same bench by hand.

| Creep (schematic, ring bench) | tt | slow | fast |
|---|---|---|---|
| band 0 code (coarse, fine) and frequency, this cell | 0, 0, 652.7 MHz | 13, 47, 600.0 MHz | 0, 0, 784.7 MHz |
| band 0 code and frequency, ties and w=8u switch | 0, 30, 600.0 MHz | 23, 81, 600.0 MHz | 0, 0, 708.2 MHz |
| band 0 code and frequency, floating plates | 0, 28, 599.7 MHz | 23, 96, 600.2 MHz | 0, 0, 709.0 MHz |
| floating plates, 25 ps step limit, ps | -8.24 | -12.57 | -5.41 |
| ties and w=8u switch, earlier output buffer, 25 ps, ps | +0.09 | +0.01 | +0.21 |
| ties and w=8u switch, resized output buffer, 25 ps, ps | not run | not run | +1.93 |
| this cell, resized output buffer, 25 ps, ps | +0.33 | +0.02 | +0.42 |
| this cell, resized output buffer, 10 ps throughout, ps | +0.03 | -0.02 | +0.04 |
| this cell, 10 ps in the windows only (the bench now), ps | -0.05 | -0.02 | +0.03 |

With the output buffers resized for matching, the creep at fast read 1.93 ps. We repeated the bench's creep transient by hand with the same circuit (start from the operating point, band 0 at coarse 0, fine 0) and read every window of eight falls of p0. With the bench's 25 ps step limit the eight periods did not creep but wandered from window to window by up to 3 ps, with no lasting trend. With a 10 ps limit the wander was gone (fast, hand runs of the creep transient, windows from 20 to 190 ns):

| Eight periods from window to window at fast, ps | 25 ps limit: standard deviation, range | 10 ps limit: standard deviation, range |
|---|---|---|
| ties, w=8u switch, earlier output buffer (20 to 400 ns) | 0.22, -0.54 to +0.67 | not run |
| ties, w=8u switch, resized output buffer | 0.80, -2.13 to +1.36 | 0.015, -0.03 to +0.03 |
| this cell, resized output buffer | 0.52, -1.49 to +0.55 | 0.013, -0.05 to +0.02 |

Nothing in the circuit settles over that time. Averaged over eight periods, the plate capacitors of p0 hold -19.1 mV to within 0.1 mV from 20 ns to 400 ns, and vbp and vbn do not move. A free ring has no restoring force on its phase, so every integration error within a cycle stays in its phase and adds up. The resized buffer's larger stages switch harder right behind the ring node, and with a 25 ps limit their edges left enough error in the ring's phase to move eight periods by a few ps. The bench's creep is the difference of two single windows, so it drew one sample of this wander. So the 1.93 ps was a fault of the bench's step limit, not of the circuit, and no change of the circuit is needed or would be seen. The creep run then took a 10 ps step limit throughout, which cost 185 to 231 s more CPU at each corner. The resized ring, which was in the same run, reads 0.33 ps at tt and 0.42 ps at fast with the 25 ps limit only by chance. The output buffer was not changed.

#### Step limit of the creep run

Only the two windows need the fine limit. Between them the run has to carry the slow state (plate charge, bias) from 66 ns to 395 ns, and the ring's phase there does not enter the figure. ngspice reads the step limit again whenever a paused transient resumes, so the creep run is started with `tran 10p ...` and no explicit limit, and `set nostepsizelimit` is held while it runs from the end of the first window to 395 ns. Without a limit the steps follow the truncation error at the default trtol, about 23 ps on average at fast. The start from the operating point keeps the 10 ps limit, because a start without it leaves the plates in a different state for hundreds of nanoseconds (a tuning reading 20 ns after such a start came out 0.14 % fast at tt).

| Creep run (schematic, the ring bench's creep transient) | tt, ps | slow, ps | fast, ps | CPU of the creep run at fast, s |
|---|---|---|---|---|
| 10 ps throughout (the bench before, `signoff sim`) | +0.03 | -0.02 | +0.04 | 532 |
| 10 ps in the windows, truncation error between (the bench now, `signoff sim`) | -0.05 | -0.02 | +0.03 | 402 |
| the same, steps between the windows paced to about 23 ps by an idle 6 GHz source on 1 pF (hand run) | +0.05 | not run | not run | |
| 10 ps in the windows, truncation error at trtol 50 between (hand run) | not run | not run | -0.77 | 245 |
| 25 ps throughout (see above) | +0.33 | +0.02 | +0.42 | |

The hand runs are the creep transient alone, on the bench's circuit at band 0, coarse 0, fine 0. The first window keeps the 10 ps limit from the start, and its eight periods read 12238.6 ps at tt and 10178.07 ps at fast in every run. The creep of the runs that resolve the ring between the windows stays within 0.08 ps of the 10 ps run, against a window-to-window wander of 0.013 ps standard deviation at 10 ps and a row of 0.5 ps, so the figure is converged to about 0.1 ps. With trtol 50 the steps grew to about 165 ps, eight periods between the windows came out anywhere from 6.7 to 12.8 ns, and the slow state at 400 ns was off by 0.8 ps, so the middle of the run must still resolve the ring. The paced source was run at tt only, for its figure. Its CPU was not compared with the truncation error alone under the same machine load, so it was not taken up.

## Start-up

With p(i) = n(i) the eight inverters form one even loop, which has latched states besides the oscillation. In a latch p0, n0, p2 and n2 sit at one level and the other four nodes at the other, and with p0 low the injection switch can do nothing. The keepers work against such a state, because each pair wants its p and n nodes apart. With keepers a third of the main inverters the latch held at tt (p0 = 0.217 V, p1 = 0.97 V, no movement in 40 ns through an injection pulse and a 20 fC push). At half size the latch is still a dc solution at every corner (the dc operating point lands in it at some codes, with p0 = n0 at 0.25 V or 0.88 V at slow), but it is unstable. Any difference between p and n grows, the pairs split and the ring oscillates. Keepers of this size do not remove the latched solutions, because in common mode each keeper pair loads its node like an inverter of about half the main one, so the loop of eight still has a gain well above one. We kept the keepers at half size, because stronger keepers slow the ring and a stronger keeper PMOS also holds p0 against the injection switch. Under mismatch the high latch has little margin (see Latches under mismatch).

The ring bench checks start-up in six runs at every corner, at the 600 MHz code and at the slowest setting (band 7, coarse 0, fine 0). Case 0 starts from the dc operating point with no `.ic`. Cases 1 and 2 hold p0 and n0 low or high through small bench transistors (NMOS w=0.3u, PMOS w=0.6u) until 0.1 ns, which puts the ring into either latch, and then release them. Case 1 also holds p0 low through `inj`: at slow, at the slowest setting, its operating point without that failed gmin and source stepping and the transient operating point ran for over 3 minutes, while with it source stepping converged (hand runs of the bench's circuit). The ring counts as started from the first swing of p0 through 10 % and 90 % of the supply after which every swing is full and regular to the end of the run. `start_ns` is the worst of the six and must stay below 10 ns (row `ring_start`). The slowest setting was the worst case in every run, because the split grows at a rate set by the stage current and the node capacitance.

| Start, ns (schematic, ring bench) | tt | slow | fast |
|---|---|---|---|
| 600 MHz code, cases 0 / 1 / 2 | 2.71 / 2.74 / 2.92 | 2.31 / 2.94 / 3.08 | 2.25 / 2.64 / 2.70 |
| band 7, coarse 0, fine 0, cases 0 / 1 / 2 | 4.25 / 4.76 / 4.92 | 5.47 / 6.48 / 6.60 | 2.95 / 5.04 / 4.06 |
| `start_ns` | 4.92 | 6.60 | 5.04 |
| `start_ns` of the cell with the w=8u switch and 4.4x starving | 4.68 | 6.12 | 5.12 |
| `start_ns` of the cell before the plate ties | 4.68 | 6.23 | 5.10 |

The same six cases were run by hand at the crossings, with the tt 600 MHz code (band 1, coarse 29, fine 25) and the slowest setting, from a copy of the ring bench's circuit. These runs were made before the plate ties and the resizing for injection, and have not been repeated.

| Crossing | Worst start, ns | Case |
|---|---|---|
| ss, 1.14 V, -40 C, passives wcs | 8.65 | slowest setting, dc operating point |
| ss, 1.14 V, 125 C, passives bcs | 5.49 | slowest setting, dc operating point |
| ff, 1.26 V, -40 C, passives wcs | 6.22 | slowest setting, p0 and n0 held low |
| ff, 1.14 V, 125 C, passives bcs | not measured | the dc operating point of the first case did not converge (see Open points) |

Note that a start from the dc operating point or from a held latch is seeded in simulation only by the small differences between the nodes' loads (p2 drives the divider, the other taps a capacitor) and by numerical error. In silicon, noise and mismatch give a larger seed, so these times are pessimistic.

### Latches under mismatch

In a high pair of a latch (p(i) = n(i) high) the main PMOS, whose gate sits at the low level, fights the keeper NMOS, whose gate sits at the high level. The two keeper NMOS of that stage share the footer, so they act as a differential pair on a current source with the main PMOS as its loads, and the latch stays unstable while that pair's gain is above one. A low pair is the mirror image, with the main NMOS against the keeper PMOS. The keeper NMOS on p0 is off while p0 is high and n0 low, which is when the injection switch pulls p0 down, so a wider keeper NMOS should cost little injection. A wider keeper PMOS would hold p0 against the switch.

We checked both latches in hand runs of the phases bench's circuit with eight mismatch samples at each corner (seeds 1 to 8, as `signoff sim` draws them), at band 4, coarse 55, fine 64, the code of that bench's first reading. `.ic` held p0 and n0 at the supply or at ground for the operating point, and the transient released them at once, which leaves the other six nodes in the high or the low latch. A run counts as held when p0 has not fallen through 10 % of the supply within 15 ns.

| Keeper sizes (hand runs, schematic) | Runs | High latch held | Low latch held | Latest first fall of p0, ns |
|---|---|---|---|---|
| cell, keeper NMOS w=1.65u | fast and slow, both latches | 0 of 16 | 0 of 16 | 4.39 (slow, sample 5) |
| keeper NMOS w=1.32u, a fifth narrower | tt, slow and fast, high latch | 8 of 24 | | 12.4 (fast, sample 1) |
| keeper NMOS w=1.40u | the eight samples held at 1.32u | 0 of 8 | | 8.41 (slow, sample 6) |
| keeper NMOS w=1.49u | the same eight | 0 of 8 | | 4.74 (slow, sample 4) |
| keeper PMOS w=2.11u, a fifth narrower | tt, slow and fast, low latch | | 0 of 24 | 8.80 (slow, sample 6) |
| keeper NMOS w=1.82u (tried) | slow, high latch | 0 of 8 | | 3.88 (slow, sample 5) |

The eight samples that held at w=1.32u were fast 5 and 7, slow 1, 4, 5, 6 and 7, and tt 1. So the high pair is the weak side, and with half-size keepers the high latch held once the keeper NMOS lost 15 to 20 % of its width at slow. The crossing at ss, 1.14 V and -40 C was no worse: all eight samples left the high latch by 4.35 ns at w=1.49u. At w=1.82u the keeper NMOS could lose 23 % before it reached w=1.40u, where every sample still left the latch.

A wider keeper NMOS fights every rising edge, so it costs speed. The fastest band at slow (band 0, coarse 63, fine 127) in the same circuit without mismatch:

| Change at slow (hand runs, schematic) | Band 0 top, MHz |
|---|---|
| cell, keeper NMOS w=1.65u | 712.9 |
| keeper NMOS w=1.82u | 703.7 |
| keeper NMOS w=1.98u | 695.3 |
| keeper NMOS w=2.2u | 684.1 |
| main PMOS w=4.75u, keeper NMOS w=1.65u | 704.1 |
| main PMOS w=4.4u, keeper NMOS w=1.65u | 696.5 |
| header and footer at 5.5x, keeper NMOS w=1.65u | 734.2 |

The ring bench reads this band about 2.7 MHz lower than this circuit (710.2 against 712.9 MHz with the cell), and the drawn ring needs 691 MHz, so w=1.98u would leave almost nothing. A weaker main PMOS also weakens the pull-up against the keeper NMOS, but it costs as much speed and was not pursued. Stronger starving would pay for the speed, but it moves the slowest band at fast towards 400 MHz and the current tuning at slow further under 30 %.

We tried the keeper NMOS at w=1.82u (both keeper NMOS of every stage) in the benches, with the cell otherwise unchanged. At tt the phase bench gave one stable zero, a lag of 3.75 ps (3.71 ps with the cell) and a pull of 1.30 % (1.34 %) in 1591 CPU s (`signoff sim signoff/nemil.toml phase --corner tt`). At slow it gave one stable zero, 3.48 ps (3.48 ps) and 1.24 % (1.28 %) in 1138 CPU s. The ring bench at fast met its rows: slowest band 383.1 MHz (386.5 MHz), overlap 56.0 %, `start_ns` 5.38 ns (5.04 ns) and `creep_ps` 0.02 ps, in 775 CPU s. The ring bench at slow read the fastest band at 701.2 MHz, with every band tuning by 27.7 to 28.7 %, and moved the 600 MHz code to band 0, coarse 15, fine 76. There the operating point of start case 1 (p0 and n0 held low) did not converge. Gmin and source stepping failed, the transient operating point was still running after 48 minutes, and the bench timed out at 60 minutes, so it gave no `start_ns` or `creep_ps`. A hand operating point of that case in the bench's circuit failed in the same way with the cell as it is (keeper NMOS w=1.65u, transient operating point stopped with "timestep too small" after 91 CPU s), while fine 75 and 77 with w=1.82u and coarse 13, fine 47 (the cell's code) with either width converged in 2 to 3 s. So the failure belongs to the ring's many dc solutions at one code (see Open points), not to the width, but the ring bench cannot pass with it, and the cell keeps w=1.65u until the operating points converge at every code.

With w=1.82u the phases bench at fast (`signoff sim signoff/nemil.toml phases --corner fast --samples 3 -j 1`) locked samples 1 to 3, with spacing errors of 1.91° (ring 1.26°), 4.19° (1.72°) and 2.74° (1.66°) in 188, 174 and 133 CPU s. Sample 1 started there only because its first operating point, the low latch, was left on numerical error after about 4 ns (see Fast sample 1 of the phases bench).

### Fast sample 1 of the phases bench

In the CI sign-off run the phases bench gave no figure at fast, sample 1. Its dc operating point at the first code was the high latch (p0 = 0.943 V, n0 = 0.940 V, p1 = 0.240 V, n1 = 0.256 V), and the ring did not move in 52 ns. That operating point is an unstable dc solution. In hand runs of the same deck, a current pulse from p0 to n0 of 2 nA for 100 ps at 1 ns (0.2 aC) started the ring at 4.49 ns, one of 0.2 nA (0.02 aC, a tenth of an electron) at 5.75 ns, and a pulse source of zero amplitude, whose breakpoints only change the time steps, at 7.06 ns. After the kick p0 - n0 grew by a factor e every 0.27 ns. A transient that starts exactly on a dc solution has nothing to leave it by, however unstable the solution is, and in that run nothing disturbed it. In silicon the thermal noise of a node (about 0.2 mV rms) would start it within about 3 ns.

Slow sample 5 shows the same at the low latch. Its operating point at that code is p0 = 0.197 V, p1 = 0.883 V, and the transient left it after 9.16 ns on numerical error alone, with p0 - n0 growing by e every 0.4 ns.

So the latch did not hold, but the hold runs above showed that its margin is thin. A wider keeper NMOS would not keep an operating point off a latch. With the keeper NMOS at w=1.82u the operating point of fast sample 1 at that code is the low latch (p0 = 0.247 V), which the transient left after 4.2 ns.

A start port was weighed as well. It would hold p0 low and n0 high together during reset (never one alone, which leads to the other latch), with equal off devices on the other six nodes. Every operating point would then have one solution and every start the same seed. It needs a port on the ring and the core, a driver in every deck and an output of the sequencer, and the keepers already make both latches unstable, so it was not built here.

## Tuning

A band is chosen by the capacitor code and the frequency inside a band by the idac current. The figures below come from the schematic with wire estimates, in the ring bench (`benches/ring.sp`), with the idac in the loop and the codes driven through 1 kohm. Every node drives the real output buffer (`outbuf` at trim 16) with 100 fF of route and an sg13g2_buf_4 on its output, and `tap` drives the real `div8`, free-running, with its state and `div` outputs loaded as in the core.

The table gives the present cells in the CI sign-off run at 57a5f00 (`signoff/nemil.toml`, ring bench, one thread), and in brackets the same figure with the idac's earlier base trim of rppd resistors tied to vdd (signoff sim runs of the ring bench, one thread). The bench's CPU time is not given for this run: `reset` restarted ngspice's analysis time, and the bench now prints it before each reset. In the CI sign-off run at 195b14e, with the same figures, it took 815, 796 and 1075 CPU s at tt, slow and fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin_mhz (band 7, coarse 0, fine 0) | 296.7 (299.5) | 237.0 (240.7) | 367.5 (386.5) |
| fmax_mhz (band 0, coarse 63, fine 127) | 857.4 (860.5) | 706.3 (710.2) | 1017.6 (1045.1) |
| fmax / fmin | 2.89 | 2.98 | 2.77 |
| band_overlap_pct | 48.5 (47.5) | 36.4 (33.7) | 59.1 (55.4) |
| current tuning of the worst band (`tuning_min_pct`), % | 32.6 (31.8) | 28.9 (27.7) | 36.2 (33.1) |
| code600 band, coarse, fine | 2, 43, 66 | 0, 15, 63 | 4, 46, 68 |
| coarse LSB at 600 MHz, % | 0.361 | 0.461 | 0.401 |
| fine LSB at 600 MHz, % | 0.0115 | 0.0141 | 0.0129 |
| worst phase spacing error at 600 MHz, degrees | +0.20 | +0.31 | +0.16 |
| ring supply at 600 MHz, uA | 625 | 466 | 774 |
| idac supply at 600 MHz, uA | 464 (350) | 439 (332) | 498 (382) |
| `start_ns` | 4.94 | 6.64 | 5.19 |
| `creep_ps` | 0.02 | 0.08 | 0.03 |

The fastest band at slow keeps 15 MHz of margin over the 691 MHz that the drawn ring needs, and the slowest band at fast reaches 367.5 MHz, 8 % under 400 MHz. The 5.2x starving leaves the ring less starved relative to its inverters, so the current tunes each band less: at slow the worst band tunes by 28.9 %, under the 30 % that the architecture plans, while the overlap of adjacent bands (36.4 %) stays well above the 10 % of the specification. With the threshold reference the slowest setting at slow runs 1.5 % slower than with the earlier trim, and the 600 MHz code there moved from coarse 13, fine 47 to coarse 15, fine 63.

The cell with floating plates was also run through the present bench by hand, which separates the bench's share of the changes from the cell's. It gave fmin 271.9, 222.8 and 348.4 MHz, fmax 811.4, 691.15 and 962.5 MHz, fmax / fmin 2.98, 3.10 and 2.76, overlap 52.3, 41.9 and 57.9 %, worst current tuning 36.0, 32.6 and 35.7 %, and start 4.68, 6.23 and 5.10 ns at tt, slow and fast, in 420, 412 and 478 s. The present bench reads the band ends 0.1 to 0.5 % higher than the earlier one did (see Ring bench), and the lower ends most, so the worst current tuning comes out about 0.4 points lower. The ties and the two-finger switches then move every figure by less than 0.3 %.

`code600` is the slowest band that reaches 600 MHz at coarse 55, fine 64, which is the rule of the loop's band search and places 600 MHz at the highest coarse code not above 55. `ring_tuning.csv` holds every point the bench measured. `python3 -m nemil.ringplot` (`make ring`) draws the points at fine 64, which are now only those at coarse 55 of the bands searched. The plot in `doc/img` comes from the earlier bench's full grid.

### Range at the crossings

The sign-off corners hold ss at 125 C and ff at -40 C. The slowest setting (band 7, coarse 0, fine 0) runs fastest at ff with bcs passives, 125 C and 1.26 V, and the fastest setting (band 0, coarse 63, fine 127) runs slowest at ss with wcs passives, -40 C and 1.14 V, so two rows of the project's own hold the range there: `range_low_hot` (slowest setting at most 400 MHz at ff, 125 C, 1.14 and 1.26 V) and `range_high_cold` (fastest setting at least 600 MHz at ss, -40 C, 1.14 V). Both come from the range bench (`benches/range.sp`), which runs the two settings alone on the ring bench's circuit, each from the dc operating point with p0 held low through `inj` until 0.1 ns, and reads four periods of p0 from 10 ns. Holding p0 lets the operating point converge at ff and 125 C, where the free ring's does not.

`make crossings` runs that deck by hand at all 36 crossings of tt, ss and ff, each with its corner's passives, with 1.14, 1.2 and 1.26 V and -40, 25, 85 and 125 C (`benches/crossings.sh`, one thread a run). Slowest / fastest setting in MHz, schematic with wire estimates:

| Transistors, passives | Supply (V) | -40 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| tt | 1.14 | 278.6 / 775.3 | 283.6 / 803.0 | 287.6 / 825.6 | 289.4 / 838.6 |
| tt | 1.2 | 291.8 / 827.2 | 296.3 / 856.7 | 299.9 / 879.3 | 301.4 / 891.7 |
| tt | 1.26 | 303.5 / 874.3 | 307.6 / 905.8 | 310.8 / 928.8 | 311.9 / 941.0 |
| ss, wcs | 1.14 | 229.1 / 660.9 | 231.9 / 679.0 | 234.8 / 695.4 | 236.5 / 705.7 |
| ss, wcs | 1.2 | 242.2 / 713.4 | 244.7 / 731.9 | 247.2 / 748.0 | 248.5 / 757.3 |
| ss, wcs | 1.26 | 253.9 / 760.0 | 256.1 / 780.7 | 258.3 / 796.8 | 259.4 / 806.0 |
| ff, bcs | 1.14 | 341.7 / 916.8 | 348.1 / 953.4 | 352.5 / 981.1 | 353.9 / 995.9 |
| ff, bcs | 1.2 | 355.3 / 969.1 | 361.2 / 1008.6 | 365.1 / 1036.6 | 365.8 / 1050.6 |
| ff, bcs | 1.26 | 367.3 / 1017.0 | 372.7 / 1058.0 | 376.1 / 1088.2 | 376.5 / 1101.7 |

The slowest setting stays under 400 MHz by at least 5.9 % (376.5 MHz at ff, 1.26 V, 125 C) and the fastest over 600 MHz by at least 10.2 % (660.9 MHz at ss, 1.14 V, -40 C). From 1.14 to 1.26 V the slowest setting gains 6 to 11 % and the fastest 11 to 15 %. Most of it is the idac's: at 25 C its current gains 6 to 7 % at code 0 and 8 to 9 % at full scale over the same step (hand runs of the idac alone at dc), because its cells' drains sit at `vbp`, which follows the supply, and the gm loop's mirrors have no cascodes. From -40 to 125 C the slowest setting gains 2.5 to 3.6 % and the fastest 7 to 8 %, since the idac's current at code 0 is nearly flat with temperature and rises by about 17 % at full scale (idac notes, section Reference). The ring bench's circuit run by hand at the two ends (`benches/handrun.sh` with `VDD` and `TEMP` set; at ff and 125 C with p0 held through `inj` for the operating point) gave bands that tune by 23.1 to 24.0 % at ss, 1.14 V and -40 C, where bands 0 and 1 overlap least (17.6 %), and by 45.3 to 47.1 % at ff, 1.26 V and 125 C (least overlap 68 %), against the 10 % of the specification. A drawn ring runs slower than its schematic, which adds to the margin at the slow end and takes from the fast end, so the fast end keeps the larger share.

### Ring bench

The bench steps the codes inside a transient and pauses it at each step (`stop when time` and `resume`), instead of starting a new run for every point. Three transients start from the dc operating point with a 25 ps step limit:

1. Band 0 at coarse 63, fine 127, read over four periods from 10 ns, then bands 1 to 7, each read from 2 ns after its band step. The bench then steps to coarse 55, fine 64 and reads, from 20 ns on, the bands from the slowest one that reaches 600 MHz at its top towards band 0, until one reaches 600 MHz (the code600 band), and band 0.
2. Band 7 at coarse 0, fine 0 from 10 ns, then bands 6 to 0 in the same way.
3. In the code600 band, fine 127 and then fine 0 at the coarse code where the quadratic through the band's three points (bottom, coarse 55, top) puts 600 MHz. Fine for 600 MHz is interpolated between them, which also gives the fine LSB. Then the 600 MHz code (frequency, supply currents, spacing of the eight falling edges), and coarse 4 above and 4 below it (coarse LSB). Each is read over eight periods (one cycle of the divider) 20 ns after its step. If 600 MHz falls outside the two fine points, the pair is measured once more at the coarse code that the interpolation gives.

A band step leaves the idac current alone, and the frequency settles within 2 ns (at tt the readings 1 ns and 12 ns after a band step differed by 0.013 % or less). A code step moves the bias. At tt, slow and fast a step of 57 fine LSB or of 4 or 8 coarse LSB came within 0.01 % of the reading 5 ns later in 20 ns. An upward step of 127 fine LSB was still 0.014 % short at tt and 0.024 % at slow, so the bench reads fine 127 before fine 0. The first point of each transient, 10 ns after the start from the operating point, reads 0.01 % (band 7, bottom) and 0.02 % (band 0, top) above the value at 40 ns at tt. The earlier bench started every point from a latch and read it 10 ns later, which was 0.1 to 0.5 % low. For band 7 at its bottom at tt it gave 270.4 MHz with the present cell, against 271.1 MHz at 40 ns from the operating point.

Then come the creep run (416 ns, see Step limit of the creep run), the six start runs and two idac settling runs of 150 ns with the ring held by `inj`. Every run that starts from a dc operating point (the three tuning transients, the creep run, each start run and the settling runs) starts from a re-parsed circuit (`reset`, then the options and codes again), so that Newton starts from zero and not from the last run's state, and an operating point that still fails falls back to a transient operating point of at most 300 ns (`optran`), against ngspice's default of 10 us, which a free ring does not finish in hours. In the CI sign-off run before that change, the creep run's operating point at slow (band 0, coarse 15, fine 63) failed gmin and source stepping after the tuning runs and hung in the transient operating point until the bench timed out, while the same operating point in a fresh run converged by source stepping. The earlier bench's dc sweep of 128 idac codes, its supply-ramp run and its grid of five coarse codes at fine 64 in every band (40 runs, about 430 s at tt) are gone, and with them `idac_step_error_lsb`, `iout_min_ua`, `iout_max_ua`, `startup_bias_ns` and `startup_f_mhz`. The idac bench measures the coarse step error and the bias start at every corner, and no row or document used the others.

Nearly all of the bench's CPU goes into evaluating the transistors. In a 15 ns piece of the creep run at tt, loading the matrix took 14.4 s of 15.6 s, and factoring and solving it 0.8 s, so KLU in place of Sparse and `option bypass` changed nothing. The CPU therefore follows the number of time points. With eight phases and eight output buffers something switches every 100 ps or less, so the truncation error alone keeps the steps near 23 ps, and a stretch without a step limit cost no less than one at 25 ps (tuning settles at tt). The 416 ns of the creep run alone took 532 s at fast with a 10 ps limit throughout.

CPU of the bench, from `signoff sim` runs with `rusage` marks between the parts (ngspice CPU seconds, machine shared with up to eight other simulations, so a part's CPU moves by up to 20 % from run to run):

| Part | tt before | tt now | slow before | slow now | fast before | fast now |
|---|---|---|---|---|---|---|
| tuning, three transients | 217 | 202 | | 212 | 307 | 312 |
| creep run | 466 | 306 | | 198 | 532 | 402 |
| six start runs | 90 | 71 | | 89 | 79 | 79 |
| idac settling | 26 | 17 | | 18 | 19 | 19 |
| whole bench | 798 | 595 | 857 (CI) | 517 | 936 | 811 |

Before is the bench with the 10 ps limit throughout the creep run, now is the limit in the creep windows only. Every other figure of the bench came out as before to the printed digits at all three corners, and the creep moved by -0.08, 0 and -0.01 ps at tt, slow and fast. Slow before is the CI sign-off run, which gives the total alone. The bench's time limit is 65 minutes, over three times the 1181 s that fast took in the CI sign-off run at 1fab338, which shared the machine at its start.

## Injection and lag

The `phase` bench (`python3 -m nemil.phase`, on `benches/ring_train.sp`) takes the pulse generator's pulse width at the corner from that block's deck, finds the corner's 600 MHz code by a short search of its own and starts the ring at that code. It then drops pulses of that width through an sg13g2_buf_4 onto `inj`, one after another in the same run, at 16 phases across the cycle and at 16 more on the tail of p0's fall (pulse centre 40 to 260 ps after p0's 50 % crossing). The shift of each pulse is read at p0's falls 8 to 10 cycles later against the free-running ring, and so is that of `tap`. The loads are those of the ring bench. The script reads the shifts from the waves, writes the response table `ring_phase.csv` and prints `stable_zeros`, `lag_ps` and `pull_fast_pct`, held by the project's own rows `phase_zeros` (exactly 1), `phase_lag` (at most 3.5 ps) and `phase_pull` (at least 0.5 %). The method and its checks are under Phase bench below.

The pulse can only pull p0 down. A pulse shortly before p0's fall, or on the fall itself, brings the fall forward. A pulse while p0 rises holds it back. A pulse while p0 is already low moves nothing, and the response is flat from about 45 to 120 degrees after the fall. The one stable zero sits at the start of that flat stretch, where the restoring force is nearly zero, so the frequency loop holds a set lag and the lock point moves onto the tail of the fall, where the advance equals the lag. The lag is the smallest advance at which the slope of advance against pulse time reaches 0.12 ps per ps, interpolated between the middles of neighbouring steps of the dense pulses. A stable zero is a change from advance to delay as the pulse moves later, with shifts within 0.5 ps of zero counted as neither. The pull on a fast ring is the largest advance over eight free periods.

With pulses of the pulse generator's width (118.3, 142.2 and 92.0 ps), the CI sign-off run, which still gave every pulse a run of its own, gave one stable zero at every corner, a largest advance of 178.7, 170.2 and 176.5 ps, a pull on a fast ring of 1.34, 1.28 and 1.32 % and a lag of 3.71, 3.48 and 3.45 ps at tt, slow and fast, in 1729, 1538 and 1770 CPU s. The wider pulse at slow is what brings the advance there from 35 ps to 170 ps. The pulse train gives the figures below (`signoff sim` runs of the phase bench), with the CI run's in parentheses, so only the lag at tt still misses its row.

| Figure (schematic, phase bench) | tt | slow | fast |
|---|---|---|---|
| pulse width, ps | 118.3 (118.3) | 142.2 (142.2) | 92.0 (92.0) |
| code (band, coarse, fine) and free frequency from 40 ns | 2, 41, 83, 600.90 MHz | 0, 12, 83, 601.02 MHz | 4, 37, 87, 600.42 MHz |
| `stable_zeros` | 1 (1) | 1 (1) | 1 (1) |
| largest advance, ps | 178.7 (178.7) | 168.7 (170.2) | 175.0 (176.5) |
| largest delay, ps | 249.5 | 262.1 | 222.8 |
| `pull_fast_pct` / pull on a slow ring, % | 1.34 (1.34) / 1.87 | 1.27 (1.28) / 1.97 | 1.31 (1.32) / 1.67 |
| `lag_ps` at a slope of 0.12 | 3.67 (3.71) | 3.35 (3.48) | 3.43 (3.45) |
| pulse centre at the lag, ps after the 50 % crossing of p0 | 176 | 181 | 162 |
| `tap_shift_error_ps` | 0.04 (1.18) | 0.04 (2.12) | 0.04 (0.75) |
| CPU time, s | 773 (1729) | 844 (1538) | 982 (1770) |

The table comes from the output buffer before its last resizing (trim-stage PMOS, predriver and driver NMOS, see the output buffer notes). With the resized buffer on every node, tt gave code 2, 41, 80 at 600.72 MHz, one stable zero, a largest advance of 179.0 ps, a pull of 1.34 % and a lag of 3.70 ps in 948 CPU s (slow gave code 0, 12, 83 at 601.04 MHz, one zero, 168.1 ps, 1.26 % and 3.36 ps in 913 s, and fast was not rerun; `signoff sim` runs). The bench's time-out is 75 minutes, three times the largest CPU time with 15 % for the load of a CI run and room for a slower fast corner with the resized buffer (971 s at fast in the CI sign-off run at 1fab338).

The train reads the tap at the rise that follows each reading fall of p0 (the earlier deck counted the tap's rises from the start of its run), and the tap follows p0 to within 0.05 ps at every phase. The earlier deck's larger figures were not looked into.

The table below is the earlier run with a fixed 100 ps pulse and 24 uniform pulses.

| Figure (schematic, phase bench) | tt | slow | fast |
|---|---|---|---|
| code (band, coarse, fine) and frequency | 2, 41, 83, 600.4 MHz | 0, 12, 82, 600.1 MHz | 4, 37, 87, 600.1 MHz |
| `stable_zeros` | 1 | 1 | 1 |
| largest advance, ps | 142.0 | 35.1 | 180.7 |
| largest delay, ps | 230.5 | 109.5 | 240.6 |
| `pull_fast_pct` / pull on a slow ring, % | 1.07 / 1.73 | 0.26 / 0.82 | 1.36 / 1.81 |
| `lag_ps` at a slope of 0.12 | 4.00 | 4.90 | 3.40 |
| pulse centre at the lag, ps after the 50 % crossing of p0 | 162 | 120 | 167 |
| `tap_shift_error_ps` | 1.19 | 2.16 | 0.75 |
| CPU time, s | 1861 | 1728 | 1909 |

The cell before, with the w=8u switch, 4.4x starving and PMOS of w=6.6u, gave with the earlier deck (hand runs, cell before the plate ties) 108.9, 43.9 and 163.8 ps of largest advance, 0.82, 0.33 and 1.23 % of pull, a lag of 3.79, 4.63 and 3.32 ps and two stable zeros at slow. So the larger switch and the weaker pull-up raise the advance by 30 % at tt and 10 % at fast, and take the second zero away at slow, but the advance at slow falls to 35.1 ps. The lag at tt moved from 3.79 to 4.00 ps, because the slope now reaches 0.12 ps per ps about 1 ps higher up the tail. With that 100 ps pulse the rows `phase_lag` (tt and slow) and `phase_pull` (slow) were missed. With the pulse generator's width only `phase_lag` at tt is missed, and it stands in the pending list.

The tail of the fall at each corner, from the 16 dense pulses (advance in ps at the middle of each step between neighbouring pulses, and the slope over that step in ps per ps):

| Pulse centre, ps after p0's 50 % crossing | tt | slow | fast |
|---|---|---|---|
| 254 | -0.18 / 0.014 | -0.62 / 0.010 | -0.02 / 0.010 |
| 238 | 0.10 / 0.021 | -0.38 / 0.019 | 0.15 / 0.012 |
| 223 | 0.44 / 0.025 | -0.08 / 0.023 | 0.36 / 0.016 |
| 209 | 0.85 / 0.032 | 0.27 / 0.024 | 0.66 / 0.025 |
| 194 | 1.43 / 0.046 | 0.62 / 0.024 | 1.19 / 0.047 |
| 179 | 2.29 / 0.073 | 1.00 / 0.027 | 2.14 / 0.081 |
| 165 | 3.66 / 0.113 | 1.49 / 0.040 | 3.68 / 0.129 |
| 150 | 5.63 / 0.156 | 2.25 / 0.062 | 5.92 / 0.176 |
| 135 | 8.19 / 0.195 | 3.37 / 0.091 | 8.78 / 0.216 |
| 121 | 11.28 / 0.225 | 4.91 / 0.120 | 12.15 / 0.243 |
| 106 | 14.71 / 0.242 | 6.85 / 0.144 | 15.82 / 0.258 |

At slow the response never gets steeper than 0.167 ps per ps, against about 0.25 at tt and fast. We tried three more changes at slow with eight pulses from 200 ps after the fall to 150 ps before it, at band 0, coarse 12, fine 82 (hand runs of the phase deck on a copy of the cell):

| Change at slow | frequency, MHz | largest advance, ps | slope from 148 to 99 ps, ps per ps |
|---|---|---|---|
| this cell (from the table above) | 600.1 | 35.1 | about 0.12 |
| keeper PMOS w=1.76u, a third of the main PMOS | 632.4 | 33.9 | 0.094 |
| main PMOS w=4.4u, keeper PMOS w=2.2u | 606.6 | 37.5 | 0.113 |
| switch w=32u | 534.9 | not measured | the ring gave no falls for the later pulses |

None moves the advance at slow by more than 7 %, so the pull-up is not what limits it there. The pulse itself is the likely limit. The bench's pulse is 100 ps wide at every corner, while the pulse generator gives 139.2 ps at slow (`pulsegen` bench by hand), and at 125 C the buffer's edge and the switch's drive are weakest. A bench pulse from the pulse generator itself would show whether the real pulse meets the rows. The run with the w=32u switch was not looked into further.

In the earlier deck the `tap` edge moved with p0 to within 0.1 ps wherever the pulse advanced the ring, and lagged p0's shift by up to 2.2 ps only for pulses that held p0 back (195 to 210 degrees), far from the lock point.

The LAG register counts delay-trim steps, so the loop rounds the lag up to whole steps.

### Phase bench

The bench makes two ngspice runs. The first is the loop bench's pulse generator deck at trim code 128 alone, the code whose pulse width that deck prints. The second, `benches/ring_train.sp`, first searches the code in one transient with a 25 ps step limit, which it pauses (`stop when time` and `resume`) to step the codes as the ring bench does. Bands are read at coarse 55, fine 64 by bisection, each over four periods from 2 ns after the band step, then coarse 32 and two secant steps, each over four periods from 20 ns after the step. The deck then starts the ring at the chosen code from its operating point in a second transient with a 10 ps step limit, and reads the free period over eight periods from 40 ns. After the start from the operating point the period is 11 to 16 ps long at 6 ns and settles as the bias follows the running ring, with a time constant of about 3 ns at fast, 4 ns at tt and 6 ns at slow. From 40 ns on every period is within 0.02 ps of the mean at every corner (the bench's runs).

The pulses follow in that transient. At each pause the deck takes the last fall of p0, extrapolates it by the free period to the first fall whose pulse would start after the pause, places the pulse at its target time after that fall and runs on to three quarters of a period past p0's tenth fall after it, so that the tap edge after the last reading is in. The next pulse then comes in the following cycle, so every pulse takes 11 cycles (18.3 ns at 600 MHz). The delay from the pulse source to the centre of `inj` is taken from the pulse before, and for the first pulse from a run at tt.

The script reads p0, `tap` and `inj` from the waves (`train_response` in `nemil/phase.py`). The free period is the mean over p0's falls from 40 ns to the first pulse. A pulse's reference is the last fall of p0 at least a quarter period before the pulse's `inj` edge, extrapolated by whole free periods to the fall at or before the pulse centre. Its shift is the mean lead of the measured falls 8, 9 and 10 periods after that fall over the extrapolation, which is what the earlier bench compared with a run without the pulse. The tap is read at the rise that follows each of those falls by the tap's free delay. The three figures and the largest advance keep their definitions.

A pulse leaves the ring with a new phase and, within a few cycles, its old frequency. In a hand run at tt with 15 cycles a pulse (nine pulses, code 2, 41, 83, 118.3 ps), p0's lead still moved after the two largest shifts, by 0.1 ps from the readings at falls 8 to 10 to fall 14 after an advance of 78.5 ps and by 0.08 ps after a delay of 223.5 ps, and held within 0.02 ps after the pulses on the tail of the fall. A pulse depends on the ones before it by 0.1 ps at most in that run. In the same run a pulse 149.5 ps after its fall, right after the 223.5 ps delay, read 7.69 ps, and the pulse at 146.4 ps, which came after a small shift, read 8.29 ps, which the slope of 0.198 ps per ps there (tt run of the bench) carries to 7.67 ps. Pulses 119.8 and 120.0 ps after their falls, after shifts of 8.3 and 3.5 ps, read 14.27 and 14.32 ps, where the slope of 0.24 ps per ps would have the later one 0.05 ps lower, so the two differ by 0.1 ps. The second came two pulses after the 78.5 ps advance.

The train was also set against single pulses, each in a run of its own at the same code and width, placed as in the CI sign-off run (at p0's sixth fall, about 10 ns after a start from the operating point) and 24 cycles later, once the bias has settled (hand runs of `benches/ring_phase.sp`). The train's shift at each single pulse's time is interpolated between its two nearest pulses.

| Single pulse (hand runs, bench code and width) | pulse centre after p0's fall, ps | single pulse, ps | train, ps | train minus single, ps |
|---|---|---|---|---|
| tt, at the sixth fall, as in the CI run | 119.8 | 14.51 | 14.35 | -0.16 |
| | 146.6 | 8.42 | 8.30 | -0.12 |
| | 173.5 | 3.93 | 3.86 | -0.07 |
| | 256.5 | -0.17 | -0.22 | -0.05 |
| tt, at the 30th fall | 119.7 | 14.48 | 14.38 | -0.10 |
| | 146.6 | 8.37 | 8.30 | -0.07 |
| | 174.1 | 3.81 | 3.79 | -0.02 |
| slow, at the sixth fall, as in the CI run | 173.0 | 4.46 | 4.37 | -0.10 |
| | 186.0 | 2.84 | 2.73 | -0.11 |
| slow, at the 30th fall | 173.0 | 4.39 | 4.36 | -0.03 |
| | 186.0 | 2.78 | 2.73 | -0.05 |

The pulses of the CI run came while the bias was still following the running ring. The free ring there ran at 600.43 MHz at tt and 600.13 MHz at slow, against 600.90 and 601.02 MHz from 40 ns on (all at the 10 ps limit). Placed 24 cycles later, the single pulses come within 0.1 ps of the train, and that rest is of the size of the error of the straight line between the train's pulses 13 to 16 ps apart. So the train reads the tail of the fall 0.1 ps lower than the CI run did, which is likely the main part of the lag's change (-0.04, -0.13 and -0.02 ps at tt, slow and fast). The largest advance of the train is within 1 % of the CI run's at every corner.

A hand run of the earlier deck at tt (its search, the free-running reference and four pulses) took 9.3 to 9.9 s for each of the four 15 ns search runs, 27 s for each of the two 50 ns ones, 31 s for the reference and 32 to 38 s for each pulse, and the pulse generator deck at its three trim codes took 47 s. So the 32 pulses were about 1100 s of a bench of about 1300 s on this machine. The pulse train cuts the bench as follows.

| CPU s (`signoff sim` runs, one thread) | tt | slow | fast |
|---|---|---|---|
| pulse generator deck, trim code 128 | 15.6 | 16.2 | 17.1 |
| code search, one transient at 25 ps | 67.3 | 74.4 | 129.1 |
| free ring from 40 ns and the 32 pulses at 10 ps | 690.6 | 753.3 | 835.4 |
| whole bench | 773.5 | 843.9 | 981.6 |
| CI sign-off run, one run a pulse | 1729 | 1538 | 1770 |

The 32 pulses take 11 cycles each at the 10 ps step limit, about 20 CPU s a pulse, which is most of the bench. The CPU times above are from runs that shared the machine with other simulations, and a second run at tt on the same sources gave the same figures in 820 s. We tried four ways to cut them further, none taken. With a 20 ps step limit the train ran at 0.64 CPU s a simulated ns against 1.10 at tt, but the free ring ran 0.08 % slower (600.40 against 600.90 MHz), each fall scattered by about 0.03 ps against 0.01 ps, and the shifts moved by up to 0.4 ps on the tail of the fall and by about 0.9 ps at an advance of 78 ps and a delay of 224 ps (hand runs of the nine-pulse train). With a 15 ps limit the same train ran at 0.73 CPU s a simulated ns, the free ring 0.03 % slower, and the shifts on the tail of the fall moved by up to 0.2 ps, which could move the lag by about as much. The KLU solver took 36.3 s for a 32 ns run at tt that took 31 s with the default solver. Search readings 10 ns after a code step cut the search from 67 to 48 s at tt, but ended nine fine steps off (see Design failures met).

## Impulse sensitivity

The impulse sensitivity function Gamma of p0 tells how far a small charge pushed into p0 moves the ring's later edges, as a function of the phase theta at which it arrives ("A General Theory of Phase Noise in Electrical Oscillators", section III). `nemil/kicks.py` measures it for the model. Its `measure` runs three short decks at the corner's 600 MHz code (band, coarse and `fine_start` of the loop bench's plan) and returns the kicks, the switch charge and qmax. `python3 -m nemil.kicks --corner CORNER --dir DIR --plan PLAN` is its hand entry, and it writes `isf.csv` (theta, dq, advance on p0 and on the tap, SI units) and `switch.csv` (theta, charge) into the run folder. Theta counts from p0's falling half-supply crossing of the free ring, and a positive advance means earlier edges.

### Kick deck

`benches/isf_kicks.sp` holds the circuit of the phase window deck (`benches/loop_response.sp`) with `inj` parked low, plus a current source into p0. The ring starts from its operating point at the 10 ps step limit, runs on the truncation error alone from 3 ns to 24 ns, and takes the 10 ps limit up again for the last 12 ns before the kicks. By 36 ns the free period holds within 0.002 ps from cycle to cycle. The deck then places 32 kicks of 2 fC at k/32 of the cycle after p0's fall, each against the fall predicted from the last one read, at least two periods apart. Four kicks of 1 fC follow at the phases of the four largest shifts. A kick of 2 fC moves the edges by at most 2.7 to 4.4 ps, against a scatter of the edges about their fitted line of 0.006 to 0.011 ps rms, and the half kicks show the response linear to within 1.6 to 3.4 %. The largest halving error, at fast, is the kick right on p0's fall, where a 1 fC kick moves the fall 3.4 % less than half as far as a 2 fC kick. `isf.csv` lists the 32 full kicks first, in the order of their phases, and then the half kicks.

Each kick is a gaussian current of sigma 10 ps, set by the levels of two sources. The trapezoid rule integrates a gaussian of sigma at least the step limit exactly, wherever the steps fall, so every kick delivers its charge (see Design failures met).

The script reads the falls of p0 and the rises of `tap` on the cubic through the four samples around each crossing. The edges of each net are fitted by least squares to one line of the common period, with a step at every kick, and the steps are the advances. Edges less than one period after a kick are left out. A kick's theta is taken against the fall that the line gives for the free ring before it, and Gamma = 2 pi (advance / T) qmax / dq. The run fails when an edge lies more than 0.2 ps off the line, when a half kick's advance per charge differs from its full kick's by more than 5 %, or when the advances on p0 and on the tap differ by more than 3 % of the largest advance (about 0.1 ps).

### Node capacitance and switch charge

qmax is p0's node capacitance times the supply. `benches/isf_node.sp` ramps p0 of a stopped copy of the ring, header and footer off and the other seven nodes held at half supply, from 0 V to the supply and back in 200 ps, as the node capacitance deck above drives each part. The capacitance is the mean charge of the two ramps over the supply. It holds p0's own load at the band code (bank with ties, switch with `inj` low, tap inverter into its dummy, wire), the drains of stage 3's n-side inverter and keepers, the gates of stage 0's p-side inverter and stage 3's p-side keepers, and the output buffer at trim 16 with its route and load. Every other node counts as ground, and the stage devices give their capacitance without channel current.

`benches/isf_switch.sp` drives the injection switch alone (w=20u, with the divider's two gates on `inj`) through the kick deck's buf_4 driver, while its drain follows one free cycle of p0 from the kick deck, repeated. The pulses come every T + T/32, so the k-th one is centred k/32 of the cycle after p0's fall. The script sets the source width until the pulse on `inj` has the plan's `pulse_width_ps` within 0.5 ps and its centres lie within 1 ps of their phases, which takes three runs. q(theta) is the drain current into the switch over one period centred on the pulse, so the junction and overlap charges, which return within the period, leave no trace. With the drain held to the free waveform the switch can draw far more than the node holds (737 fC at tt against a qmax of 148 fC), so q(theta) bounds what a pulse could take and is not what it takes from the running ring.

### Figures

Hand runs of `python3 -m nemil.kicks` on the plans of the last CI sign-off run, schematic:

| Figure | tt | slow | fast |
|---|---|---|---|
| code (band, coarse, fine) | 2, 40, 78 | 0, 11, 78 | 4, 37, 65 |
| free period at the 10 ps limit, ps | 1667.38 | 1667.21 | 1667.29 |
| node capacitance of p0, fF | 123.0 | 86.8 | 176.9 |
| qmax, fC | 147.6 | 99.0 | 222.9 |
| largest advance and delay of a 2 fC kick, ps | 3.25 / 3.10 | 4.40 / 4.43 | 2.69 / 2.59 |
| Gamma largest, at theta | 0.905 at 168.8 deg | 0.820 at 168.9 deg | 1.128 at 168.8 deg |
| Gamma smallest, at theta | -0.862 at 348.8 deg | -0.826 at 348.8 deg | -1.086 at 348.9 deg |
| Gamma rms | 0.430 | 0.406 | 0.527 |
| ctilde_0 | -0.0134 | -0.0171 | -0.0139 |
| abs ctilde_1, ctilde_2, ctilde_3 | 0.261, 0.013, 0.145 | 0.248, 0.006, 0.135 | 0.314, 0.014, 0.186 |
| halving error, % | 1.57 | 2.39 | 3.41 |
| p0 against tap, % of the largest advance (ps) | 1.74 (0.057) | 1.20 (0.053) | 1.27 (0.034) |
| switch charge, largest, fC (theta) | 737 (213.5 deg) | 553 (202.2 deg) | 844 (224.8 deg) |
| lock range by the formula with this q(theta), % | 7.80 | 7.95 | 7.13 |
| CPU s: kick deck / switch deck, three runs / node deck | 242.5 / 15.2 / 4.2 | 223.0 / 14.0 / 4.4 | 254.9 / 15.4 / 4.3 |

Gamma peaks while p0 rises (a push into p0 helps the rise) and dips just before p0 falls (a push holds the fall back), and is nearly flat while p0 is low. The lobes are 50 to 60 degrees wide at half height, so the 32 phases put four or five points on each. The lock range is the specification's bound, 100 max |q Gamma| / (2 pi 8 qmax). It takes the switch's charge against a forced drain, which is four to five times the node's own charge, so it is far above the pull that the phase bench measures with the running ring (1.34 % at tt). Every run shared the machine with other simulations, and one kick deck at slow took 192 s in one run and 239 s in another, so the CPU figures carry the machine's load.

### Step limit and spacing

The 10 ps step limit and kicks two periods apart were set against four other settings at tt (hand runs of the kick deck, 2 fC kicks at the 32 phases). The runs at 12 and 15 ps and the one without a limit between kicks were made while the limit still came back only two periods before the kicks, and are compared with a 10 ps run of that same settle.

| Setting at tt | CPU of the kick deck, s | Largest change of an advance against 10 ps, two periods apart, ps | Halving error, % | p0 against tap, % |
|---|---|---|---|---|
| 10 ps, kicks two periods apart (taken) | 242.5 | | 1.57 | 1.74 |
| 10 ps, kicks three periods apart | 353.7 | 0.044 | 1.65 | 1.43 |
| 12 ps, kicks two periods apart, earlier settle | 178.1 | 0.012 | 1.69 | 2.66 |
| 15 ps, kicks two periods apart, earlier settle | 220.7 | 0.054 | 1.65 | 4.17 |
| truncation error alone between kicks, 10 ps within 6 sigma of each kick, settle to 30 ns | 255.2 | not read | | |

Kicks three periods apart read the same advances within 0.027 ps, and the first kick, right on p0's fall, within 0.044 ps, at 46 % more CPU. Their advances lie 0.015 ps above those of kicks two periods apart on average, with the difference growing along the run, which points at a slow tail that each kick leaves in the bias and that the next kick finds. So the common offset of the advances, and with it ctilde_0 (-0.0134 with kicks two periods apart, -0.0093 with three), carries about 0.015 ps (0.004 in Gamma) of uncertainty at tt. The shape of Gamma, ctilde_1 to ctilde_3 and Gamma rms agree within 0.5 %.

At 12 ps the advances moved by at most 0.012 ps, 0.004 ps on average, for 29 % less CPU (178, 170 and 194 s at tt, slow and fast). But p0 against the tap came to 2.66 % at tt and the half kick on p0's fall to 4.16 % at fast, close to their limits of 3 and 5 %, so we kept 10 ps. At 15 ps the advances came out 0.013 ps smaller on average and the tap missed its limit. Without a limit between kicks the free periods scattered by about 0.3 ps from cycle to cycle, against 0.006 ps rms at 10 ps, so no shift could be read, and it saved only a third of the CPU (255 against 377 s with the same settle), because every kick and every resume brings short steps.

The deck was planned at 150 CPU s at tt, and it takes 220 to 260 s at the three corners. Most of it is the 36 kicks of two periods each at the 10 ps limit, about 73 cycles, at about 20 ms of CPU a step on this machine. The settle up to the first kick takes 38 to 49 s of it.

## Noise

We estimate the free-running ring's phase noise from the device noise of one stage along the cycle and the impulse sensitivity function (Gamma) of p0, following "A General Theory of Phase Noise in Electrical Oscillators" and "Jitter and Phase Noise in Ring Oscillators". `nemil/noise.py` holds stage 3, whose n-side output is p0, at 16 points spread evenly over one free-running cycle from p0's falling half-supply crossing, and `benches/ring_noise.sp` runs a noise analysis at each point. The stage carries the real loads of n0 and p0 (a `ring_load` with its switch off and its 14 fF tap dummy, and an output buffer at trim 16). The held levels of p3, n3, n0, p0, vbp and vbn come from a wave of the free ring with all its loads at the corner's 600 MHz code. Until the kick deck writes these nodes, the wave comes from the loop bench's free-running ring deck, 20 ns after its operating point, with a 5 ps step limit.

### Device noise along the cycle

Every terminal of the stage is held by a voltage source, and the source on p0 carries the short-circuit noise current of everything on the node. A noise analysis in ngspice takes only a node voltage as its output, so a current-controlled voltage source of 1 V per A turns that current into the output, and the densities read in A²/Hz. With the points-per-summary argument of `.noise` set, ngspice lists every device's contribution, PSP103 through OSDI included. The deck keeps the default solver, since KLU breaks `.noise`. One deck holds all 16 points and alters the held levels between runs.

The idac sits in the same deck with its outputs free. Its noise is read on vbp, on vbn and on their difference, which gives the sign of each device's share on vbn against its share on vbp. At each point a transfer-function analysis gives the transfer of vbp and of vbn to the current into p0 (g_p and g_n), and each idac device then brings g_p²A² + g_n²B² + 2 g_p g_n AB into p0. The cross term matters: at the point on the rise where both the header and the footer conduct, it takes the idac's share down by a factor of 2.7. We checked the split at five points at tt against a deck with the idac wired to the stage through unity voltage-controlled sources. The two agree to four digits at 1 kHz and 1 MHz and within 2 % at 100 MHz.

Each device's density at each point is fitted as S(f) = S_w (1 + f_c/f), from 1 kHz to 100 MHz. At tt the fit holds within 0.3 % over that band for every stage device above 1e-24 A²/Hz, since PSP103's flicker noise goes as 1/f. The idac's 1 pF decoupling rolls its noise off (its output diode's share is half the fit at 50, 32 and 63 MHz at tt, slow and fast), so its devices are fitted up to 10 MHz, and their share of L(f) follows the measured density at larger offsets. The deck leaves the ring's eight starving gates off the idac's outputs, so these roll-off frequencies are somewhat high. Note that ngspice reads a negative number in a `compose` line as a subtraction from the number before it. The bench puts negative levels in parentheses and checks the levels that every point echoes back.

| At p0's falling crossing (schematic, noise deck) | tt | slow | fast |
|---|---|---|---|
| main inverters, white, A²/Hz | 6.6e-25 | 1.2e-24 | 2.8e-25 |
| main inverters, flicker corner, MHz | 25 | 22 | 24 |
| keepers, white, A²/Hz | 1.9e-25 | 3.6e-25 | 6.1e-26 |
| keepers, flicker corner, MHz | 0.69 | 1.1 | 0.22 |
| header and footer, white, A²/Hz | 2.6e-23 | 2.1e-23 | 2.8e-23 |
| header and footer, flicker corner, MHz | 8.9 | 5.6 | 12 |
| bias (idac), white, A²/Hz | 1.1e-21 | 4.7e-22 | 1.4e-21 |
| bias (idac), flicker corner, MHz | 4.6 | 5.2 | 5.1 |
| node loads, white, A²/Hz | 1.4e-28 | 1.4e-27 | 3.1e-29 |
| CPU of the noise deck, s | 18.6 | 18.2 | 19.7 |
| CPU of the free-running wave, s | 70 | 90 | 78 |

At the fall the footer's current flows into p0 through the main NMOS, which acts as its cascode, so the footer's noise reaches the node almost whole and the inverter's own noise hardly at all. The runs are hand runs of `python3 -m nemil.noise` on the plans of the last CI sign-off run.

### Phase noise

The noise of a device is cyclostationary, so it weights Gamma into an effective function Gamma(theta) a(theta), with a the device's signed noise amplitude along the cycle (first paper, section on cyclostationary noise sources). White noise folds through the mean square of the effective function and flicker through the square of its mean, the two-sided ctilde_0 (sections on the 1/f² and 1/f³ regions, eq. 21 and eqs. 22 to 24). So L(f) = (sum of mean(G²) S_w + mean(G)² S_w f_c / f) / (2 qmax² (2 pi f)²). The eight nodes are alike, so p0's Gamma serves every node. A device that feeds several nodes at once has its effective function summed over those nodes before it is squared. The header and footer of a stage feed its p and n node, and the idac feeds all eight, so the idac's flicker adds in amplitude over the eight nodes. Every other device counts once at each of the eight nodes, independent of the others. The sign of a device's current into p0 stays the same through the cycle, except for the idac's, whose header share flows in on the rise and whose footer share flows out on the fall. The idac brings in its noise near dc only, since its noise near the harmonics is filtered off.

The white period jitter of a cycle and the flicker frequency noise that a time-domain model needs follow from the white and flicker parts of L(f) (second paper, section on jitter, eqs. 8, 11 and 12). With L(f) = b/f² + h/f³, the period jitter is sqrt(b/f0³) and the fractional frequency noise S_y(f) = h_-1/f with h_-1 = 2h/f0². `model_noise` gives both in the edge model's terms.

Gamma and qmax come from hand runs of the kick deck at each corner on the same plans (32 kicks of 2 fC into p0 of the running ring, qmax from p0's node capacitance of 123, 87 and 177 fF at tt, slow and fast). At tt an earlier version of the kick deck ended before the last half kick was read, so Gamma was read there from the 32 full kicks alone. The deck now runs on until the last kick is read, and the model bench takes Gamma from its own kick deck. Gamma_rms is 0.43, 0.41 and 0.53. As a check of Gamma and qmax, the bench predicts the period change of one fine code from Gamma, the transfers g_p and g_n and the loop plan's change of vbp and vbn per code, and sets it against the plan's measured period slope. The two agree within 6 % at every corner. A stand-in of -0.5 sqrt(2) cos(theta) with qmax = 25 fF times the supply, used before the kicks were in, overstated the slope by a factor of 3.9 to 6.1, which the check caught.

| Free-running ring (schematic, estimate, the kick deck's Gamma) | tt | slow | fast |
|---|---|---|---|
| L(1 MHz), main inverters, dBc/Hz | -104.9 | -102.4 | -107.8 |
| L(1 MHz), keepers, dBc/Hz | -113.6 | -110.6 | -115.6 |
| L(1 MHz), header and footer, dBc/Hz | -103.2 | -102.3 | -103.5 |
| L(1 MHz), bias (idac), dBc/Hz | -84.9 | -85.0 | -84.9 |
| L(1 MHz), node loads, dBc/Hz | -159.1 | -146.4 | -166.6 |
| L(1 MHz), total, dBc/Hz | -84.8 | -84.8 | -84.8 |
| 1/f³ corner, MHz | 2.9 | 3.5 | 3.1 |
| white period jitter, ps rms a cycle | 1.96 | 1.82 | 1.91 |
| of it from the stage's own devices, ps | 0.32 | 0.44 | 0.26 |
| flicker h_-1 | 1.35e-8 | 1.39e-8 | 1.38e-8 |
| period change of one fine code from Gamma, ps | -0.178 | -0.231 | -0.206 |
| period slope of the loop plan, ps per code | -0.186 | -0.242 | -0.219 |

The idac's share leads at every corner by 17 to 19 dB. Within it the output diodes xvbp, xmirror and xvbn lead (-88.5, -93.4 and -95.2 dBc/Hz at 1 MHz at tt alone, and within 0.7 dB of that at slow and fast), because their l=0.26u gives them a large flicker, followed by the three loop diodes of the reference at -98.3 dBc/Hz each. The idac's white noise also sets most of the white period jitter, although it is filtered above a few tens of MHz, so the jitter above counts it as white up to f0/2 and is an upper bound for that share. For example, at tt the stage's own devices alone give 0.32 ps a cycle.

Note that L(f) of the free ring means a spectrum only where the phase noise integrated above f stays well below 1 rad². With the flicker above that holds from about 300 kHz up, and below it the figures only describe the noise process, which the time-domain model takes as h_-1. The locked loop corrects the ring's phase every reference cycle, so its own jitter comes from the model, not from these levels.

### Running the estimate

`python3 -m nemil.noise --corner tt --dir build/noise/tt --plan PLAN` runs the free-running wave and the noise deck at the plan's codes and prints the figures below as `name = number`. `--wave FILE` takes the wave from a wrdata file of p0 to p3, n0 to n3, vbp and vbn instead, and `--gamma FILE --qmax Q` takes Gamma as a CSV file of theta (radians) and Gamma with qmax in coulomb, in place of the stand-in. `--png FILE` writes the plot (`nemil/noiseplot.py`). The run folder receives `noise_points.csv` (every device's white level, flicker coefficient and sign at each point) and `phase_noise.csv` (L(f) by group).

| Figure | Meaning |
|---|---|
| `white_GROUP_a2hz`, `corner_GROUP_mhz` | a group's white level and flicker corner at p0's falling crossing |
| `l1mhz_GROUP_dbc`, `l1mhz_dbc` | L(1 MHz) of a group and in total |
| `corner_khz` | 1/f³ corner |
| `period_jitter_fs` | white period jitter a cycle, split into `period_jitter_folded_fs` (the stage's devices) and `period_jitter_near_dc_fs` (the idac) |
| `flicker_fm_h_minus1` | h_-1 of the fractional frequency noise |
| `period_slope_gamma_ps`, `period_slope_plan_ps` | period change of one fine code from Gamma, and as the plan measured it |
| `noise_cpu_s` | CPU of the noise deck |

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
- With the output buffers resized for matching, the creep row read 1.93 ps at fast. The eight free periods wandered from window to window with the 25 ps step limit of the creep run, by up to 3 ps, and not at all with a 10 ps limit. The creep run now uses 10 ps (see Creep).
- With a 50 ps step limit the creep run's eight periods jumped by 15 ps between 200 and 300 ns, and at 33 ps they scattered by 1 ps. 25 ps held them within 0.1 ps with the earlier output buffer, but not with the resized one.
- A first cut of the bench's CPU let every long settle run without a step limit, the starts from the operating point included. Band 0's top, read 3 ns after the limit came back, was 0.18 % fast at tt, and fine 127 of the 600 MHz search 0.14 % fast, which moved the 600 MHz fine code from 82 to 74. The start from the operating point now always keeps its limit. Settles after a code step within a running ring gave the same readings to six digits without a limit, but no CPU was saved there, so the tuning transients keep their 25 ps limit throughout.
- Reading start case 0 at the slowest setting from the tuning's stage 2, which starts from the operating point at that code with a 25 ps limit, moved its start from 4.25 ns to 4.97 ns at tt, because a start from the operating point is seeded by numerical error alone. It saved 17 s and was dropped, so the six start runs are as before.
- With the w=20u switch, 5.2x starving and PMOS of w=5.28u the injection at slow stayed weak (largest advance 35.1 ps, pull 0.26 %, lag 4.90 ps), and the lag at tt rose to 4.00 ps. Weaker keepers or weaker main PMOS did not help at slow (see Injection and lag). The bench's fixed 100 ps pulse was the cause at slow, where the pulse generator gives 142 ps. The phase bench now takes the pulse generator's width at the corner, which gives 170 ps of advance and 1.28 % of pull at slow.
- The phase deck's code search corrected fine alone after placing coarse on the line through coarse 32 and 55. With the faster ring, band 0 at slow bends enough that this put 600 MHz five coarse steps low, and fine ran past 127. The search now takes a secant on the code axis 32 coarse + fine.
- The ties alone cost 8.3 MHz of band 0's top at slow (691.3 to 683.0 MHz). Splitting each band switch into two fingers around one drain on the plate gave 10.9 MHz back.
- A PMOS of w=0.15u, l=1u from each plate to an ideal half-supply source, as the plan's divider element, rectified the swing (plates between -0.36 and +0.82 V at tt) and cost 8 MHz at tt. The divider was not built.
- A first version of the stepped bench searched a coarse grid across bands. At tt it lost track of the band, set band 1, coarse 46, fine 0 (643.9 MHz) as the 600 MHz code, and ran the creep at band 0's top (811 MHz). The search was rewritten: one transient reads coarse 55 band by band, and a fine pair brackets 600 MHz at one coarse code.
- In the CI sign-off run the phases bench gave no figure at fast, sample 1, because the ring sat still at its dc operating point, the high latch. The latch was an unstable dc solution, and a noiseless transient that starts exactly on one cannot leave it. Hold runs under mismatch then showed that the high latch held in 8 of 24 samples once the keeper NMOS lost a fifth of its width. A keeper NMOS of w=1.82u restored the margin but moved the slow 600 MHz code to one where the ring bench's operating point did not converge, so the cell is unchanged (see Latches under mismatch and Fast sample 1 of the phases bench).
- Figures first computed while a transient's plot was current vanished with `destroy all`, so the first creep figures printed empty. They are now created before the run. `delete all`, which clears the pauses, also clears `save`, so `save` is repeated before every new transient.
- The pulse-train deck's code search first read a coarse or fine step 10 ns after it. The bias follows a code step with a time constant of about 4 ns, so at tt the step to coarse 32 read 581.2 MHz instead of 578.5 MHz, and the search ended at fine 92, nine steps above the code that it finds with 20 ns (601.5 MHz against 600.9 MHz in the free run at the 10 ps limit). The readings wait 20 ns again, over four periods instead of eight.
- The first kick deck pushed its kicks from a pulse current source altered at each pause. ngspice kept no breakpoints at the corners of an altered pulse, so the 10 ps steps walked across the 20 ps kick and the charge delivered depended on where they fell. Half kicks gave 35 to 68 % of the full kick's shift, and neighbouring phases jumped by 1 ps (hand runs at tt). A pulse voltage source into a transconductance did the same. The kick is now a gaussian of sigma 10 ps from a behavioural source, whose charge the trapezoid rule takes exactly on any steps. In a test deck that gaussian gave a constant current while its sigma was a brace expression inside the source's expression, and the right charge to 0.1 % once it was written as a plain expression of the parameter.
- With the idac's threshold reference the ring bench's 600 MHz code at slow moved to band 0, coarse 15, fine 63. After the tuning runs the creep run's operating point there failed gmin and source stepping and ran in ngspice's transient operating point (10 us by default) until the bench timed out (CI sign-off run at 210de26), while a fresh run converged. Every run from an operating point now starts from a re-parsed circuit, the creep run and start case 1 hold p0 through `inj`, and the transient operating point is bounded to 300 ns.
- The range bench's first version created figures while a transient's plot was current, and `destroy all` at the second setting removed them, so `signoff sim` voided the run. They are now created before the first run.

## Open points

- The fine LSB at 600 MHz depends on where 600 MHz falls inside a band, because the LSB in percent shrinks as the coarse code rises.
- The start from a latch relies on the split between p and n growing from a small seed. At the slowest setting it takes 6.2 ns at slow and 8.65 ns at ss, 1.14 V and -40 C, against 10 ns. A start-up device that pushes p0 out of the latch without breaking the dc symmetry would give margin.
- At ff, 1.14 V and 125 C the dc operating point of the ring bench's circuit at the tt 600 MHz code (band 1, coarse 29, fine 25) did not converge: gmin and source stepping failed, and the transient operating point was stopped after 7.7 CPU minutes. The start at that crossing is not measured. The free ring has a balanced and two latched dc solutions, so every deck that starts it from its operating point can meet this. A nodeset on the eight nodes, or a bench that holds p0 through `inj` while the operating point is found, would avoid it.
- With the pulse generator's width the lag at tt is 3.70 ps against 3.5 ps (3.67 ps before the output buffer was resized). The phase bench takes 13 to 17 CPU minutes a corner with its pulses in one transient, most of it the 32 pulses at 11 cycles each, against about 5 planned.
- At slow the current tunes each band by 27.7 to 28.8 %, under the planned 30 %.
- The ring bench takes 595, 517 and 811 CPU s at tt, slow and fast against the 10 CPU minutes that the architecture plans for tuning, start and creep together. The creep run alone needs more than 300 s at fast at any step that resolves the ring, so the plan does not hold with the present loads.
- A deck that starts the ring from its dc operating point can land exactly on a latched solution and then leaves it only on numerical error, after 4 to 9 ns in the runs above or not at all. A start port (see Fast sample 1 of the phases bench) or a small seed in such decks would give every start the same cause. The phases bench now gives every transient a seed of 0.2 aC from p0 to n0 at 1 ns. The ring, phase and loop decks have none.
- The latches under mismatch were checked at one code with eight samples a corner. The starts at the ring bench's codes have not been run under mismatch.
- The ties cost 8.3 to 9.5 MHz of the fastest band at slow, which the two-finger switches pay back. The drawn node must keep the switches' shared drains and the ties' minimum diffusions, or band 0 loses that margin against the 660 MHz of the drawn ring.
- At fast band 0 stays above 600 MHz even at coarse 0, fine 0, so its creep is measured at 786 MHz.
- The idac's noise sets the free ring's close-in phase noise, 17 to 19 dB above the stage's own devices. Longer output diodes in the idac or a filter on vbp and vbn would lower it. Whether the locked loop needs that is for the model's jitter figure to tell.
- The starts at the crossings have not been rerun with the ties or the resizing for injection. The loop bench runs the phase-response deck at each corner and no longer presets the band plates (see the closed-loop notes).
- The kick deck takes 220 to 260 CPU s a corner against the 150 s planned at tt, and most of it is the 36 kicks at the 10 ps step limit. A 12 ps limit would save 29 % but leaves the checks little margin (see Impulse sensitivity).
- The switch charge q(theta) is taken against a drain held to p0's free waveform, so it is four to five times the node's own charge, and the lock range by the specification's formula (7.1 to 7.8 %) lies far above the pull that the phase bench measures. A charge taken from the running ring, with p0 free, would give a bound that can be compared.
- The common offset of the kick advances, and with it ctilde_0, is known to about 0.015 ps (0.004 in Gamma) at tt, because each kick leaves a slow tail that the next one finds.
