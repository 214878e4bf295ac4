# =============================================================================
# pll.limits.toml      datasheet test case, a few rows of each kind
# =============================================================================
kind = "models"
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
name   = "range_low"
figure = "ring.f_low_ghz"
max    = 0.8
unit   = "GHz"
about  = "Lowest band"
at     = {vdd = [1.71, 1.89], temp = [-40, 125]}

[[spec]]
name   = "range_high"
figure = "ring.f_high_ghz"
min    = 1.2
unit   = "GHz"
about  = "Highest band"
at     = {vdd = [1.71, 1.89], temp = [-40, 125]}

[[spec]]
name    = "static_phase"
figure  = "detector.static_phase_ps"
max     = 50
unit    = "ps"
about   = "Static phase error under mismatch"
samples = 3

[[spec]]
name   = "lock_corners"
figure = "loop.settled_error_ps"
max    = 100
unit   = "ps"
about  = "Closed loop settles"

[[spec]]
name    = "power"
figure  = "power.analog_mw"
max     = 14
unit    = "mW"
about   = "Analog power"
corners = ["tt"]
reason  = "power is stated at tt"

[[spec]]
name   = "jitter"
figure = "model.jitter_ps"
max    = 12
unit   = "ps"
about  = "Integrated jitter, estimate"

[[spec]]
name    = "logic_power"
figure  = "flow.power_mw"
max     = 2
unit    = "mW"
about   = "Logic power"
corners = ["tt"]
reason  = "the flow reports power at tt"

[[spec]]
name   = "bias_start"
figure = "bias.start_us"
max    = 2
unit   = "us"
about  = "Bias start-up"
