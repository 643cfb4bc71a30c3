# Ring bias DAC

The idac sets the ring's starving current. Its output current flows through a diode-connected PMOS (`xvbp`, w=4u l=0.26u), whose gate is `vbp`. A 1:1 PMOS mirror copies it into a diode-connected NMOS (`xvbn`, w=2u l=0.26u), whose gate is `vbn`. The ring headers and footers are 4.4x copies of these two diodes. Both gates carry 1 pF of cap_cmim. Until the block is drawn, each also carries a wire estimate of 40 fF (`cw_vbp`, `cw_vbn`) for an assumed 200 um route, 50 um to the ring and 150 um along its four stages.

The output is Iout = Iunit x (Nbase + C + F/32). C is the coarse code. coarse5..coarse3 drive seven unary cells of 8 units, and coarse2..coarse0 drive binary cells of 4, 2 and 1 units. F is the 7-bit fine code, so the fine range is about four coarse LSBs. Every coarse and base source is built from one unit finger (sg13_lv_nmos w=1u l=4u), so the weights are finger counts.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| coarse0..coarse5 | in | coarse code, binary |
| fine0..fine6 | in | fine code, binary, LSB about 1/32 unit |
| vbp | out | gate of `xvbp`, ring headers mirror it |
| vbn | out | gate of `xvbn`, ring footers mirror it |

## Reference

Iunit comes from a constant-gm loop (`xref`, `xloop`, a 10 kohm rppd and a PMOS mirror). Its current rises at hot and slow corners, which offsets the slower ring there. The loop is built three times over on shared nodes (`ref`, `loop`, `degen`). Each copy carries Iref, so the operating point is that of one loop while the nodes settle three times faster. The loop feeds a separate unit diode (`xunit1..3`, 192 fingers at 12x Iref), and all cells hang on that diode's gate. A code step therefore kicks a node with a few ns of recovery and never reaches the loop.

Part of the base (65 of 98 fingers) runs from a plain rppd into a diode (`xbref1..4`, four resistor and diode pairs so that `bref` settles in a few ns). That current falls at slow and rises at fast relative to the loop. The mix keeps the current tuning above 30 % at slow, where the ring is least starved, and keeps the LSB in percent small at fast, where it is most starved.

## Start-up

A constant-gm loop has a second operating point with no current. Three weak always-on PMOS leaks (`xleak1..3`, about 0.5 uA each) into `ref` remove the exact zero, but alone they bring the loop up far too slowly, because at a few hundred nA the loop's gm is tiny against the several pF on its nodes. A sense and kick circuit does the real work.

The node `sense` is held high whenever the unit line carries no current. It is pulled up by `xsenseup`, a weak always-on PMOS of about 0.5 uA, and it is pulled down by `xsensedown`, four unit fingers on the unit line. While the unit line is dead, `xsensedown` is off and `sense` goes high. During a supply ramp `xsensecap` (24 fF to vdd) lifts it with the supply as well, so it is already high when the ramp ends. The same path catches a reference that is dead with the supply already up, which the dead-state runs below check.

While `sense` is high, `senseb` is low, and two NMOS pull-downs act. `xkick` pulls the loop's PMOS gates (`loop`) down, which forces current into `ref` and the unit line. `xkickfine` pulls the fine mirror's gates (`fsrc`) down, which lifts `fref` within the start window. Each pull-down has a PMOS in series (`xkickswitch`, `xkickfineswitch`) whose gate is `senseb`.

The kick turns itself off. Once the unit line reaches about a quarter of its current, the four fingers of `xsensedown` sink more than `xsenseup` gives, `sense` falls to about 20 mV and `senseb` rises to vdd. Each kick path is then cut twice, by its NMOS with 20 mV of gate drive and by its series PMOS with 0.5 to 0.7 V of reverse gate drive. The series PMOS is needed because a lone NMOS at 20 mV leaked 60 nA at ff and 125 C, which moved Iout by 0.1 %. In operation only the current of `xsenseup` is left. The kick devices leak well under 1 nA together (table below).

