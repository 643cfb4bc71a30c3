# outbuf

The output buffer takes one ring node to one clock output and carries the duty trim shared by all eight buffers. It is five inverting stages, so `out` is the complement of `in`:

1. Input inverter (nmos 1 µm, pmos 2 µm, both 0.13 µm). This is the only load the buffer puts on the ring node, and the ring is sized for it.
2. Edge restore (nmos 2 µm at 0.13 µm, pmos 2.4 µm at 0.16 µm), so the trim stage sees the same sharp edge whatever the ring slew is.
3. Trimmed-edge stage (nmos 3.5 µm at 0.15 µm, pmos 6 µm at 0.2 µm). Its sources sit on two virtual rails, `sn` and `sp`. Each rail is pulled to its supply by an always-on base device and five binary legs.
4. Predriver (nmos 7.2 µm at 0.15 µm, pmos 8 µm at 0.18 µm, four fingers). Its gate is the load of the trim stage, and the ratio centres code 16.
5. Output driver (nmos 4.4 µm at 0.16 µm, pmos 12 µm at 0.18 µm, four fingers) for the 100 fF of route and the `sg13g2_buf_4` that follows. Output edges are about 100 ps at tt.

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

The eight buffers share one trim code, so any delay difference between them goes straight into the phase spacing. The phases bench reads the rising output crossing at half supply, and the locked `phase_spacing` row takes the worst of 64 spacings. The design review (R24, R29) leaves each buffer about 0.7° rms, which is 3.2 ps at 600 MHz on the rising edge. The first sizing gave 5.15 ps at slow.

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

These four seeds read low. With every device drawn they give 2.63 ps on the rising edge of the final cell, against 3.01 ps over 512 buffers (Mismatch figures), so the shares serve to rank the devices.

Before the resize, the trimmed-edge stage's own input pair set most of the spread. `xtrim_n` (0.5 µm at 0.13 µm) carried 6.8 ps of the 7.4 ps on the falling edge and `xtrim_p` (1 µm at 0.13 µm) 3.9 ps of the 4.8 ps on the rising one. The fit shows why. The old `xtrim_n` gave 6.73 ps per sigma of threshold, because its threshold sigma was 15 mV on a starved edge. The old `xtrim_p` gave 2.33 ps per sigma of threshold and 2.46 ps per sigma of length.

After the resize the rising edge (the one the phases bench sees) is spread over six devices. The fit at slow, 48 buffers a device (seeds 1 to 3), in ps per sigma of each draw:

| Device | Threshold | Mobility | Width | Length | Share of the rising sigma |
|---|---|---|---|---|---|
| `xtrim_p` | 0.66 | -0.27 | -0.02 | 1.26 | 1.45 |
| `xpre_n` | 1.37 | -0.30 | -0.01 | -0.17 | 1.41 |
| `xin_p` | 0.73 | -0.26 | -0.08 | 1.16 | 1.40 |
| `xsharp_n` | 1.02 | -0.39 | -0.06 | 0.19 | 1.11 |
| `xdrv_p` | 0.29 | -0.13 | -0.01 | 1.05 | 1.10 |
| `xpre_p` | -0.13 | 0.00 | 0.05 | 0.90 | 0.91 |

These six give 3.05 ps in root sum of squares, and the other devices bring it to 3.07 ps, against 3.01 ps from 512 buffers with every device drawn (below). The PMOS are limited by their length draw and the NMOS by their threshold. This is why the PMOS that set the rising edge are longer than minimum while the NMOS are sized by area.

### Sizing

