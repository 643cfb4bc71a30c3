# Ring bias DAC

The idac sets the ring's starving current. Its output current flows through a diode-connected PMOS (`xvbp`, w=4u l=0.26u), whose gate is `vbp`. A 1:1 PMOS mirror copies it into a diode-connected NMOS (`xvbn`, w=2u l=0.26u), whose gate is `vbn`. The ring headers and footers are 5.2x copies of these two diodes. Both gates carry 1 pF of cap_cmim. Until the block is drawn, each also carries a wire estimate of 40 fF (`cw_vbp`, `cw_vbn`) for an assumed 200 um route, 50 um to the ring and 150 um along its four stages.

The output is Iout = Iunit x (Nbase + C + F/32). C is the coarse code. coarse5..coarse3 drive seven unary cells of 8 units, and coarse2..coarse0 drive binary cells of 4, 2 and 1 units. F is the 7-bit fine code, so the fine range is about four coarse LSBs. Every coarse and base source is built from one unit finger (sg13_lv_nmos w=1u l=4u), so the weights are finger counts.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| coarse0..coarse5 | in | coarse code, binary |
| fine0..fine6 | in | fine code, binary, LSB about 1/32 unit |
| vbp | out | gate of `xvbp`, ring headers mirror it |
| vbn | out | gate of `xvbn`, ring footers mirror it |

## Reference

Iunit comes from a constant-gm loop (`xref`, `xloop`, a 10 kohm rppd and a PMOS mirror). Its current rises with temperature, by about 60 % from -40 to 125 C, and with low-resistance passives: at 25 C and 1.2 V the unit line carries 1.45 times as much at ff with bcs passives as at ss with wcs (hand runs of the idac alone at dc). The loop is built three times over on shared nodes (`ref`, `loop`, `degen`). Each copy carries Iref, so the operating point is that of one loop while the nodes settle three times faster. The loop feeds a separate unit diode (`xunit1..3`, 192 fingers at 12x Iref), and all cells hang on that diode's gate. A code step therefore kicks a node with a few ns of recovery and never reaches the loop.

Part of the base (71 of 109 fingers) runs from a threshold reference. `xvt2` holds the gate of `xvt1` across the rppd `xvtr`, and the PMOS mirror `xvtp`/`xvtm` feeds both with one current, so that current is Vgs(`xvt1`)/R, about 31 uA at typical with 0.31 V across the resistor. `xvto` copies it into the unit-finger diode `bref`, which `xbasetrim` mirrors. Vgs falls with temperature and is lower at ff, where the bcs rppd is lower too, so the two cancel over the process: hand runs of the reference alone at dc, with the cell's sizes, gave 30.7 uA at tt, 31.6 at ss with wcs passives and 29.8 at ff with bcs, all at 25 C and 1.14 V, 1.0 % more at 1.26 V, and 31 % less at 125 C than at -40 C. A weak always-on PMOS (`xvtleak`) into `vtx` removes the loop's zero-current state, and the start-up kick pulls `vty` down with the loop's gates (see Start-up). The loop runs at the full trim current with short PMOS: in a hand run of the idac alone from a 20 ns supply ramp at tt, `bref` came within 1 mV of its final value 50 ns after the start of the ramp and within 10 uV at 80 ns, with the unit line.

With the gm loop rising and the threshold reference falling with temperature, Iout at code 0 stays within 50.3 to 58.9 uA over tt, ss and ff (with their passives) and -40 to 125 C at 1.2 V, and at full scale it rises by 18 % from -40 to 125 C, which offsets the fastest band, whose frequency gains less than the current at hot (hand runs of the idac alone at dc, table below). That holds the ring's slowest setting under 400 MHz at ff and 125 C and its fastest over 600 MHz at ss and -40 C, at both supplies (ring notes, section Range at the crossings).

| Iout at code 0 and full scale, uA, 1.2 V | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 55.1, 82.6 | 54.5, 87.8 | 52.8, 97.2 |
| ss, wcs passives | 51.9, 74.5 | 51.5, 79.1 | 50.3, 87.6 |
| ff, bcs passives | 58.9, 92.3 | 58.0, 98.3 | 55.6, 108.8 |

From 1.14 to 1.26 V Iout gains 6 to 7 % at code 0 and 8 to 9 % at full scale (25 C), because the cells' drains sit at `vbp`, which follows the supply, and the gm loop's mirrors have no cascodes; the threshold reference itself gains 1 %.

