# ---------------------------------------------------------------------------
# sources.toml : sources and runs of the datasheet row test
# ---------------------------------------------------------------------------

top_max        = { source = "schematic",        run = "alpha bench" }
floor_min      = { source = "schematic",        run = "alpha bench" }
band           = { source = "model",            run = "beta bench, linear loop" }
spur_stretch   = { source = "model",            run = "beta bench" }
open_max       = { source = "model, estimate",  run = "beta bench, budget" }
absent         = { source = "schematic",        run = "gamma bench" }
mismatch       = { source = "extracted pump",   run = "pump bench, 16 samples" }
failures       = { source = "RTL",              run = "logic bench" }
own_count      = { source = "schematic",        run = "divider bench" }
drawn_mismatch = { source = "extracted layout", run = "pump bench of drawn.toml" }
