# ---------------------------------------------------------------------------
# case.toml : configuration of the datasheet row test
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/case.limits.toml"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "no analog corner bears on it"

[[spec]]
name   = "own_count"
figure = "divider.count_errors"
max    = 0
