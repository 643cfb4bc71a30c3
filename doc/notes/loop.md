# Closed loop on transistors

The `loop` bench closes the whole loop at one corner with all seven analog blocks as transistors and the controller RTL in d_cosim. It is the command bench `python3 -m nemil.corner --loop`, which reads the corner's models and cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It first measures the blocks it needs at that corner, plans the start of the run from them, and then runs `benches/loop.sp` once. The behavioural bring-up that came before is in the closed-loop bring-up notes.

## Preparation

Every step is a short deck of its own, run in its own folder under the bench's run folder.

| Step | Deck | What it gives |
|---|---|---|
| Band and coarse | `benches/loop_codes.sp`, about eight code points | The slowest band that reaches 600 MHz at coarse 55, and coarse and fine for 600 MHz by a secant on the combined code (a coarse step taken as 32 fine LSB) |
| Band plates | `loop_codes.sp`, one to three points | The rest level of the floating band capacitor plates (see below) |
| Trim and pulse | `benches/pulsegen.sp` with `loop_pulsegen.sp` | `inj` to `ref_pd` at `dly` 0, 128 and 255, the pulse width and the reference to pulse delay |
| Detector | `benches/bbpd.sp` with `loop_bbpd.sp` | Threshold of the detector by bisection, with `div` driven by a kit inv_4 |
| Phase response | `benches/ring_phase.sp`, five pulses from 20 to 220 ps after p0's fall | Advance of p0 against the pulse phase, with a pulse of the generator's own width |
| Fine | `loop_codes.sp` at 10 ps steps, two or three points | The fine code at which eight free periods last one reference period plus the lag |

The lag is the smallest advance at which the phase response is 0.12 ps per ps steep, rounded up to whole trim codes, and never more than 5 ps. The lock point is where the falling side of the response gives that advance. From it the bench predicts where the divided edge falls after the `inj` pulse in lock, and `dly_predicted` is the trim code that puts `ref_pd` there less the detector threshold. `fine_start` is the lock code rounded, less 2 LSB, so the ring starts slow.

The off capacitors of the band bank hang from the ring nodes with their bottom plates floating behind an off switch. From the operating point those plates sit near 0.26 V at tt and then charge slowly through the switch's junction while the ring runs, which made the free period fall from 1670.1 to 1669.1 ps over 350 ns (tt, coarse 28, fine 63, 25 ps steps) and kept it moving for microseconds. Every deck of the bench therefore starts the off plates at one level by `.ic`, a level at which they hold still over the run. It is found from the drift of one plate over the probe window, with the plates started at 0.6 and 0.25 of the supply and then at the level between them. A level whose drift is below 2e-5 V/ns is taken as it is, since that moves the period by about 0.2 ps in a microsecond. The drift is small over a wide range, so the level is not sharp. At tt the plates drift +6.7 uV/ns from 0.45 V and -2.9 uV/ns from 0.6 V (20 to 35 ns after the start), while the bench took 0.69 V. The period moves by about 10 ps per volt of plate level, so the code that gives 600 MHz after a real start-up is only known to some 7 fine LSB. What matters for the bench is that every deck starts the plates at the same level.

Everything the closed deck needs goes to `plan.txt` in the run folder. A hand run can repeat the closed deck alone from that plan, with entries changed:

```
python3 -m nemil.corner --loop --corner tt --dir /tmp/loop_tt
python3 -m nemil.corner --loop --corner tt --dir /tmp/loop_tt2 --plan /tmp/loop_tt/plan.txt --set dly_predicted=40
```

## Closed deck

`benches/loop.sp` starts from its DC operating point. The controller's output lines are held at their presets for the operating point only (`.ic`), standing in for the reset state of the register block, because the d_cosim bridges have no value there. The bias and the ring therefore start from the DC state of the preset codes, and the controller drives the same codes from about 40 ps on. The floating band plates and the divider's dynamic nodes are also set for the operating point. The ring runs free for 30 ns, then the deck places the first reference edge with the ring about 20 degrees late of the lock point, so that the first pulses land on the steep side of the phase response. The controller injects on every edge until it arms the divider, and the loops run from edge 11 (see the controller notes for the timeline). The reference steps 50 ps later after `STEPS` cycles, and the run ends 16 cycles after the step.

