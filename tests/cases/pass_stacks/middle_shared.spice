* middle_shared.spice : the node between the two Q stack devices also gates a third
.subckt tiny D PULS Q VDD VSS
MN0 db D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MP0 db D VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 aq PULS D VSS sg13_lv_nmos w=0.5u l=0.13u
X2 Q PULS aq VSS sg13_lv_nmos
+ w=0.5u l=0.13u
MN3 db PULS aqb VSS sg13_lv_nmos w=0.5u l=0.13u
MN4 aqb PULS qb VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP7 qb Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN8 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN9 ks aq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 aq VSS 1e-17
C1 Q aq 2e-18
C2 Q VSS 3e-15
.ends tiny
