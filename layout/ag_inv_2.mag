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
rect 89 54 115 202
rect 191 54 217 202
<< pmos >>
rect 89 386 115 612
rect 191 386 217 612
<< ndiff >>
rect 21 174 89 202
rect 21 142 35 174
rect 67 142 89 174
rect 21 106 89 142
rect 21 74 35 106
rect 67 74 89 106
rect 21 54 89 74
rect 115 174 191 202
rect 115 142 137 174
rect 169 142 191 174
rect 115 106 191 142
rect 115 74 137 106
rect 169 74 191 106
rect 115 54 191 74
rect 217 174 285 202
rect 217 142 239 174
rect 271 142 285 174
rect 217 106 285 142
rect 217 74 239 106
rect 271 74 285 106
rect 217 54 285 74
<< pdiff >>
rect 21 589 89 612
rect 21 557 35 589
rect 67 557 89 589
rect 21 521 89 557
rect 21 489 35 521
rect 67 489 89 521
rect 21 453 89 489
rect 21 421 35 453
rect 67 421 89 453
rect 21 386 89 421
rect 115 589 191 612
rect 115 557 137 589
rect 169 557 191 589
rect 115 521 191 557
rect 115 489 137 521
rect 169 489 191 521
rect 115 453 191 489
rect 115 421 137 453
rect 169 421 191 453
rect 115 386 191 421
rect 217 589 285 612
rect 217 557 239 589
rect 271 557 285 589
rect 217 521 285 557
rect 217 489 239 521
rect 271 489 285 521
rect 217 453 285 489
rect 217 421 239 453
rect 271 421 285 453
rect 217 386 285 421
<< ndiffc >>
rect 35 142 67 174
rect 35 74 67 106
rect 137 142 169 174
rect 137 74 169 106
rect 239 142 271 174
rect 239 74 271 106
<< pdiffc >>
rect 35 557 67 589
rect 35 489 67 521
rect 35 421 67 453
rect 137 557 169 589
rect 137 489 169 521
rect 137 421 169 453
rect 239 557 271 589
rect 239 489 271 521
rect 239 421 271 453
<< poly >>
rect 89 612 115 648
rect 191 612 217 648
rect 89 366 115 386
rect 191 366 217 386
rect 21 352 217 366
rect 21 320 35 352
rect 67 320 217 352
rect 21 306 217 320
rect 89 202 115 306
rect 191 202 217 306
rect 89 18 115 54
rect 191 18 217 54
<< polycont >>
rect 35 320 67 352
<< metal1 >>
rect 0 644 384 700
rect 35 589 67 644
rect 35 521 67 557
rect 35 453 67 489
rect 35 411 67 421
rect 122 589 170 608
rect 122 557 137 589
rect 169 557 170 589
rect 122 521 170 557
rect 122 489 137 521
rect 169 489 170 521
rect 122 453 170 489
rect 122 421 137 453
rect 169 421 170 453
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 35 174 67 184
rect 35 106 67 142
rect 35 28 67 74
rect 122 174 170 421
rect 239 589 271 644
rect 239 521 271 557
rect 239 453 271 489
rect 239 411 271 421
rect 122 142 137 174
rect 169 142 170 174
rect 122 106 170 142
rect 122 74 137 106
rect 169 74 170 106
rect 122 64 170 74
rect 239 174 271 184
rect 239 106 271 142
rect 239 28 271 74
rect 0 -28 384 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 122 64 170 608 0 Y
port 2 nsew signal output
rlabel metal1 0 644 384 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 384 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 672
string generator layout/draw/ag_inv_2.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 400 672
<< end >>