## Lock

The bench judges lock over the four gating periods (32 reference cycles) before the step. The loop counts as locked when all of these hold:

- `fine` and the alignment integrator (`dly` with the lag taken off gated edges) each span at most 2 LSB
- the gated detector samples show both signs, and so do the injected ones
- the mean offset from `ref_pd` to `div` at the detector inputs is at most 25 ps, and every edge pair lies within 50 ps, which keeps the pulse on the steep side of the phase response (about 90 ps wide at tt)

The controller's own lock detector needs 16 updates and is not used here. `nemil/loopmeas.py` holds the definition. The static phase error and the period jitter are figures of a locked loop, so an unlocked run prints them as `offset_unlocked_ps` and `dj_pp_unlocked_ps`, and the rows that read `static_phase_error_ps` and `dj_pp_ps` get no value.

## Figures

The figures below come from the schematic with estimated wire loads. The tt column is `signoff sim signoff/nemil.toml loop --corner tt`, and the slow and fast columns are hand runs of the same command (`--corner slow`, `--corner fast`), all three with 44 reference cycles before the step. The loop did not lock at any corner, so the closed-loop figures describe loops that are still moving (tt, fast) or held at a rail (slow).

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, coarse, planned lock fine, start fine | 1, 26, 76.3, 74 | 0, 22, 57.7, 56 | 3, 36, 75.4, 73 |
| Lag, trim codes (ps) | 4 (4.3) | 3 (4.0) | 6 (5.0) |
| Detector threshold with the inv_4 driver (ps) | +7.9 | +9.6 | +7.3 |
| `dly` planned, at the end | 35, 55 | 0 (54 ps short), 0 | 135, 146 |
| vbp, vbn at the first pulse against settled (fine LSB) | -0.7, -1.7 | -1.2, -3.0 | -0.1, -0.2 |
| `locked` | 0 | 0 | 0 |
| `fine` span, `dly` span in the window (LSB) | 2, 28 | 0, 0 (rail) | 4, 36 |
| Static phase error, mean (ps) | 14.4 | 2.5 | 9.6 |
| Worst edge pair in the window (ps) | 41.5 | 13.4 | 33.2 |
| Period jitter p-p over a gating period (ps) | 15.9 | 11.6 | 18.5 |
| Reference to out0 latency (ps) | 653 | 927 | 453 |
| Core power (mW) | 2.51 | 2.16 | 3.03 |
| CPU, preparation and closed deck (s) | 460 + 1413 | 417 + 1300 | 419 + 1399 |

At tt the alignment loop first raised `dly` from 35 to 63, because the divided edge came 35 ps after `ref_pd`. `fine` then took one 2 LSB step (74 to 76) at edge 28, which moved the lock point by some 20 ps, and `dly` followed it down to 55 by the step. Over the last eight cycles before the step the divided edge sat between -2 and +6 ps of `ref_pd`, and after the step it came back to +2 ps with `dly` at 47 and `fine` at 76. The loop was settling, but the four-period window could not fit into the run. At slow `dly` sat at its rail for the whole run with every sample early (see the problems below). At fast both codes were still moving at the step.

The jitter was checked against the step limit on the free ring (tt, coarse 27, fine 77, 64 periods from 10 ns). The period spans 0.571 ps at 10 ps steps and 0.571 ps at 5 ps steps, so the 10 ps step limit moves the p-p figure by far less than 0.5 ps. The mean period moves by 0.3 ps between the two, which is why the fine code is planned at the same 10 ps steps as the closed deck.

