magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 2240 2740
rect -2000 -2028 2192 -1676
<< nwell >>
rect -48 324 240 740
<< psubdiff >>
rect 37 83 155 136
rect 37 51 80 83
rect 112 51 155 83
rect 37 37 155 51
<< nsubdiff >>
rect 22 634 170 651
rect 22 602 46 634
rect 78 602 114 634
rect 146 602 170 634
rect 22 510 170 602
<< psubdiffcont >>
rect 80 51 112 83
<< nsubdiffcont >>
rect 46 602 78 634
rect 114 602 146 634
<< metal1 >>
rect 0 644 192 700
rect 36 634 156 644
rect 36 602 46 634
rect 78 602 114 634
rect 146 602 156 634
rect 36 592 156 602
rect 41 83 151 93
rect 41 51 80 83
rect 112 51 151 83
rect 41 28 151 51
rect 0 -28 192 28
<< labels >>
rlabel metal1 0 644 192 700 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -28 192 28 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 672
string generator layout/draw/ag_tap.tcl
string LEFclass CORE WELLTAP
string LEFsite ag_site
string LEFsymmetry X Y
<< end >>
