# Controller RTL

`nemil_ctrl` is the digital side of the first loop pair. It runs on `ref_clk`, gates one injection pulse in every G reference cycles, and sorts the detector's `early` output into gated and injected samples. The gated samples drive the frequency integrator (`track`, into `fine`) and the injected samples drive the alignment integrator (`align`, into `dly`). On the edge whose pulse is left out, the delay trim is presented raised by the set lag, so the frequency loop settles with the ring a little slow and the pulse on the steep side of the phase response (see "Lock point" in NEMIL architecture). The band, coarse, trim and lag codes come from presets, which stand in for the register block until it exists. The searches, count, lock detection, refmon, the DCC SAR and APB are not written yet.

Every file in `rtl/` holds one module with `timescale 1ps/1ps`. The sources build with Icarus Verilog 13 (`iverilog -g2012`) and synthesise in Yosys through `read_slang` with no warnings (72 flip-flops, 10 of them on the falling edge).

| Module | Function |
|---|---|
| `nemil_ctrl` | Top. Captures `early` on the falling edge of `ref_clk`, generates `dcc_clk` and `dcc_chop`, passes band, coarse and trim through. |
| `reset_sync` | Two-flop synchroniser. `rst_n` is asserted asynchronously and released on `ref_clk`. |
| `seq` | Start-up in its smallest form: injection on every edge for `PULL_CYCLES`, `arm` for 2 cycles, 2 more cycles of settling, then `run`. From power-up this sequence does not lock at any corner, because the loop as built needs the ring slow and pulled in to the pulse before `arm`. A ring preset fast locks on p0's rising edge, and `arm` can come before the ring has pulled in. |
| `gate` | Phase counter modulo G, `inj_en`, and the sample strobes `gated`, `injected`, `injected_last`. |
| `track` | Frequency integrator with the acquisition and tracking gears, and the sigma-delta sequence that carries it to `fine`. |
| `align` | Alignment integrator, and the register on the falling edge that presents `dly` with the lag on gated edges. |

| Parameter of `nemil_ctrl` | Default | Meaning |
|---|---|---|
| `TRACK_FRAC_BITS` | 4 | Fractional bits of the tracking accumulator, at least 1 |
| `ACQUIRE_STEP` | 2 | First acquisition step in fine LSB, one of 1, 2, 4, 8 |
| `PULL_CYCLES` | 4 | Reference cycles of injection on every edge before `arm` |
| `START_TRACKING` | 0 | 1 starts `track` in its tracking gear and runs it from `run` on without waiting for `aligned`, for the loop bench's transistor runs that start in lock (`build/rtl/nemil_ctrl_tracking.vvp`); the register block's override will replace it |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | Reference clock from the pulse generator |
| `rst_n` | in | 1 | Reset, active low |
| `early` | in | 1 | Detector output, 1 when the divided ring edge came before the reference edge |
| `preset_band`, `preset_coarse`, `preset_fine`, `preset_dly`, `preset_trim` | in | 3, 6, 7, 8, 5 | Start values of the codes |
| `preset_lag` | in | 4 | Set lag in delay-trim codes, added to `dly` on gated edges |
| `band`, `coarse`, `fine`, `dly`, `trim` | out | 3, 6, 7, 8, 5 | Codes to the ring, idac, pulse generator and buffers |
| `inj_en` | out | 1 | Injection enable, retimed by the pulse generator |
| `arm` | out | 1 | Restarts the divider on the next injection pulse |
| `dcc_clk` | out | 1 | `ref_clk` / 8, square |
| `dcc_chop` | out | 1 | Toggles once a `dcc_clk` period, on its falling edge |
| `tracking` | out | 1 | High once track has left the acquisition gear |

While `rst_n` is asserted, `fine` and `dly` show their presets, and they keep following them until `run`. The loops take over from there.

## Sample timing

