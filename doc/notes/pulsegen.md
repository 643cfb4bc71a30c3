# Reference pulse generator (pulsegen)

The pulse generator takes the buffered reference and makes three things from it: the injection pulse `inj` for the ring's switch, the clock `ref_clk` for the logic, and the detector's reference edge `ref_pd`, which we can move with the 8-bit trim `dly`. One input inverter (`refb`) feeds every branch, and the pulse path and the `ref_pd` path share nothing after it, so the trim never moves `inj`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.14 to 1.26 V |
| `ref` | in | reference clock, 50 to 75 MHz, from a kit buffer |
| `inj_en` | in | injection enable from the logic, changes shortly after the rising edge of `ref_clk` |
| `dly0` to `dly7` | in | static trim code for `ref_pd`, `dly7` is the MSB, higher codes are later |
| `inj` | out | positive pulse at every rising edge of `ref` while enabled, drives the ring's injection NMOS and the divider's restart latch |
| `ref_pd` | out | delayed copy of the rising edge of `ref` for the bang-bang detector |
| `ref_clk` | out | buffered copy of `ref` for the logic |

The wire estimates of the three output routes sit inside the cell (`cw_inj` 10 fF, `cw_ref_pd` and `cw_ref_clk` 20 fF each), so the closed-loop bench sees them too.

## Pulse former

The pulse is the overlap of two edges that both start at the falling edge of `refb`. The leading path (`lead1` to `lead`) turns the former on and the trailing path (`trail1` to `trail`) turns it off, so the width is the trailing delay less the leading one. Both paths are made of transistors only, and no rppd or cap_cmim takes part, so a passive corner that moves against the transistors cannot cut the pulse. A two-input NAND (`XNa1`, `XNa2`, `XPa1`, `XPa2`) and one large inverter (`XNout`, `XPout`) drive `inj`.

A plain inverter chain spreads by a factor of about 2.0 between the fast and the slow corner, and 80 to 150 ps allows only 1.875, so a chain alone cannot hold the width. We therefore make the two paths spread differently and let the difference carry less spread than either. The leading path holds one weak NMOS (`XNlead2`, 0.3 um by 0.22 um) that pulls a node down against a low-trip receiver. Its delay grows more at slow and shrinks more at fast than the trailing path's, which is built from stacked inverters loaded by gate capacitors (`XCtrail1`, `XCtrail2`), the least spreading inverter delay we found. The width then spreads by 1.55 from fast to slow. `XCtrail1` and `XCtrail2` set the width, and about 0.1 um of their width moves it by 10 %. The length of `XNlead2` sets the balance between hot and cold: longer makes the pulse wider at cold and narrower at hot.

The switch on p0 is a heavy load, because its drain falls while the pulse is high and the gate sees that Miller charge. The NAND and the output inverter are sized so that `inj` reaches the supply in every pulse, including slow, where the edges are slowest. Every device of both delay paths is twice the size the delays alone need, which cuts the mismatch of the width by about a third (see below).

The gating NAND (`XNgate1`, `XNgate2`) sits in the leading path, where `enable` is stable around every rising edge. When the reference falls, the leading path resets in about six fast stages while the trailing path takes its full delay to rise again, so no second pulse forms on the falling edge. The testbench checks this at every corner (`falling_inj_max_v`).

## Enable retiming

`inj_en` is caught by a master-slave flop clocked on the falling edge of `ref`. The master is open while `ref` is high and the slave while `ref` is low, so the enable at the gate changes only after a falling edge, half a reference cycle away from any pulse. A low `inj_en` before the falling edge of cycle c therefore suppresses the pulse at the rising edge of cycle c + 1, and a high one lets it through. Both latches use a transmission gate and a long-channel keeper. The pass gates take both clock phases from their own inverters (`clk` and `clkb`), so `refb` carries only the input of `XNck` and `XPck`. The flop has no reset, so the first pulse after power-up follows whatever state it settles in. It is defined after the first falling edge. In the testbench the operating point leaves the enable low at every corner, so the first edge gives no pulse.

## Detector reference path

