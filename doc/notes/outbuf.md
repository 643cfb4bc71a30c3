# outbuf

The output buffer takes one ring node to one clock output and carries the duty trim shared by all eight buffers. It is five inverting stages, so `out` is the complement of `in`:

1. Input inverter (nmos 1 µm, pmos 2 µm, both 0.13 µm). This is the only load the buffer puts on the ring node, and the ring is sized for it.
2. Edge restore (nmos 2 µm at 0.13 µm, pmos 2.4 µm at 0.16 µm), so the trim stage sees the same sharp edge whatever the ring slew is.
3. Trimmed-edge stage (nmos 3.5 µm at 0.15 µm, pmos 4.8 µm at 0.16 µm). Its sources sit on two virtual rails, `sn` and `sp`. Each rail is pulled to its supply by an always-on base device and five binary legs.
4. Predriver (nmos 9.6 µm at 0.15 µm, pmos 8 µm at 0.18 µm, four fingers). Its gate is the load of the trim stage, and the ratio centres code 16.
5. Output driver (nmos 5.6 µm at 0.16 µm, pmos 12 µm at 0.18 µm, four fingers) for the 100 fF of route and the `sg13g2_buf_4` that follows. Output edges are about 100 ps at tt.

The buffer has 22 transistors and four 1 fF `cw_*` estimates on its internal nodes. The eight buffers must match in delay, and most of the sizes above are set by that (see Matching).

## Ports

| Port | Direction | Notes |
|---|---|---|
| `vdd`, `vss` | supply | |
| `in` | input | ring node, 100 to 200 ps edges |
| `trim0` to `trim4` | input | static trim code from the logic, `trim0` is the LSB |
| `out` | output | complement of `in`, drives 100 fF plus one `sg13g2_buf_4` |

## Trim

A high trim bit turns its pull-down leg on and its pull-up leg off, because the same line drives an NMOS gate in one bank and a PMOS gate in the other. No complement is needed, so the trim lines cost nothing per buffer beyond the leg gates. Raising the code strengthens the pull-down of the trim stage and weakens its pull-up, which moves the falling output edge later and the rising one earlier. The duty of `out` therefore falls as the code rises: code 0 gives the highest duty, code 31 the lowest. For the SAR this means that `cmp` = 1 (duty above 50 %) keeps the trial bit.

The legs are long-channel devices (nmos l = 8 µm, pmos l = 2 µm), so their gate and channel capacitance holds `sn` and `sp` like a reservoir. Each edge of the trim stage dumps charge on the rail it uses, and the bank strength sets how far that rail moves and thus how strongly the next edge is starved. The range is set mostly by the charge per edge, that is by the predriver gate. Making the legs longer beyond this point gave almost no extra range, while a larger predriver did.

Every leg is built from 0.15 µm fingers, two for each unit of weight (`ng` is twice the weight), so each weight is an exact number of unit fingers and the code is monotonic by construction. The unit is two fingers and the base devices are 4 µm (nmos, 4.5 µm long) and 5.5 µm (pmos, 1.2 µm long), so the banks keep up with the wide trim stage and the large predriver gate. The step is smallest near code 16 and grows towards both ends, because each edge delay goes roughly as one over the bank current.

## Matching

The eight buffers share one trim code, so any delay difference between them goes straight into the phase spacing. The phases bench reads the rising output crossing at half supply, and the locked `phase_spacing` row takes the worst of 64 spacings. The design review (R24, R29) leaves each buffer about 0.7° rms, which is 3.2 ps at 600 MHz on the rising edge. The first sizing gave 5.15 ps at slow and the first resize 3.01 ps. A second resize then took some of the falling edge's spread out (Second resize).

The kit's mismatch model draws four numbers for each transistor instance: a threshold shift of 3.9 mV·µm (nmos) or 2.2 mV·µm (pmos) over the square root of the gate area, a mobility factor of 0.5 % or 0.33 % over the same root, and a width and a length offset of 4 nm and 2 nm. The width and length offsets do not shrink with size and are drawn once per instance, whatever the number of fingers. On a 0.13 µm device the length offset alone is 1.5 % of the length. We kept every device a single instance. Splitting one into parallel instances would average the length draws in the model without any change in the drawn layout.

### How the dominant devices were found

