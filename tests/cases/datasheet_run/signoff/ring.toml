# =============================================================================
# ring.toml            datasheet test case, drawn ring configuration
# =============================================================================
include = "signoff/ring.limits.toml"
