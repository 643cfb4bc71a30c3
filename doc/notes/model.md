# Edge-by-edge model

The model follows the ring one p0 fall at a time, with the divider, the pulse generator and the detector around it, and lets the controller RTL close both loops. `nemil/model.py` holds the model and its measurements, and `nemil/model_tb.py` is the cocotb test that runs `nemil_ctrl` in Icarus and calls the model once a reference edge. Every number the model needs comes from the loop bench's block decks at the same corner (the plan, `plan.txt`), so the model sees the same ring, trim and detector as the settling run. All figures in this note are model figures on the schematic.

## The model bench

`python3 -m nemil.corner` is the `model` bench. At its corner it runs, in this order:

| Step | Module | Gives |
|---|---|---|
| The loop bench's block decks (code search, pulse generator, detector, fine points and phase window) | `nemil/plan.py` | The plan |
| Kick deck, switch deck, node deck | `nemil/kicks.py`, `nemil/isf.py` | Gamma of p0 at 32 phases, c0 to c3, Gamma_rms, qmax, the switch's charge q(theta), `lock_range_pct` |
| Noise deck at 16 points of the kick deck's last free cycle | `nemil/noise.py` | L(f) of the free ring by source, white period jitter, flicker h_-1 |
| Edge model with the RTL | `nemil/model.py` | Step recovery, lock, `track_bw_mhz`, `ref_spur_dbc`, the noisy run, the design review's checks |
| Output jitter | `nemil/model.py` | `rj_rms_ps` |

With `--loop` the same script is the `loop` bench. It runs the block decks, the settling run and the transistor run, and then the model's `step` case from the same plan, started from the transistor run's preset `fine` and alignment code, and prints `model_error_pct` against the transistor run's 16 cycles of recovery. Both controllers run their frequency loop from the start, so a model started from the plan's `fine_start`, one LSB below the transistor run's preset at tt, recovered some 12 ps ahead of the transistors by the 16th cycle. The loop bench runs neither the kicks nor the noise deck, because the step recovery needs only the plan.

`rj_rms_ps` is the free ring's phase noise through the injection. Each injected cycle takes out a share of the phase error, and the model's own step recovery gives the share that is left a cycle (`recovery_decay`, the least-squares slope of the logarithm of the error over the 16 cycles, gating included). The ring's phase then reaches the output through

    H(f) = (1 - 1/z) / (1 - a/z),   z = exp(j 2 pi f / f_ref)

and the figure is the square root of the integral of 2 L(f) |H(f)|^2 from 10 kHz to 37.5 MHz, over 2 pi f0, with the reference's 1 ps of white jitter added in quadrature through the complement, ref^2 (1 - a) / (1 + a). `rj_without_bias_ps` is the same with the idac's share of L(f) left out.

## Equations

The ring is the list of p0's falling edges. With `fine` the code the DAC sees in the current reference cycle, each fall comes one period after the last:

    t[n+1] = t[n] + period_ref_ps + period_slope_ps (fine - period_fine_ref) + offset + w[n] + f[n]

`w[n]` is white period jitter (`white_ps` rms) and `f[n]` flicker frequency noise with a single-sided fractional-frequency density S_y(f) = h / f (`flicker_h`), made by shaping seeded white noise in the frequency domain. `offset` is zero except in the cases that step the ring's period. A new `fine` takes effect at the reference edge and scales what is left of the period in progress, as in the settling run's ring model, so the model sees the sigma-delta dither without the few ns in which the idac's bias settles to a new code.

Reference edge k comes at k Tref plus 1 ps rms of seeded white jitter (noisy runs only) and plus the 50 ps step from edge 20 in the step case. Its pulse is centred `src_to_inj_centre_ps` later and is `pulse_width_ps` wide. The pulse acts on the next fall when that fall comes within a quarter period after the pulse centre, and on the last fall otherwise, and tau is that fall's time less the pulse centre (negative when the pulse comes after the fall). Every later fall and every divided edge not yet reached at the pulse's rise come earlier by the advance A(tau).

Two injections give A(tau):

| Injection | Advance |
|---|---|
| Measured window | Linear between the six pulses of the plan's phase window. Later than the window (more negative tau) it falls to zero over 50 ps, and nearer the fall than the window's last pulse it holds that pulse's advance. This is the settling run's response. |
| ISF and switch charge | A(tau) = k T / (2 pi) times the integral over the pulse of Gamma(theta) q'(theta) dtheta / qmax, with the pulse centred at theta = -2 pi tau / T. q'(theta) is the charge the closed switch moves into p0 a radian of phase (negative, since it pulls p0 down). The single factor k is fitted to the measured window by least squares, and the fit's rms and worst residual are printed. |

