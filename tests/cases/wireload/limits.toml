# ------------------------------------------------------------------------------
# limits.toml  --  wire load test rows, included part
# ------------------------------------------------------------------------------
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wl = 1, vtsig = 0.010, mm = 0}

[[spec]]
name = "floor"
about = "A lower limit (transistors)"
figure = "osc.floor_ghz"
min = 7.0
unit = "GHz"

[[spec]]
name = "ceiling"
about = "An upper limit, # not a comment"
figure = "pfd.ceiling_ps"
max = 50   # a comment after the value
unit = "ps"

[[spec]]
name = "window"
about = "Both limits"
figure = "osc.window_gv"
min = 3.5
max = 5
unit = "GHz/V"

[[spec]]
name = "negative"
about = "An upper limit below zero"
figure = "spur.spur_dbc"
max = -32
unit = "dBc"