## Start-up

A constant-gm loop has a second operating point with no current, and so has the threshold reference. Three weak always-on PMOS leaks (`xleak1..3`, about 0.5 uA each) into `ref` remove the exact zero, but alone they bring the loop up far too slowly, because at a few hundred nA the loop's gm is tiny against the several pF on its nodes. A sense and kick circuit does the real work.

The node `sense` is held high whenever the unit line carries no current. It is pulled up by `xsenseup`, a weak always-on PMOS of about 0.5 uA, and it is pulled down by `xsensedown`, four unit fingers on the unit line. While the unit line is dead, `xsensedown` is off and `sense` goes high. During a supply ramp `xsensecap` (24 fF to vdd) lifts it with the supply as well, so it is already high when the ramp ends. The same path catches a reference that is dead with the supply already up, which the dead-state runs below check.

While `sense` is high, `senseb` is low, and three NMOS pull-downs act. `xkick` pulls the loop's PMOS gates (`loop`) down, which forces current into `ref` and the unit line. `xkickfine` pulls the fine mirror's gates (`fsrc`) down, which lifts `fref` within the start window. `xkickvt` pulls the threshold reference's PMOS gates (`vty`) down, which starts that loop with the unit line. Each pull-down has a PMOS in series (`xkickswitch`, `xkickfineswitch`, `xkickvtswitch`) whose gate is `senseb`.

The kick turns itself off. Once the unit line reaches about a quarter of its current, the four fingers of `xsensedown` sink more than `xsenseup` gives, `sense` falls to about 20 mV and `senseb` rises to vdd. Each kick path is then cut twice, by its NMOS with 20 mV of gate drive and by its series PMOS with 0.5 to 0.7 V of reverse gate drive. The series PMOS is needed because a lone NMOS at 20 mV leaked 60 nA at ff and 125 C, which moved Iout by 0.1 %. In operation only the current of `xsenseup` is left. The kick devices leak well under 1 nA together (table below).

## Coding

The unary decode is no logic. Each unary cell conducts through an NMOS network of coarse5..coarse3 that is true when the code's top bits reach that cell (for example coarse5 or coarse4 for cell 2). The dual PMOS network steers the cell's current to a dump diode when it is off, so the source stays in saturation.

The fine part sits behind its own pair of diodes, because every fine bit switches once a reference cycle while `fine` dithers in lock. All seven bits are binary groups of one finger (w=0.35u l=1.4u) mirrored from the diode `fref`, each under a cascode of its own width whose gate is the cascode diode `fcas` above `fref`. Every cell's drain therefore sits at `fref`'s own drain voltage, and the fine weights are finger counts at every corner. `fref` and `fcas` are fed by four identical chains of eight units each (`xfsrc`, a PMOS mirror). A cell steers its current through two NMOS switches, into the PMOS diode `fsum` while its bit is low and into its twin `fdump` while the bit is high. The switch to `fsum` is driven through a local inverter. `xfm`, one finger against the eight of `fsum`, takes an eighth of `fsum`'s current out of `vbp`, so Iout rises with the code. With 140 `fref` fingers one fine LSB is then 1/32 unit, because the chains carry about 10 % more than eight units (their fingers sit at 0.7 to 0.85 V against the unit diode's 0.3 V, and the PMOS mirror adds the rest).

The fine cells carry eight times their share of Iout, and a bit that switches moves its charge into `fsum`, so only an eighth of it reaches `vbp`. The switch charge and the charge on a cell's drain both land there. Since `fsum` and `fdump` are matched and both carry current, a cell's drain moves by at most about 0.2 V when it changes sides, and the cascode keeps that swing off `fref`. A pedestal of 32 fingers on each side keeps both diodes conducting at every code (5 to 22 uA at typical), so they settle in about a ns, and `xbase` carries five units more for what `xfm` takes out of `vbp` at fine 0. The switches grow with the bit weight from bit 3 on, so that every cascode keeps at least 0.13 V across it at ss and -40 C. The cascodes make the switches' drop irrelevant to the weights.

## Figures