Cycle c runs from rising edge c to c + 1, and `inj_en` changes just after rising edge c. The pulse generator retimes `inj_en` on the falling edge, so `inj_en` low during cycle c removes the pulse at edge c + 1. The detector decides a little after edge c + 1, we capture `early` on the falling edge in cycle c + 1, and the loops use it at edge c + 2. That decision is a gated sample when `inj_en` was low during cycle c.

At the edge where a decision is used, `gate` therefore looks at two values of `inj_en`: its delayed copy (cycle c) says gated or injected, and its current value (cycle c + 1) says whether the next edge is gated. An injected sample followed by a gated edge is `injected_last`, the one taken after G - 1 injections in a row. For example, with G = 4 and `inj_en` low in cycle 7, the decision at edge 8 is gated and used at edge 9, and the decision at edge 7 is `injected_last` and used at edge 8.

## Delay trim timing

The `ref_pd` edge of a rising edge comes 300 to 900 ps after it, while the trim bank is charging, so `dly` must hold still from before each rising edge until well after it. `align` keeps its integrator `dly_q` on the rising edge as before, and a second register on the falling edge presents `dly`. On the falling edge in cycle c it loads `dly_q + LAG` (saturating at 255) when `inj_en` is low and `dly_q` otherwise. That is the same `inj_en` value that the pulse generator retimes on that edge, so the lag is presented for exactly the rising edge c + 1 whose pulse is left out, and the next falling edge takes it back off for edge c + 2. With `LAG` = 0 the presented trim equals `dly_q` on every edge, as before the lag.

A decision at edge k is therefore made with the trim loaded on the falling edge before it, which is `dly_q` as it stood after edge k - 1. We checked how each sample pairs with the trim that made it:

| Sample | Trim that made it | Used at | Pairing |
|---|---|---|---|
| `injected_last` at edge k, tracking | `dly_q` after edge k - 1 | edge k + 1 | Exact. In tracking `align` did not move at edge k, so the update acts on the trim that made the sample. |
| Gated at edge k + 1, tracking | `dly_q` after edge k, plus `LAG` | edge k + 2, by `track` | Exact. It is the trim of the `injected_last` sample plus the lag, so the two samples differ by one free-running reference period and the lag. |
| Injected at edge k, acquisition | `dly_q` after edge k - 1 | edge k + 1 | One update late. `align` already moved at edge k on the sample of edge k - 1, so the alignment loop has two updates of delay and its run-length step overshoots by one more step. |
| Gated at edge k + 1, acquisition | `dly_q` after edge k, plus `LAG` | edge k + 2 | Off by the alignment step taken at edge k (1 to 4 LSB) against the last injected sample. |

Before the falling-edge register, `dly` changed about 83 ps after the rising edge (through the d_cosim bridges), inside the window in which the trim bank sets the `ref_pd` edge. The old testbench already modelled the trim as taking effect one edge later, which is what the register now guarantees, so the loop dynamics in `tb_loops` with `LAG` = 0 are unchanged.

## Loops

`gate` counts reference cycles from 0 to G - 1 and drops `inj_en` for the last cycle of each period. G is 4 in acquisition and 8 in tracking, and a new G is taken only when a period wraps, so the period in progress at the gear change still runs with G = 4. Before `run`, `inj_en` stays high.

`track` starts only after `aligned` (the first reversal of the injected sign), or with `run` when `START_TRACKING` is set, since the ring then starts in lock. It holds an accumulator of 7 + `TRACK_FRAC_BITS` bits, and `fine` carries it to the DAC as a first-order sigma-delta sequence (see below).

A gated sample counts only when it disagrees with the `injected_last` sample just before it. The two samples share the alignment error e of the injected edge, and the gated one adds the drift against the lag, d. The injected sign is that of e and the gated sign that of e + d, so when they differ e and e + d lie on either side of zero and the gated sign is the sign of d. When they agree, the gated sign may say no more than the sign of e, and `fine` holds. For example, with the injected edge 10 ps late and the ring 2 ps a cycle fast of the lag, both samples read late, and counting the gated one would raise `fine` and make the ring faster still. The rule leaves a dead zone as wide as the alignment dither (one or two trim LSB), inside which `fine` stays put. We added it because the first transistor loop tracked on samples taken while the injected edge was 10 to 20 ps off, and `fine` walked away from its lock code (see the notes on the closed loop on transistors).

