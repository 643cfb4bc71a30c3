# NEMIL

NEMIL is an injection-locked clock multiplier for the clock and strobe timing of an LPDDR-class DRAM interface, in IHP SG13G2 1.2 V CMOS (1.14 to 1.26 V, -40 to 125 °C). It multiplies a 50 to 75 MHz reference by eight and gives eight phases at 45° between 400 and 600 MHz to the DQS and DQ paths.

A four-stage pseudo-differential ring is pulled into phase with the reference once per reference cycle by a short pulse through one NMOS switch on node p0. Between pulses the ring runs free, so a digital loop keeps its own frequency at eight times the reference. Once every gating period the pulse is left out, and a bang-bang detector tells whether the divided ring edge arrived early or late after a whole free-running reference cycle. The same detector also samples injected cycles, and a second loop trims a delay in the detector's reference path until those samples sit at its threshold. The gated sample then differs from the injected one only by the drift of eight free periods, whatever the fixed delays of the pulse generator, divider and detector are. In gated cycles the controller presents the trim a set lag later (`LAG`, at most 5 ps), so the frequency loop settles with the ring slow by that lag and every pulse advances p0's falling edge by it. This keeps the lock point on the steep side of the phase response, because a single pull-down switch has no restoring force while p0 is already low. The response is shallow there, so one fine LSB would move the lock point by about 13 ps. The frequency integrator therefore keeps four fractional bits and reaches the fine DAC as a first-order sigma-delta sequence, one code a reference cycle, and a tracking step moves the lock point by about 1 ps. This shared-detector pair of loops is what sets NEMIL apart.

## Block diagram

```
 ref ─► pulsegen ──inj──► ring: 4 stages, 8 nodes, band[2:0] ──► outbuf ×8 ──► out[7:0]
         │  ▲  dly[7:0]      ▲ vbp vbn          │ tap (90°, untrimmed)  ▲ trim[4:0]    │ out0, out4
         │  inj_en           idac ◄─ coarse[5:0], fine[6:0]             │               ▼
         ├─ref_pd─► bbpd ◄─div─ div8 ◄─┘  (Johnson state s[3:0])        └──────── dccdet ─► cmp
         │           │ early                │
         └─ref_clk─► nemil_ctrl (SystemVerilog, on ref_clk)
```

