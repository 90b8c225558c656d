magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1024 -838 1072 1370
rect -1000 -1014 1048 -838
<< nwell >>
rect -24 162 72 370
<< metal1 >>
rect 0 322 48 350
rect 0 -14 48 14
<< labels >>
rlabel metal1 0 322 48 350 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -14 48 14 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 336
string generator layout/draw/ag_fill.tcl
string LEFclass CORE SPACER
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -8 162 56 336
<< end >>
