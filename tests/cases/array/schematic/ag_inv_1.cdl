* ------------------------------------------------------------------
* ag_inv_1.cdl : inverter with its .SUBCKT line lost
* ------------------------------------------------------------------
MP Y A VDD VDD sg13_lv_pmos w=1.13u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS ag_inv_1