| Block | File | Function |
|---|---|---|
| `ring` | `cells/ring.spice` | Four current-starved pseudo-differential stages with keepers and a twist, 3-bit cap_cmim band bank on every node, injection NMOS on p0 with equal dummies, a tap inverter on every node (p2's clocks the divider) |
| `idac` | `cells/idac.spice` | Mirror bias for the ring from a constant-gm loop and a threshold reference, both on rppd, whose mix holds the range over supply and temperature, 6-bit coarse part (three unary top bits) and 7-bit fine part, whose cascoded cells steer between two matched diodes off the output so that a step across a carry moves the ring by its own size |
| `pulsegen` | `cells/pulsegen.spice` | Input buffer, 80 to 150 ps injection pulse, gating retimed on the falling edge, 8-bit delay trim in the detector's reference path only |
| `div8` | `cells/div8.spice` | Four-stage TSPC Johnson counter on the 90° tap, restart latched by the injection pulse |
| `bbpd` | `cells/bbpd.spice` | Sampled StrongARM latch and SR latch, `early` = 1 when the divided edge came first |
| `outbuf` | `cells/outbuf.spice` | Inverting output buffer with a 5-bit split-leg duty trim, eight instances |
| `dccdet` | `cells/dccdet.spice` | Two rppd and cap_cmim sections on out0 and out4, summed and compared with an rppd half supply by a chopped StrongARM |
| `nemil_core` | `cells/nemil_core.spice` | The blocks joined (included by the benches, never listed as a cell) |
| `nemil_ctrl` | `rtl/*.sv` | Gating, set lag on gated edges, frequency-tracking integrator with its acquisition gear (a gated sample counts only where it disagrees with the injected one before it), alignment integrator and the smallest start-up sequencer |

Output k is the inverted ring node that falls at k × 45°, so out0 rises on the injected edge of p0.

## Results

Every figure comes from a simulation of the schematic with estimated wire loads (`cw_*`); nothing is drawn or extracted yet. Each figure names its run. The loop bench uses the two-run scheme of the specification: a settling run with the ring and divider behavioural, fitted to the ring's decks at the corner, then the whole transistor core started in lock from the settling run's codes and phase (see `doc/notes/loop.md`). The figures below come from the CI sign-off run on a clean clone at 57a5f00 (`.ci/run`, 4140 s of wall time on 8 cores, one transistor evaluation 6.70 us), unless a row names a hand run. The loop's transistor run holds 16 cycles of recovery after the reference step for the comparison with the model, and at slow the loop bench adds the carry run (loop notes).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Closed loop locked (settling run locked and transistor run held) | 1 | 1 | 1 | 1 | `loop` bench, both runs. Lock is shown from a start in lock. From power-up, the present start-up sequence does not lock at any corner (a ring preset fast locks on p0's rising edge, and the divider is armed before the ring has pulled in). |
| Settling run: first locked edge, `fine` and alignment-code spans in that window (LSB) | 66; 1, 2 | 58; 1, 2 | 87; 1, 2 | at most 2 each for lock | `loop` bench, settling run of at most 200 cycles (behavioural ring and divider, other blocks transistors, controller RTL) |
| Static phase error, mean divided-edge offset at the detector (ps) | 7.5 | 6.3 | 10.5 | at most 25 | `loop` bench, transistor run, all seven blocks as transistors, controller RTL in d_cosim |
| Period jitter p-p over a gating period (ps) | 7.3 | 8.5 | 7.1 | at most 12 | `loop` bench, transistor run, noiseless transient |
| Period jitter p-p over a gating period with `fine` dithering across a carry of at least five bits (ps) | | 8.15 | | at most 12 (own row, slow) | `loop` bench, carry run: transistor core in lock with the reference at 74.852 MHz, `fine` 47/48 |
| Reference to out0 latency (ps) | 630 | 908 | 450 | reported | `loop` bench, transistor run |
| Core power at 600 MHz (mW) | 3.37 | 2.82 | 3.99 | at most 12 at tt | `loop` bench, transistor run, analog core supply only |
| vbp, vbn at the first pulse against settled (fine LSB) | -0.15, -0.15 | -0.21, -0.41 | -0.13, -0.03 | within 1 | `loop` bench, transistor run |
| Loop bench CPU time: block decks with the driver probe, settling run, transistor run of 35 cycles, carry run at slow (s) | 716 + 538 + 1672 | 641 + 475 + 1555 + 764 | 809 + 641 + 1589 | | CI sign-off run at 57a5f00, one thread a run |
| Lowest ring frequency, any band (MHz) | 296.7 | 237.0 | 367.5 | at most 400 | `ring` bench |
| Highest ring frequency, any band (MHz) | 857.4 | 706.3 | 1017.6 | at least 600 | `ring` bench |
| Slowest setting at ff, bcs passives, 125 C, at 1.14 / 1.26 V (MHz) | | | 353.9 / 376.5 | at most 400 (own row) | `range` bench |
| Fastest setting at ss, wcs passives, -40 C, 1.14 V (MHz) | | 660.9 | | at least 600 (own row) | `range` bench |
| Least overlap of adjacent bands (%) | 48.5 | 36.4 | 59.1 | at least 10 | `ring` bench |
| Ring start from its operating point and both latched states, worst (ns) | 4.94 | 6.64 | 5.19 | at most 10 (own row) | `ring` bench |
| Change of eight free periods from 50 to 400 ns in band 0 (ps) | 0.02 | 0.08 | 0.03 | at most 0.5 (own row) | `ring` bench |
| Bias start from the supply ramp to within one fine LSB (ns) | 67.3 | 90.0 | 61.0 | at most 100 (own row) | `idac` bench |
| Coarse LSB / fine LSB at 600 MHz (%) | 0.361 / 0.0115 | 0.461 / 0.0141 | 0.401 / 0.0129 | plan 0.48 / 0.015 | `ring` bench |
| 600 MHz code (band, coarse, fine) | 2, 43, 66 | 0, 15, 63 | 4, 46, 68 | | `ring` bench |
| Ring supply current at 600 MHz (uA) | 625 | 466 | 774 |  | `ring` bench |
| Stable zeros of the phase response a cycle | 1 | 1 | 1 | exactly 1 (own row) | `phase` bench |
| Tap edge shift minus p0 shift, worst over the cycle (ps) | 0.05 | 0.04 | 0.06 |  | `phase` bench |
| Largest advance of one pulse of the pulse generator's width (ps) | 178.8 | 168.1 | 175.0 |  | `phase` bench |
| Lag at a phase-response slope of 0.12 ps per ps (ps) | 3.67 | 3.30 | 3.48 | at most 3.5 (own row) | `phase` bench |
| Pull of one pulse on a fast ring over eight cycles (%) | 1.34 | 1.26 | 1.31 | at least 0.5 (own row) | `phase` bench |
| Injection pulse width (ps) | 115.8 | 139.2 | 89.8 | 80 to 150 | `pulsegen` bench by hand |
| Delay trim LSB / range (ps) | 1.070 / 273 | 1.341 / 342 | 0.826 / 211 | plan at most 1.5 / at least 200 | `pulsegen` bench by hand |
| Divider clock to `div` (ps) | 214 | 301 | 156 | | `div8` bench |
| Detector threshold / dead zone (ps) | -8.0 / 0 | -13.3 / 0 | -3.5 / 0 | | `bbpd` bench |
| Buffer duty at trim 16 / trim LSB (%) | 49.60 / 0.45 | 50.79 / 0.67 | 49.70 / 0.33 | | `outbuf` bench, 600 MHz |
| Buffer rising / falling delay sigma over 512 buffers (ps) | 2.43 / 2.53 | 3.03 / 3.48 | 1.95 / 1.97 | plan 3.2 | `outbuf_match` bench, 32 samples of sixteen buffers |
| Duty detector decision for a common error of +3 % and -3 %, both chop states | 1, 0 | 1, 0 | 1, 0 | follows the sign | `dcc_sign` deck |
| Cost of one transistor evaluation (us) | 6.70 | | | | `make devcost` in the same CI run, 25-stage ring |

