# Plots

Generated files, kept small. Each names the run that made it.

| File | Generator | Run |
|---|---|---|
| `ring_tuning_tt.png` | `python3 -m nemil.ringplot` on the ring bench's `ring_tuning.csv` (`make ring`) | `signoff sim signoff/nemil.toml ring --corner tt` with the half-size keepers and real loads, schematic with wire estimates |
| `loop_tt.png` | `python3 -m nemil.loopplot --settle` on the loop bench's `settle/settle.txt` (`make loop` writes it as `build/loop_settle_tt.png`) | `python3 -m nemil.corner --loop --corner tt`, the settling run of 400 reference cycles (ring and divider behavioural, pulse generator and detector as transistors with estimated wire loads, controller RTL), which locked |