`refb` goes through a fixed delay of six identical two-inverter stages (`Xfix1` to `Xfix6`, 61, 85 and 43 ps each at tt, slow and fast), a pre-driver, and a 32 um PMOS driver that charges the trim node through `XRt` (about 640 ohm). The trim node carries a fixed 296 fF cap_cmim and a binary bank of cap_cmim from 1 to 128 units (unit 2.35 fF), each bit switched to `vss` by an NMOS whose finger count follows the bit weight. A receiver with a low trip point and two buffers drive `ref_pd`.

The trim delay is the RC of the driver and `XRt` with the bank, so its LSB spreads over the corners like the passives and a little more. The LSB at slow must be at most 1.5 ps while 255 LSB must span 200 ps at fast, which leaves a slow to fast ratio of at most 1.91. We measure 1.62, which leaves 11 % margin on the average LSB at slow and 5 % on the range at fast, so `XRt` cannot move much.

The number of fixed stages sets where `ref_pd` sits against `inj`. The new pulse former puts `inj` about 110 ps later than the RC former did, so two stages were added to the five. The divided edge comes a quarter ring period plus the tap and divider delays after p0's injected fall. The quarter period (417 ps at 600 MHz) does not move with the corner while the fixed stages do, so the matching code moves from corner to corner and no stage count can hold it near 128 everywhere. We estimate the divided edge from the divider bench (`clk_to_div` 214, 301 and 156 ps), the ring's measured p0-to-`div` delay at tt (about 690 ps), the lock point of the first transistor loop at tt (code 66 with the old former, about 612 ps after `inj`), and a lock phase of 15 to 30 degrees after p0's fall. That puts it at about 620 to 675 ps after `inj` at tt, 730 to 785 ps at slow and 535 to 590 ps at fast, detector threshold included. With seven stages the matching code was then estimated at about 80 to 135 at tt, 25 to 65 at slow and 180 to 245 at fast. The closed-loop bench, which predicts the code from the corner's own decks, then put the divided edge 54 ps before code 0 at slow and at code 135 at fast (CI sign-off run of the loop bench with seven stages, schematic). One stage therefore went. With six, the same prediction moves by one stage delay, to about code 23 at slow and 187 at fast, and the loop bench now gives the code at each corner.

## Results

All figures come from the schematic with `cw_*` wire estimates, testbench `benches/pulsegen.sp`, hand runs with `benches/handrun.sh` at tt, slow and fast. The `ref_pd` delays, trim steps, power and CPU rows are from the six-stage cell, the other rows from the seven-stage cell, whose pulse path is the same (the six-stage runs repeated its width, peak and `inj` delay to 0.2 ps). The reference is 75 MHz at 50 % duty from a 100 ohm source and a kit buf_2, and `dly` = 128 unless stated. `inj` is loaded by the ring's own p0 node load (`ring_load` from `cells/ring.spice`, band 2, with the injection switch, the bank, the tap inverter and its dummy load), a 4 kohm pull-up that stands in for the stage driving p0, and the divider's two gates on `inj`. `ref_pd` drives a copy of the detector's input inverter. Times from `ref` are taken at half supply on the cell's `ref` pin, and `ref_to_inj_ps` ends at the 50 % rise of `inj`. CPU time is the ngspice analysis time of the whole testbench on this machine while it was shared with other runs.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `pulse_width_ps` | 115.9 | 139.3 | 89.9 | 80 to 150 |
| `pulse_peak_v` (lowest peak of the passed pulses) | 1.25 | 1.18 | 1.31 | reaches the supply |
| `ref_to_inj_ps` | 402.6 | 575.5 | 292.9 | |
| `src_to_ref_ps` (source to the `ref` pin, kit buffer) | 79.3 | 100.2 | 64.7 | |
| `ref_to_ref_clk_ps` | 111.3 | 157.7 | 80.4 | |
| `ref_to_ref_pd_code0_ps` | 872.7 | 1191.4 | 640.5 | |
| `ref_to_ref_pd_code128_ps` | 1013.0 | 1367.5 | 748.5 | |
| `ref_to_ref_pd_code255_ps` | 1145.7 | 1533.3 | 851.1 | |
| `inj` rise to `ref_pd` at code 0 / 128 / 255 (ps) | 470 / 610 / 743 | 616 / 792 / 958 | 348 / 456 / 558 | |
| `trim_lsb_ps` (mean) | 1.070 | 1.341 | 0.826 | at most 1.5 at slow |
| `trim_range_ps` | 272.9 | 341.9 | 210.5 | at least 200 at fast |
| `trim_step_min_ps` | 0.97 | 1.24 | 0.72 | above 0 (monotonic) |
| `trim_step_max_ps` | 1.25 | 1.59 | 0.93 | |
| `gated_pulses` | 0 | 0 | 0 | 0 |
| `passed_pulses` (of 3), `missed_pulses` | 3, 0 | 3, 0 | 3, 0 | |
| `gated_inj_max_v` | 0.001 | 0.001 | 0.001 | |
| `falling_inj_max_v` | 0.002 | 0.002 | 0.002 | |
| `power_75mhz_uw` | 131 | 123 | 140 | |
| CPU time (s) | 24 | 26 | 24 | |

