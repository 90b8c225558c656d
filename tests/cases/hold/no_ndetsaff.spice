* ag_dpg alone, cut down to a few devices
.subckt ag_dpg CLK PULS VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 PULS clkb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 PULS clkb VDD VDD sg13_lv_pmos w=1.13u l=0.13u
.ends

