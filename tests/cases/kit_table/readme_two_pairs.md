# agtile

<!-- kit table: begin, written by doc/kit_table.tcl -->
first
<!-- kit table: end -->

<!-- kit table: begin, written by doc/kit_table.tcl -->
second
<!-- kit table: end -->
