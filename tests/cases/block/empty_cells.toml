# empty_cells.toml : a [library] table whose cells array is empty
[library]
cells = []
