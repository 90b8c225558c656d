* subcircuits whose ports are not in the usual order
.subckt ag_inv_1 VSS Y
+ VDD A
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ag_inv_1

.subckt ag_nand_2 Y A B VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
X3 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ag_nand_2
