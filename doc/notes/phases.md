# Phase spacing bench

`benches/phases.sp` measures how evenly the eight outputs are spaced once the ring is injection-locked, with the mismatch of one fixed-seed sample. It holds `nemil_core` as it is, so the ring, idac, pulse generator, divider, detector, eight output buffers and duty detector are all transistors and joined exactly as in the product. Each output drives 100 fF of route and one `sg13g2_buf_4`. The divider runs free (`arm` low) on the ring tap, and the duty detector sees out0 and out4 with its clock and chop held low. The reference is a 75 MHz pulse with 100 ps edges through 100 Ω and an `sg13g2_buf_2`. `inj_en` is high and the duty trim is at 16. Every static line is driven through 1 kΩ.

The kit cells in the deck are `sg13g2_buf_2` (reference) and `sg13g2_buf_4` (eight output loads). The sign-off tool supplies both and drops the deck's include of the standard-cell file. The deck holds about 660 transistors. At the 4.6 µs a transistor evaluation that `make devcost` gives on this machine, one Newton iteration costs about 3 ms.

## Sequence

A run is one mismatch sample. The ring starts from the DC operating point of the whole deck in every transient, never from `.ic`, and every transient uses the same 20 ps step limit. Each reading runs the transient on in short steps until the falls it needs are in, so a ring that starts late is never read as a slow one.

1. Reference to pulse delay. One reference edge in a 4 ns transient gives the delay from the source's rising edge to the centre of `inj`.
2. Band. One transient at coarse 55 and fine 64 tests the bands in binary order. It waits for the first fall of p0 through 10 % of the supply, and each later band is set while the run is paused. The frequency is read over three periods of p0 from 2 ns after the start or the band step. The band is the slowest one that still reaches 600 MHz at coarse 55, which is the ring bench's rule. When that is band 0 and band 0 was not tested, it is read as well.
3. Coarse. A second short transient starts from the operating point at coarse 23 in that band and is read the same way. A line through the two readings of (f / 600 MHz)^2.5 against the code axis coarse + (fine − 64)/32 places 600 MHz, and coarse is its integer part. When that line puts 600 MHz more than four codes below coarse 23, one more short transient is read at the code it gives, and the line is drawn again through that reading and coarse 23. This happens at slow, where 600 MHz falls at coarse 8 to 13 in band 0, and the line from coarse 55 put the first precise point up to 220 ps from the lag. Fine is set where eight free periods last Tref + D, D being the lag (`lag`, 5 ps by default).
4. Fine. Each precise point is a transient of its own from the operating point at its codes, paused at 40 ns, where the last eight free periods of p0 are read. The first point's reading and the crude slope set the second point, which keeps the first point's coarse code when its fine code then stays 16 LSB inside the range and on the same side of 64, and otherwise may move coarse by one. The third comes from the secant through the first two at the second's coarse code. A secant slope under 0.3 of the crude one (two codes across a fine carry far from nominal) is replaced by the crude slope. The search stops at a point within 2 ps of D, or when the secant returns the code just read, and after three points at most. If the third point is further from D than an earlier one, that code is set again in a fourth transient.
5. Lock. The last transient is not restarted. At 40 ns the reference source is moved so that the first pulse lands `first_phase` (35°) after the next free-running fall of p0, and the run is resumed. Because the reference was held high until then, the enable latch has already taken `inj_en`, and the first rising edge gives a pulse. One locked reference cycle (`settle`) passes before the window.

The (f / 600 MHz)^2.5 axis makes the crude line nearly straight, so the first precise point lands within 25 ps of D at fast (0.5 to 19 ps off) and within 50 ps at slow, and the second within about 2 ps in most samples. A fine step is about 2 ps of drift, and some fine carries step much more (at fast sample 5 in a hand run with the ring before its last change, fine 64 to 63 at coarse 35 moved the drift from 3.4 to 11.4 ps), which is why the search accepts 2 ps and keeps the best of three points. A coarse carry can step as far. In tt sample 4 of the CI sign-off run the second point moved from coarse 39, fine 63 (−0.8 ps) to coarse 38, fine 91 and read 9.7 ps, so a third point was needed. With the second point held at coarse 39 a hand run of the same sample read 5.4 ps at fine 59 and locked after two precise points.

