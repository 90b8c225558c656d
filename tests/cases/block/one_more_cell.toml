# one_more_cell.toml : the library cells and ag_detsaff, which the block lacks
[library]
cells = ["ag_tap", "ag_fill", "ag_inv_1", "ag_inv_2", "ag_inv_4", "ag_buf_4", "ag_clkbuf_4", "ag_clkbuf_16", "ag_tiehl", "ag_dpg", "ag_ndetsaff", "ag_detsaff"]