The range bench runs its two settings only at the three crossings of its rows (ring notes, section Range at the crossings). The `phase` bench places 32 pulses of the pulse generator's width at the corner in one transient of the free ring (ring notes), so its tap-shift error is 0.04 to 0.06 ps against 0.75 to 2.12 ps with a run a pulse, and its lag moved by -0.12 to +0.04 ps, mostly because the pulses no longer come while the bias is still settling. At slow the settling run locked at edge 58, but none of the 16 windows after it met the lock definition again (its injected samples read 8 early and 20 late), while the transistor run held. The share was 1.00 at tt and 1.00 at fast. The creep run keeps its 10 ps step limit in its two windows only. The other block figures come from hand runs of each block's deck at the three corners, recorded with their CPU times in `doc/notes/`. Stretch rows and the rows of parts not built yet are in `signoff/pending`.

Lock on the closed-loop bench takes both runs. The settling run counts as locked at the first reference edge where, over the four gating periods (32 reference cycles) before it, `fine` (the DAC code, which steps between two neighbouring codes in lock) and the alignment integrator (`dly` with the lag taken off gated edges) each span at most 2 LSB, the gated detector samples and the injected ones each show both signs, and the mean offset from `ref_pd` to `div` at the detector inputs is at most 25 ps with every edge pair within 50 ps. The transistor run, started in lock, holds when over the gating period before the reference step the codes span at most 2 LSB and the same phase limits hold, every one of the ten reference cycles before the step holds eight ring periods and one divided edge, and the alignment code corrects in the sign its samples ask for (or the samples show both signs). `loop.locked` is 1 when both hold. `nemil/loopmeas.py` and `nemil/transistor.py` hold the same definition.

