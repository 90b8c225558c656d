* ------------------------------------------------------------------
* ag_inv_2.cdl : inverter, two fingers
* ------------------------------------------------------------------
.SUBCKT ag_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
