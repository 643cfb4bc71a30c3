# Phase spacing bench

`benches/phases.sp` measures how evenly the eight outputs are spaced once the ring is injection-locked, with the mismatch of one fixed-seed sample. It holds `nemil_core` as it is, so the ring, idac, pulse generator, divider, detector, eight output buffers and duty detector are all transistors and joined exactly as in the product. Each output drives 100 fF of route and one `sg13g2_buf_4`. The divider runs free (`arm` low) on the ring tap, and the duty detector sees out0 and out4 with its clock and chop held low. The reference is a 75 MHz pulse with 100 ps edges through 100 Ω and an `sg13g2_buf_2`. `inj_en` is high and the duty trim is at 16. Every static line is driven through 1 kΩ.

The kit cells in the deck are `sg13g2_buf_2` (reference) and `sg13g2_buf_4` (eight output loads). The sign-off tool supplies both and drops the deck's include of the standard-cell file. The deck holds about 660 transistors. At the 4.6 µs a transistor evaluation that `make devcost` gives on this machine, one Newton iteration costs about 3 ms.

## Sequence

A run is one mismatch sample. The ring starts from the DC operating point of the whole deck in every transient, never from `.ic`, and every transient uses the same 20 ps step limit. Each reading runs the transient on in short steps until the falls it needs are in, so a ring that starts late is never read as a slow one.

1. Reference to pulse delay. One reference edge in a 4 ns transient gives the delay from the source's rising edge to the centre of `inj`.
2. Band. One transient at coarse 55 and fine 64 tests the bands in binary order. It waits for the first fall of p0 through 10 % of the supply, and each later band is set while the run is paused. The frequency is read over three periods of p0 from 2 ns after the start or the band step. The band is the slowest one that still reaches 600 MHz at coarse 55, which is the ring bench's rule. When that is band 0 and band 0 was not tested, it is read as well.
3. Coarse. A second short transient starts from the operating point at coarse 23 in that band and is read the same way. A line through the two readings of (f / 600 MHz)^2.5 against the code axis coarse + (fine − 64)/32 places 600 MHz, and coarse is its integer part. When that line puts 600 MHz more than four codes below coarse 23, one more short transient is read at the code it gives, and the line is drawn again through that reading and coarse 23. This happens at slow, where 600 MHz falls at coarse 8 to 13 in band 0, and the line from coarse 55 put the first precise point up to 220 ps from the lag. Fine is set where eight free periods last Tref + D, D being the lag (`lag`, 5 ps by default).
4. Fine. Each precise point is a transient of its own from the operating point at its codes, paused at 40 ns, where the last eight free periods of p0 are read. The first point's reading and the crude slope set the second point, which may still move coarse by one. The third comes from the secant through the first two at the second's coarse code. A secant slope under 0.3 of the crude one (two codes across a fine carry far from nominal) is replaced by the crude slope. The search stops at a point within 2 ps of D, or when the secant returns the code just read, and after three points at most. If the third point is further from D than an earlier one, that code is set again in a fourth transient.
5. Lock. The last transient is not restarted. At 40 ns the reference source is moved so that the first pulse lands `first_phase` (35°) after the next free-running fall of p0, and the run is resumed. Because the reference was held high until then, the enable latch has already taken `inj_en`, and the first rising edge gives a pulse. One locked reference cycle (`settle`) passes before the window.

The (f / 600 MHz)^2.5 axis makes the crude line nearly straight over coarse 23 to 55, so the first precise point lands 10 to 25 ps from D in most samples, and the second within 2 ps. A fine step is about 2 ps of drift, and some fine carries step much more (at fast sample 5 in a hand run, fine 64 to 63 at coarse 35 moved the drift from 3.4 to 11.4 ps), which is why the search accepts 2 ps and keeps the best of three points.

Coarse 23 gets its own transient because a code step moves the idac bias, which settles slowly. In hand runs of one sample with the slow models at 125 °C, but at 1.26 V, coarse 23 read 592.97 MHz 12 ns after a step from coarse 55 inside the band transient, 587.90 MHz 30 ns after it, and 588.09 MHz from its own operating point. The 0.8 % error of the first reading put the first precise point 100 ps from D. A band step leaves the bias alone and settles within 2 ns (ring notes, Ring bench).

The plates of the switched-off band capacitors are tied to their nodes in the ring, and the free-running period creeps by at most 0.21 ps over 350 ns (ring bench, `creep_ps`). The earlier bench, written while those plates floated, ran 150 ns before its first precise reading and stepped the fine code inside that one warm transient. Both are gone, and a precise reading 40 ns after the start from the operating point stands for the ring in lock.

