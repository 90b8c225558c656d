# agtile

<!-- kit table: begin, written by doc/kit_table.tcl -->
old

