# no_cells.toml : a [library] table with no cells array
name = "agtile"

[library]
layout = "layout/{cell}.mag"

[[cell]]
name  = "ag_dpg"
cells = ["ag_tap", "ag_dpg"]
