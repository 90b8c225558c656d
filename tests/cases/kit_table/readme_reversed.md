# agtile

<!-- kit table: end -->
old
<!-- kit table: begin, written by doc/kit_table.tcl -->