The closed deck costs about 1.6 CPU seconds a simulated ns. With the preparation at about 420 to 460 s, a corner stays within 30 CPU minutes only with some 40 cycles before the step, so the window of four gating periods opens before the loops start. Showing lock from a phase error at every corner therefore needs the two-run scheme of the specification, or a closed deck that starts at the planned codes with no fine offset. The bench now runs 40 cycles before the step. At tt that run (`signoff sim`, same cells and plan) took 497 s of preparation and 1342 s of closed deck, 1839 s in all, which is still 2 % over 30 minutes, and gave `locked` 0 (`dly` span 28), a static phase error of 18.4 ps, 15.8 ps of period jitter and 2.51 mW. In the CI sign-off run on a clean clone, with 8 to 9 runs sharing 8 cores, the same bench took 2031 s at tt, 1830 s at slow and 1972 s at fast, and gave the same tt figures. At slow it gave a mean offset of 3.9 ps and 11.5 ps of period jitter, and at fast 13.8 ps and 19.7 ps, none locked. The bench's time limit is 105 minutes, three times the worst of these.

The step recovery goes to `loop_step.csv` in the run folder, one row a reference cycle for 16 cycles after the 50 ps step (out0 and div against their pre-step delay from `ref_in`, with `fine` and `dly`).

## Problems met

Each entry names the hand run that showed it. All are tt runs of the closed deck with the schematic and estimated wire loads.

| Problem | Cause | Fix |
|---|---|---|
| The bias at the first pulse was 10 to 11 fine LSB off its settled value. | The d_cosim bridges have no value at the operating point, so the codes came up at 0 and the bias settled from a full-scale step after t = 0. | The code lines are held at their presets for the operating point. In the next run vbp read -0.7 LSB and vbn -1.6 LSB off at the first pulse. |
| The ring's phase against the pulse crept by about 1.2 ps a reference cycle with the codes fixed, and the pulse drifted into the flat stretch of the phase response (p0's fall moved from 3 to 138 ps before the `inj` rise over 60 cycles). | The free period fell from 1668.2 to 1666.7 ps over 700 ns as the floating band plates charged (see Preparation). The fine code planned from a 20 ns probe was therefore 6 to 8 LSB off by the end of the run. | The plates start at their rest level in every deck. The plates themselves need a defined level in the ring (listed for the ring). |
| `dly` ran from 57 down to 13 with the injected samples reading early, while the divided edge stood 0 to 10 ps after `ref_pd`. | The detector flipped at about +10 ps in the loop (early at +9.9 ps, late at +11.5 ps), against -8.4 ps in its own bench. The threshold moves with the edge of `div`: -8.4 ps with the bench's inv_2 driver (106 ps rise) and +7.9 ps with an inv_4, while the divider's output rises in 52 ps. | The threshold deck drives `div` with an inv_4. The sensitivity of the detector to the `div` edge (16 ps) stays open for the detector. |
| With the frequency loop reading gated samples taken while the injected edge was 10 to 20 ps off, `fine` walked away from its lock code (56 to 50 in an earlier run). | A gated sample carries the alignment error as well as the drift, and only its sign is seen. | `track` counts a gated sample only when it disagrees with the injected sample before it (see the controller notes). |
| At slow the phase deck's operating point failed (gmin and source stepping), and its transient operating point ran for 13 CPU minutes without an answer. | The divider's dynamic nodes float at dc. | The bench gives the phase deck the divider state that the loop decks use. |
| At slow the planned divided edge falls 54 ps before the shortest `ref_pd` delay (code 0, 703 ps after `inj`), and in the closed deck `dly` stayed at 0 with every sample early while the divided edge came 2.5 ps before `ref_pd` on average, against a threshold of +9.6 ps. | The fixed stages of the pulse generator's `ref_pd` path are too slow at slow for a 600 MHz ring. | None in this bench. `dly` starts at 0 and the miss is printed as `dly_miss_ps`. The trim range needs coarse steps or one fixed stage less. |
| Two runs gave a ring 0.5 % faster than planned (1659.4 against 1667.6 ps). | The ring cell changed between the preparation and the closed deck of these hand runs. | Each run of the bench takes its cells once, at its start. Hand runs that repeat the closed deck from an older plan are valid only while the cells are unchanged. |
