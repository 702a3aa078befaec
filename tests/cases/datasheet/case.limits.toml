# ---------------------------------------------------------------------------
# case.limits.toml : locked rows of the datasheet row test
# ---------------------------------------------------------------------------

[[spec]]
name   = "top_max"
figure = "alpha.f_low_mhz"
max    = 640
unit   = "MHz"

[[spec]]
name   = "floor_min"
figure = "alpha.f_high_mhz"
min    = 800
unit   = "MHz"

[[spec]]
name   = "band"
figure = "beta.bandwidth_mhz"
min    = 0.4
max    = 1.2
unit   = "MHz"

[[spec]]
name    = "spur_stretch"
figure  = "beta.spur_dbc"
max     = -40
unit    = "dBc"
stretch = true

[[spec]]
name   = "open_max"
figure = "beta.jitter_ps"
max    = 45
unit   = "ps"

[[spec]]
name   = "absent"
figure = "gamma.relock_us"
max    = 5
unit   = "us"

[[spec]]
name    = "mismatch"
figure  = "pump.mismatch_max_pct"
max     = 2
unit    = "%"
samples = 16

[[spec]]
name    = "failures"
figure  = "logic.failures"
max     = 0
corners = ["typical"]
