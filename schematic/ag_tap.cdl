* ------------------------------------------------------------------
* ag_tap.cdl : NWell and substrate ties, no devices
* ------------------------------------------------------------------
.SUBCKT ag_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