In acquisition every counted sample moves `fine` by `ACQUIRE_STEP` LSB (early lowers it, late raises it), and each reversal of the counted sign halves the step, so with the default it runs 2 LSB, then 1 LSB. A gated sample that is held also halves the step, since it puts the drift inside the alignment error. The reversal or held sample after the 1 LSB steps raises `tracking`. One fine LSB is about 1.76 ps of drift a reference cycle at 75 MHz, and the lag is about 4 to 5 ps, so the 2 LSB first step cannot turn a slow ring into a fast one, which a 4 LSB step could. In tracking every counted sample moves the accumulator by 1, 1, 2, then 4 fractional LSB along a run of equal signs, and a reversal drops it back to 1. The fraction starts at one half, so the first tracking steps move `fine` equally soon in either direction. Both ends saturate (0 and 127), and the rail handover to `coarse` comes later.

`fine` is the accumulator's integer part plus the carry of a first-order sigma-delta modulator on its fraction, registered on every rising edge of `ref_clk`. It therefore steps between two neighbouring codes whose mean over a few reference cycles is the accumulator. The idac moves the ring's period by about one step's size at every such step, across a carry of the fine code as well (see the idac notes, section Code steps). We need this because the phase response is shallow at the lock point: one whole fine LSB moves the lock point by about 13 ps at tt, the alignment loop must follow it over some 12 trim codes, and with `fine` an integer the two loops never held still together over four gating periods (see the notes on the closed loop on transistors). With four fractional bits a tracking step moves the lock point by about 1 ps. At the top rail the carry is dropped, so `fine` never wraps. Until `run`, `fine` shows the preset.

`align` moves `dly_q` on an injected sample, down when early (the reference path was late) and up when late, by 1, 1, 2, then 4 LSB along a run of equal signs, saturating at 0 and 255. In acquisition it uses every injected sample. In tracking it uses only `injected_last`, because after a gated cycle the ring recovers over several injected ones and only the last of them differs from the gated sample by exactly one free-running period. Sampling the first injected cycle after the gate would settle the drift at several times the lag.

## Start-up timeline

Edge 1 is the first rising edge of `ref_clk` after `rst_n` is released. With the defaults, the events fall on these edges. The times are for the closed-loop bench at 75 MHz, whose reference has its first rising edge at 3.34 ns and whose reset is released at 5.1 ns, so edge n is at about 3.34 + 13.33 n ns.

| Event | Edge | Time (ns) |
|---|---|---|
| Internal reset released (`reset_sync`) | after 2 | 30 |
| `arm` high | cycles 7 and 8 | 97 to 123 |
| `run` rises | after 11 | 150 |
| First alignment update (sample of edge 12) | 13 | 177 |
| First gated edge, trim presented at `dly + LAG` | 15 | 203 |
| First gated sample used by `track`, at the earliest | 16 | 217 |
| Earliest `tracking` (2 LSB step at 16, 1 LSB after a reversal at 20, reversal at 24) | after 24 | 323 |
| G = 8 from | wrap at 27 | 363 |
| Gated edges with G = 8, at the earliest | 35, 43, 51, 59, 67 | 470 to 897 |

The earliest `tracking` needs `aligned` by edge 14 (the samples of edges 12 and 13 of opposite sign) and a reversal of the gated sign at each of its first chances. `tb_loops` checks these edges with a detector whose injected samples alternate and whose gated sample is always the opposite of the injected one before it, so every gated sample counts. A closed-loop run of about 67 reference cycles therefore holds at most five gated samples with G = 8, and its last four gating periods (edges 36 to 67) start just after the earliest possible tracking.

## d_cosim hookup