## Coding

The unary decode is no logic. Each unary cell conducts through an NMOS network of coarse5..coarse3 that is true when the code's top bits reach that cell (for example coarse5 or coarse4 for cell 2). The dual PMOS network steers the cell's current to a dump diode when it is off, so the source stays in saturation.

All seven fine bits are binary groups of one finger (w=0.35u l=1.4u) on a separate diode `fref`, so the fine code is binary by construction. `fref` is fed by four identical chains of one unit each (`xfsrc`, a PMOS mirror, 46 diode fingers). The fine finger has the unit finger's W/L at an eighth of its area, so `fref` settles as fast as the unit line although each finger carries only about 1/46 unit. 46 fingers rather than 32 make up for the drain voltages along the chain. `xfsrc` sits at about 0.8 V and the fine cells at `vbp`, 0.2 to 0.45 V above `fref`, and in weak inversion DIBL makes each of them carry more than its diode. The count is chosen so that the coarse step measured in fine LSB is centred over the corners.

## Figures

All figures are from the schematic, from the idac testbench (`signoff sim signoff/nemil.toml idac --corner C`). The ring runs as the load with its eight buffers and the divider. Each case ramps the supply from 0 in 20 ns with the codes rising alongside, and then steps fine by one LSB 200 ns after the ramp. That step sets one fine LSB at `vbp` and `vbn` for the case. The start time is counted from the end of the ramp to the last one-period window of the ring in which `vbp` or `vbn` is more than one fine LSB from its settled value. Averaging over a ring period removes the ring's ripple, which is far above one LSB. Three codes are run: 0, a mid-range code (band 2, coarse 37, fine 53) and full scale.

The dead-state runs start each code again with the supply already up, the ring unpowered, and `loop`, `fsrc` and `vbp` at vdd by initial conditions. Only the sense path can start the reference there. The wake time is the time until the unit line is within 5 % of its settled value. The codes only steer the cells' drains and never touch the reference, so three codes stand for all.

The transfer is taken at dc in the same testbench with the ring unpowered. The step error compares each of the 63 coarse steps with fine bit 5 (32 fine LSB) at the same coarse code. The fine sweep runs at coarse 0, where the LSB is largest in percent.

| Figure | tt | slow | fast |
|---|---|---|---|
| start_ns, worst of three codes (limit 100) | 66.5 | 78.4 | 56.3 |
| start at codes 0, 37/53, full scale, ns | 62.4, 62.7, 66.5 | 78.4, 76.8, 78.4 | 51.1, 54.5, 56.3 |
| dead_codes | 0 | 0 | 0 |
| dead_wake_ns | 14.0 | 24.8 | 7.4 |
| vbp, vbn settled at 37/53, V | 0.470, 0.597 | 0.387, 0.627 | 0.560, 0.575 |
| one fine LSB at vbp, vbn (37/53), uV | 35.7, 25.6 | 44.0, 33.0 | 33.6, 23.8 |
| Iout at code 0 and full scale, uA | 55.2, 88.6 | 50.1, 85.3 | 65.1, 100.3 |
| coarse and fine monotonic | yes | yes | yes |
| step_error_lsb | +1.15 | +2.27 | -2.23 |
| fine_dnl_lsb | -0.27 | -0.30 | -0.27 |
| fine LSB at coarse 0 and at full scale, % of Iout | 0.029, 0.017 | 0.033, 0.018 | 0.027, 0.017 |
| fine range, coarse steps | 4.01 | 3.93 | 4.27 |
| ring frequency at 0, 37/53, full scale, MHz | 445, 548, 609 | 378, 461, 505 | 547, 669, 747 |
| idac supply at 37/53, uA | 348 | 348 | 382 |
| startup_residual_ua (xsenseup) | 0.58 | 0.32 | 0.96 |
| kick_leak_na | 0.30 | 0.16 | 0.23 |

