# Plots

Generated files, kept small. Each names the run that made it.

| File | Generator | Run |
|---|---|---|
| `ring_tuning_tt.png` | `python3 -m nemil.ringplot` on the ring bench's `ring_tuning.csv` (`make ring`) | `signoff sim signoff/nemil.toml ring --corner tt` with the half-size keepers and real loads, schematic with wire estimates |
| `loop_tt.png` | `python3 -m nemil.loopplot` on the loop bench's `loop/loop.txt` (`make loop`) | `signoff sim signoff/nemil.toml loop --corner tt`, 40 reference cycles before the step, schematic with wire estimates. The loop does not lock in this run. |