`benches/ctrl_cosim.inc` holds the subcircuit `ctrl_cosim`. Its first line gives the port order: `vdd vss ref_clk rst_n early`, then the presets (`preset_band2` down to `preset_trim0`, then `preset_lag3` down to `preset_lag0`), then the outputs (`band2` down to `trim0`, `inj_en arm dcc_clk dcc_chop tracking`). Every bus is listed MSB first, which is also the bit order d_cosim uses for a vector port of the Verilog module. The inputs go to d_cosim in the order of the module's input ports, which is why `preset_lag` is declared after `preset_trim`. The instance parameter `supply` (default 1.2) sets the bridge levels and should be given `{vdd}`.

| Stage | Element | Setting |
|---|---|---|
| Inputs | one `adc_bridge` over 36 bits, `%vd` against `vss` | threshold `supply/2`, delays 10 ps |
| Logic | `d_cosim`, `simulation="ivlng"` | delay 10 ps |
| Outputs | `d_inverter`, `dac_bridge`, then one kit `sg13g2_inv_1` a bit | delays and edges 10 ps, levels 0 and `supply` |

The bit is inverted before its bridge, so the kit inverter drives the true value. In the demo the total delay from `ref_clk` at half supply to `inj_en` at half supply is 83 ps.

`benches/loop.sp` drives the four lag inputs from straps set by its `lag` parameter, which the closed-loop bench fills in from the phase response of the corner.

The compiled model is `build/rtl/nemil_ctrl.vvp`, made by `make -f mk/rtl.mk rtl`. Its path is the first entry of `sim_args` in the `.model ctrl_logic` line near the top of the include, and that line is the only place to change it. libvvp opens the path as given, so an absolute path works and a relative one is taken from ngspice's working directory (the run folder, not the deck's folder). Because the sign-off tool runs each deck in its own folder, the include names `$ROOT/build/rtl/nemil_ctrl.vvp`. The sign-off tool replaces `$ROOT` by the project's root when it reads the deck and its includes. ngspice itself does not expand it, so a hand run needs a copy with the path filled in, which `make -f mk/rtl.mk rtl-demo` makes with sed in `/tmp/nemil_run_rtl` (or `RTL_RUN`) before it runs the demo there.

Note that ngspice lowercases the quoted `sim_args` string, so the path to the project must be in lower case. Also, a `.vvp` that cannot be opened only gives the warning "mismatched XSPICE/co-simulator input counts", and ngspice goes on with every output at 0 and exits with status 0. In the demo the `dcc_clk` and `inj_en` measurements then fail and the `let` lines that use them report an invalid right-hand side, which the sign-off tool counts as a failed run.

## Demo

`benches/ctrl_cosim_demo.sp` drives `ref_clk` at 75 MHz and a toy `early` through 100 Ω, with presets band 3, coarse 32, fine 64, dly 128, trim 16, lag 5. The toy reads early until 0.6 µs, late until 1.0 µs, early until 1.3 µs and late after that. The deck holds only the bridges and the kit output inverters with 5 fF loads, no block schematic and no wire estimates. Results of the hand run (`make -f mk/rtl.mk rtl-demo`, tt models, 1.2 V, 2.5 µs, 58 s of CPU):

| Figure | Value | Reading |
|---|---|---|
| `band_code`, `coarse_code`, `trim_code` | 3, 32, 16 | Presets pass through, so the 36 input bits are in order |
| `fine_start`, `fine_turn`, `fine_end` | 64, 78, 93 | Held until the injected sign reverses at 0.6 µs, 2 LSB steps up, 1 LSB steps down after 1.0 µs, then tracking upward |
| `dly_start`, `dly_turn`, `dly_end` | 128, 116, 96 | Every injected sample in acquisition, one a period in tracking |
| `tracking_us` | 1.309 | First gated sample after the second reversal |
| `gate_acquire_ns`, `gate_track_ns` | 53.3, 106.7 | G = 4 and G = 8 |
| `dcc_period_ns` | 106.7 | `ref_clk` / 8 |
| `inj_delay_ps` | 82.7 | `ref_clk` to `inj_en` through the bridges and kit inverter |
| `dly_before`, `dly_gated`, `dly_after` | 80, 85, 84 | Trim presented at the `injected_last` edge, the gated edge and the edge after it, in tracking after 2 µs. The gated edge gets the lag of 5, and the next edge gets the update made on the `injected_last` sample (a 4 LSB step, since the toy has been late for a long run). |
| `lag_delay_ps` | 72 | Falling edge of `ref_clk` to the code moving to `dly + LAG`, at its half step |

