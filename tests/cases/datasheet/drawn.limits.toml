# ---------------------------------------------------------------------------
# drawn.limits.toml : locked row of a drawn cell, datasheet row test
# ---------------------------------------------------------------------------

[[spec]]
name    = "drawn_mismatch"
figure  = "pump.mismatch_max_pct"
max     = 2
unit    = "%"
samples = 16
