# ============================================================================
# limits.toml  Two rows for the results table's tests
# ============================================================================

[[spec]]
name   = "gain"
figure = "gain.gain_mv_per_fc"
min    = 6.8
max    = 9.2
unit   = "mV/fC"
about  = "Charge gain"

[[spec]]
name    = "delay"
figure  = "window.delay_ns"
max     = 2.5
unit    = "ns"
corners = ["ss_cold"]
reason  = "a test row at one corner"
about   = "Delay difference"
