# =============================================================================
# pll.toml             datasheet test case configuration
# =============================================================================
include = "signoff/pll.limits.toml"

[[cell]]
name      = "bias"
schematic = ["spice/bias.spice"]

[[cell]]
name      = "ring"
schematic = ["spice/ring.spice"]

[[spec]]
name   = "monitor_divider"
figure = "dividers.div32_ratio"
min    = 32
max    = 32
about  = "Divide-by-32 ratio"