Until the measured ISF exists, the ISF injection runs on a stand-in: Gamma = -cos(theta), and a switch charge proportional to p0's level, 0.5 (1 - tanh(a sin theta)). The steepness a is picked from 1.5 to 12 by the smallest residual against the window, which gave a = 2 at every corner (rms 1.9 to 2.2 ps, worst 2.8 to 3.7 ps). The stand-in is only used where the response over the whole cycle matters (the R10 check below).

The divider counts falls modulo 8, and `div` rises `p0_to_div_ps` after every eighth fall. On a pulse while `arm` is high it restarts as the transistor divider does (the rule of the settling run's ring model). `ref_pd` comes `inj_to_div_ps - threshold_ps + (dly - dly_predicted) trim_lsb_ps` after the pulse's rise, whether the pulse is gated or not, and the detector reads `early` when `div` is already high at `ref_pd` plus the threshold. In lock that puts the divided edge exactly at the threshold.

## Logic in the loop

cocotb drives `ref_clk` at 13.333 ns and reads the codes where the circuit would take them:

| When | Read or written | Why |
|---|---|---|
| 1 ns after the rising edge | `fine`, `arm` and the tracking accumulator read; the model runs the edge; `early` written | `fine` and `arm` are registered on the rising edge, and the detector decides shortly after it |
| 1 ns after the falling edge | `dly` and `inj_en` read for the next rising edge | The pulse generator retimes `inj_en` and the trim register loads on the falling edge |

The reference edges, their jitter and their step live in the model only. The logic's clock stays ideal, because the RTL only counts cycles. Parameters go in through `case.json` and results come back in `results.json`, both in the case's own folder under the run folder, where cocotb's runner also builds the controller. `run(plan, noise, case, folder)` in `nemil/model.py` does all of this and returns the model's record.

## Cases

| Case | Controller | Start | Cycles | Noise | Gives |
|---|---|---|---|---|---|
| `step` | Tracking gear, one pull cycle (the transistor run's build) | Plan's codes and lock phase | 19 on time, 16 after a 50 ps late step | none | Step recovery, `model_error_pct` |
| `lock` | As reset (acquisition, four pull cycles) | `fine_start`, `dly_predicted`, pulse 20 degrees late (the settling run's start) | 400 | none | First edge whose 32-cycle window meets the loop bench's lock definition, and the share of windows after it |
| `track` | Tracking gear | Plan's codes and lock phase | 240, then the period steps up by two fine LSB for 640 | 1 ps on the reference | `track_bw_mhz` |
| `spur` | Tracking gear | Plan's codes and lock phase | 240, then 512 measured | none | `ref_spur_dbc` |
| `rj` | Tracking gear | Plan's codes and lock phase | 240, then 8192 measured | 1 ps on the reference, ring noise as given | `rj_check_ps` |
| `r17_*` | Tracking gear | Two fine LSB slow of the plan | 800 | none | Settled drift for slopes 0.1, 0.2 and 0.3 |
| `r10_*` | As reset | Pulse 20 degrees late, ring 1 % or 0.2 % fast or slow | 600 | none | Side of p0 that the pulse settles on |

The step recovery follows `loopmeas.step_recovery`: each reference edge is paired with the p0 fall that follows it by about the latency before the step (out0 follows that fall by a fixed buffer delay), and the delay is taken less its mean over the ten edges before the step. `model_error_pct` is the largest difference of out0 from the transistor run over the cycles both hold, in percent of the 50 ps step.

`track_bw_mhz` is 1 / (2 pi tau), with tau the time from the period step until the tracking accumulator (`fine` with its four fractional bits) first crosses 63.2 % of its change. The change is taken from the mean before the step to the mean over the last third of the record. The tracking loop is bang-bang, so this figure belongs to a step of two LSB and would be larger for a smaller step.

`ref_spur_dbc` is the phase modulation of the p0 falls (out0's edges) at f_ref and at f_ref / 8, the gating period, as narrow-band PM sidebands 20 log10(A / 2) for a phase tone of peak A. The larger is printed, and `ref_spur_at_gate` says which (1 for f_ref / 8). The largest line at any multiple of f_ref / 16, where the fine dither repeats, is printed as `ref_spur_line_dbc`.

`rj_check_ps` integrates the periodogram of the falls' time error from 10 kHz to 37.5 MHz over 8192 reference cycles (109 us). The bins at multiples of f_ref / 16 are also summed apart (`rj_check_lines_ps`), and the rest is `rj_check_random_ps`. The analytic figure of the ISF and device noise is to be compared with it once the ring noise comes in as arguments.

## Figures

### Model bench

From `python3 -m nemil.corner --corner C --dir DIR` at each corner (the model bench by hand, schematic, machine shared with other runs). The ISF and noise figures are estimates from simulated sensitivities and device noise.

| Figure | tt | slow | fast |
|---|---|---|---|
| \|c0\|, \|c1\|, \|c2\|, \|c3\| (two-sided) | 0.0134, 0.261, 0.0126, 0.145 | 0.0171, 0.248, 0.0057, 0.135 | 0.0139, 0.314, 0.0140, 0.186 |
| Gamma_rms | 0.430 | 0.406 | 0.527 |
| qmax (fC) | 147.6 | 99.0 | 222.9 |
| Halving the kick, change of shift per charge (%) | 1.57 | 2.39 | 3.41 |
| `lock_range_pct` by the specification's bound | 7.80 | 7.95 | 7.13 |
| ISF injection against the loop's window: scale, rms residual (ps) | 0.055, 0.72 | 0.055, 1.14 | 0.052, 0.67 |
| L(1 MHz) of the free ring: total, idac bias, header and footer (dBc/Hz) | -84.8, -84.9, -103.2 | -84.8, -85.0, -102.3 | -84.8, -84.9, -103.5 |
| White period jitter (ps a cycle), flicker h_-1 | 1.96, 1.36e-8 | 1.82, 1.39e-8 | 1.91, 1.40e-8 |
| `recovery_decay` | 0.877 | 0.898 | 0.889 |
| `rj_rms_ps` (without the bias noise) | 30.6 (4.9) | 36.0 (6.8) | 33.6 (4.7) |
| `track_bw_mhz` (accumulator change for the two-LSB step) | 0.096 (2.25) | 0.073 (1.77) | 0.073 (1.71) |
| `ref_spur_dbc` (at f_ref / 8) | -50.6 | -50.8 | -50.8 |
| Noisy run with the ring's noise: `rj_check_ps`, locked share | 791, 0.03 | 827, 0.03 | 466, 0.03 |
| CPU (s): block decks, kicks with switch and node, noise, model, all | 433, 271, 14, 18, 735 | 409, 242, 16, 20, 688 | 484, 291, 15, 20, 810 |

The idac's output references set the ring's noise. Their noise is mirrored 5.2 times into every header and footer, and it reaches all four stages alike, so it adds coherently, 17 to 19 dB above the stage's own devices. Through the injection this gives 31 to 36 ps rms against the specification's 10 ps, where the stage alone gives 5 to 7 ps. With that noise in the edge model the phase wanders past the steep side of the response, and the loop holds lock in 3 % of its windows. The injection bound by the specification's formula (7.1 to 8.0 %) takes the switch's charge against a forced drain and lies far above the pull that the phase bench measures (1.26 to 1.34 %). Fitted to the loop's window, the ISF injection needs a factor of about 0.055 but keeps its shape to within 0.7 to 1.1 ps rms.

### Model alone on the CI plans


The figures come from `python3 -m nemil.model --plan plan.txt --dir DIR --step loop_step.csv` on the plans and step rows of the loop bench in the last CI sign-off run (schematic, 75 MHz reference), with 1 ps of reference jitter in the noisy cases and no ring noise. Each corner took 22 to 24 CPU s in all, and each case 1.5 to 3.6 s.

Output phase after the 50 ps reference step (ps, out0 against `ref_in`):

| Cycle | tt model | tt transistor | slow model | slow transistor | fast model | fast transistor |
|---|---|---|---|---|---|---|
| 1 | -50.5 | -51.4 | -50.6 | -51.9 | -50.6 | -48.8 |
| 2 | -44.9 | -46.6 | -45.5 | -47.0 | -45.6 | -45.6 |
| 3 | -40.8 | | -41.7 | | -41.6 | |
| 4 | -37.0 | | -38.1 | | -37.8 | |
| 5 | -33.3 | | -34.7 | | -34.0 | |
| 6 | -29.8 | | -31.5 | | -30.3 | |
| 7 | -26.5 | | -28.5 | | -26.7 | |
| 8 | -23.3 | | -25.6 | | -23.2 | |
| 9 | -20.3 | | -23.0 | | -20.0 | |
| 10 | -14.6 | | -17.9 | | -15.0 | |
| 11 | -12.3 | | -15.7 | | -13.0 | |
| 12 | -11.8 | | -15.4 | | -13.1 | |
| 13 | -10.0 | | -13.4 | | -11.5 | |
| 14 | -9.9 | | -13.3 | | -11.8 | |
| 15 | -8.4 | | -11.4 | | -10.3 | |
| 16 | -8.6 | | -11.4 | | -10.8 | |

After the step the pulses land on the flat part of the response, so the ring runs almost free and comes back by about its drift a cycle (4 to 5 ps, close to the lag) until the pulse reaches the steep side again, from about cycle 11 on. The first edge after the step is gated in both runs. The transistor run of those plans held two cycles, and moved by 4.8 ps (tt) from the first to the second, against 5.7 ps in the model.

| Figure | tt | slow | fast |
|---|---|---|---|
| `model_error_pct` over the two transistor cycles | 3.4 | 3.0 | 3.7 |
| Lock from the settling run's start: first locked edge, share after it | 103, 1.00 | 75, 1.00 | 123, 0.66 |
| `track_bw_mhz` (tau) | 0.096 (1653 ns) | 0.073 (2180 ns) | 0.091 (1754 ns) |
| `ref_spur_dbc` (at f_ref / 8) | -50.6 | -50.8 | -50.8 |
| Spur at f_ref, largest dither line (dBc) | -50.9, -50.6 | -51.9, -50.8 | -51.9, -50.8 |
| `rj_check_ps`: total, lines, rest | 2.93, 1.22, 2.67 | 2.91, 1.12, 2.69 | 3.01, 1.39, 2.67 |
| Share of locked windows in the `rj` run | 0.66 | 0.73 | 0.60 |

For comparison, the settling runs with the same plans locked at edges 114 (tt, hand run), 82 (slow) and 138 (fast), the last with a share of 0 (loop notes). The model's fast corner also holds lock in only two thirds of its windows after the first.

With 1 ps of white jitter on the reference and no ring noise, the output carries about 2.7 ps rms of jitter outside the gating lines, and the loop bench's lock definition holds in 60 to 73 % of the four-period windows. The noise makes the tracking accumulator wander by some 1.6 LSB, and each LSB moves the lock point by about 13 ps, so the alignment code wanders over some 19 codes. The noiseless run at tt gives 1.37 ps in all, 1.28 ps of it in the lines. This agrees with the earlier Icarus sweep in the loop notes, where 0.5 ps on `ref_pd` brought the share down to 0.53 to 0.75.

## Design review checks

R17 asks that tracking settles at a drift equal to the lag for phase-response slopes of 0.1 to 0.3 ps per ps. The window is scaled until its slope at the lag is the one asked, and the ring starts two fine LSB slow. The drift of eight free periods against the reference cycle, from the mean `fine` over the last 400 cycles, settled within one fine LSB of drift (8 times the period slope) of the lag at every corner and slope:

| Slope | tt | slow | fast |
|---|---|---|---|
| 0.1 | 4.63 | 4.50 | 5.57 |
| 0.2 | 5.38 | 4.80 | 5.57 |
| 0.3 | 5.38 | 4.26 | 6.44 |
| Lag, tolerance | 4.28, 1.49 | 4.00, 1.93 | 4.95, 1.75 |

The drift settles on the slow side of the lag, because a gated sample counts only when it disagrees with the injected one before it, and that dead zone is as wide as the alignment dither.

R10 says a ring that runs fast locks with the pulse on p0's rising edge and one that runs slow on the falling edge. These runs need the response over the whole cycle, so they use the ISF injection with the stand-in Gamma above, not a measured one. A ring 1 % off does not lock at any corner, either way, because one pulse advances p0 by at most about 44 ps against the 133 ps of drift a reference cycle. At 0.2 % the model shows R10 at every corner: the fast ring locks with the pulse 168 to 171 degrees after p0's fall, on the rising edge, where `dly` runs to its rail at 0, `aligned` never rises and `fine` never moves (R13). The slow ring locks on the falling edge (11.6, 14.3 and -0.9 degrees at tt, slow and fast). At tt and slow the alignment loop then finds the divided edge and `fine` climbs towards lock (78 to 96 and to 92 in 600 cycles). At fast the divided edge of that lock point lies beyond the trim, so `dly` sits at 255 and `fine` never moves, which is the short trim range listed in the pending list.

## Open points

- The model takes each `fine` code at once, without the few ns in which the idac's bias settles to it, so its spur and dither lines are an upper bound.
- The transistor run now records 16 cycles after the step. By hand with the plans of the last CI run the model differs from it by at most 14.9, 3.5 and 64.9 % of the step at tt, slow and fast. At fast the transistor run's fine dithers between 66 and 67 every cycle from the fifth cycle on and out0 runs past its old phase to +22 ps, while the model recovers to -10.8 ps. A fine step kicks the ring's period by up to 15 times its size for a few ns (idac notes), and the model takes each code at once, so the model needs that kick before it can follow the transistors there.
- `lock_time_50mhz_us` needs the searches and the full sequencer, and is not printed.
- Under the reference's own jitter the lock by the loop bench's definition holds in only 60 to 73 % of windows (see Figures).
