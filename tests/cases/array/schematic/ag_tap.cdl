* ------------------------------------------------------------------
* ag_tap.cdl : a file that defines another cell
* ------------------------------------------------------------------
.SUBCKT ag_other VDD VSS
.ENDS ag_other
