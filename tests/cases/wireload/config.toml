# ------------------------------------------------------------------------------
# config.toml  --  wire load test configuration
# ------------------------------------------------------------------------------
include = "tests/cases/wireload/limits.toml"

[library]
cells = [
    "vco",   # a comment inside an array
    "pfd",
]

[[bench]]
name = "osc"
deck = "bench/osc.sp"

[[spec]]
name = "zero_floor"
about = "A lower limit of zero"
figure = "osc.overlap_pct"
min = 0
unit = "%"

[[spec]]
name = "shifting"
about = "A margin that changes sign"
figure = "loop.lock_err_ps"
max = 15
unit = "ps"

[[spec]]
name = "measured"
about = "Measured only"
figure = "pfd.fallback_ps"
unit = "ps"
stretch = true

[[spec]]
name = "tight"
about = "A stretch row that is lost"
figure = "pfd.ceiling_ps"
max = 35
unit = "ps"
stretch = true

[[spec]]
name = "routed"
about = "A row of a bench that is not run"
figure = "pnr.setup_slack_ns"
min = 0
unit = "ns"
