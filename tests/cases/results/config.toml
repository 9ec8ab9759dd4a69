# ============================================================================
# config.toml  Configuration for the results table's tests
# ============================================================================

include = "tests/cases/results/limits.toml"

[[bench]]
name = "gain"
deck = "tests/cases/results/gain.sp"

[[bench]]
name = "window"
deck = "tests/cases/results/window.sp"
