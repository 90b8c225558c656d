* ------------------------------------------------------------------
* ag_ndetsaff.cdl : NEWDET-SAFF pulsed latch on PULS
* ------------------------------------------------------------------
* Each PULS pass path is a stack of two, so that with PULS low and D
* changed after a capture the supply drop is split over two off
* devices. The cross-coupled latch pMOS and the keepers are weak, since
* every write through a pass stack must overpower them. The precharge
* pMOS MP3 and MP4 are off the D to Q path and take L = 0.20 um.
* The Q pin is driven from QB through an inverter, so that the pin load
* stays off the latch nodes.
.SUBCKT ag_ndetsaff D PULS Q VDD VSS
*.PININFO D:I PULS:I Q:O VDD:B VSS:B

* D pin on gates only. MN1 sinks the 0 that the RB and QI stacks
* write in a 1 to 0 capture, so it is wider than MN0.
MN0  DB   D    VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0  DB   D    VDD  VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1  DI   DB   VSS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP1  DI   DB   VDD  VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1

* conditional precharge, SB while D is low, RB while D is high
MP2  PC   PULS VDD  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP3  SB   DI   PC   VDD sg13_lv_pmos w=0.60u l=0.20u ng=1 m=1
MP4  RB   DB   PC   VDD sg13_lv_pmos w=0.60u l=0.20u ng=1 m=1

* PULS pass devices, each a stack of two, DI to RB and QI, DB to SB and QB
MN2  AR   PULS DI   VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN3  RB   PULS AR   VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN4  AQ   PULS DI   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5  QI   PULS AQ   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN6  AS   PULS DB   VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN7  SB   PULS AS   VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN8  AQB  PULS DB   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN9  QB   PULS AQB  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1

* latch, QI = !(SB & QB) and QB = !(RB & QI)
MP5  QI   SB   VDD  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP6  QI   QB   VDD  VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MN10 NQ   SB   VSS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN11 QI   QB   NQ   VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP7  QB   RB   VDD  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP8  QB   QI   VDD  VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MN12 NQB  RB   VSS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN13 QB   QI   NQB  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1

* keepers, SB = !QI while D is high and RB = !QB while D is low
MP9  SB   QI   VDD  VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
MN14 KS   DI   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN15 SB   QI   KS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP10 RB   QB   VDD  VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
MN16 KR   DB   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN17 RB   QB   KR   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter, Q = !QB
MN18 Q    QB   VSS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP11 Q    QB   VDD  VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
