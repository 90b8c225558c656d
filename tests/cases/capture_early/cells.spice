* port lines of the four cells of the early-D bench, in the order
* signoff extract writes them
.subckt ag_clkbuf_4 A X VDD VSS
.ends
.subckt ag_dpg CLK PULS VDD VSS
.ends
.subckt ag_inv_1 A Y VDD VSS
.ends
.subckt ag_ndetsaff D PULS Q VDD VSS
.ends