## Tests

`python3 -m pytest tests/test_rtl.py` compiles and runs the two Icarus testbenches in `tests/rtl/` and checks that Yosys reads and synthesises the RTL. A missing `iverilog`, `vvp` or `yosys` fails the test. Both testbenches run in about 2 s.

`tb_reset` asserts `rst_n` with the clock stopped, runs 400 cycles after release with a toy `early` that reaches tracking, and asserts reset again in mid-cycle. It prints `reset_unknown_outputs`, the number of output ports that were ever unknown.

`tb_loops` closes `gate`, `track` and `align` around a behavioural ring and detector. The ring drifts 2 ps a reference cycle for each fine LSB away from a hidden target, and each pulse removes 60 % of its phase error. The detector compares the divided edge, shifted by a hidden path offset, with a reference delayed by 1.5 ps for each code of the trim presented at that edge. For every decision the bench knows whether it was gated or injected. It checks that:

- `dly` moves only while `ref_clk` is low
- on every rising edge `dly` reads the alignment integrator plus `LAG` (saturating at 255) if the edge is gated and the integrator alone otherwise, so the lag sits on exactly the gated edge and is gone on the next
- in tracking the gated trim is the trim of the edge before it plus `LAG`, and every alignment update acts on the trim that made its sample
- with `LAG` = 0 no gated edge sees a different trim
- only gated samples move `fine`, and only those whose sign differs from the injected sample just before them
- the first acquisition step is 2 LSB, each reversal or held gated sample halves it, and tracking steps are at most 2 LSB (four fractional LSB) in the right direction
- every counted injected sample moves the alignment integrator by its run-length step in the right direction, in tracking only the `injected_last` sample counts, and no other sample moves it
- `inj_en` is low for one cycle in exactly G, G changes only at a period boundary, `arm` lasts 2 cycles, `run` rises after edge 11 and the first gated edge is edge 15

Over the last 400 cycles of each case both codes must stay within 2 LSB of the codes where the loops should settle. With a lag the ring settles `LAG` × 1.5 / 2 fine codes below the hidden target, and the injected edges sit 0.4 / 0.6 of that drift late, which moves the `dly` goal up by two thirds of `LAG`. It prints `failures`.

| Case | Lag | fine preset, target, goal | dly preset, target, goal | Result |
|---|---|---|---|---|
| Ring slow, dly short | 0 | 40, 80.4, 80 | 100, 140.3, 140 | within 1 |
| Ring fast, dly long | 0 | 100, 62.7, 63 | 200, 60.6, 61 | within 1, with the testbench's two-sided ring only |
| Both near | 0 | 70, 70.5, 71 | 90, 91.2, 91 | within 1 |
| dly error against fine | 0 | 40, 80.2, 80 | 200, 140.5, 141 | within 1 |
| fine above its range | 0 | 120, 150, 127 | 30, 20.4, not checked | fine held at 127, stays in acquisition |
| fine below its range | 0 | 8, -6, 0 | 30, 50.4, not checked | fine held at 0, either gear (tracking with the counting rule), with the testbench's two-sided ring only |
| dly above its range | 0 | 60, 61.3, not checked | 240, 270, 255 | dly held at 255 |
| Ring slow, dly short | 4 | 40, 80.4, 77 | 100, 140.3, 143 | within 1 |
| Ring fast, dly long | 4 | 100, 62.7, 60 | 200, 60.6, 63 | within 1, with the testbench's two-sided ring only |
| Both near | 4 | 70, 70.5, 68 | 90, 91.2, 94 | within 1 |
| dly error against fine | 5 | 40, 80.2, 76 | 200, 140.5, 144 | within 1 |
| Both near, largest lag | 15 | 70, 80.5, 69 | 90, 91.2, 101 | within 1 |
| dly above its range, largest lag | 15 | 60, 61.3, not checked | 248, 270, 255 | dly held at 255, every gated edge saturated at 255 |
| Timeline, detector alternating | 4 | 64 | 128 | tracking after edge 24, first G = 8 gated edge 35 |