Two hand tools work on the `outbuf_match` deck (sixteen buffers at code 16, 600 MHz, 150 ps input edges through 2 kΩ, each loaded as in the product). `benches/outbuf_share.sh` runs it with the mismatch turned off (`mm_ok=0`) on every transistor but one, which gives that device's share of the spread. When the group is one device, the run also prints its drawn threshold, mobility, width and length in the sixteen buffers, and `benches/outbuf_sens.py` fits each buffer's delay linearly on those four draws. The fit leaves residuals of 0.01 to 0.05 ps (0.2 ps for the old trim NMOS), so its coefficients are the delay per sigma of each draw, and their root sum of squares is the device's share of the sigma.

The shares at slow, each from four seeds (64 buffers), from `benches/outbuf_share.sh slow DEVICE SEED RUNDIR`:

| Device | Rising edge before (ps) | Rising edge after (ps) | Falling edge before (ps) | Falling edge after (ps) |
|---|---|---|---|---|
| `xtrim_p` | 3.93 | 1.66 | 0.22 | 0.55 |
| `xtrim_n` | 0.19 | 0.22 | 6.80 | 1.18 |
| `xsharp_n` | 2.11 | 1.08 | 0.09 | 0.19 |
| `xsharp_p` | 0.17 | 0.23 | 1.49 | 2.18 |
| `xin_p` | 1.19 | 1.60 | 0.10 | 0.08 |
| `xin_n` | 0.07 | 0.07 | 1.47 | 1.97 |
| `xpre_n` | 2.07 | 1.43 | 0.65 | 0.29 |
| `xpre_p` | 0.93 | 0.68 | 1.86 | 1.20 |
| `xdrv_p` | 1.37 | 0.89 | 0.41 | 0.45 |
| `xdrv_n` | 0.14 | 0.12 | 1.40 | 1.16 |
| pull-up bank (`xup*`) | 0.21 | 0.15 | 0.04 | 0.04 |
| pull-down bank (`xdn*`) | 0.05 | 0.04 | 0.09 | 0.05 |
| all devices | 4.77 | 2.63 | 7.44 | 3.73 |

These four seeds read low. With every device drawn they give 2.63 ps on the rising edge of the first resize, against 3.01 ps over 512 buffers (Mismatch figures), so the shares serve to rank the devices.

Before the resize, the trimmed-edge stage's own input pair set most of the spread. `xtrim_n` (0.5 µm at 0.13 µm) carried 6.8 ps of the 7.4 ps on the falling edge and `xtrim_p` (1 µm at 0.13 µm) 3.9 ps of the 4.8 ps on the rising one. The fit shows why. The old `xtrim_n` gave 6.73 ps per sigma of threshold, because its threshold sigma was 15 mV on a starved edge. The old `xtrim_p` gave 2.33 ps per sigma of threshold and 2.46 ps per sigma of length.

After the first resize the rising edge (the one the phases bench sees) is spread over six devices. The fit at slow, 48 buffers a device (seeds 1 to 3), in ps per sigma of each draw:

| Device | Threshold | Mobility | Width | Length | Share of the rising sigma |
|---|---|---|---|---|---|
| `xtrim_p` | 0.66 | -0.27 | -0.02 | 1.26 | 1.45 |
| `xpre_n` | 1.37 | -0.30 | -0.01 | -0.17 | 1.41 |
| `xin_p` | 0.73 | -0.26 | -0.08 | 1.16 | 1.40 |
| `xsharp_n` | 1.02 | -0.39 | -0.06 | 0.19 | 1.11 |
| `xdrv_p` | 0.29 | -0.13 | -0.01 | 1.05 | 1.10 |
| `xpre_p` | -0.13 | 0.00 | 0.05 | 0.90 | 0.91 |

These six give 3.05 ps in root sum of squares, and the other devices bring it to 3.07 ps, against 3.01 ps from 512 buffers with every device drawn (below). The PMOS are limited by their length draw and the NMOS by their threshold. This is why the PMOS that set the rising edge are longer than minimum while the NMOS are sized by area.

### First resize