- Trim stage: `xtrim_n` went from 0.5 to 3.5 µm (0.15 µm long) and `xtrim_p` from 1 µm at 0.13 µm to 6 µm at 0.2 µm. Wide input devices leave the edge to the rails, so their own threshold matters far less (the NMOS went from 6.73 to 1.15 ps per sigma of threshold).
- Banks: the unit leg went from one to two fingers and the base devices grew 2.5 times, so code 16 stays near 50 % and the range and the LSB stay at least where they were with the wider trim stage.
- Edge restore: `xsharp_n` went from 0.5 to 2 µm for its threshold, because it sets the rising edge. `xsharp_p` (2.4 µm at 0.16 µm) stays small, because its gate is on the input inverter's node.
- Predriver: doubled to 7.2 µm (0.15 µm) and 8 µm (0.18 µm), so the threshold of `xpre_n` on the slow rise of `c` counts for less. Its gate also sets the trim range.
- Driver: `xdrv_p` went from 8 µm at 0.13 µm to 12 µm at 0.18 µm against its length draw, and `xdrv_n` to 4.4 µm at 0.16 µm to keep the edges near 100 ps.
- Input inverter: unchanged. It now carries 1.40 ps of the rising sigma, because the larger edge restore tripled the gate area on its node. Doubling its width cut that share to 1.08 ps (fit at slow, 48 buffers), which takes the rising sigma from about 3.07 to 2.94 ps for twice the load on every ring node.

One more step toward a larger margin was tried on `xtrim_p`, the largest share, and gave nothing (see Problems met). Every remaining share is 0.9 to 1.5 ps, so a further useful step would have to enlarge several stages at once, each adding load and power. With the budget met, the sizing stops here.

### Mismatch figures

The `outbuf_match` bench prints the mean delay of its sixteen buffers and their standard deviation in each sample. The figure below is the root mean square of that deviation over 32 samples (512 buffers), by `signoff sim signoff/nemil.toml outbuf_match --corner C --samples 32 -j 2`. The `outbuf` bench measures one buffer (code 16) a sample, and its figure is the standard deviation over 32 samples, by `signoff sim signoff/nemil.toml outbuf --corner C --samples 32 -j 2`. Both are from the schematic with the `cw_*` estimates. Each entry gives the cell before the resize, then the final cell.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rising delay sigma, `outbuf_match`, 512 buffers (ps) | 3.98 to 2.35 | 5.15 to 3.01 | 3.03 to 1.87 |
| Falling delay sigma, `outbuf_match`, 512 buffers (ps) | 4.83 to 2.66 | 7.70 to 3.64 | 3.33 to 2.07 |
| Rising delay sigma, `outbuf`, 32 samples (ps) | 4.65 to 2.90 | 6.06 to 3.73 | 3.53 to 2.30 |
| Falling delay sigma, `outbuf`, 32 samples (ps) | 4.43 to 2.78 | 6.95 to 3.73 | 3.11 to 2.17 |
| Duty sigma at code 16, `outbuf`, 32 samples (%) | 0.37 to 0.23 | 0.55 to 0.31 | 0.27 to 0.19 |
| Mean rising delay (ps) | 306 to 334 | 402 to 430 | 230 to 258 |

The rising sigma of 3.01 ps at slow is 0.65° at 600 MHz, inside the 0.7° budget. A sigma from 32 values carries a standard error of about 13 %, and one from 512 values about 3 %. The `outbuf` figure at slow reads 3.73 ps mostly because of sample 21, whose code-16 buffer is 13.1 ps early, over four times the 3.01 ps sigma. Without that sample the same 31 values give 2.98 ps. We dumped the draws of that buffer and summed them through the fitted coefficients, which gives -13.3 ps. The largest terms are the length draws of `xdrv_p` (-3.3 ps), `xin_p` (-2.0 ps) and `xpre_p` (-1.7 ps), each 1.7 to 3.1 sigma short, all pushing the same way. Sample 21 is also the earliest one of the old cell, at -19.5 ps, because both cells have the same transistors in the same order and the kit draws them in that order. A further 64-sample run of the final cell at slow gave 3.66 ps over samples 1 to 64, and a hand run of the outbuf deck with all seven buffers at code 16 (600 MHz only) gave 3.13 ps over 448 buffers (seeds 1 to 64).

