include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "the logic bench reads no transistor corner"
about = "failed checks of the logic bench"

[[bench]]
name = "model_top"
command = "python3 -m benches.model_top"
no_corners = "the logic and the model run in Icarus, so no transistor corner bears on them"

[[spec]]
name = "model_differences"
figure = "model_top.model_differences"
max = 0
about = "differences between the logic closed by the plant and by the model"
