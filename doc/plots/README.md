# Plots

The PNG files in this folder are generated, by `scripts/plot.tcl` or `bench/jitter.py` through gnuplot, from the run folders of the
make targets named below. Each plot names its corner in the file name.

| File | Written by | Source of the data |
|---|---|---|
| `tuning_CORNER.png` | `make osc CORNER=...` | osc bench, transistors |
| `lock_CORNER_MODE.png` | `make loop CORNER=... MODE=...` | loop bench: settling run (oscillator and dividers fitted, the rest on transistors) and the check run (transistors alone) |
| `phase_noise_CORNER.png` | `make jitter CORNER=...` | jitter bench: closed-loop phase noise of each source, an estimate from transistor `.noise` and the ring's ISF |
