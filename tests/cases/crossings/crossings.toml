# ---------------------------------------------------------------------------
# crossings.toml : one crossing and the oscillator rows, test input
# ---------------------------------------------------------------------------
[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -40
res     = "high"
cap     = "high"

[[bench]]
name    = "osc"
command = "python3 benches/osc.py"

[[spec]]
name   = "reach_low"
figure = "osc.f_low_ghz"
max    = 3.875
unit   = "GHz"

[[spec]]
name   = "reach_high"
figure = "osc.f_high_ghz"
min    = 4.0
unit   = "GHz"

[[spec]]
name   = "band_overlap"
figure = "osc.overlap_pct"
min    = 30
unit   = "%"
