* ------------------------------------------------------------------
* ag_tiehl.cdl : tie cell, HI high and LO low
* ------------------------------------------------------------------
* Every gate hangs on HI or LO, never on a rail. MP0 and MN0 hold the
* outputs, each gated by the other output. That pair alone also rests
* with both off (HI low, LO high), so the diode-connected MP1 and MN1
* lift HI and pull LO past a threshold from any start. In the final
* state MP1 and MN1 have Vds = 0 and add no leakage.
.SUBCKT ag_tiehl HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MP0 HI LO VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN0 LO HI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 HI HI VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 LO LO VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS
