# Closed-loop bring-up

The closed loop was first run with every analog block replaced by a behavioural stand-in (`benches/behavioural/`) and the controller RTL in d_cosim, and the blocks were then swapped for their transistor cells one at a time at the typical corner. `make bringup BEHAVIOURAL="..."` repeats any step. Each step ran the loop bench for 1.1 us from reset and was judged on its last four gating periods.

The stand-ins are deliberately simple. The ring is a limit-cycle phasor whose injection term pulls p0's falling edge onto the pulse, with its frequency read from the `idac` stand-in (vbn carries the frequency in GHz, so those two are swapped together). The pulse generator, divider and detector are XSPICE gates and flip-flops, and the `ref_pd` delay is a ramp crossing a code-set threshold. XSPICE allows only one Icarus simulation in an ngspice process, which is why the stand-ins are not written in Verilog.

## Order and what each swap changed

Each row is one run of `benches/loop.sp` at tt, judged on its last four gating periods by `nemil.loopmeas`. The controller changed between runs (see the failures below), so each row names the controller it ran with. Rows 0 to 4 use the behavioural ring, whose injection is far stronger than the transistor ring's, so their jitter says nothing about the product.

| Step | Transistor blocks | Controller | Result | What the swap changed |
|---|---|---|---|---|
| 0 | none | gated by `aligned`, halving acquisition | fine 67, dly 131, `dly` still moving (span 5), not locked | first closed loop, showed the coupling of the two loops |
| 1 | `bbpd` | plus run-length step in `align` | fine 65, dly 135, span 4, not locked | threshold of the StrongARM (about -8 ps) taken up by `dly` |
| 2 | `bbpd`, `div8` | same | fine 65, dly 226, span 5, not locked | 214 ps of TSPC clock-to-`div` delay, taken up by about 100 more `dly` codes, and a divider that powers up in any state and is realigned by `arm` |
| 3 | plus `pulsegen` | same | locked, fine 66, dly 150, phase offset -0.7 ps | 293 ps from `ref` to `inj`, the real 1.07 ps trim, and five fixed stages instead of three (with three, `dly` ran into its rail) |
| 4 | plus `outbuf`, `dccdet` | plus run-length step in `track`, presets during reset | locked, fine 66, dly 150, phase offset -0.8 ps | inverting five-stage buffers, out0 now 615 ps after the reference input, simulation 1.6 times slower (1235 s) |
| 5 | all seven | same | not locked: `dly` at 0, divided edge 475 ps ahead of `ref_pd`, fine never released (no alignment) | the transistor ring and idac: the ring does not start until about 57 ns, then runs at 602.4 MHz with fine 8 LSB below the ring bench's 600 MHz code, so it locks on p0's rising edge |

Step 5 was then run again with tt one coarse step lower (coarse 36, fine 40), so that the ring starts below the reference's eighth. The divided edge then lands inside the trim, `aligned` rises, and both integrators act: fine moves from 40 to 52 and back to 44 to 48, dly from 118 down to 62 and up to about 70, and the mean offset at the detector is -9.2 ps. Over the last four gating periods fine still spans 4 LSB and dly 8 LSB, so the run is not locked by the bench's definition, and its jitter (29 ps p-p) is that of loops still moving. This is where the first loop stood.