D = 5 ps is the largest lag the plan allows. The pulse then advances p0 by the most every cycle, which gives the most injection distortion, so it is the hard case for this bench. The spacing hardly depends on the lag. At tt sample 1 of an earlier bench, two runs at lags of 4.9 ps and 1.9 ps (with two versions of the idac fine DAC) gave 3.38° and 3.39°, and at sample 2 lags of 4.5 ps and 6.8 ps gave 1.62° and 1.61°.

The first pulse goes on the steep side of the phase response, at or just short of the lock point. A pulse placed in the flat stretch would take tens of cycles to drift back. A lag well above D leaves the ring still being pulled in (11.4 ps moved the pulse by 1.9° a cycle in the hand run above), and `locked` then stays 0.

## Measurement

After `settle` (1) locked reference cycle, the window holds the next `window` (2) reference cycles, that is 16 ring cycles. It starts at the midpoint of the reference source's rising edge, so the first out0 rise in the window is the injected one. Ring cycle m starts at the m-th rising crossing of out0 after that point, and outputs 1 to 7 are the next rising crossings of each in turn. All crossings are at half supply.

| Figure | Definition |
|---|---|
| `spacing_error_deg` | For each adjacent pair (out k to out k+1, and out7 to out0 of the next ring cycle), the spacing averaged over the 16 ring cycles, in degrees of the mean ring period over the same cycles. The figure is the largest \|mean spacing − 45°\| of the eight pairs. Locked row, at most 4°. |
| `spacing_error_cycle_deg` | Largest \|spacing − 45°\| of any single pair in any ring cycle of the window, in degrees of the same mean period. Reported only. |
| `spacing_deg_k` | Mean spacing of pair k (out k to out k+1). |
| `ring_spacing_error_deg`, `ring_spacing_deg_k` | The same on the ring nodes themselves, falling crossings in the order p0, n1, p2, n3, n0, p1, n2, p3. Output minus ring gives the buffers' share. |
| `code_band`, `code_coarse`, `code_fine` | Codes found by the search. |
| `lag_ps` | Measured eight free periods minus Tref, at the final code, just before the first pulse. |
| `f_locked_mhz` | 16 over the time from the first to the seventeenth out0 rise of the window. |
| `pulse_position_deg` | Pulse centre (mean of the rising and falling crossings of `inj`) minus the nearest falling crossing of p0, averaged over the window's pulses. |
| `first_pulse_deg`, `pulse_step_deg` | The same for the first pulse, and the change over the last reference cycle, which shows how far the pull-in still has to go. |
| `inj_delay_ps`, `inj_width_ps` | Reference source edge to pulse centre, and pulse width at half supply. |
| `start_ns` | First fall of p0 through 10 % of the supply after the start from the operating point, in the last transient. |
| `search_runs` | Crude readings and precise transients of the search, a repeated code included. |
| `locked` | 1 when the pulse sits within 90° of p0's fall, moves less than 1.5° in the last reference cycle, and the ring runs within 0.5 MHz of eight times the reference. |

The run prints no spacing when `locked` is 0, or when the ring does not start or stops in any transient of the search. The row then fails. Each pulse position of the locked run is printed as a plain line for the pull-in. The measures that a reading repeats until its falls are in (`ring_start`, `reading_begin`, `reading_end`, `free_end`, `free_begin`) are the bench's `may_fail` in the sign-off configuration.

## Results

All figures come from the schematic with the `cw_*` wire estimates, bench `phases`, lag 5 ps, duty trim 16, eight fixed-seed mismatch samples a corner. CPU is one thread and covers the whole run of one sample.

