# agtile

## 4. Characterisation

Areas are in um² and leakages in pW.  

<!-- kit table: begin, written by doc/kit_table.tcl -->
Written by an older run.

| cell | area (um²) |
|------|-----------:|
| ag_old | 1.000 |
<!-- kit table: end -->

## 5. Device leakage

The last line.