- Trim stage: `xtrim_n` went from 0.5 to 3.5 µm (0.15 µm long) and `xtrim_p` from 1 µm at 0.13 µm to 6 µm at 0.2 µm. Wide input devices leave the edge to the rails, so their own threshold matters far less (the NMOS went from 6.73 to 1.15 ps per sigma of threshold).
- Banks: the unit leg went from one to two fingers and the base devices grew 2.5 times, so code 16 stays near 50 % and the range and the LSB stay at least where they were with the wider trim stage.
- Edge restore: `xsharp_n` went from 0.5 to 2 µm for its threshold, because it sets the rising edge. `xsharp_p` (2.4 µm at 0.16 µm) stays small, because its gate is on the input inverter's node.
- Predriver: doubled to 7.2 µm (0.15 µm) and 8 µm (0.18 µm), so the threshold of `xpre_n` on the slow rise of `c` counts for less. Its gate also sets the trim range.
- Driver: `xdrv_p` went from 8 µm at 0.13 µm to 12 µm at 0.18 µm against its length draw, and `xdrv_n` to 4.4 µm at 0.16 µm to keep the edges near 100 ps.
- Input inverter: unchanged. It now carries 1.40 ps of the rising sigma, because the larger edge restore tripled the gate area on its node. Doubling its width cut that share to 1.08 ps (fit at slow, 48 buffers), which takes the rising sigma from about 3.07 to 2.94 ps for twice the load on every ring node.

One more step toward a larger margin was tried on `xtrim_p`, the largest share, and gave nothing (see Problems met). Every remaining share is 0.9 to 1.5 ps, so a further useful step would have to enlarge several stages at once, each adding load and power. With the budget met, the sizing stops here.

### Second resize

After the first resize the falling edge still spread 3.64 ps at slow (512 buffers), over the 3.2 ps that the rising edge is held to. The phases bench does not see it, but the duty detector and the duty row do. We took the shares at slow (seeds 1 to 4, 64 buffers) of an intermediate cell with `xtrim_p` at 4.8 µm and 0.16 µm and `xdrv_n` at 5.6 µm. On the falling edge they were `xin_n` 1.95 ps, `xsharp_p` 1.86 ps, `xpre_p` 1.19 ps, `xtrim_n` 1.08 ps, `xdrv_n` 0.87 ps and `xtrim_p` 0.47 ps. On the rising edge `xtrim_p` carried 2.00 ps, `xin_p` 1.59 ps and `xsharp_n` 1.01 ps.

The two largest falling shares sit on nodes `a` and `b`. `xin_n` pulls `a` down against the gates of the edge restore, and `xsharp_p` pulls `b` up against the gates of the trim stage, most of which is `xtrim_p`. The input inverter stays as it is, so what is left is to trade gate load on `a`, `b`, `c` and `d` between the two edges. Each step below was measured with `benches/outbuf_share.sh slow all SEED` at seeds 1 to 8 (128 buffers, the same draws in every row), and the duty with the `outbuf` deck at tt by `benches/handrun.sh`. The range is code 0 minus code 31 at 600 MHz.

| Cell | Rising sigma (ps) | Falling sigma (ps) | Code 16 at tt (%) | Range at tt (%) |
|---|---|---|---|---|
| First resize | 2.66 | 3.74 | 49.86 | 13.65 |
| `xtrim_p` 4.8 µm at 0.16 µm | 2.74 | 3.53 | 49.72 | 12.40 |
| and `xdrv_n` 5.6 µm | 2.76 | 3.46 | 49.04 | 12.51 |
| and edge restore 1.8 µm and 2.8 µm | 2.82 | 3.37 | 48.26 | 12.46 |
| and `xdrv_n` 7 µm | 2.83 | 3.34 | 47.74 | 12.57 |
| and `xpre_n` 9.6 µm | 2.75 | 3.46 | 48.31 | 14.15 |
| First resize with `xpre_n` 9.6 µm and `xdrv_n` 5.6 µm | 2.56 | 3.80 | 49.78 | 15.45 |
| `xtrim_p` 4.8 µm at 0.16 µm, `xpre_n` 9.6 µm, `xdrv_n` 5.6 µm (present cell) | 2.68 | 3.58 | 49.60 | 14.10 |

Every step that speeds the falling path also moves code 16 down, because the falling output edge comes earlier against the rising one. The steps that bring it back (a wider `xpre_n` or `xdrv_p`) load `c` or `d`, which the falling edge crosses as well. The falling sigma could be bought down to 3.34 ps on these seeds, but with code 16 at 47.7 % and a smaller range, and with the rising sigma 7 % up. The rising edge is the one the `phase_spacing` row reads, and at fast that row is the one that failed, so the present cell keeps the rising edge where it was and takes the part of the falling gain that leaves code 16 and the range in place. The other steps tried are listed in Problems met.

The present cell's changes against the first resize:

- `xtrim_p` from 6 µm at 0.2 µm to 4.8 µm at 0.16 µm. Its gate is most of the load on `b`, so `xsharp_p` moves `b` faster. Its own length draw costs the rising edge, and the smaller gate shrank the range.
- `xpre_n` from 7.2 to 9.6 µm. Its threshold on the slow rise of `c` counts for less, and its gate charge gives back the range and centres code 16.
- `xdrv_n` from 4.4 to 5.6 µm, for a faster falling output.

With 512 buffers the present cell gives 3.03 ps rising and 3.48 ps falling at slow, 2.43 and 2.53 ps at tt, and 1.95 and 1.97 ps at fast (Mismatch figures). The falling edge at slow stays over 3.2 ps and is on the pending list.

### The input inverter in the phases bench

At fast sample 2 the phases bench gave 4.32° with the first resize, of which the ring's own pair gave 1.74°. In a hand run of that sample the delay from each ring node's falling crossing to its output's rising crossing was 264 to 272 ps for seven buffers and 260.2 ps for `out5`, 8.1 ps early. A dump of that buffer's draws shows `xin_p` with a length 8.1 nm short, 4.0 sigma, while no other device of it is beyond 1.6 sigma. The ring's falling edges in that deck take 203 to 212 ps from 80 to 20 % of the supply, far slower than the 150 ps edge through 2 kΩ of `outbuf_match`. On a slow edge the input inverter's own switching point decides when `a` starts to move, so its length draw weighs more in the product than in `outbuf_match`. No resize behind the input inverter removes it, and a longer `xin_p` adds load on every ring node, which the ring's sizing would have to take. For scale, `xin_p` at 2.5 µm and 0.16 µm took the rising sigma at fast from 1.74 to 1.60 ps (`outbuf_share.sh fast all`, seeds 1 to 8, 128 buffers, present cell otherwise) for 54 % more gate area on the ring node from that device and 8 ps more delay. It is not in the cell.

### Mismatch figures

The `outbuf_match` bench prints the mean delay of its sixteen buffers and their standard deviation in each sample. The figure below is the root mean square of that deviation over 32 samples (512 buffers), by `signoff sim signoff/nemil.toml outbuf_match --corner C --samples 32 -j 2`. The `outbuf` bench measures one buffer (code 16) a sample, and its figure is the standard deviation over 32 samples, by `signoff sim signoff/nemil.toml outbuf --corner C --samples 32 -j 2`. Both are from the schematic with the `cw_*` estimates. Each entry gives the first cell, the first resize and the present cell (second resize), or the first two where the present cell was not run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rising delay sigma, `outbuf_match`, 512 buffers (ps) | 3.98, 2.35, 2.43 | 5.15, 3.01, 3.03 | 3.03, 1.87, 1.95 |
| Falling delay sigma, `outbuf_match`, 512 buffers (ps) | 4.83, 2.66, 2.53 | 7.70, 3.64, 3.48 | 3.33, 2.07, 1.97 |
| Rising delay sigma, `outbuf`, 32 samples (ps) | 4.65, 2.90 | 6.06, 3.73 | 3.53, 2.30 |
| Falling delay sigma, `outbuf`, 32 samples (ps) | 4.43, 2.78 | 6.95, 3.73 | 3.11, 2.17 |
| Duty sigma at code 16, `outbuf`, 32 samples (%) | 0.37, 0.23 | 0.55, 0.31 | 0.27, 0.19 |
| Mean rising delay, `outbuf_match` (ps) | 306, 334, 322 | 402, 430, 411 | 230, 258, 248 |

With the first resize the rising sigma of 3.01 ps at slow is 0.65° at 600 MHz, inside the 0.7° budget, and the present cell gives 3.03 ps. The falling sigma came down from 3.64 to 3.48 ps at slow, still over 3.2 ps. A sigma from 32 values carries a standard error of about 13 %, and one from 512 values about 3 %. The `outbuf` figure at slow reads 3.73 ps mostly because of sample 21, whose code-16 buffer is 13.1 ps early, over four times the 3.01 ps sigma. Without that sample the same 31 values give 2.98 ps. We dumped the draws of that buffer and summed them through the fitted coefficients, which gives -13.3 ps. The largest terms are the length draws of `xdrv_p` (-3.3 ps), `xin_p` (-2.0 ps) and `xpre_p` (-1.7 ps), each 1.7 to 3.1 sigma short, all pushing the same way. Sample 21 is also the earliest one of the old cell, at -19.5 ps, because both cells have the same transistors in the same order and the kit draws them in that order. A further 64-sample run of the first resize at slow gave 3.66 ps over samples 1 to 64, and a hand run of the outbuf deck with all seven buffers at code 16 (600 MHz only) gave 3.13 ps over 448 buffers (seeds 1 to 64).

The phases bench at slow with the buffers of the first resize (`signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`, all eight samples locked) gave a worst spacing error of 2.89°, against 4.11° before. Taking output minus ring spacing around the ring, the buffers' offsets from the mean of each sample's eight have an rms of 0.60° (2.80 ps) over 64 buffers. Scaled by the root of 8/7 for the removed mean, that is 2.99 ps for one buffer, in line with the 3.01 ps above. With the present cell the phases bench locked every sample at all three corners within 4° (worst 3.85° at tt, 3.96° at slow, 3.93° at fast), and the same offsets have an rms of 0.56°, 0.65° and 0.51° (2.6, 3.0 and 2.4 ps). At fast that is more than `outbuf_match` gives, because the ring's edges in that deck are slower than the bench's (The input inverter in the phases bench). The runs and their samples are in the phase spacing bench's notes.

## Measured figures

All figures below come from the schematic with `benches/outbuf.sp`, 150 ps input edges through 2 kΩ, and 100 fF plus `sg13g2_buf_4` on the output. `trim_lsb_pct` is the mean step (code 0 to 31 over 31), `trim_lsb_mid_pct` the step around code 16 and `trim_lsb_max_pct` the larger end step. Power is the buffer's own supply at code 16, the next stage excluded. The runs are `signoff sim signoff/nemil.toml outbuf --corner C` with the present cell.

| Figure | tt 600 MHz | slow 600 MHz | fast 600 MHz | tt 400 MHz | slow 400 MHz | fast 400 MHz |
|---|---|---|---|---|---|---|
| `duty_code16_pct` | 49.60 | 50.79 | 49.70 | 49.49 | 49.91 | 49.69 |
| `duty_code0_pct` | 56.51 | 61.85 | 54.42 | 54.06 | 56.78 | 52.85 |
| `duty_code31_pct` | 42.41 | 40.96 | 44.26 | 44.78 | 43.70 | 46.07 |
| `trim_lsb_pct` | 0.455 | 0.674 | 0.328 | 0.299 | 0.422 | 0.219 |
| `trim_lsb_mid_pct` | 0.289 | 0.429 | 0.205 | 0.189 | 0.266 | 0.137 |
| `trim_lsb_max_pct` | 1.027 | 1.690 | 0.701 | 0.688 | 1.094 | 0.471 |
| `delay_ps` | 318.4 | 417.6 | 245.7 | 321.0 | 420.8 | 247.2 |
| `delay_rise_ps` | 321.8 | 411.0 | 248.2 | 327.4 | 421.9 | 251.0 |
| `delay_fall_ps` | 315.0 | 424.2 | 243.2 | 314.6 | 419.7 | 243.3 |
| `power_uw` | 228.6 | 199.8 | 262.4 | | | |

The bench prints each figure with a `_600` or `_400` suffix, except `power_uw`, which is at 600 MHz only. Duty is taken at half the supply.

Against the first resize (same bench), the range and the mean step grew at every corner and both frequencies. Around code 16 the range at 600 MHz is -7.2 to +6.9 % at tt (before -7.2 to +6.5 %), -9.8 to +11.1 % at slow (-9.8 to +10.2 %) and -5.4 to +4.7 % at fast (-5.5 to +4.4 %). Code 16 moved by at most 0.26 % (tt), and the untrimmed error at code 16 stays within 0.8 %. The step around code 16 is within 0.005 % of the first resize, while the largest end step grew at every corner, to 1.027 % at tt, 1.690 % at slow and 0.701 % at fast (0.914, 1.475 and 0.646 % before). The delay fell by 11 to 21 ps. With the cell before the first resize the range around code 16 was -6.5 to +5.8 % at tt, -9.2 to +9.8 % at slow and -4.9 to +3.9 % at fast.

With the first resize, the same testbench extended to all 32 codes at 600 MHz (a hand run of a one-off deck by `benches/handrun.sh`, not kept as a bench) showed every step positive at tt, slow and fast. The smallest steps were 0.270, 0.411 and 0.187 % and the largest 0.914, 1.475 and 0.646 %. The 10 to 90 % edges of `out` at code 16 were 104 ps rising and 92 ps falling at tt, 142 and 137 ps at slow, and 76 and 68 ps at fast. Each of those runs took about 36 s of CPU.

The duty detector's sign deck (`benches/dcc_sign.sp`, two buffers at code 16 with 47 % and 53 % ring-node duty) gives 1 and 0 in all four decisions at tt, slow and fast with the present cell, as with the first resize (hand runs by `benches/handrun.sh`). The output's crossing duty now sits 0.17 to 0.32 % above the duty of its mean voltage, which is what the detector reads (0.06 to 0.17 % with the first resize, 82 to 91 s of CPU a corner). The faster falling output edge makes the waveform less symmetric, so the corrector will leave the crossing about 0.3 % high, which the duty budget has to carry.

### Power

Each buffer takes 229 µW at tt, 200 µW at slow and 262 µW at fast, 1 to 2 % more than the 225, 197 and 258 µW of the first resize and against 151, 134 and 171 µW of the first cell. Eight buffers take 1.83 mW at tt, 0.63 mW above the 1.2 mW of the plan's power table. The loop bench's core power with the present cell is 3.23 mW at tt (CI sign-off run at 1fab338, transistor run), well inside the 12 mW limit.

### CPU

| Run | CPU |
|---|---|
| `outbuf` bench, one corner | 15.5 to 16.0 s (the `signoff sim` process, two transients), 6.8 to 7.4 s in the log for the 400 MHz transient with the present cell |
| `outbuf` bench, 32 samples | 463 to 473 s (about 240 s on two workers) |
| `outbuf_match` bench, one sample | 9.0 to 12.2 s, 10.8 to 15.0 s on a loaded machine |
| `outbuf_match` bench, 32 samples | 325 to 339 s (165 to 180 s on two workers), 359 s at tt, 392 s at fast and 418 s at slow with the present cell (tt on one worker) |
| `outbuf_share.sh`, one run | about 10 s |

The `outbuf` deck resets between its two transients, and ngspice's analysis time restarts there, so its log's last "Total analysis time" (about 7 s) covers the 400 MHz transient only.

## Corner crossings

The same testbench was also run once at the two crossings of the specification's ranges that the three corners do not cover, with the cell of the first resize. These have not been rerun with the present cell. Both are one-off hand runs (`benches/handrun.sh` with the corner's temperature and supply edited) from the schematic at 600 MHz.

| Figure | ss, 1.14 V, -40 °C | ff, 1.14 V, 125 °C |
|---|---|---|
| `duty_code16_pct` | 49.40 | 51.08 |
| `duty_code0_pct` | 57.39 | 58.28 |
| `duty_code31_pct` | 40.94 | 43.78 |
| `trim_lsb_pct` | 0.531 | 0.468 |
| `trim_lsb_max_pct` | 0.970 | 1.210 |
| `delay_ps` | 419.9 | 316.5 |
| `power_uw` | 197.3 | 216.2 |

Each took about 14 s of CPU. The passives were set with the transistors (wcs with ss, bcs with ff). The case of passives against transistors has not been run. At ss and -40 °C the mean step is slightly below the cell before the resize (0.541 %), while the range around code 16 is -8.5 to +8.0 % against -8.2 to +8.5 %.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| Wide binary legs were not binary. A 2.4 µm PMOS carried about 26 % less current than sixteen 0.15 µm fingers at the same length, and the step from code 15 to 16 nearly vanished (tt, 600 MHz). | PSP models the narrow-width effect. | Legs made of unit fingers. |
| Slow output edges biased the detector. With four stages the driver saw the slow trim edge, `out` had 220 to 290 ps edges, and its mean read 0.94 % below its crossing duty (tt, code 16). | The trim stage drove the output driver directly. | Predriver and stronger driver, edges about 100 ps. The buffer became inverting, which turned the code direction around. |
| The delay spread was 5.15 ps rms on the rising edge and 7.70 ps on the falling edge at slow (`outbuf_match`, 512 buffers), against 3.2 ps. | The trim stage's input pair (0.5 and 1 µm at 0.13 µm) set each starved edge, with 15 mV of threshold sigma on the NMOS and the length draw on the PMOS. | Trim stage, edge restore, predriver and driver resized as in First resize. |
| Doubling both trim-stage devices in width and length (1 and 2 µm at 0.26 µm) with the old banks moved code 16 to 45.9 % and the rising delay from 403 to 473 ps at slow, with 3.9 and 4.2 ps of spread (64 buffers). | The long PMOS weakened the pull-up out of `sp` far more than the NMOS the pull-down. | Wider devices with the PMOS at 0.2 µm, banks rescaled. |
| Widening every edge-setting stage at minimum length (trim pair 2 and 4 µm, edge restore and predriver doubled, banks doubled) gave 3.27 ps rising and 3.56 ps falling at slow (64 buffers, against about 4.7 and 7.5 ps for the old cell on the same seeds). | The PMOS length draw does not shrink with width. | Longer PMOS in the trim stage, predriver and driver. |
| The larger edge restore raised the input inverter's share at slow from 1.19 to 1.60 ps on the rising edge and from 1.47 to 1.97 ps on the falling edge (64 buffers each). | Node `a` carries three times the gate area it had. | Accepted. `xsharp_p` stays at 2.4 µm, and doubling the input inverter, which would load the ring node twice as much, buys only 4 % of the rising sigma. |
| A longer trim PMOS (8 µm at 0.27 µm) gave 3.11 ps rising and 4.09 ps falling at slow (512 buffers, against 3.01 and 3.64 ps), with 40 ps more delay, 9 µW more and the code-0 duty at 64.2 %. | The starved rise out of `sp` slows with the larger PMOS, which adds as much delay spread as the longer channel removes. | Kept at 6 µm and 0.2 µm. |
| One buffer a sample (the `outbuf` bench) read 3.73 ps at slow over 32 samples, over the budget, while 512 buffers gave 3.01 ps. | One sample (21) over four sigma early, and the 13 % standard error of 32 values. | The `outbuf_match` bench (sixteen buffers a sample) gives the budget figure. |
| Mismatch on one device at a time did not add up to the figure of a given seed. With mismatch on `xtrim_p` alone, seed 21 moved the rising edge by +1.1 ps, while the draws of the same device in the full run give -1.6 ps. | Turning the mismatch off on the other devices changes the draws the kit hands out. | Shares are used only as spreads over many buffers. A single sample is traced by dumping its draws in the full run and using the fitted coefficients. |
| After the first resize the falling edge spread 3.64 ps at slow (`outbuf_match`, 512 buffers), against the 3.2 ps the rising edge is held to. | `xin_n` and `xsharp_p` pull nodes `a` and `b` against gate loads that the rising edge needs as well. | Second resize, which keeps code 16 and the range. The falling edge stays over 3.2 ps at slow and is pending. |
| An edge restore skewed to nmos 1.6 µm and pmos 3.2 µm at 0.18 µm gave 2.84 ps rising and 3.56 ps falling at slow, against 2.66 and 3.74 ps (128 buffers, seeds 1 to 8, as in every row below). | The larger PMOS gate loads `a`, and the weaker NMOS slows the fall of `b`. | Not kept. |
| `xsharp_p` at 3 µm and 0.2 µm, with `xtrim_p` at 4.8 µm, gave 2.81 and 3.52 ps against 2.74 and 3.53 ps. `xtrim_n` at 4.5 µm gave 2.80 and 3.49 ps. | Each adds gate load on `a` or `b` for as much as it removes from its own draws. | Not kept. |
| A wider pull-up base (8 µm) narrowed the range at tt to 8.9 %, and a narrower pull-down base (3 or 2.5 µm) moved code 16 by 0.3 % at most while the largest step grew to 1.7 and 2.6 %. | The base devices set how much the legs move the rails, and the legs set code 16. | Code 16 is centred by the predriver. |
| After `xdrv_n` went to 7 µm, centring code 16 with `xdrv_p` at 15 µm and `xpre_n` at 8.4 µm gave 48.9 % at tt and 3.52 ps falling, and `xdrv_n` at 6.3 µm with `xdrv_p` at 14 µm gave 48.5 % and 3.43 ps. | Both load `d`, which the falling edge crosses as well. | Not kept. |