Coarse 23 gets its own transient because a code step moves the idac bias, which settles slowly. In hand runs of one sample with the slow models at 125 °C, but at 1.26 V, coarse 23 read 592.97 MHz 12 ns after a step from coarse 55 inside the band transient, 587.90 MHz 30 ns after it, and 588.09 MHz from its own operating point. The 0.8 % error of the first reading put the first precise point 100 ps from D. A band step leaves the bias alone and settles within 2 ns (ring notes, Ring bench).

The plates of the switched-off band capacitors are tied to their nodes in the ring, and the free-running period creeps by 0.33, 0.02 and 0.42 ps over 350 ns at tt, slow and fast (ring bench, `creep_ps`, with the present ring). The earlier bench, written while those plates floated, ran 150 ns before its first precise reading and stepped the fine code inside that one warm transient. Both are gone, and a precise reading 40 ns after the start from the operating point stands for the ring in lock.

D = 5 ps is the largest lag the plan allows. The pulse then advances p0 by the most every cycle, which gives the most injection distortion, so it is the hard case for this bench. The spacing hardly depends on the lag. At tt sample 1 of an earlier bench, two runs at lags of 4.9 ps and 1.9 ps (with two versions of the idac fine DAC) gave 3.38° and 3.39°, and at sample 2 lags of 4.5 ps and 6.8 ps gave 1.62° and 1.61°.

The first pulse goes on the steep side of the phase response, at or just short of the lock point. A pulse placed in the flat stretch would take tens of cycles to drift back. A lag well away from D leaves the ring still being pulled in, and `locked` then stays 0. In the hand run above 11.4 ps moved the pulse by 1.9° a cycle, and at slow with the present ring, before the extra crude reading, lags of 2.5 and 0.2 ps moved it by 1.5 and 1.7° a cycle.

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

All figures come from the schematic with the `cw_*` wire estimates, bench `phases`, lag 5 ps, duty trim 16, eight fixed-seed mismatch samples a corner. CPU is ngspice's analysis time for the whole run of one sample on one thread, with two samples running at once and other simulations sharing the machine. `python3 benches/phases_table.py FOLDER` prints these tables from the run logs of a `signoff sim` folder.

### Present bench, ring and buffers

These runs hold the present ring, the output buffers of the second resize (output buffer notes, Second resize) and the search that keeps the second point's coarse code.