`signoff sim signoff/nemil.toml pulsegen --corner tt` gives the same figures (29 s).

The table predates the clocking fix of the enable flop (see Problems met). After it, `signoff sim` runs of the pulse generator bench gave a width of 115.6, 138.6 and 89.6 ps, `ref_to_inj_ps` of 400.8, 572.8 and 291.6, `ref_to_ref_clk_ps` of 109.3, 154.8 and 78.9, and `ref_to_ref_pd_code128_ps` of 1011.6, 1365.4 and 747.4 at tt, slow and fast, with the same trim LSB and pulse counts. The other rows were not run again.

The trim steps come from the codes either side of every carry (0 to 1, 1 to 2, 3 to 4 and so on up to 127 to 128) and from 254 to 255. The curve is slightly concave. At slow the local slope falls from 1.45 ps per code at the low codes to 1.31 ps at the high ones, and the carries from 15 to 16 and 31 to 32 step 0.15 ps above the local slope, which gives the largest step, 1.58 ps. The mean LSB is 1.34 ps.

## Corner crossings

The same testbench was run at the crossings of the specification's ranges, by hand with the settings below in place of those of `benches/handrun.sh`. Here slow-cold is mos_ss with wcs passives at 1.14 V and -40 °C, fast-hot-low is mos_ff with bcs passives at 1.14 V and 125 °C, ss/bcs is mos_ss with bcs passives at 1.14 V and 125 °C, and ff/wcs is mos_ff with wcs passives at 1.26 V and -40 °C.

| Figure | slow-cold | fast-hot-low | ss/bcs | ff/wcs |
|---|---|---|---|---|
| `pulse_width_ps` | 135.6 | 101.1 | 139.2 | 89.9 |
| `pulse_peak_v` | 1.21 | 1.17 | 1.18 | 1.31 |
| `passed_pulses` (of 3), `gated_pulses` | 3, 0 | 3, 0 | 3, 0 | 3, 0 |
| `falling_inj_max_v` | 0.002 | 0.002 | 0.002 | 0.002 |
| `ref_to_inj_ps` | 541.1 | 385.6 | 575.5 | 293.0 |
| `ref_to_ref_pd_code128_ps` (seven stages) | 1506 | 912.5 | 1339 | 892.4 |
| `trim_lsb_ps` | 1.580 | 0.781 | 0.967 | 1.165 |
| `trim_range_ps` | 402.9 | 199.0 | 246.6 | 297.0 |
| `trim_step_max_ps` | 1.92 | 0.87 | 1.10 | 1.40 |
| CPU time (s) | 37 | 25 | 25 | 25 |

The pulse now holds 80 to 150 ps at every corner and crossing, from 89.9 ps at fast to 139.3 ps at slow, with at least 9.9 ps to each limit. The passives do not enter the width, so ss/bcs and ff/wcs repeat slow and fast. The trim still misses its LSB at slow-cold (1.58 ps mean, 1.92 ps largest step) and its range at fast-hot-low (199.0 ps), because its RC follows the resistor's temperature on top of the corner.