The start time counted from the beginning of the ramp is 20 ns longer (98.4 ns at slow). From the three ring frequencies the ring gains 0.66 % of frequency per % of current at tt, 0.55 at slow and 0.72 at fast, so one fine LSB is about 0.012 to 0.014 % of frequency at code 37/53 and up to 0.020 % at code 0. The testbench costs 7 to 9 CPU minutes a corner (423, 440 and 529 s at tt, slow and fast).

At the crossing of ss, 1.14 V and -40 C with wcs passives (`--corner slow --at temp=-40`) the start took 99.1, 97.1 and 102.3 ns at the three codes, over the limit at full scale, and the dead-state wake took 29.4 ns. One fine LSB at `vbp` is only 21 to 24 uV there, about half of its value at slow. That run failed in its dc part before the fix below, so its transfer figures are missing. The crossing of ff, 125 C and 1.14 V has not been run.

## Design failures met

- A plain rppd into a diode as the only reference gave Iout 1.52x higher at fast than at slow. Together with the ring's own spread, band 7 at fast could not get below 378 MHz. The constant-gm loop fixed that.
- With the whole base on the loop, current tuning was 26 % at slow and the fine LSB 0.016 % at fast. The split base fixed both.
- The fine diode with 32 fingers gave a fine LSB 1.46x its nominal (DIBL in weak inversion). It now has 46 fingers, with all fine bits on it.
- Unary switches of w=0.5u, three in series, dropped enough to make the coarse step at 55 to 56 miss by 3.2 fine LSB. They are w=2u now.
- Cells that switched their source fully off kicked the shared gate by about 10 mV, and the loop needed over 100 ns to recover. Current steering and the separate unit diode brought the carry settling to 18 ns at tt.
- With l=4u devices in the loop, start-up took about 300 ns. Short loop devices (l=1u) brought it to about 120 ns.
- With only the leak as start-up, the bias took 125 ns at tt and 154 ns at slow to reach 99 % (vbn, ring bench of the earlier cell), and the closed-loop bench started with the ring stopped for 57 ns. Tripling the loop, the unit diode and the fine chains, and adding the sense and kick circuit, brought it within one fine LSB in 66 to 78 ns.
- A lone NMOS kick with 20 mV on its gate leaked 60 nA at ff and 125 C and moved Iout by 0.1 %. A series PMOS switched by `senseb` fixed it.
- With fine bits 5 and 6 on the unit line and bits 0 to 4 on `fref` (fingers w=0.5u l=2u), the carries at fine 32, 64 and 96 missed by -1.4 to +2.0 LSB over the corners and codes. At fast and coarse 0 the fine code went down by 0.4 LSB from 63 to 64. The unit line and `fref` sit at different drain voltages in weak inversion, and DIBL there depends on temperature. All fine bits now hang on `fref`, so the fine code is binary and the spread falls on the coarse step instead. With the w=0.5u l=2u fingers this made `fref` the slowest node at start (88 ns at slow), so the fingers were shrunk to w=0.35u l=1.4u at the same W/L.
- The testbench's dc operating point failed at ss, 1.14 V and -40 C with the ring unpowered, because the kit's PSP devices add no gmin and the ring's nodes float. The dc part now runs with 10 Gohm on every node (`option rshunt`), which leaves the start-up runs untouched.

## Open points

- Matching has not been simulated. One unit finger is 4 um2, and an 8-unit step in weak inversion is likely to scatter by several fine LSB, so the fingers may need more area or a higher overdrive.
- The coarse step error, measured against fine LSB from `fref`, spans -2.2 to +2.3 LSB over the corners before mismatch (step_error_lsb). Against the limit of 3 LSB that leaves little for mismatch.
- The fine LSB in frequency is above the planned 0.015 % at low codes (up to about 0.020 % at code 0).
- The start at ss, 1.14 V and -40 C misses the 100 ns limit by 2 ns at full scale.
- Code-step settling (carry and search steps) was measured on the committed cell in the ring bench and has not been run again on this cell.
