* ag_dpg and ag_ndetsaff, cut down to a few devices each
.subckt ag_dpg CLK PULS VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 PULS clkb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 PULS clkb VDD VDD sg13_lv_pmos w=1.13u l=0.13u
.ends

.subckt ag_ndetsaff D PULS Q
+ VDD VSS
X0 sb PULS as VSS sg13_lv_nmos ad=45f pd=0.68u
+ w=0.5u l=0.13u
X1 VDD qi sb VDD sg13_lv_pmos w=0.3u l=0.5u
X2 rb PULS ar VSS sg13_lv_nmos w=0.5u l=0.13u
X3 rb qb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
X4 qi sb VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 qb rb VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 Q qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
C0 sb VSS 0.8f
.ends