The phase spacing of the eight outputs comes from the `phases` bench, eight fixed-seed mismatch samples a corner, each injection-locked at its own code with a 5 ps lag.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Worst deviation of adjacent outputs from 45 degrees, worst sample (degrees) | 3.67 | 3.69 | 3.84 | at most 4 | CI sign-off run of the `phases` bench, 8 samples a corner, all locked |
| CPU time of one sample (s) | 323 to 434 | 273 to 405 | 233 to 260 | | CI sign-off run, one thread a sample |

The model figures come from the `model` bench (`python3 -m nemil.corner`), which runs the loop bench's block decks, 32 small charge kicks into p0 for the ring's impulse sensitivity function (ISF), `.noise` on one stage held at 16 points of the cycle, and the edge-by-edge model with the controller RTL in cocotb (`doc/notes/model.md`). The ISF and noise figures are estimates from simulated sensitivities and device noise, and the jitter of a noiseless run is never given as random jitter. The figures below are model figures on the schematic from the same CI sign-off run (1209, 1115 and 1330 CPU s for the model bench at tt, slow and fast).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| ISF of p0: \|c0\|, \|c1\|, \|c2\|, \|c3\| (two-sided), Gamma_rms | 0.014, 0.261, 0.013, 0.145; 0.430 | 0.017, 0.248, 0.006, 0.135; 0.406 | 0.014, 0.314, 0.014, 0.186; 0.527 |  | `model` bench, kick deck |
| Free ring L(1 MHz): total, idac bias share (dBc/Hz) | -84.4, -84.5 | -84.2, -84.3 | -84.2, -84.2 |  | `model` bench, noise deck (estimate) |
| Random jitter 10 kHz to 37.5 MHz (ps rms), and without the idac's bias noise | 48.3 (7.5) | 39.6 (7.1) | 31.9 (4.2) | at most 10, stretch 7 | `model` bench (model) |
| Tracking bandwidth (MHz) | 0.081 | 0.111 | 0.061 | at most 1 | `model` bench, two-LSB period step under 1 ps of reference jitter (model) |
| Reference spur, at f_ref / 8 (dBc) | -51.6 | -51.1 | -49.6 | stretch at most -35 | `model` bench, noiseless lock (model) |
| Lock range by the specification's bound (%) | 7.80 | 7.95 | 7.13 | reported | `model` bench, ISF and the switch's charge against a forced drain (model) |
| Model against transistors after a 50 ps reference step, largest difference over 16 cycles (%) | 5.8 | 6.2 | 7.2 | at most 20 | `loop` bench in the same CI run, 16 transistor cycles after the step, the model started from the transistor run's preset codes |

The idac's output references set the ring's noise, so the random jitter is over its limit (`rj_rms` in `signoff/pending`, design review R33).

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/nemil.toml` runs every bench at the typical, slow and fast corners and holds each figure to the locked rows in `signoff/nemil.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Getting started

The machine needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Yosys with `read_slang`, Python 3.11, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, builds the controller, runs the closed loop at the typical corner (about 30 CPU minutes: block decks, settling run, transistor run), and writes the lock transients `build/loop_settle_tt.png` and `build/loop_tt.png` and the results table `build/signoff/nemil.sim.loop/spec/table.md` |
| `make test` | Installs the Python packages, builds the controller and runs the unit tests of the measurement code and the RTL |

Other targets: `make ring` (tuning curves at one corner, `CORNER=slow` and so on), `make review` (the short decks behind the design review table), `make signoff` (the whole sign-off), `make bringup BEHAVIOURAL="ring idac"` (the closed loop with named blocks replaced by their behavioural stand-ins, as used for bring-up), `make finestep CORNER=slow` (the free ring's period against fine steps across a carry, idac notes), `make crossings` (the ring's slowest and fastest setting at all 36 crossings of tt, ss and ff with supply and temperature, four runs at a time, ring notes). `.ci/run` is the CI script.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, sizes with their reasons |
| `benches/` | ngspice decks, their post scripts, behavioural stand-ins for bring-up and the ring model of the loop bench's settling run |
| `rtl/` | Controller SystemVerilog |
| `nemil/` | Python measurement code (waveform reading, loop figures, plots) |
| `tests/` | pytest tests, Icarus testbenches, test inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked rows and the pending list |
| `doc/` | Design review table, bring-up record, block notes |
