* ------------------------------------------------------------------
* ag_fill.cdl : one-site filler, no devices
* ------------------------------------------------------------------
.SUBCKT ag_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
