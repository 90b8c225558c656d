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
rect 52 582 140 604
rect 52 550 80 582
rect 112 550 140 582
rect 52 514 140 550
rect 52 482 80 514
rect 112 482 140 514
rect 52 446 140 482
rect 52 414 80 446
rect 112 414 140 446
rect 52 392 140 414
<< psubdiffcont >>
rect 80 51 112 83
<< nsubdiffcont >>
rect 80 550 112 582
rect 80 482 112 514
rect 80 414 112 446
<< metal1 >>
rect 0 644 192 700
rect 70 582 122 644
rect 70 550 80 582
rect 112 550 122 582
rect 70 514 122 550
rect 70 482 80 514
rect 112 482 122 514
rect 70 446 122 482
rect 70 414 80 446
rect 112 414 122 446
rect 70 404 122 414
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
string MASKHINTS_PSD -16 324 208 386 -16 610 208 672 -16 386 46 610 146 386 208 610
<< end >>