All figures are from the schematic, from the idac testbench (`signoff sim signoff/nemil.toml idac --corner C`). The ring runs as the load with its eight buffers and the divider. Each case ramps the supply from 0 in 20 ns with the codes rising alongside, and then steps fine by one LSB 200 ns after the ramp. That step sets one fine LSB at `vbp` and `vbn` for the case. The start time is counted from the end of the ramp to the last one-period window of the ring in which `vbp` or `vbn` is more than one fine LSB from its settled value. Averaging over a ring period removes the ring's ripple, which is far above one LSB. Three codes are run: 0, a mid-range code (band 2, coarse 37, fine 53) and full scale.

The dead-state runs start each code again with the supply already up, the ring unpowered, and `loop`, `fsrc` and `vbp` at vdd by initial conditions. Only the sense path can start the reference there. The wake time is the time until the unit line is within 5 % of its settled value. The codes only steer the cells' drains and never touch the reference, so three codes stand for all.

The transfer is taken at dc in the same testbench with the ring unpowered. The step error compares each of the 63 coarse steps with fine bit 5 (32 fine LSB) at the same coarse code. The fine sweep runs at coarse 0, where the LSB is largest in percent.

The table gives the CI sign-off run at 57a5f00 (idac bench, one thread), with the threshold reference.

| Figure | tt | slow | fast |
|---|---|---|---|
| start_ns, worst of three codes (limit 100) | 67.3 | 90.0 | 61.0 |
| start at codes 0, 37/53, full scale, ns | 66.5, 66.4, 67.3 | 90.0, 84.8, 84.6 | 56.9, 59.2, 61.0 |
| dead_codes | 0 | 0 | 0 |
| dead_wake_ns | 15.4 | 26.7 | 8.2 |
| vbp, vbn settled at 37/53, V | 0.472, 0.596 | 0.390, 0.624 | 0.568, 0.569 |
| one fine LSB at vbp, vbn (37/53), uV | 36.3, 26.2 | 46.4, 35.1 | 33.2, 23.5 |
| Iout at code 0 and full scale, uA | 54.5, 87.8 | 48.7, 84.1 | 60.7, 96.0 |
| coarse and fine monotonic | yes | yes | yes |
| step_error_lsb | +0.81 | +1.27 | -1.12 |
| fine_dnl_lsb | 0.013 | 0.013 | 0.015 |
| fine LSB at coarse 0 and at full scale, % of Iout | 0.029, 0.018 | 0.034, 0.019 | 0.028, 0.017 |
| fine range, coarse steps | 4.02 | 3.97 | 4.07 |
| ring frequency at 37/53, MHz | 587 | 478 | 708 |
| idac supply at 37/53, uA | 462 | 453 | 494 |
| startup_residual_ua (xsenseup) | 0.58 | 0.32 | 0.96 |
| kick_leak_na | 0.31 | 0.16 | 0.22 |
| CPU time of the bench, s | 677 | 611 | 910 |

The start time counted from the beginning of the ramp is 20 ns longer (110.0 ns at slow). The idac supply at slow rose from 409 uA (signoff sim run of the cell with the earlier trim) to 453 uA, mostly the threshold reference's three branches of about 31 uA each against the four resistors they replaced. The code-0 start at slow is now the worst case, about 10 ns later than with the earlier trim (see Open points).

At the crossing of ss, 1.14 V and -40 C with wcs passives (`signoff sim signoff/nemil.toml idac --corner slow --at temp=-40`) the start took 100.7, 104.5 and 105.1 ns at the three codes, over the limit at full scale (99.1, 97.1 and 102.3 ns with the earlier base trim of rppd resistors tied to vdd), and the dead-state wake took 31.3 ns. One fine LSB at `vbp` is only 22.7 uV there, about half of its value at slow; the step error was +1.19 LSB and the fine DNL 0.017 LSB. At ff, 1.14 V and 125 C with bcs passives (`--corner fast --at temp=125 --at vdd=1.14`) the start took 81.4, 79.4 and 76.2 ns, the step error was -1.58 LSB and one fine LSB at `vbp` 57.9 uV.

## Code steps

In lock `fine` steps between two codes every reference cycle, so each step has to move the ring's period by its own size and no more, across a carry too. `benches/fine_step.sp` runs the free ring on its idac with the loads of the core (eight buffers into 100 fF and a kit buf_4 each, the divider and its logic loads), with `fine` driven through kit buf_1 cells as the controller's outputs reach the core. Fine holds a base code, steps down and back, then up and back, each code held for four reference periods. Each step is judged against the settled period of its new code (periods 23 to 30 after the step). The phase lost is that over the first eight periods after the step beyond the new code's own periods, about one reference cycle, and the largest change is that of one period from the settled one over the first sixteen.

