* ------------------------------------------------------------------
* ag_clkbuf_16.cdl : two-stage clock buffer, sixteen output fingers
* ------------------------------------------------------------------
.SUBCKT ag_clkbuf_16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
MN1 net1 A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
MN2 net1 A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
MN3 net1 A VSS VSS sg13_lv_nmos w=0.61u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP1 net1 A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP2 net1 A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP3 net1 A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN5 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN6 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN7 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN8 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN9 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN10 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN11 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN12 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN13 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN14 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN15 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN16 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN17 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN18 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MN19 X net1 VSS VSS sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP5 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP6 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP7 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP8 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP9 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP10 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP11 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP12 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP13 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP14 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP15 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP16 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP17 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP18 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP19 X net1 VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
