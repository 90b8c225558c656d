* no_inverter.spice : the bench cells without ag_inv_1
.subckt ag_dpg CLK PULS VDD VSS
.ends
.subckt ag_ndetsaff D PULS Q VDD VSS
.ends
