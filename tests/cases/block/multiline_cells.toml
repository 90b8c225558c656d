# multiline_cells.toml : the cells array over several lines, with comments
name = "agtile"

[library]
layout = "layout/{cell}.mag"
cells = [
    "ag_tap",       # ties
    "ag_ndetsaff",
    "ag_dpg",
]
tap = "ag_tap"

[routed]
cells = ["ag_detsaff"]
