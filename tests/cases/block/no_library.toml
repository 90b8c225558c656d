# no_library.toml : a configuration with no [library] table
name = "agtile"

[[cell]]
name  = "ag_dpg"
cells = ["ag_dpg"]
