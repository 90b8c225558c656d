* ------------------------------------------------------------------
* ag_dpg.cdl : dual pulse generator, PULS high after each CLK edge
* ------------------------------------------------------------------
* The three chain stages use stacked nMOS at minimum L and single pMOS
* at L = 0.25 um, since a longer L cuts pMOS off current but raises
* the lv nMOS off current.
.SUBCKT ag_dpg CLK PULS VDD VSS
*.PININFO CLK:I PULS:O VDD:B VSS:B

* clock complement
MN0  CLKB CLK   VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP0  CLKB CLK   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* delay chain
MN1  S1   CLK   VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2  N1   CLK   S1  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1  N1   CLK   VDD VDD sg13_lv_pmos w=0.50u l=0.25u ng=1 m=1
MN3  S2   N1    VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4  N2   N1    S2  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2  N2   N1    VDD VDD sg13_lv_pmos w=0.50u l=0.25u ng=1 m=1
MN5  S3   N2    VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN6  CLKD N2    S3  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP3  CLKD N2    VDD VDD sg13_lv_pmos w=0.50u l=0.25u ng=1 m=1

* delayed complement
MN7  CLKDB CLKD VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP7  CLKDB CLKD VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* X = !(CLK & CLKDB | CLKB & CLKD), high while CLK equals CLKD
MN8  A1   CLK   VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN9  X    CLKDB A1  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN10 A2   CLKB  VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN11 X    CLKD  A2  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP8  AP   CLK   VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP9  AP   CLKDB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP10 X    CLKB  AP  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP11 X    CLKD  AP  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* output buffer and driver
MN12 XB   X     VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP12 XB   X     VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MN13 PULS XB    VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN14 PULS XB    VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP13 PULS XB    VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP14 PULS XB    VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
