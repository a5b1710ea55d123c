include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "the logic bench reads no transistor corner"
about = "failed checks of the logic bench"
