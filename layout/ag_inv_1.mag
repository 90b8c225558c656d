magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 2336 2740
rect -2000 -2028 2288 -1676
<< nwell >>
rect -48 324 336 740
<< nmos >>
rect 89 54 115 202
<< pmos >>
rect 89 388 115 612
<< ndiff >>
rect 21 174 89 202
rect 21 142 35 174
rect 67 142 89 174
rect 21 106 89 142
rect 21 74 35 106
rect 67 74 89 106
rect 21 54 89 74
rect 115 174 183 202
rect 115 142 137 174
rect 169 142 183 174
rect 115 106 183 142
rect 115 74 137 106
rect 169 74 183 106
rect 115 54 183 74
<< pdiff >>
rect 21 598 89 612
rect 21 566 35 598
rect 67 566 89 598
rect 21 530 89 566
rect 21 498 35 530
rect 67 498 89 530
rect 21 462 89 498
rect 21 430 35 462
rect 67 430 89 462
rect 21 388 89 430
rect 115 598 183 612
rect 115 566 137 598
rect 169 566 183 598
rect 115 530 183 566
rect 115 498 137 530
rect 169 498 183 530
rect 115 462 183 498
rect 115 430 137 462
rect 169 430 183 462
rect 115 388 183 430
<< ndiffc >>
rect 35 142 67 174
rect 35 74 67 106
rect 137 142 169 174
rect 137 74 169 106
<< pdiffc >>
rect 35 566 67 598
rect 35 498 67 530
rect 35 430 67 462
rect 137 566 169 598
rect 137 498 169 530
rect 137 430 169 462
<< poly >>
rect 89 612 115 648
rect 89 366 115 388
rect 21 352 115 366
rect 21 320 35 352
rect 67 320 115 352
rect 21 306 115 320
rect 89 202 115 306
rect 89 18 115 54
<< polycont >>
rect 35 320 67 352
<< metal1 >>
rect 0 644 288 700
rect 35 598 67 644
rect 35 530 67 566
rect 35 462 67 498
rect 35 420 67 430
rect 122 598 170 608
rect 122 566 137 598
rect 169 566 170 598
rect 122 530 170 566
rect 122 498 137 530
rect 169 498 170 530
rect 122 462 170 498
rect 122 430 137 462
rect 169 430 170 462
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 35 174 67 184
rect 35 106 67 142
rect 35 28 67 74
rect 122 174 170 430
rect 122 142 137 174
rect 169 142 170 174
rect 122 106 170 142
rect 122 74 137 106
rect 169 74 170 106
rect 122 64 170 74
rect 0 -28 288 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 122 64 170 608 0 Y
port 2 nsew signal output
rlabel metal1 0 644 288 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 288 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 672
string generator layout/draw/ag_inv_1.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 304 672
<< end >>
