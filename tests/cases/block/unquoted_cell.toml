# unquoted_cell.toml : one cells entry without its quotes
[library]
cells = ["ag_tap", ag_fill, "ag_inv_1"]