With the counting rule every checked code stays within 1 LSB of its goal over the last 400 cycles, where three of the lag cases reached 2 before. This holds with the testbench's two-sided ring only. With the ring's one-sided injection a ring preset fast is not corrected, and a ring fast at every code does not take `fine` to 0 (design review R10, R13). How many gated samples are held depends on the case. In "lag 4, ring slow" 367 were held and 21 counted, in "lag 4, ring fast" 23 were held and 370 counted.

Both testbenches print 0. Each new check was shown to fire on a mutated copy of the RTL: the trim register on the rising edge, the old combinational `dly`, no saturation, the lag on every edge, on no edge and on injected edges only, a 4 LSB first step, 8 pull-in cycles, alignment on every injected sample in tracking, a presented trim taken from `dly_q` before `run`, and a `track` that counts every gated sample. The checks carried over from before were shown to fire in the same way on mutations of the align sign, the gated and `injected_last` strobes, the acquisition step, saturation, the G switch, the arm length, the capture edge and a flop without reset.

## Problems met

- A `.vvp` path with capitals was not found, because ngspice lowercases the quoted `sim_args` string. We keep the path in lower case.
- A missing `.vvp` does not stop ngspice (tried with a wrong path). Any deck using `ctrl_cosim` should measure an output that only the logic can move, as the demo does with `dcc_clk`, so that such a run fails instead of printing stuck codes.
- `{param}` expressions and `$&{...}` do not work inside `.control`. The thresholds are typed in and derived figures go through `let`. A plain `$&name` does work in a `meas` argument (`at=$&t_gated`), which the demo uses to read the trim around a gated edge.
- Icarus refused a constant part-select of a variable assigned in `always_comb` ("sorry: constant selects in always_* processes"). The select moved to a continuous assignment.
- With a code at its rail, the other loop's samples carry the residual error. With `fine` railed the ring drifts 46 ps a cycle, weak injection leaves part of that drift in the injected samples after each gated one, and `dly` settled 26 LSB off. The rail cases therefore check only the railed code.
- `dly` used to change about 83 ps after the rising edge, inside the 300 to 900 ps in which the trim sets the `ref_pd` edge, so a sample could be made with a half-charged trim. The trim is now registered on the falling edge.
- With 2 LSB acquisition steps the case with `fine` below its range reached tracking at the rail, which it did not with 4 LSB steps. `fine` takes more gated samples to reach 0, the alignment loop swings `dly` by its run-length steps meanwhile, and one gated sample read late when `dly` had undershot, which reversed the gated sign twice. The case now accepts either gear, since the rail handover to `coarse` will take this case.
- Icarus pads both arms of a string `?:` to the longer one inside `$sformatf`, which left spaces in a message. Each arm is now a whole phrase of its own.

## Open points

- In acquisition the alignment loop acts one update late (see the pairing table), and the gated sample is taken one alignment step away from the last injected one. The plan has `dly` swept again before tracking, which is not written yet.
- In acquisition, `align` also uses the injected sample right after a gated edge, which still carries part of the free-running drift when injection is weak. This biases `dly` while the frequency error is large. Tracking removes the bias, but the model should show whether acquisition ends with `dly` far enough off to matter.
- The closed-loop bench runs 40 reference cycles before its phase step to stay within 30 CPU minutes a corner, so its four-period window (edges 9 to 40) opens before the loops start and holds G = 4 periods for the most part (see the timeline). It can show lock only if the presets are already within the codes' 2 LSB span.
- The sign-off bench entry for the logic and the cocotb bench against the model are not written yet.