The review of the first loop then replaced the deck bench by the command bench `loop` (`nemil/corner.py`), which plans its codes, trim and start phase from short decks at the corner and starts the closed deck from its operating point. Its runs and the problems they met are in the closed-loop notes (`doc/notes/loop.md`), and `doc/img/loop_tt.png` is now the lock transient of its settling run at tt, which locks.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| The first behavioural loop never locked, and the divided edge sat 2.6 ring periods from the reference. | XSPICE flip-flops add 1 ns of output delay unless `rise_delay` and `fall_delay` are set, so the stand-in divider restarted several clocks late. | Every XSPICE delay is set explicitly. |
| Only one d_cosim instance can run Icarus in one ngspice process ("This VVP simulation has already run"). | libvvp holds one simulation a process. | Stand-ins use XSPICE primitives, and the controller is the only Icarus model. |
| The frequency loop's acquisition stepped the wrong way first, and then needed microseconds. | A gated sample reads drift plus any misalignment of `ref_pd`, so before the alignment loop has converged the gated sign is meaningless. | `track` starts only after the first reversal of the injected sign (`aligned`), and its acquisition gear halves the step at each reversal (4, 2, 1 LSB) instead of keeping 4 LSB. |
| After acquisition, `dly` crept back by some 17 codes at one code a gating period. | The injected-cycle phase offset depends on the frequency error, so `dly` must follow every move of `fine`. | A run of equal injected signs lengthens the alignment step (1, 1, 2, 4 LSB), and a reversal drops it back to 1. |
| With three fixed stages in `pulsegen`, `dly` ran into its top rail. | The divided edge arrives about 680 ps after the pulse at tt (quarter period, tap inverter and 214 ps of divider delay), beyond the 693 ps that code 255 reached. | Five fixed stages put code 128 at about 680 ps. |
| The transistor loop started with the ring near 340 MHz. | With `uic` the idac's reference comes up through its weak start-up leak and charges about 2 pF of mirror gates, which takes some 300 ns. | Tried: the bench presets the bias nodes under `uic`, which does not hold (see the 57 ns row below). Fixed by a start-up circuit in `idac` (within 100 ns at every corner) and a loop bench that starts from its operating point. |
| A full transistor run ran the ring at 481 MHz and never locked (a second one with the same cells was stopped). | The ring and idac were still being sized, and the presets came from an older tuning table. | The presets now come from the ring bench at each corner, with the loop bench's codes named beside them. |
| The first sign-off run of the whole loop (fine preset 8 LSB high) did not lock at any corner: `dly` ran to 0 at tt and slow and to 255 at fast, with the divided edge some 500 ps before `ref_pd` at tt. | A ring that runs fast can only be held back, and the one pull-down switch holds it back by delaying p0's rising edge. It therefore locks with the pulse on the rising edge, half a period from the falling edge that the tap, the divider restart and the trim range were placed around. Between the two edges p0 is low and the pulse moves nothing (the flat stretch of the phase response). | The bench starts with fine 8 LSB low, so the ring locks on the falling edge. The fault itself stays open: the injection needs a restoring force on both sides of one lock point (two nodes 90 degrees apart), which is listed in `signoff/pending`. |
| In the same run the ring did not oscillate for its first 57 ns, and it still did not with the ring bench's own preset state (stage 3 out of step). | Under `uic` the preset bias does not hold: at the first time point vbp reads 1.51 V and the mirror's `unit` node 0.04 V, so the bias starts from zero and comes up through the start-up leak. The operating point of the whole core, which would honour the presets, does not converge. | Fixed in the command bench: the code lines are held at their presets for the operating point, and the divider's dynamic nodes and the band plates are set for it, so it converges and the bias is within 2 fine LSB at tt at the first pulse. |
| With fine 8 LSB below the ring bench's 600 MHz code the ring still ran 0.4 % fast in the loop (602.4 MHz at tt). | The ring bench loads each node with an assumed output-buffer input, while the loop has the real cells, so the code for 600 MHz moves by about 40 fine LSB. | The tt preset was one coarse step lower (coarse 36, fine 40). The ring bench now loads every node with the real buffer and `tap` with the real divider. |
| In the first sign-off run the loop bench's post script failed at every corner (`No module named 'nemil'`). | Run as `python3 benches/loop_post.py`, Python puts `benches/` on the path, not the project root. | The post script is the module `nemil.looppost`, run as `python3 -m nemil.looppost` from the root. |
| The ring bench gave no figures under the sign-off tool. | Its idac settling search leaves the measures `tup` and `tlow` empty at some codes, and a failed measure voids the run unless the bench expects it. | `tup` and `tlow` are listed in the bench's `may_fail`. |
| The operating point of the whole core does not converge (gmin and source stepping fail). | Dynamic TSPC nodes, latches and the ring's keepers give many near-singular solutions. | The first loop bench started from `uic` with the ring and bias nodes preset. The command bench sets the divider's dynamic nodes and holds the codes for the operating point instead. |
| A sign-off run failed at every corner with "Too few parameters for subcircuit type ctrl_cosim", and the power row went unmeasured. | The controller gained its `preset_lag` input, and the deck bench still instanced `ctrl_cosim` with the old port list. | The deck bench was replaced by the command bench `loop`, whose closed deck instances the controller with `preset_lag`. |
| The CPU table in CI failed with "1 run logs hold no CPU time". | The logic bench is a command bench that printed no CPU time, and the table reads every command bench's log. | `benches/logic.sh` prints the CPU time of its Icarus run as `cpu_s`. |
