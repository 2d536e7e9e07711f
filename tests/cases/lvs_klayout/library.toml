include = "signoff/read_column.limits.toml"

[library]
cells = ["body_tap", "read_stage",
    "read_column"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "read_column"
