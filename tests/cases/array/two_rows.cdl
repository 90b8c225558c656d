* ------------------------------------------------------------------
* two_rows.cdl : leaf cells of two_rows, written by tech/array_cdl.tcl
* ------------------------------------------------------------------
.SUBCKT two_rows VDD VSS
*.PININFO VDD:B VSS:B
Xr0_0 r0_0_A r0_0_Y VDD VSS ag_inv_1
Xr0_1 VDD VSS ag_tap
Xr1_0 VDD VSS ag_tap
Xr1_1 r1_1_D r1_1_PULS r1_1_Q VDD VSS ag_ndetsaff
.ENDS two_rows
