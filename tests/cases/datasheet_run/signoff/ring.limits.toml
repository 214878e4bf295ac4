# =============================================================================
# ring.limits.toml     datasheet test case, drawn ring
# =============================================================================
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "drawn_range_high"
figure = "ring.f_high_ghz"
min    = 1.2
unit   = "GHz"
about  = "Highest band, extracted ring"
