# Plots

Generated files, kept small. Each names the run that made it.

| File | Generator | Run |
|---|---|---|
| `ring_tuning_tt.png` | `python3 -m nemil.ringplot` on the ring bench's `ring_tuning.csv` (`make ring`) | `signoff sim signoff/nemil.toml ring --corner tt` with the half-size keepers and real loads, schematic with wire estimates |
| `loop_tt.png` | `python3 -m nemil.loopplot --settle` on the loop bench's `settle/settle.txt` (`make loop` writes it as `build/loop_settle_tt.png`) | `python3 -m nemil.corner --loop --corner tt`, the settling run of 400 reference cycles (ring and divider behavioural, pulse generator and detector as transistors with estimated wire loads, controller RTL), which locked |
| `phase_noise_tt.png` | `nemil.noiseplot` from the `model` bench, which writes it as `phase_noise.png` in its run folder | `python3 -m nemil.corner --corner tt` (the model bench by hand), Gamma and qmax of p0 from its kick deck and the noise deck at 16 points of the kick deck's last free cycle, schematic, an estimate of the free-running ring |
