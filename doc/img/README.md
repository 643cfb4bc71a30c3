# Plots

Generated files, kept small. Each names the run that made it.

| File | Generator | Run |
|---|---|---|
| `ring_tuning_tt.png` | `python3 -m nemil.ringplot` on the ring bench's `ring_tuning.csv` (`make ring`) | `signoff sim signoff/nemil.toml ring --corner tt` with the half-size keepers and real loads, schematic with wire estimates |
| `loop_tt.png` | `python3 -m nemil.loopplot --settle` on the loop bench's `settle/settle.txt` (`make loop` writes it as `build/loop_settle_tt.png`) | `python3 -m nemil.corner --loop --corner tt`, the settling run of 400 reference cycles (ring and divider behavioural, pulse generator and detector as transistors with estimated wire loads, controller RTL), which locked |
| `phase_noise_tt.png` | `python3 -m nemil.noise --png` (plot by `nemil.noiseplot`) | `python3 -m nemil.noise --corner tt` on the plan of the last CI sign-off run, with Gamma and qmax of p0 from a hand run of the kick deck at tt, schematic, an estimate of the free-running ring |