We also ran the testbench at the other ends of the supply and temperature box, with typical passives. The width stayed inside 83 to 116 ps (ss at 1.26 V: 105.2 ps at -40 °C and 113.2 ps at 125 °C; ff at 1.14 V and -40 °C: 111.4 ps; ff at 1.26 V and 125 °C: 83.4 ps; tt at -40 °C and 125 °C: 115.2 and 112.6 ps). At tt and slow, a buf_1 or buf_4 in place of the reference buffer, 2 or 8 kohm for the p0 pull-up, band 4 on the ring load, or no divider gates each moved the width by at most 1 ps.

## Mismatch

No mismatch testbench is part of the sign-off yet. One informal run with the kit's mismatch models (`mos_tt_mismatch`, `mos_ss_mismatch` and `mos_ff_mismatch` with `mm_ok` = 1, seeds 1 to 20, the first passed pulse of the testbench only) gave these widths:

| Corner | Mean (ps) | Sigma (ps) | Lowest (ps) | Highest (ps) |
|---|---|---|---|---|
| tt | 116.3 | 5.0 | 104.4 | 126.8 |
| slow | 140.8 | 7.3 | 123.5 | 156.6 |
| fast | 90.4 | 4.0 | 83.9 | 98.7 |

Because the width is a difference of two paths of 300 to 450 ps, their mismatch adds up in it. One sample of twenty exceeds 150 ps at slow. Before the paths were doubled in size the sigma at fast was 5.9 ps and the lowest sample 78.7 ps. Doubling `XNlead1` to `XNlead3` once more brought the sigma at slow from 10.0 to 7.4 ps in an earlier sizing, so the weak stage is a large share of it.

## Testbench

The testbench makes one gating run of five reference cycles at `dly` = 128 and then one short run per trim code, each from the operating point. The bank is empty at the operating point, as it is after every low phase, and the first edge agrees with the steady edges of the gating run within 0.6 ps at slow and fast. It prints the figures of the tables above under the names given there, and it writes `pulsegen_trim.csv` (code and `ref_to_ref_pd_ps`) in its run folder for codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 254 and 255. Delays from the reference source rather than the `ref` pin add `src_to_ref_ps`.

The gating run uses reltol 1e-4 and no small maximum step, which holds the pulse width within about 0.5 ps of a 2 ps step run at less than half the cost of a 10 ps step run. The code runs need a 5 ps maximum step, because `ref_pd` rises in about 20 ps and the measured crossing is interpolated between time points. At a 20 ps step it came out 5 ps late, at 5 ps it is 0.6 ps late for every code and the steps are within 0.04 ps of a 0.5 ps step run.

## Problems met

**`ref_pd` early on gated edges.** The master's PMOS and the slave's NMOS were first clocked straight from `refb`. A pass gate's gate charge depends on whether a channel forms under it, and that follows the latched enable. On an injected edge both switched with a channel and on a gated edge neither did, so `refb` fell 0.3 ps sooner and `ref_pd` came 0.60 ps earlier at tt for the same trim code (0.78 ps at slow, 0.50 ps at fast). The edges next to a gated one did not move, and the shift did not depend on the code. The loop presents `dly` + lag on gated edges, so a lag of 4 codes acted as 3.74 ps instead of 4.35 ps. The loop bench's settling runs showed it first, as gated edges 0.8 to 0.9 ps early at every corner. Clocking both pass gates from `clk` and a second inverter leaves less than 0.04 ps at every corner. `ref_pd` moved 1.5 to 2.8 ps earlier, and the width and the LSB stayed within 0.2 ps and 0.001 ps (pulse generator bench at tt, slow and fast). The shift figures come from the schematic, in a hand-run deck of the cell alone with the loads of the settling run (not kept in the repository), one edge in eight gated, codes 87 and 200 and a 2 ps maximum step. Note that at `reltol` 1e-4 with a 200 ps maximum step, as in the settling run, the solver's steps differ between the two kinds of edge, which adds -0.3 to +0.2 ps to a gated edge. With `reltol` 1e-5 it stays under 0.1 ps.

**No pulse with slow transistors and fast passives.** The RC former set the width as an RC delay less three inverter delays. The subtraction narrowed the spread over tt, slow and fast, but widened it as soon as transistors and passives moved apart, and at ss/bcs the inverters won and no pulse came out (57 to 183 ps at the other crossings). Three other RC formers tried on the same circuit missed too. The fix is the transistor-only former above.

