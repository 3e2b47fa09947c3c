# Limits of the datasheet cases: a min, a max, a two-sided, a stretch and a pending row
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wl = 1, vtsig = 0.010, mm = 0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rfac = 1.2, cfac = 1.2, wl = 1, vtsig = 0.010, mm = 0}

[[spec]]
name = "range_high"
about = "Highest tuned frequency (fastest band; transistors)"
figure = "osc.fmax_ghz"
min = 7.0
unit = "GHz"

[[spec]]
name = "blind_zone"
about = "Blind zone, fast mode (transistors)"
figure = "pfd.blind_fast_ps"
max = 50
unit = "ps"

[[spec]]
name = "kvco"
about = "Oscillator gain over the middle half (transistors)"
figure = "osc.kvco_q2"
min = 3.5
max = 5
unit = "GHz/V"

[[spec]]
name = "blind_zone_fallback"
about = "Blind zone, fallback mode, measured (transistors)"
figure = "pfd.blind_fallback_ps"
unit = "ps"
stretch = true

[[spec]]
name = "bandwidth"
about = "Loop bandwidth, least over ratios (model)"
figure = "model.bw_min_mhz"
min = 5
unit = "MHz"

[[spec]]
name = "lock"
about = "Phase error after 40 reference cycles (transistors)"
figure = "loop.lock_err_ps"
max = 15
unit = "ps"
corners = ["tt"]
reason = "the loop at the typical corner"

[[spec]]
name = "pnr_setup"
about = "Worst setup slack after routing"
figure = "pnr.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
