# Plots

The PNG files in this folder are generated, by `scripts/plot.tcl` through gnuplot, from the run folders of the
make targets named below. Each plot names its corner in the file name.

| File | Written by | Source of the data |
|---|---|---|
| `tuning_CORNER.png` | `make osc CORNER=...` | osc bench, transistors |
| `lock_CORNER_MODE.png` | `make loop CORNER=... MODE=...` | loop bench: settling run (oscillator and dividers fitted, the rest on transistors) and the check run (transistors alone) |
