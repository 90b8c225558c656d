* ------------------------------------------------------------------
* ag_buf_4.cdl : two-stage data-path buffer, four output fingers
* ------------------------------------------------------------------
.SUBCKT ag_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP1 net1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP3 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP5 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
