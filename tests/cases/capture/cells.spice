* cells.spice : the three bench cells, ports only
.subckt ag_dpg CLK PULS VDD VSS
.ends
.subckt ag_ndetsaff D PULS
+ Q VDD VSS
.ends
.SUBCKT AG_INV_1 a y vdd vss params: wn=0.74u
.ENDS