The table gives hand runs at slow, band 0, coarse 12 (`benches/handrun.sh benches/fine_step.sp slow DIR`, and the same deck with base 64, down 63 and up 65), each 530 to 575 s of CPU, on the cell as it was before its fine part moved behind `fsum` and on the present cell.

| Step | Bits that switch | Largest period change, before and now (ps) | Phase lost in the next reference cycle, before and now (ps) |
|---|---|---|---|
| 48 to 47 | 5 | 8.65, 0.23 | +38.4, -0.88 |
| 47 to 48 | 5 | 1.01, 0.18 | +4.8, +0.64 |
| 48 to 49 | 1 | 2.40, 0.21 | +10.5, +0.90 |
| 49 to 48 | 1 | 0.64, 0.23 | -2.8, -0.90 |
| 64 to 63 | 7 | 14.85, 0.23 | +66.6, -0.82 |
| 63 to 64 | 7 | 1.05, 0.18 | +4.5, +0.72 |
| 64 to 65 | 1 | 2.41, 0.25 | +10.8, +1.0 |
| 65 to 64 | 1 | 0.73, 0.30 | -3.0, -1.1 |

One code moves the period by 0.24 ps there, 1.9 ps over a reference cycle. The present cell moves the period to the new code's without overshoot, so no period strays from the settled one by more than about one step. The phase lost has the step's sign and about half its size at every code and in both directions, because the bias settles to a new code with a time constant of about 6 ns and the ring takes about half of the new code's phase in the first reference cycle. Before, both directions slowed the ring, and the step from 64 to 63 cost 35 times the step's own phase. The closed loop with `fine` dithering across a carry is the loop bench's carry run (row `dj_carry`, see the closed-loop notes).

## Noise

The idac's output noise moves the current of all four headers and footers of the ring at once, so it adds up coherently over the stages, and the ring's frequency follows it. The ring notes (section Noise) estimate the free ring's phase noise by source. With the cell as it stands, their estimate at tt put the idac's share of L(1 MHz) at -84.9 dBc/Hz, against -100.7 dBc/Hz for the stage's own devices. Most of it came from the output diodes `xvbp`, `xmirror` and `xvbn` (l=0.26u, -88.5, -93.4 and -95.2 dBc/Hz) and the three loop diodes of the reference (-98.3 dBc/Hz each). With the estimate's white period jitter (1.96 ps a cycle) and flicker (h_-1 = 1.35e-8), the edge model (`python3 -m nemil.model --no-checks` on the tt plan of the loop bench, seed 1) lost lock: rj_check 803 ps with a locked share of 3 %.

The low end of the spectrum matters more than the injection's high-pass suggests. The frequency loop tracks only up to about 100 kHz (track_bw 0.096 MHz in the same model without ring noise), and the lock holds a set lag of a few ps a reference cycle, so any frequency wander of the ring above the loop's bandwidth that exceeds the lag turns the lock point over. In the model at tt, the stage's own noise alone (0.32 ps, h_-1 = 3.4e-10) gives rj_check 4.6 ps, 1.0 ps of white noise alone 5.2 ps, and 0.45 ps with h_-1 = 1.4e-9 gives 9.5 ps, against 2.9 ps without ring noise.

A filter between the output diodes and the ring cannot help here. The architecture asks `vbp` and `vbn` to settle within one fine LSB 50 ns after a code step, and an RC that takes 16 dB off at 1 MHz needs its corner near 160 kHz. So the output diodes were made quieter in themselves, and the filter went on the cells' gate line, which code steps never pass.

### Attempts