fast (`signoff sim signoff/nemil.toml phases --corner fast --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.71 | 1.12 | 2.41 | 4.62 | 599.964 | -0.16 | 5, 52, 83 | 6 | 250 |
| 2 | 3.93 | 1.75 | 4.15 | 5.05 | 599.981 | -0.44 | 4, 38, 89 | 6 | 236 |
| 3 | 2.76 | 1.64 | 3.26 | 4.07 | 599.987 | -0.46 | 4, 31, 75 | 6 | 268 |
| 4 | 1.85 | 1.60 | 2.40 | 6.23 | 599.886 | -0.34 | 4, 35, 85 | 6 | 267 |
| 5 | 2.27 | 1.65 | 2.45 | 5.24 | 599.988 | -0.46 | 4, 36, 76 | 6 | 269 |
| 6 | 2.10 | 1.07 | 2.38 | 4.95 | 599.981 | -0.22 | 4, 36, 66 | 6 | 261 |
| 7 | 2.47 | 1.71 | 2.74 | 6.54 | 599.920 | -0.51 | 4, 34, 86 | 5 | 178 |
| 8 | 1.21 | 1.32 | 1.71 | 2.38 | 600.073 | 0.42 | 4, 31, 88 | 7 | 263 |

slow (`signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.57 | 1.02 | 3.17 | 5.60 | 600.133 | 0.97 | 0, 7, 83 | 8 | 187 |
| 2 | 3.73 | 1.55 | 3.80 | 6.47 | 600.074 | 0.51 | 0, 12, 98 | 8 | 194 |
| 3 | 3.96 | 2.54 | 5.51 | 5.33 | 600.051 | 0.40 | 0, 7, 80 | 8 | 191 |
| 4 | 1.59 | 1.63 | 2.46 | 5.64 | 600.102 | 0.58 | 0, 10, 82 | 8 | 187 |
| 5 | 1.35 | 1.46 | 2.21 | 4.08 | 600.191 | 1.12 | 0, 11, 79 | 8 | 170 |
| 6 | 2.45 | 1.11 | 2.51 | 3.54 | 600.148 | 0.89 | 0, 10, 85 | 8 | 166 |
| 7 | 2.20 | 1.41 | 2.44 | 5.25 | 600.112 | 0.86 | 0, 10, 78 | 8 | 179 |
| 8 | 1.22 | 1.03 | 1.94 | 5.27 | 600.069 | 0.49 | 0, 8, 99 | 8 | 180 |

tt (`signoff sim signoff/nemil.toml phases --corner tt --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.67 | 1.02 | 2.74 | 4.71 | 600.065 | 0.36 | 2, 33, 82 | 7 | 209 |
| 2 | 3.85 | 1.55 | 4.11 | 3.96 | 600.074 | 0.50 | 2, 42, 75 | 6 | 168 |
| 3 | 3.52 | 2.20 | 4.71 | 5.39 | 599.998 | -0.09 | 2, 34, 88 | 6 | 193 |
| 4 | 1.73 | 1.55 | 2.19 | 4.86 | 600.074 | 0.35 | 2, 39, 59 | 6 | 194 |
| 5 | 1.69 | 1.57 | 1.77 | 4.60 | 600.033 | 0.47 | 2, 40, 69 | 6 | 177 |
| 6 | 2.24 | 1.18 | 2.48 | 4.67 | 600.077 | 0.30 | 2, 39, 73 | 6 | 179 |
| 7 | 2.13 | 1.53 | 2.30 | 5.64 | 600.055 | 0.30 | 2, 38, 81 | 6 | 167 |
| 8 | 0.94 | 1.12 | 1.24 | 6.32 | 600.005 | 0.06 | 2, 35, 76 | 7 | 210 |
The CI sign-off run at 1fab338, with the start seed, gave the same picture: worst 3.85° at tt (sample 2), 3.95° at slow (sample 3) and 3.89° at fast (sample 2), all 24 samples locked, in 195 to 383 CPU s a sample. The row asks for at most 4° at every corner, and every sample of the three corners now locks within it. The worst are 3.85° at tt (sample 2, ring 1.55°), 3.96° at slow (sample 3, ring 2.54°) and 3.93° at fast (sample 2, ring 1.75°), so the margin is small. Fast sample 2 improved from 4.32°. Its out5 buffer is still 1.54° early (1.75° before), and that buffer's input PMOS has a length draw 4 sigma short (output buffer notes, The input inverter in the phases bench). Fast sample 1 started from the balanced operating point this time and locked in band 5. The latched solution is still there, and which one the operating point finds depends on the netlist, so the ring's latch stays on the pending list.

Taking output minus ring spacing around the ring, the buffers' offsets from the mean of each sample's eight have an rms over 64 buffers of 0.56° at tt, 0.65° at slow and 0.51° at fast (2.6, 3.0 and 2.4 ps). The CI sign-off run with the buffers of the first resize gave 0.54°, 0.65° and 0.63° (fast from its three samples with figures). The rising edge, which these offsets are, was kept where it was by the second resize.

The CPU of one sample was 167 to 210 s at tt, 166 to 194 s at slow and 178 to 269 s at fast. The fast run shared the machine with a load average of about 8 on 8 cores, and its six-run samples took 236 to 269 s, while fast sample 2 took 189 s for the same six runs in a hand run with less load (buffers of the first resize). Every slow sample took eight runs (two precise points), against two of eight with nine in the CI sign-off run, and two samples at tt (1 and 8) and one at fast (8) took a third precise point.

### Buffers of the first resize

tt (`signoff sim signoff/nemil.toml phases --corner tt --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.50 | 1.01 | 2.82 | 4.06 | 600.080 | 0.35 | 2, 33, 83 | 6 | 181 |
| 2 | 3.81 | 1.55 | 3.99 | 4.51 | 600.059 | 0.35 | 2, 42, 75 | 6 | 200 |
| 3 | 3.46 | 2.21 | 4.49 | 5.96 | 599.977 | -0.21 | 2, 34, 88 | 7 | 249 |
| 4 | 1.67 | 1.55 | 2.21 | 6.19 | 600.027 | 0.13 | 2, 38, 93 | 7 | 232 |
| 5 | 1.59 | 1.57 | 1.68 | 5.19 | 600.032 | 0.37 | 2, 40, 69 | 6 | 204 |
| 6 | 2.14 | 1.18 | 2.19 | 5.08 | 600.055 | 0.28 | 2, 39, 73 | 6 | 207 |
| 7 | 2.38 | 1.54 | 2.55 | 4.74 | 600.083 | 0.44 | 2, 38, 82 | 6 | 203 |
| 8 | 1.02 | 1.13 | 1.22 | 3.08 | 600.097 | 0.62 | 2, 35, 78 | 6 | 192 |

slow (`signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.42 | 1.03 | 3.12 | 6.65 | 600.108 | 0.92 | 0, 7, 83 | 8 | 273 |
| 2 | 3.70 | 1.55 | 3.80 | 4.44 | 600.139 | 0.86 | 0, 13, 65 | 9 | 310 |
| 3 | 3.88 | 2.53 | 5.65 | 3.59 | 600.101 | 0.67 | 0, 7, 81 | 8 | 227 |
| 4 | 1.75 | 1.63 | 2.63 | 6.01 | 600.094 | 0.69 | 0, 10, 82 | 8 | 220 |
| 5 | 1.21 | 1.45 | 2.24 | 3.78 | 600.127 | 0.77 | 0, 11, 78 | 9 | 248 |
| 6 | 2.34 | 1.11 | 2.41 | 5.80 | 600.074 | 0.49 | 0, 10, 84 | 8 | 199 |
| 7 | 1.99 | 1.41 | 2.20 | 3.32 | 600.180 | 1.19 | 0, 10, 79 | 8 | 208 |
| 8 | 1.39 | 1.04 | 1.98 | 3.82 | 600.124 | 1.01 | 0, 9, 67 | 8 | 198 |

fast (`signoff sim signoff/nemil.toml phases --corner fast --samples 8 -j 2`):

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | no figure |  |  |  |  |  |  |  | 33 |
| 2 | 4.32 | 1.74 | 4.46 | 5.57 | 599.961 | -0.20 | 4, 38, 89 | 6 | 184 |
| 3 | 2.73 | 1.64 | 3.51 | 4.80 | 599.912 | -0.36 | 4, 31, 75 | 6 | 185 |
| 4 | 1.66 | 1.60 | 1.99 | 5.64 | 599.943 | -0.31 | 4, 35, 86 | 6 | 176 |
| 5 | 1.91 | 1.65 | 1.96 | 5.69 | 599.928 | -0.25 | 4, 36, 76 | 6 | 176 |
| 6 | 1.80 | 1.08 | 1.99 | 5.06 | 599.952 | -0.63 | 4, 36, 66 | 6 | 197 |
| 7 | 2.47 | 1.72 | 2.58 | 4.47 | 600.030 | 0.17 | 4, 34, 87 | 5 | 161 |
| 8 | 1.15 | 1.30 | 1.43 | 6.13 | 599.897 | -0.35 | 4, 31, 87 | 7 | 297 |

These runs hold the ring after its last change (injection switch w=20u, header and footer at 5.2x of the idac references, main PMOS w=5.28u), the output buffers of the first resize and the search before the coarse rule. The row asks for at most 4° at every corner.

At tt all eight samples lock, and the worst is 3.81° (sample 2, ring 1.55°), within 4°. At slow all eight samples lock and the worst is 3.88° (sample 3, of which the ring's own nodes give 2.53°), so slow meets the row. At fast seven samples lock, and sample 2 misses with 4.32° (ring 1.74°), most of it from the buffers. Fast sample 1 gives no figure. Its dc operating point at band 4, coarse 55, fine 64 is the ring's latch, with p0 and n0 at 0.94 V and p1, n1, p3 and n3 at 0.24 to 0.26 V, and the ring stays there for the 52 ns the bench waits. A 30 ns hand run of the same deck showed no movement at all. That operating point is an unstable dc solution, which a current pulse of 0.02 aC from p0 to n0 leaves within 5 ns, and the noiseless transient had nothing to leave it by (ring notes, Start-up). The hold runs made for it showed the latch's margin under mismatch to be thin (ring notes, Latches under mismatch). With the keeper NMOS tried at w=1.82u, samples 1 to 3 at fast locked with 1.91°, 4.19° and 2.74° (ring 1.26°, 1.72° and 1.66°), but that ring was not kept. The bench does not preset the ring. Instead every transient now gives it a seed of 0.2 aC from p0 to n0 at 1 ns (2 nA for 100 ps), which stands in for the device noise that the transient lacks. It lets a run whose operating point lands exactly on a latched solution leave it within about 5 ns, and it moves a running ring by far less than a femtosecond.

At slow the pulse still moved by 0.5 to 1.2° a cycle after the one locked cycle, and `f_locked_mhz` read 600.07 to 600.18, so the pull-in was not finished. With the larger switch the lock point for a 3 to 7 ps lag sits a few degrees later than the 35° where the first pulse goes. At fast the pulse moved by 0.6° a cycle or less. The search ended at lags of 3.3 to 6.7 ps at slow and 4.5 to 6.1 ps at fast.

The CPU of one sample was 181 to 249 s at tt, 198 to 310 s at slow and 161 to 297 s at fast (33 s for fast sample 1, which stops at the latch). Slow sample 2 took a third precise point because its second landed 2.05 ps from the lag, just outside the 2 ps the search accepts, and at 310 s it is over the 5-minute budget of the architecture. Fast sample 8 took 297 s here and 234 s in an earlier run of the same deck, so the load of the machine moves these times by a quarter. The earlier bench took 364 to 519 s a sample in CI.

### Present bench, ring before its last change

Before the ring's injection switch went to w=20u and its header and footer to 5.2x of the idac references, the same bench (without the extra crude reading at low codes, which no tt sample needs) locked all eight samples at tt (`signoff sim signoff/nemil.toml phases --corner tt --samples 8 -j 2`). tt sample 1 had given no figure in earlier runs of the old bench.

| Sample | spacing_error_deg | ring_spacing_error_deg | spacing_error_cycle_deg | lag_ps | f_locked_mhz | pulse_step_deg | Band, coarse, fine | search_runs | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.52 | 1.30 | 2.58 | 5.04 | 599.993 | -0.12 | 2, 51, 83 | 6 | 206 |
| 2 | 4.41 | 1.97 | 4.63 | 5.63 | 599.996 | -0.41 | 1, 26, 74 | 6 | 203 |
| 3 | 3.38 | 2.16 | 4.37 | 4.52 | 600.001 | -0.19 | 2, 53, 69 | 5 | 171 |
| 4 | 2.18 | 1.49 | 2.74 | 4.48 | 600.007 | -0.05 | 1, 24, 69 | 7 | 267 |
| 5 | 1.99 | 1.79 | 2.05 | 5.39 | 599.963 | -0.06 | 1, 24, 89 | 6 | 259 |
| 6 | 1.98 | 1.04 | 2.15 | 5.34 | 599.952 | -0.20 | 1, 24, 83 | 6 | 255 |
| 7 | 2.81 | 1.87 | 3.01 | 5.66 | 600.004 | -0.31 | 1, 23, 90 | 6 | 245 |
| 8 | 1.19 | 1.30 | 1.41 | 5.83 | 599.971 | -0.17 | 2, 52, 80 | 5 | 185 |

### Earlier bench

The earlier bench read each crude point in a 16 ns transient, ran 150 ns warm before its fine steps and locked for six reference cycles before the window. The sign-off run in CI on a clean clone, with the cells of that time, gave the figures below (`spacing_error_deg`, then the ring's own `ring_spacing_error_deg`, and the CPU time of the sample, with 8 to 9 runs sharing 8 cores).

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

## CPU

The step limit of 20 ps sets every time step of the deck (a 20 ns transient at slow took 1009 accepted points and no rejected one), and each step takes about four Newton iterations over the whole deck, so every simulated nanosecond costs about the same. Hand runs with the CPU time printed after each transient (one thread, the bench before the coarse rule below) split a sample as follows.

| Part | slow sample 2 | fast sample 8 |
|---|---|---|
| Reference to pulse delay and crude readings | 59 s (six readings) | 55 s (four readings) |
| Each precise transient to 40 ns | 33 to 36 s | 41 to 43 s |
| Lock, settle and window after the last precise point | 52 s | 56 s |
| Whole sample, three precise points | 216 s | 230 s |

A sample therefore costs about 110 s plus about 40 s for each precise point. The slowest samples are those that need a third precise point, or a fourth when an earlier code is set again. The same work reads up to 45 % more CPU when the machine is loaded: in one CI sign-off run the tt samples with the same six runs took 150 to 218 s.

In the CI sign-off run with the ring of that time, four of the 22 locked samples took a third point. At tt samples 3 and 4 the second point stepped across a coarse carry and missed the lag by 2.0 and 4.7 ps. The second point now keeps its coarse code (Sequence), and tt sample 4 locked after two precise points in 163 s by hand against 215 s in that run. At slow samples 2 and 5 the crude slope was 9 and 8 % off and the first point 28 and 45 ps from the lag, so the second point landed 2.05 and 4.0 ps from it. In the runs with the second resize both took two precise points, slow sample 2 because its second point stayed at coarse 12 (6.47 ps at fine 98). A second point that misses by more than 2 ps through the crude slope alone still takes a third, as at tt samples 1 and 8 (2.47 and 2.53 ps) and fast sample 8 (7.78 ps).

The attempts below were run by hand on single samples and not kept.

| Attempt | Result |
|---|---|
| Precise reading at 28 or 32 ns instead of 40 ns | At the final code of slow sample 2, a 70 ns run from the operating point read 0.44, 2.18, 2.67, 3.02, 3.21 and 3.25 ps of drift over the eight periods ending at 28, 32, 36, 40, 50 and 60 ns. A reading before 40 ns misses the settled ring by 1 to 3 ps, against the 2 ps that the search accepts. |
| A third crude reading near the predicted code, with the slope of the parabola through the three readings | At fast sample 8 coarse 32 read 597.5 MHz, and the first precise point fell at −86 ps of drift against 20.5 ps with the chord. A crude reading 2 ns after a start and one 2 ns after a band step are off by different amounts. |
| A crude reading 2 ns after the start of the first precise transient, to scale the coarse 23 reading | At fast sample 8 the scaled slope came out 0.0087 against a chord of 0.0107 and about 0.0128 between the two precise points, so it moved the wrong way. |
| `reltol` 2e-3, `vntol` 1e-5, `abstol` 1e-10 or `chgtol` 1e-13 | 3874 to 3917 Newton iterations in 20 ns against 3917, no gain. |
| Step limit 30 ps | 34 % less CPU, but the drift read at 40 ns moved from 3.0 to 21.9 ps. The lag would be set in other numerics, and the spacing resolves fractions of a picosecond, so the limit stays at 20 ps. |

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
| In the CI sign-off run tt samples 3 and 4 took a third precise point (213 and 215 s), because the second point read 2.96 and 9.68 ps against 5 ps. | The second point stepped across a coarse carry, from coarse 35, fine 61 to coarse 34, fine 90 and from coarse 39, fine 63 to coarse 38, fine 91. A carry can step several fine LSB off its nominal. | The second point keeps the first point's coarse code when its fine code stays 16 LSB inside the range and on the same side of 64. tt sample 4 then read 5.39 ps at coarse 39, fine 59 and locked after two precise points (163 s by hand). |
