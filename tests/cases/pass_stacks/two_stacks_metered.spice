* two_stacks.spice : a latch with a pass stack into each node, the Q
* stack written over a continuation line and its middle node carrying
* capacitors, the QB stack's middle node none
.subckt tiny D PULS Q VDD VSS
MN0 db D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MP0 db D VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 aq PULS meter_Q_data VSS sg13_lv_nmos w=0.5u l=0.13u
Vmeter_Q_data D meter_Q_data 0
X2 meter_Q_latch PULS aq VSS sg13_lv_nmos w=0.5u l=0.13u
Vmeter_Q_latch Q meter_Q_latch 0
MN3 meter_QB_data PULS aqb VSS sg13_lv_nmos w=0.5u l=0.13u
Vmeter_QB_data db meter_QB_data 0
MN4 aqb PULS meter_QB_latch VSS sg13_lv_nmos w=0.5u l=0.13u
Vmeter_QB_latch qb meter_QB_latch 0
MP5 Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP7 qb Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN8 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 aq VSS 1e-17
C1 Q aq 2e-18
C2 Q VSS 3e-15
.ends tiny
