magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 2432 2740
rect -2000 -2028 2384 -1676
<< nwell >>
rect -48 324 432 740
<< nmos >>
rect 89 54 115 174
rect 269 54 295 174
<< pmos >>
rect 89 452 115 612
rect 269 452 295 612
<< ndiff >>
rect 21 130 89 174
rect 21 98 35 130
rect 67 98 89 130
rect 21 54 89 98
rect 115 130 269 174
rect 115 98 215 130
rect 247 98 269 130
rect 115 54 269 98
rect 295 130 363 174
rect 295 98 317 130
rect 349 98 363 130
rect 295 54 363 98
<< pdiff >>
rect 21 582 89 612
rect 21 550 35 582
rect 67 550 89 582
rect 21 514 89 550
rect 21 482 35 514
rect 67 482 89 514
rect 21 452 89 482
rect 115 582 269 612
rect 115 550 137 582
rect 169 550 269 582
rect 115 514 269 550
rect 115 482 137 514
rect 169 482 269 514
rect 115 452 269 482
rect 295 582 363 612
rect 295 550 317 582
rect 349 550 363 582
rect 295 514 363 550
rect 295 482 317 514
rect 349 482 363 514
rect 295 452 363 482
<< ndiffc >>
rect 35 98 67 130
rect 215 98 247 130
rect 317 98 349 130
<< pdiffc >>
rect 35 550 67 582
rect 35 482 67 514
rect 137 550 169 582
rect 137 482 169 514
rect 317 550 349 582
rect 317 482 349 514
<< poly >>
rect 89 612 115 648
rect 269 612 295 648
rect 89 366 115 452
rect 269 366 295 452
rect 89 352 170 366
rect 89 320 124 352
rect 156 320 170 352
rect 89 306 170 320
rect 214 352 295 366
rect 214 320 228 352
rect 260 320 295 352
rect 214 306 295 320
rect 89 174 115 306
rect 269 174 295 306
rect 89 18 115 54
rect 269 18 295 54
<< polycont >>
rect 124 320 156 352
rect 228 320 260 352
<< metal1 >>
rect 0 644 384 700
rect 35 582 67 644
rect 35 514 67 550
rect 35 472 67 482
rect 123 582 169 592
rect 123 550 137 582
rect 123 514 169 550
rect 123 482 137 514
rect 123 352 169 482
rect 317 582 349 644
rect 317 514 349 550
rect 317 472 349 482
rect 123 320 124 352
rect 156 320 169 352
rect 123 306 169 320
rect 215 352 261 366
rect 215 320 228 352
rect 260 320 261 352
rect 35 130 67 140
rect 35 28 67 98
rect 215 130 261 320
rect 247 98 261 130
rect 215 88 261 98
rect 317 130 349 140
rect 317 28 349 98
rect 0 -28 384 28
<< labels >>
rlabel metal1 123 306 169 592 0 HI
port 1 nsew signal output
rlabel metal1 215 88 261 366 0 LO
port 2 nsew signal output
rlabel metal1 0 644 384 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 384 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 672
string generator layout/draw/ag_tiehl.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 400 672
<< end >>
