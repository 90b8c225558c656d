magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 2624 2740
rect -2000 -2028 2576 -1676
<< nwell >>
rect -48 324 624 740
<< nmos >>
rect 89 54 115 202
rect 191 54 217 202
rect 293 54 319 202
rect 395 54 421 202
<< pmos >>
rect 89 386 115 612
rect 191 386 217 612
rect 293 386 319 612
rect 395 386 421 612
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
rect 217 174 293 202
rect 217 142 239 174
rect 271 142 293 174
rect 217 106 293 142
rect 217 74 239 106
rect 271 74 293 106
rect 217 54 293 74
rect 319 174 395 202
rect 319 142 341 174
rect 373 142 395 174
rect 319 106 395 142
rect 319 74 341 106
rect 373 74 395 106
rect 319 54 395 74
rect 421 174 489 202
rect 421 142 443 174
rect 475 142 489 174
rect 421 106 489 142
rect 421 74 443 106
rect 475 74 489 106
rect 421 54 489 74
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
rect 217 589 293 612
rect 217 557 239 589
rect 271 557 293 589
rect 217 521 293 557
rect 217 489 239 521
rect 271 489 293 521
rect 217 453 293 489
rect 217 421 239 453
rect 271 421 293 453
rect 217 386 293 421
rect 319 589 395 612
rect 319 557 341 589
rect 373 557 395 589
rect 319 521 395 557
rect 319 489 341 521
rect 373 489 395 521
rect 319 453 395 489
rect 319 421 341 453
rect 373 421 395 453
rect 319 386 395 421
rect 421 589 489 612
rect 421 557 443 589
rect 475 557 489 589
rect 421 521 489 557
rect 421 489 443 521
rect 475 489 489 521
rect 421 453 489 489
rect 421 421 443 453
rect 475 421 489 453
rect 421 386 489 421
<< ndiffc >>
rect 35 142 67 174
rect 35 74 67 106
rect 137 142 169 174
rect 137 74 169 106
rect 239 142 271 174
rect 239 74 271 106
rect 341 142 373 174
rect 341 74 373 106
rect 443 142 475 174
rect 443 74 475 106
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
rect 341 557 373 589
rect 341 489 373 521
rect 341 421 373 453
rect 443 557 475 589
rect 443 489 475 521
rect 443 421 475 453
<< poly >>
rect 89 612 115 648
rect 191 612 217 648
rect 293 612 319 648
rect 395 612 421 648
rect 89 366 115 386
rect 191 366 217 386
rect 293 366 319 386
rect 395 366 421 386
rect 21 352 421 366
rect 21 320 35 352
rect 67 320 421 352
rect 21 306 421 320
rect 89 202 115 306
rect 191 202 217 306
rect 293 202 319 306
rect 395 202 421 306
rect 89 18 115 54
rect 191 18 217 54
rect 293 18 319 54
rect 395 18 421 54
<< polycont >>
rect 35 320 67 352
<< metal1 >>
rect 0 644 576 700
rect 35 589 67 644
rect 35 521 67 557
rect 35 453 67 489
rect 35 411 67 421
rect 137 589 169 599
rect 137 521 169 557
rect 137 453 169 489
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 137 358 169 421
rect 239 589 271 644
rect 239 521 271 557
rect 239 453 271 489
rect 239 411 271 421
rect 341 589 373 599
rect 341 521 373 557
rect 341 453 373 489
rect 341 358 373 421
rect 443 589 475 644
rect 443 521 475 557
rect 443 453 475 489
rect 443 411 475 421
rect 137 314 373 358
rect 35 174 67 184
rect 35 106 67 142
rect 35 28 67 74
rect 137 174 169 314
rect 137 106 169 142
rect 137 64 169 74
rect 239 174 271 184
rect 239 106 271 142
rect 239 28 271 74
rect 341 174 373 314
rect 341 106 373 142
rect 341 64 373 74
rect 443 174 475 184
rect 443 106 475 142
rect 443 28 475 74
rect 0 -28 576 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 137 314 373 358 0 Y
port 2 nsew signal output
rlabel metal1 0 644 576 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 576 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 672
string generator layout/draw/ag_inv_4.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 592 672
<< end >>