Each attempt was run at tt with the estimate of the ring notes (`python3 -m nemil.noise` on the tt plan of the last CI run, with the kick deck's Gamma and qmax = 123 fF x 1.2 V), and the edge model was run with its white jitter and h_-1 (seed 1, seeds 2 and 3 in parentheses where run). The period is that of the free ring at the plan's 600 MHz code (1667.0 ps before). The start is the idac bench's `start_ns` at slow where it was run, else a hand run of its full-scale case (the same ramp and load, `vbp` within one fine LSB of its value at 250 ns).

| Attempt | L(1 MHz) total, bias, dBc/Hz | white ps, h_-1 | model rj ps, locked share | period ps | start at slow, ns |
|---|---|---|---|---|---|
| 0, cell before | -84.8, -84.9 | 1.96, 1.35e-8 | 803, 0.03 | 1667.0 | 78.4 (idac notes) |
| 1, output diodes six times longer and wider | -91.1, -91.4 | 3.84, 5.2e-9 | not run | 3107 | not run |
| 2, output diodes as stacks of four | -88.7, -89.0 | 1.89, 2.75e-9 | 67, 0.13 | 1646.0 | not run |
| 3, 2 and filters on the unit mirror gates and the base trim gate, released 125 ns after start | -92.3, -93.0 | 1.12, 1.27e-9 | 12.5, 0.23 | 1646.3 | no start in 250 ns |
| 4, 2 and filters on the cells' unit line and on bref, 3 pF each, released over about 1 us | -92.4, -93.1 | 1.03, 1.23e-9 | 11.2 (10.3, 14.2), 0.19 | 1646.6 | about 150 |
| 5, 4 without the bref filter | -92.5, -93.3 | 1.14, 1.15e-9 | 12.5 (10.0, 12.2), 0.18 | 1646.4 | about 125 |
| 6, 5 with stacks of eight and a w=16u bypass | -93.4, -94.3 | 1.12, 6.2e-10 | 9.1 (11.5, 7.9), 0.25 | 1631.5 | about 108 |
| 7, 6 with 1.5 pF on the filter and 0.25 and 0.5 pF of decoupling | -92.9, -93.7 | 1.12, 6.9e-10 | 9.0 (11.2, 9.2), 0.25 | 1631.6 | 93.1 (bench) |
| 8, 7 with the stacks 9 % wider and 1 Mohm in the filter | -93.5, -94.4 | 1.15, 6.7e-10 | 8.3 (9.8, 10.7), 0.22 | 1664.8 | 200 (bench) |
| 9, 8 with 520 kohm in the filter (best) | -92.9, -93.7 | 1.15, 7.0e-10 | 9.1 (10.0, 11.2), 0.22 | 1664.4 | 92.2 (bench) |

Attempt 1 kept W/L and the current density, but a long diode does not mirror into the ring's l=0.26u devices. At tt the headers carried 22 % less and the footers 70 % less current than before (a dc deck of a diode and one header or footer at 75 uA, drain at 0.3 V), and the ring ran at 322 MHz at the 600 MHz code, so its figures describe another operating point. Short devices in series with a common gate keep the short device's threshold, and a stack of four or eight mirrored within +0.3 to +6 % at 50 to 100 uA over the three corners in the same deck. Widening each device sets the ratio. At 5 % wider the ring ran 1.7 to 2.3 % fast at the 600 MHz codes of the three corners, and at 9 % wider it runs within 0.15 %.

Attempt 3 failed to start. Its filter capacitor to vdd lifted the unit mirror's gates with the supply ramp, and the NMOS bypass passed the loop node, near mid-supply, too weakly at slow, so the reference had not come up 250 ns after the ramp. The unit line sits near 0.3 V, where the bypass conducts well. The bref filter of attempt 4 removed the noise of `xbref` and `xbaseres` but added as much of its own resistors' noise, and it slowed `bref` at start-up, so attempt 5 dropped it. Every capacitor on the unit line slows the start, because the unit diode works in weak inversion and the cells' gates hold only a few pF. Attempts 4 to 6 missed 100 ns by up to 50 ns, and attempt 7 came to 93.1 ns after the filter capacitor was halved and the decoupling of `vbp` and `vbn` was cut to what the stacks' gates do not already give. With 1 Mohm in the filter (attempt 8) a dc current of about 0.1 nA into `unitf` set it 80 uV below `unit` at slow, and the bias drifted as the bypass opened. The idac bench then read 0.68 LSB of drift at full scale and gave the case its 200 ns limit.

The estimate's white jitter and h_-1 come from a fit of white plus flicker over 1 kHz to 10 MHz, which does not see the filter's roll-off. A fit of the ring's fractional frequency noise over 100 kHz to 37.5 MHz with the roll-off included gives 0.94 ps and 2.5e-9 for attempt 9 at tt (1.40 ps and 1.56e-8 for the cell), and with those figures the model gives 18.5, 13.9 and 13.9 ps (locked share 0.14 to 0.19). The two fits bracket what the model would see, since it takes one white level and one h_-1 for the whole band.

### Best candidate

The best candidate is attempt 9. It is not taken into the cell, which stays as described above, because of the two faults it brings (below), and because the loop, phase and phases benches have not been run on it. The three output references are stacks of eight l=0.26u devices (w=34.9u ng=16 for `xvbp` and `xmirror`, w=17.4u ng=8 for `xvbn`, 180 um2 of gate in all). The cells hang on the filtered unit line (five rppd of w=0.5u l=200u, about 500 um2, and 1.5 pF of cap_cmim, 1000 um2), the release adds 1 pF (676 um2), and the decoupling of `vbp` and `vbn` gives back 845 um2 of cap_cmim. The ports are unchanged.

| Attempt 9 (schematic, estimate at the plan's 600 MHz code) | tt | slow | fast |
|---|---|---|---|
| L(1 MHz), total, dBc/Hz | -92.9 | -92.6 | -92.5 |
| L(1 MHz), bias (idac), dBc/Hz (before) | -93.7 (-84.9) | -93.7 (-85.0) | -93.0 (-84.9) |
| L(1 MHz), the stage's own devices, dBc/Hz | -100.7 | -99.1 | -102.0 |
| white period jitter, ps rms a cycle (before) | 1.15 (1.96) | 1.34 (1.82) | 1.18 (1.91) |
| flicker h_-1 (before) | 7.0e-10 (1.35e-8) | 7.2e-10 (1.39e-8) | 7.1e-10 (1.38e-8) |
| free period at the 600 MHz code, ps (plan) | 1664.4 (1667.4) | 1668.2 (1667.3) | 1667.8 (1667.3) |
| estimate CPU, wave and noise deck, s | 60 + 16 | 56 + 26 | 62 + 16 |

At tt the edge model gives rj_check 9.1, 10.0 and 11.2 ps with seeds 1 to 3 (locked share 0.22 to 0.27) with the estimate's figures, and 18.5, 13.9 and 13.9 ps (locked share 0.14 to 0.19) with the band fit.

The idac bench at slow (`signoff sim signoff/nemil.toml idac --corner slow`, 630 s of analysis) gives a start of 90.3, 90.7 and 92.2 ns at code 0, 37/53 and full scale (78.4 ns before, table above), a dead-state wake of 31 ns (24.8), no dead code, Iout of 50.06 and 85.24 uA at code 0 and full scale (50.1 and 85.3), a coarse step error of +2.18 LSB (+2.27), fine DNL of -0.30 LSB and a fine range of 3.93 coarse steps. The ring bench at slow (`signoff sim signoff/nemil.toml ring --corner slow`) gives fmin 240.5 MHz (240.7 in the ring notes), fmax 708.4 MHz (710.2), a band overlap of 33.2 % (33.7 %), a start of 6.97 ns (6.60) and a creep of 0.01 ps (0.02), in 651 s of analysis. Neither bench was run at tt or fast.

Code steps were checked by hand at tt on the free ring with its real loads at the plan's 600 MHz code (band 2, coarse 40, fine 78). The run is the loop bench's free-running deck with fine stepped up by one LSB at 40 ns and coarse by one at 130 ns, at the 10 ps step limit (307 s of CPU), and it was made on this cell and on the cell before. The period is read cycle by cycle from p0's falls, and `vbp` and `vbn` are averaged over each period. After the fine step, whose switch kicks the period by up to 15 times the step for a few ns in both cells, the period came within 10 % of its step 25 ns after it (21 ns before). At 15 ns, where the response deck reads, it was still 1.6 times the step off (1.3 times before). The coarse step settled within 1 % of its period change in 24 ns in both cells.

The coarse step also kicks the cells' gates through their drain capacitance. Before, the unit line took -8 uV and was back within 20 ns. In attempt 9 `unitf` took -29 uV, which the filter lets decay only with its own time constant of about 2 us, so the coarse step read 5.79 ps against 6.12 ps before, about two fine LSB short, and the shortfall dies away over microseconds. The tracking loop follows such a tail, but the architecture's settling within one fine LSB 50 ns after a code step no longer holds for coarse steps, and the handover's use of the measured coarse step sees it.

The bias share fell by 8 to 9 dB at 1 MHz and h_-1 by a factor of 19 at every corner, but the share still lies 6 to 11 dB above the stage's own devices, so the goal of this work is not met, and the model's jitter at tt lies at the 10 ps limit with one fit and above it with the other. What is left is the current noise of the output stacks, of the base trim, of `xbref` and of the cells, and the filter resistors' own noise, each between -100 and -107 dBc/Hz at 1 MHz at tt. Most of it is white, because the cells and `xbref` work in weak inversion at a fraction of a uA a finger, so the white period jitter (1.15 ps at tt) now weighs more than the flicker. Lower white noise needs more current in the idac at a lower mirror ratio to the ring, or cells at a higher overdrive, and neither was tried. Below about 300 kHz the filter resistors' thermal noise makes the bias share higher than with the stacks of four alone (at 100 kHz -60.2 against -62.8 dBc/Hz at tt, attempt 2), which the frequency loop has to track.

Attempt 9 is the only one that holds the bias start and the tuning and takes the model near the limit. It brings two new faults, the coarse step's slow tail above and a bias step of about 3 fine LSB while the bypass opens, some 200 ns to 1 us after the supply ramp (a dc current of about 0.1 nA into `unitf`, source not found, holds it 65 uV below `unit` at tt). It stays out of the cell, and the row stays pending (`idac_bias_noise`) with the attempts recorded here.

## Design failures met

- A plain rppd into a diode as the only reference gave Iout 1.52x higher at fast than at slow. Together with the ring's own spread, band 7 at fast could not get below 378 MHz. The constant-gm loop fixed that.
- With the whole base on the loop, current tuning was 26 % at slow and the fine LSB 0.016 % at fast. The split base fixed both.
- The fine diode with 32 fingers gave a fine LSB 1.46x its nominal (DIBL in weak inversion). It then had 46 fingers, with all fine bits on it, until the cascodes put every cell at the diode's own drain voltage.
- Unary switches of w=0.5u, three in series, dropped enough to make the coarse step at 55 to 56 miss by 3.2 fine LSB. They are w=2u now.
- Cells that switched their source fully off kicked the shared gate by about 10 mV, and the loop needed over 100 ns to recover. Current steering and the separate unit diode brought the carry settling to 18 ns at tt.
- With l=4u devices in the loop, start-up took about 300 ns. Short loop devices (l=1u) brought it to about 120 ns.
- With only the leak as start-up, the bias took 125 ns at tt and 154 ns at slow to reach 99 % (vbn, ring bench of the earlier cell), and the closed-loop bench started with the ring stopped for 57 ns. Tripling the loop, the unit diode and the fine chains, and adding the sense and kick circuit, brought it within one fine LSB in 66 to 78 ns.
- A lone NMOS kick with 20 mV on its gate leaked 60 nA at ff and 125 C and moved Iout by 0.1 %. A series PMOS switched by `senseb` fixed it.
- With fine bits 5 and 6 on the unit line and bits 0 to 4 on `fref` (fingers w=0.5u l=2u), the carries at fine 32, 64 and 96 missed by -1.4 to +2.0 LSB over the corners and codes. At fast and coarse 0 the fine code went down by 0.4 LSB from 63 to 64. The unit line and `fref` sit at different drain voltages in weak inversion, and DIBL there depends on temperature. All fine bits now hang on `fref`, so the fine code is binary and the spread falls on the coarse step instead. With the w=0.5u l=2u fingers this made `fref` the slowest node at start (88 ns at slow), so the fingers were shrunk to w=0.35u l=1.4u at the same W/L.
- The base trim once ran from four rppd resistors tied to vdd into `bref`, (vdd - Vgs)/R, which gave more current at higher supply (about 17 % from 1.14 to 1.26 V by that formula with Vgs near 0.45 V, not simulated alone), at ff with bcs passives (1.36 times ss with wcs) and, with the gm loop's share, at hot. At ff with bcs passives and 125 C the ring's slowest setting ran at 408.4 and 452.8 MHz at 1.14 and 1.26 V (range bench), over 400 MHz, while the fastest setting at ss, -40 C and 1.14 V sat at 609.9 MHz, so the range could not simply move down. Iout at code 0 rose by 19.5 to 23 % from -40 to 125 C and stood 1.38 times higher at ff than at ss. The threshold reference took its place (see Reference): the slowest setting now runs at 353.9 and 376.5 MHz there and the fastest at 660.9 MHz (`make crossings`).
- The threshold reference first ran at 7.8 uA with l=2u PMOS and four copies into `bref`, and started on its leak alone. In a hand run of the idac alone from a 20 ns supply ramp at tt, `bref` stood at a third of its value 50 ns after the start and settled with a 13 ns tail, and the idac bench's start at tt ran into its 200 ns limit (drift 1.75 LSB). The loop now carries the whole trim current with l=1u PMOS, and the kick starts it: in the same hand run `vbp` was 53 uV from its final value at 80 ns and 2.4 uV at 100 ns after the start of the ramp.
- The testbench's dc operating point failed at ss, 1.14 V and -40 C with the ring unpowered, because the kit's PSP devices add no gmin and the ring's nodes float. The dc part now runs with 10 Gohm on every node (`option rshunt`), which leaves the start-up runs untouched.
- Output references six times longer and wider than the ring's l=0.26u header and footer mirrored into them with the wrong ratio (headers 22 % and footers 70 % low at tt), because the short devices' threshold differs from the long ones'. Stacks of l=0.26u devices keep the ratio within a few %.
- Filters on the unit mirror's gates and on the base trim's gate, with their capacitors to vdd and NMOS bypasses on the loop node, kept the reference from starting within 250 ns at slow. The capacitor to vdd lifted the mirror's gates with the supply ramp, and an NMOS passes a node near mid-supply only weakly at slow.
- Each pF on the unit line slowed the start at slow by several ns, because the unit diode works in weak inversion and the cells' gates hold only a few pF. 3 pF on the unit line and on `bref` gave about 150 ns, and 3 pF on the unit line alone about 125 ns.
- With 1 Mohm in the unit line filter the idac bench read 0.68 LSB of drift at full scale at slow and failed the case (200 ns). A dc current of about 0.1 nA into `unitf` sets it below `unit`, 80 uV at 1 Mohm, and that offset builds up as the bypass opens.

- Fine cells steered between `vbp` and the coarse cells' dump diode kicked the ring at every step of a dithering `fine`. The dump sat 0.13 V above `vbp` at slow, where its PMOS switches barely conducted, so an off cell's drain fell to ground. A cell that came on charged its drain from `vbp`, and its switch's channel charge went there as well. A five-bit step from 48 to 47 lifted `vbp` by 2.4 mV for about 15 ns and cost 38 ps of phase in the next reference cycle against the step's own 1.9 ps, and in the loop's carry run at slow the period jitter was 230 ps p-p (see Code steps). The cells now steer behind cascodes between two matched diodes off the output, and an eighth of one is taken from `vbp`.
- With those diodes but without cascodes the fine weights followed the switch drop and the cells' drain voltage. Minimum switches made 63 to 64 go down by 2.3 LSB, switches grown with the bit weight left the coarse step 29 to 34 fine LSB over the corners, and longer fingers did not change that. The cascodes took the coarse step to 31.1 to 33.1 LSB and the fine DNL to 0.02 LSB.

## Open points

- Matching has not been simulated. One unit finger is 4 um2, and an 8-unit step in weak inversion is likely to scatter by several fine LSB, so the fingers may need more area or a higher overdrive.
- The coarse step error, measured against fine LSB from `fref`, spans -1.12 to +1.27 LSB over the corners before mismatch (step_error_lsb), and -1.58 LSB at ff, 1.14 V, 125 C. Against the limit of 3 LSB that leaves little for mismatch.
- The fine LSB in frequency is above the planned 0.015 % at low codes (up to about 0.020 % at code 0).
- The start at ss, 1.14 V and -40 C misses the 100 ns limit by 5 ns at full scale. In a hand run of the idac alone from a 20 ns supply ramp at slow, code 0, `bref` and the unit line came within 0.1 mV of their final values at about 85 ns and `vbp` within 46 uV at 103 ns, against 96 ns with the earlier base trim. `bref` carries the gates of 135 unit fingers and approaches its value from below at a time constant of about 9 ns; a PMOS from vdd into `bref` during the kick overshot and gave 104 to 117 ns, later the stronger it was, and a stronger kick on `vty` gave 103 to 106 ns.
- Fine steps are measured at slow only (see Code steps). The coarse cells still steer between `vbp` and the dump diode through the same kind of switches as the fine cells did, so a coarse step is likely to kick the ring as well. Coarse steps come only at a rail handover, which is not built (`coarse_handover` in `signoff/pending`), and they were not measured again.
- The bias share of the ring's phase noise lies 17 to 19 dB above the stage's own devices in the cell, and 6 to 11 dB above with the best candidate (see Noise). Lower white noise needs more current in the idac at a lower mirror ratio to the ring, or cells at a higher overdrive, and neither was tried.
