# Small limits file for the result-table tests
kind = "models"
kit = "sky130"

[[spec]]
name = "reach_low"
figure = "osc.f_low_ghz"
max = 3.875
unit = "GHz"

[[spec]]
name = "reach_high"
figure = "osc.f_high_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "cycle_count"
figure = "cycles.count"
min = 32
max = 32

[[spec]]
name = "divider_fmax"
figure = "divider.fmax_ghz"
stretch = true
unit = "GHz"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 1.5
unit = "ps"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
