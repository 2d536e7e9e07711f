[[cell]]
name = "read_column"
cells = ["read_stage"]