**An inverter chain alone spreads too much.** Plain chains of inverters spread by 1.9 to 2.1 from fast to slow, whatever their lengths, stacking or loads, which no width can fit into 80 to 150 ps. The fix is the difference of two paths that spread differently.

**Runt pulses at the injection switch.** With a NAND3, a NOR output stage or small drivers, pulses narrower than about 140 ps at slow only reached 0.6 to 0.9 of the supply, and the width then looked flat over the corners only because the amplitude collapsed. The fix was sharp edges into a NAND2 and a single large inverter sized for the switch, with `pulse_peak_v` in the testbench.

**Shared reference buffer in a sizing sweep.** Twenty-seven trial formers on one kit buffer slowed the reference edge and shifted the widths by up to 25 ps against a single former. Each trial then got its own buffer, and the final figures come from the testbench with one cell.

**Step size in the testbench.** With a 20 ps maximum step the `ref_pd` crossing came out 5 ps late and the pulse 2 ps narrow, because the steep edges were interpolated between coarse time points. See the testbench section for the settings now used.

**Width from inverters alone (RC former).** The first pulse former had one inverter in the leading path against an inverter, RC and receiver in the trailing one. It gave 149, 212 and 103 ps at tt, slow and fast (ratio 2.05). The fix was five inverters in the leading path and a larger RC, which brought the ratio to 1.37 over the three corners, and failed at the crossings as above.

**Runt pulses at slow (RC former).** With `XRw` at 11 um the slow corner gave a 22 ps pulse while tt still gave 81 ps. The overlap of the two edges was shorter than the three-high NMOS stack needed to pull the NAND output down at slow.

**Bent trim curve.** The first bank with a 16 um driver and a plain receiver stepped 1.6 ps a code at the low codes and 1.1 ps at the high codes at tt. The RC part was linear and the receiver part grew roughly with the square root of the bank time constant, and at code 0 the driver's input edge was as long as the bank RC. The fixes were a pre-driver, a receiver with a low trip point and a light load, and the fixed 296 fF, which keeps code 0 well inside the RC regime. The step ratio across the range fell from 1.45 to 1.09.

**LSB spread over corners.** With a 16 um PMOS driver the slow steps reached 1.58 ps while the fast range was 225 ps, because the driver's on-resistance spreads like a MOS device. Doubling the PMOS to 32 um and raising `XRt` to match brought the slow to fast ratio from 1.71 to 1.62.

**Steps at the carries.** With capacitors sized exactly binary at tt, the step at 127 to 128 was 1.34 ps against a local slope of 1.12 ps. The single-finger switches of the small bits carry relatively more junction capacitance, so the lower bits add less than their share. `XC6` and `XC7` are 0.17 and 0.45 units smaller.

**Testbench pitfalls.** In an ngspice control block `>` is an output redirection (now used for the CSV), and a nested `if` inside `else` counted wrong, so the pulse counting uses `gt` and plain vector arithmetic. Each `tran` opens a new plot that cannot see the vectors of the one before, so the code runs pass constants and results as shell variables.

## Open items

- Mismatch of the pulse width: about 7 ps sigma at slow and 4 ps at fast in the informal run, with one sample of twenty above 150 ps at slow. A larger leading stage or a smaller share of subtracted delay would be the next step.
- The trim misses 1.5 ps at slow-cold (1.58 ps mean, 1.92 ps at the 31 to 32 carry) and 200 ps at fast-hot-low (199.0 ps). At slow the 31 to 32 carry steps 1.58 ps against a mean of 1.34 ps.
- The code that matches the divided edge is only estimated here, at about 25 to 65 at slow and 180 to 245 at fast with seven stages. It moves with the corner because the quarter period does not, and coarse steps in `ref_pd` are the fix for that.
- The `inj` load takes `ring_load` from `cells/ring.spice`, so the testbench follows that subcircuit's ports.
- A 50 MHz reference and 45 % or 55 % duty were not run. The bank must empty in the low phase, and we estimate its discharge time constant at about 1 ns against 6 ns of low phase at 75 MHz and 55 % duty.
- The flop has no reset, so the first pulse after power-up is not defined by `inj_en`.