The phases bench at slow with the resized buffers (`signoff sim signoff/nemil.toml phases --corner slow --samples 8 -j 2`, all eight samples locked) gave a worst spacing error of 2.89°, against 4.11° before. Taking output minus ring spacing around the ring, the buffers' offsets from the mean of each sample's eight have an rms of 0.60° (2.80 ps) over 64 buffers. Scaled by the root of 8/7 for the removed mean, that is 2.99 ps for one buffer, in line with the 3.01 ps above. tt and fast have not been rerun in the phases bench. The run and its samples are in the phase spacing bench's notes.

## Measured figures

All figures below come from the schematic with `benches/outbuf.sp`, 150 ps input edges through 2 kΩ, and 100 fF plus `sg13g2_buf_4` on the output. `trim_lsb_pct` is the mean step (code 0 to 31 over 31), `trim_lsb_mid_pct` the step around code 16 and `trim_lsb_max_pct` the larger end step. Power is the buffer's own supply at code 16, the next stage excluded. The runs are `signoff sim signoff/nemil.toml outbuf --corner C` with the final cell.

| Figure | tt 600 MHz | slow 600 MHz | fast 600 MHz | tt 400 MHz | slow 400 MHz | fast 400 MHz |
|---|---|---|---|---|---|---|
| `duty_code16_pct` | 49.86 | 51.01 | 49.88 | 49.70 | 50.16 | 49.83 |
| `duty_code0_pct` | 56.31 | 61.17 | 54.27 | 53.97 | 56.50 | 52.77 |
| `duty_code31_pct` | 42.66 | 41.19 | 44.43 | 45.02 | 43.98 | 46.22 |
| `trim_lsb_pct` | 0.440 | 0.645 | 0.317 | 0.289 | 0.404 | 0.211 |
| `trim_lsb_mid_pct` | 0.286 | 0.424 | 0.203 | 0.187 | 0.262 | 0.135 |
| `trim_lsb_max_pct` | 0.914 | 1.475 | 0.646 | 0.612 | 0.958 | 0.425 |
| `delay_ps` | 333.3 | 438.1 | 257.1 | 335.9 | 441.8 | 258.5 |
| `delay_rise_ps` | 334.4 | 429.7 | 258.1 | 339.6 | 439.8 | 260.7 |
| `delay_fall_ps` | 332.1 | 446.5 | 256.1 | 332.2 | 443.8 | 256.4 |
| `power_uw` | 225.3 | 196.9 | 258.1 | | | |

The bench prints each figure with a `_600` or `_400` suffix, except `power_uw`, which is at 600 MHz only. Duty is taken at half the supply.

Against the cell before the resize (same bench and runs), the range, the mean step and the step around code 16 grew at every corner and both frequencies. Around code 16 the range at 600 MHz is -7.2 to +6.5 % at tt (before -6.5 to +5.8 %), -9.8 to +10.2 % at slow (-9.2 to +9.8 %) and -5.5 to +4.4 % at fast (-4.9 to +3.9 %). The mean step at 600 MHz went from 0.398 to 0.440 % at tt, from 0.613 to 0.645 % at slow and from 0.283 to 0.317 % at fast, and at 400 MHz from 0.260, 0.373 and 0.189 % to 0.289, 0.404 and 0.211 %. Code 16 moved by at most 0.19 % (tt), and the untrimmed error at code 16 stays within 1.1 % at all three corners. The largest end step fell at tt (0.950 to 0.914 %) and slow (1.551 to 1.475 %) and rose slightly at fast (0.636 to 0.646 %).

The same testbench extended to all 32 codes at 600 MHz (a hand run of a one-off deck by `benches/handrun.sh`, not kept as a bench) showed every step positive at tt, slow and fast. The smallest steps were 0.270, 0.411 and 0.187 % and the largest 0.914, 1.475 and 0.646 %. The 10 to 90 % edges of `out` at code 16 were 104 ps rising and 92 ps falling at tt, 142 and 137 ps at slow, and 76 and 68 ps at fast. Each of those runs took about 36 s of CPU.

The duty detector's sign deck (`benches/dcc_sign.sp`, two buffers at code 16 with 47 % and 53 % ring-node duty) still gives 1 and 0 in all four decisions at tt, slow and fast with the resized buffers. The output crossing sits 0.06 to 0.17 % above the output mean (82 to 91 s of CPU a corner).

