# Configuration of the datasheet cases, with one project row
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["pfd", "cp"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "loop"
command = "tclsh bench/loop.tcl"
cell = ["pfd", "cp"]

[[spec]]
name = "check_direction"
about = "Move of vctl over the check run (transistors)"
figure = "loop.check_vctl_move_mv"
min = 0
unit = "mV"
