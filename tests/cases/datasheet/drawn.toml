# ---------------------------------------------------------------------------
# drawn.toml : second configuration of the datasheet row test
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/drawn.limits.toml"