### Power

Each buffer takes 225 µW at tt, 197 µW at slow and 258 µW at fast, against 151, 134 and 171 µW before the resize. Eight buffers take 1.80 mW at tt, 0.6 mW above the 1.2 mW of the plan's power table. The loop bench's core power (2.52 mW at tt, with the buffers before the resize) has not been rerun, and 0.6 mW more would still leave it well inside the 12 mW limit.

### CPU

| Run | CPU |
|---|---|
| `outbuf` bench, one corner | 15.5 to 16.0 s (the `signoff sim` process, two transients) |
| `outbuf` bench, 32 samples | 463 to 473 s (about 240 s on two workers) |
| `outbuf_match` bench, one sample | 9.0 to 12.2 s |
| `outbuf_match` bench, 32 samples | 325 to 339 s (165 to 180 s on two workers) |
| `outbuf_share.sh`, one run | about 10 s |

The `outbuf` deck resets between its two transients, and ngspice's analysis time restarts there, so its log's last "Total analysis time" (about 7 s) covers the 400 MHz transient only.

## Corner crossings

The same testbench was also run once at the two crossings of the specification's ranges that the three corners do not cover, with the final cell. Both are one-off hand runs (`benches/handrun.sh` with the corner's temperature and supply edited) from the schematic at 600 MHz.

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
| The delay spread was 5.15 ps rms on the rising edge and 7.70 ps on the falling edge at slow (`outbuf_match`, 512 buffers), against 3.2 ps. | The trim stage's input pair (0.5 and 1 µm at 0.13 µm) set each starved edge, with 15 mV of threshold sigma on the NMOS and the length draw on the PMOS. | Trim stage, edge restore, predriver and driver resized as in Sizing. |
| Doubling both trim-stage devices in width and length (1 and 2 µm at 0.26 µm) with the old banks moved code 16 to 45.9 % and the rising delay from 403 to 473 ps at slow, with 3.9 and 4.2 ps of spread (64 buffers). | The long PMOS weakened the pull-up out of `sp` far more than the NMOS the pull-down. | Wider devices with the PMOS at 0.2 µm, banks rescaled. |
| Widening every edge-setting stage at minimum length (trim pair 2 and 4 µm, edge restore and predriver doubled, banks doubled) gave 3.27 ps rising and 3.56 ps falling at slow (64 buffers, against about 4.7 and 7.5 ps for the old cell on the same seeds). | The PMOS length draw does not shrink with width. | Longer PMOS in the trim stage, predriver and driver. |
| The larger edge restore raised the input inverter's share at slow from 1.19 to 1.60 ps on the rising edge and from 1.47 to 1.97 ps on the falling edge (64 buffers each). | Node `a` carries three times the gate area it had. | Accepted. `xsharp_p` stays at 2.4 µm, and doubling the input inverter, which would load the ring node twice as much, buys only 4 % of the rising sigma. |
| A longer trim PMOS (8 µm at 0.27 µm) gave 3.11 ps rising and 4.09 ps falling at slow (512 buffers, against 3.01 and 3.64 ps), with 40 ps more delay, 9 µW more and the code-0 duty at 64.2 %. | The starved rise out of `sp` slows with the larger PMOS, which adds as much delay spread as the longer channel removes. | Kept at 6 µm and 0.2 µm. |
| One buffer a sample (the `outbuf` bench) read 3.73 ps at slow over 32 samples, over the budget, while 512 buffers gave 3.01 ps. | One sample (21) over four sigma early, and the 13 % standard error of 32 values. | The `outbuf_match` bench (sixteen buffers a sample) gives the budget figure. |
| Mismatch on one device at a time did not add up to the figure of a given seed. With mismatch on `xtrim_p` alone, seed 21 moved the rising edge by +1.1 ps, while the draws of the same device in the full run give -1.6 ps. | Turning the mismatch off on the other devices changes the draws the kit hands out. | Shares are used only as spreads over many buffers. A single sample is traced by dumping its draws in the full run and using the fitted coefficients. |