The sign-off run in CI on a clean clone, with the final cells, gave the figures below (`spacing_error_deg`, then the ring's own `ring_spacing_error_deg`, and the CPU time of the sample, with 8 to 9 runs sharing 8 cores).

| Sample | tt | slow | fast |
|---|---|---|---|
| 1 | 4.22 / 2.62, 445 s | 4.47 / 2.66, 462 s | 3.48 / 2.14, 519 s |
| 2 | 2.38 / 0.97, 443 s | 2.85 / 0.94, 508 s | 2.07 / 1.02, 449 s |
| 3 | 4.40 / 3.03, 365 s | 4.17 / 2.90, 477 s | 4.05 / 2.83, 435 s |
| 4 | 2.65 / 1.48, 451 s | no valid figure, 476 s | 1.99 / 1.21, 437 s |
| 5 | 2.36 / 1.03, 382 s | 2.88 / 1.02, 470 s | 1.92 / 1.07, 424 s |
| 6 | 3.19 / 1.20, 447 s | 4.06 / 1.03, 364 s | 2.50 / 1.12, 447 s |
| 7 | 2.67 / 1.97, 475 s | 2.31 / 1.34, 403 s | 2.48 / 1.94, 442 s |
| 8 | 2.92 / 2.31, 472 s | 3.14 / 2.04, 387 s | 2.36 / 2.16, 420 s |

The row asks for at most 4° at every corner, and it is missed at all three: 4.40° at tt (sample 3), 4.47° at slow (sample 1) and 4.05° at fast (sample 3). At slow sample 4 the crude search saw no oscillation at band 4, coarse 55 and at band 0, coarse 23 within its 16 ns runs, so the secant ran to coarse 52 and the ring locked nowhere near 600 MHz (665.7 MHz, a lag of 196 ps). That run printed 8.19°, which is not a spacing of the locked ring. The bench now requires the locked frequency within 0.5 MHz of eight times the reference before it prints a spacing, so such a run gives no figure. A hand run of the same sample with that check printed `locked = 0` and no spacing. Why the ring gave no three periods in 16 ns at those two codes in this sample has not been traced.

The earlier runs below were made while the cells still changed, and they are kept for the pull-in and lag figures.

tt (`signoff sim signoff/nemil.toml phases --corner tt --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_position_deg | pulse_step_deg | Band, coarse, fine | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.39 | 3.36 | 3.50 | 1.9 | 600.092 | 39.3 | 0.79 | 1, 29, 65 | 309 |
| 2 | 1.61 | 1.13 | 1.79 | 6.8 | 599.997 | 33.1 | 0.21 | 1, 26, 83 | 283 |
| 3 | 3.08 | 2.61 | 3.20 | 3.8 | 600.024 | 35.7 | -0.16 | 1, 31, 75 | 261 |
| 4 | 3.93 | 1.60 | 4.10 | 4.3 | 600.062 | 36.3 | 0.64 | 1, 34, 80 | 237 |
| 5 | 3.83 | 1.27 | 4.00 | 5.0 | 600.015 | 34.9 | -0.13 | 1, 33, 58 | 270 |
| 6 | 1.78 | 1.01 | 2.90 | 4.8 | 600.031 | 35.7 | 0.55 | 1, 29, 70 | 274 |
| 7 | 2.72 | 2.49 | 2.86 | 5.5 | 600.002 | 34.5 | -0.50 | 1, 30, 76 | 334 |
| 8 | 2.41 | 2.48 | 3.06 | 5.0 | 600.013 | 34.9 | -0.41 | 1, 24, 82 | 292 |

The tt runs were made before four later changes to the bench (`warm` raised from 100 to 150 ns, the end rule of the fine search, the node shunt lowered from 10 to 1 GΩ, and the pull-in test in `locked`) and before two edits of the cells that followed, one to the idac fine DAC and one that took the start-up element off p0 in the ring. The slow and fast runs share one version of the cells. Only fast sample 2 ran with the last fix of the secant.

slow (samples 1, 2, 4, 5 and 7 by `signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`, samples 3 and 6 by hand runs of the same deck with its seed set, because in the tool's run their operating points did not converge with the 10 GΩ shunt and both hit the 15-minute limit; sample 8 was not run):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_position_deg | pulse_step_deg | Band, coarse, fine | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 4.45 | 2.65 | 4.75 | 5.8 | 600.096 | 39.5 | 0.53 | 0, 23, 70 | 362 |
| 2 | 2.80 | 0.93 | 3.11 | 5.3 | 600.098 | 38.9 | 0.38 | 0, 21, 68 | 372 |
| 3 | 4.17 | 2.90 | 4.30 | 4.1 | 600.096 | 38.4 | 0.77 | 0, 25, 73 | 374 |
| 4 | 3.18 | 1.48 | 4.34 | 4.8 | 600.121 | 40.2 | 0.58 | 0, 26, 88 | 315 |
| 5 | 2.84 | 0.99 | 3.03 | 5.5 | 600.083 | 38.1 | 0.11 | 0, 26, 81 | 432 |
| 6 | 4.06 | 1.03 | 4.80 | 4.2 | 600.157 | 41.4 | 0.69 | 0, 23, 94 | 285 |
| 7 | 2.30 | 1.34 | 2.38 | 5.3 | 600.105 | 39.2 | 0.22 | 0, 24, 66 | 329 |

fast (`signoff sim signoff/nemil.toml phases --corner fast --samples 8 -j 2`, with sample 2 from a hand run of the same deck after the fix of the secant below, because the tool's run of it stopped on a division by zero):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_position_deg | pulse_step_deg | Band, coarse, fine | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.48 | 2.14 | 3.83 | 9.3 | 599.934 | 31.6 | -0.35 | 3, 37, 79 | 400 |
| 2 | 2.07 | 1.02 | 2.32 | 3.7 | 599.986 | 35.0 | 0.25 | 3, 35, 69 | 360 |
| 3 | 4.05 | 2.83 | 4.18 | 5.3 | 599.961 | 32.1 | -0.04 | 3, 40, 68 | 336 |
| 4 | 1.99 | 1.21 | 2.77 | 4.3 | 599.995 | 34.4 | -0.12 | 3, 44, 87 | 336 |
| 5 | 1.92 | 1.07 | 2.04 | 4.7 | 599.972 | 33.4 | 0.31 | 3, 42, 71 | 364 |
| 6 | 2.50 | 1.12 | 3.06 | 5.6 | 599.957 | 32.8 | -0.21 | 3, 37, 86 | 358 |
| 7 | 2.48 | 1.94 | 2.52 | 4.3 | 599.984 | 34.1 | 0.15 | 3, 39, 93 | 363 |
| 8 | 2.36 | 2.16 | 2.49 | 4.5 | 599.970 | 33.9 | -0.75 | 3, 32, 85 | 351 |

Most of the error at slow comes from the output buffers. Summing output minus ring spacing around the ring gives each buffer's delay against the mean of the eight. Those offsets have an rms of 0.84° (3.9 ps of a 304 ps buffer delay) over the tt samples, 1.05° (4.9 ps of 412 ps) over the slow samples and 0.66° (3.1 ps of 229 ps) over the fast samples. At fast sample 3 the ring's own pair 7 is already 42.2°, and the buffers take it to 40.9°. At slow sample 6 the ring alone is within 1.03°, while the buffers of out3 and out4 sit 1.4° late and 2.3° early, which makes pair 3 (out3 to out4) 40.9°. At slow sample 1 the ring's pair 1 is already 46.7°, and out1's buffer, 2.4° early, stretches the output pair to 49.5°. A mismatch of this size is expected from the trimmed-edge stage, whose input pair (0.5 and 1 µm at 0.13 µm) and narrow bank legs set each edge through a starved current. With eight pairs in each of eight samples, the worst pair sits near 2.5σ, so 4° needs the spacing of one pair within about 1.6° rms, buffers and ring together.

The output buffers were then resized for matching (output buffer notes, Matching). One run at slow with the resized buffers and the other cells unchanged (`signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`) locked all eight samples:

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | CPU s |
|---|---|---|---|---|---|---|---|
| 1 | 2.89 | 1.29 | 3.83 | 4.2 | 600.128 | 0.71 | 226 |
| 2 | 2.71 | 1.74 | 2.78 | 5.8 | 600.071 | 0.57 | 308 |
| 3 | 2.21 | 2.58 | 4.28 | 8.7 | 600.008 | 0.13 | 337 |
| 4 | 2.33 | 1.63 | 2.46 | 4.2 | 600.125 | 0.71 | 260 |
| 5 | 2.65 | 1.48 | 2.77 | 5.3 | 600.087 | 0.12 | 256 |
| 6 | 1.47 | 0.96 | 2.31 | 4.6 | 600.094 | 0.66 | 285 |
| 7 | 2.01 | 1.15 | 2.51 | 5.9 | 600.087 | 0.59 | 254 |
| 8 | 1.97 | 1.21 | 2.14 | 5.3 | 600.065 | 0.77 | 277 |

The worst is 2.89° (sample 1), against 4.11° (sample 7) in the CI run before the resize. The buffer offsets, taken as above, have an rms of 0.60° (2.80 ps of a 430 ps buffer delay) over the 64 buffers, against 1.05° before. The run took 2213 s of CPU, 1137 s on two workers. tt and fast have not been rerun with the resized buffers.

The pulse sits 33 to 39° after p0's fall at tt, 38 to 41° at slow and 32 to 35° at fast. At slow it still moved by 0.1 to 0.8° a cycle in the window, and `f_locked_mhz` read 600.08 to 600.16, so those runs end before the pull-in has finished. An earlier run of slow sample 1, with a shorter warm-up and an earlier idac, locked at a lag of 5.1 ps with the pulse moving 0.44° a cycle and gave 4.47° against 4.45°, so the spacing depends little on how far the pull-in has gone.

The CPU of one sample was 237 to 334 s at tt, 285 to 432 s at slow and 336 to 400 s at fast in the earlier runs, and up to 519 s in the CI run, so the bench's time limit is 30 minutes. In CI the 24 runs come to about 130 CPU minutes. On eight cores with nothing else running that is three rounds of about seven minutes, roughly 20 minutes here and 40 minutes on a machine twice as slow.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole deck did not converge (gmin and source stepping failed, then a transient operating point ran for over 20 CPU minutes). | The divider's TSPC nodes with the ring's mid-supply operating point on its clock make the system near singular. The ring, idac and buffers alone converge in 0.4 s. | `option rshunt=1e10`, 10 GΩ from every node, which leaks 60 pA at mid supply. The operating point then converges in about a second. |
| The free-running period moved by 0.07 % between 10 ps and 20 ps step limits (1666.6 and 1667.8 ps at tt). | Trapezoidal integration error on the ring's phase. | Every transient of the bench uses the same 20 ps limit, so the lag is set and held in one numerics. Spacings differ by about 0.1° between the two step limits. |
| With the ring of the first loop (keepers a third of the main inverters), one tt sample did not oscillate at band 2, coarse 32, fine 82, and at slow nominal the ring stayed at p0 = 0.20 V at band 1, coarse 23. | The latched operating point of the ring (the even loop of eight inverters). | Fixed in the ring by keepers of half the main size. The bench itself never presets the ring. |
| The first full runs never locked. With the lag set to 5 ps at 26 ns, the pulse moved by 2 to 3° every reference cycle, from 37° at the first pulse to 121° after 31 cycles at tt sample 1, and `f_locked_mhz` read 600.5. The spacing printed from those runs was taken on a sliding ring. | The free-running frequency creeps up by about 0.13 % over the first 300 ns while the floating bottom plates of the switched-off band capacitors charge. A run with the reference toggling and `inj_en` low gave the same creep as one with the reference held, so neither the reference nor the pulse causes it. | The fine search first ran warm in one transient, and `locked` also needs the pulse to move less than 1.5° a cycle. The ring now ties every switched-off plate to its node, and the warm-up is gone. |
| At slow the fine search ended up to 6 ps away from the 5 ps lag. Going back to the earlier code nearest the lag did not help: at slow sample 4 fine 90 read 2.3 ps at 180 ns and −0.03 ps when set again at 260 ns, and the pulse then moved by 1.1° a cycle. | Adjacent fine codes gave free-running lags 1 to 3.3 ps apart within one sample, and the creep moves every reading taken earlier, by about 1 ps for each `hold` at slow. | `warm` went from 100 to 150 ns, and after four steps the code that the secant gave was set and measured once more. With the plates tied, every precise point now has a transient of its own. |
| At fast sample 2 the search set fine 69 twice, and the secant then divided by zero, which voids the run. | The partner of the secant was the earlier reading of the same code, the one nearest the lag. | Readings at the code just set are never taken as partner of the secant. |
| `meas` printed every intermediate crossing as `name = value`, which the sign-off tool reads as figures. | ngspice prints each measure. | Every `meas` is sent to `/dev/null` and only the figures are echoed. |
| `signoff sim ... --samples 8` started all eight samples at once. | The tool runs samples in parallel on every core unless told otherwise. | `-j 2` holds it to two at a time. |
| In the CI sign-off run fast sample 5 printed `locked = 0` and no spacing, only the failed `crude_end` beside it. tt sample 1 and fast sample 3 had given no figure in earlier runs. | Each crude reading was a 16 ns transient read over three periods from 4 ns after the first fall. A hand run of fast sample 5 with that bench read band 3 at coarse 23 as 0 MHz, because the ring had not made its falls from the operating point in time. The secant then set coarse 52 and fine 81, a drift of 645 ps, far from 600 MHz. | Every reading runs on until its falls are in, bounded by a simulated length, and the band tests share one transient. The same sample then locks (Results). |
| A hand run put its first precise point 100 ps from the lag at the slow models. | Coarse 23 was read 12 ns after a code step inside the band transient, and the bias had not settled (0.8 % fast). | Coarse 23 gets a short transient of its own from the operating point. |
| In a hand run of fast sample 5 the third precise point drifted 11.4 ps against 3.4 ps for the second, and the pulse still moved 1.9° a cycle in the window. | The secant stepped fine from 64 to 63, a carry of about 8 ps. | A point within 2 ps of the lag ends the search, and a third point worse than an earlier one sets that code again. |
