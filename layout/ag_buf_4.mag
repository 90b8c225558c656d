magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 2816 2740
rect -2000 -2028 2768 -1676
<< nwell >>
rect -48 324 816 740
<< nmos >>
rect 89 54 115 210
rect 293 54 319 202
rect 395 54 421 202
rect 497 54 523 202
rect 599 54 625 202
<< pmos >>
rect 89 386 115 566
rect 191 386 217 566
rect 293 386 319 612
rect 395 386 421 612
rect 497 386 523 612
rect 599 386 625 612
<< ndiff >>
rect 21 172 89 210
rect 21 140 35 172
rect 67 140 89 172
rect 21 104 89 140
rect 21 72 35 104
rect 67 72 89 104
rect 21 54 89 72
rect 115 185 183 210
rect 115 153 137 185
rect 169 153 183 185
rect 115 117 183 153
rect 115 85 137 117
rect 169 85 183 117
rect 115 54 183 85
rect 225 178 293 202
rect 225 146 239 178
rect 271 146 293 178
rect 225 110 293 146
rect 225 78 239 110
rect 271 78 293 110
rect 225 54 293 78
rect 319 181 395 202
rect 319 149 341 181
rect 373 149 395 181
rect 319 113 395 149
rect 319 81 341 113
rect 373 81 395 113
rect 319 54 395 81
rect 421 178 497 202
rect 421 146 443 178
rect 475 146 497 178
rect 421 110 497 146
rect 421 78 443 110
rect 475 78 497 110
rect 421 54 497 78
rect 523 181 599 202
rect 523 149 545 181
rect 577 149 599 181
rect 523 113 599 149
rect 523 81 545 113
rect 577 81 599 113
rect 523 54 599 81
rect 625 178 693 202
rect 625 146 647 178
rect 679 146 693 178
rect 625 110 693 146
rect 625 78 647 110
rect 679 78 693 110
rect 625 54 693 78
<< pdiff >>
rect 239 566 293 612
rect 21 532 89 566
rect 21 500 35 532
rect 67 500 89 532
rect 21 464 89 500
rect 21 432 35 464
rect 67 432 89 464
rect 21 386 89 432
rect 115 532 191 566
rect 115 500 137 532
rect 169 500 191 532
rect 115 464 191 500
rect 115 432 137 464
rect 169 432 191 464
rect 115 386 191 432
rect 217 532 293 566
rect 217 500 239 532
rect 271 500 293 532
rect 217 464 293 500
rect 217 432 239 464
rect 271 432 293 464
rect 217 386 293 432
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
rect 421 589 497 612
rect 421 557 443 589
rect 475 557 497 589
rect 421 521 497 557
rect 421 489 443 521
rect 475 489 497 521
rect 421 453 497 489
rect 421 421 443 453
rect 475 421 497 453
rect 421 386 497 421
rect 523 589 599 612
rect 523 557 545 589
rect 577 557 599 589
rect 523 521 599 557
rect 523 489 545 521
rect 577 489 599 521
rect 523 453 599 489
rect 523 421 545 453
rect 577 421 599 453
rect 523 386 599 421
rect 625 589 693 612
rect 625 557 647 589
rect 679 557 693 589
rect 625 521 693 557
rect 625 489 647 521
rect 679 489 693 521
rect 625 453 693 489
rect 625 421 647 453
rect 679 421 693 453
rect 625 386 693 421
<< ndiffc >>
rect 35 140 67 172
rect 35 72 67 104
rect 137 153 169 185
rect 137 85 169 117
rect 239 146 271 178
rect 239 78 271 110
rect 341 149 373 181
rect 341 81 373 113
rect 443 146 475 178
rect 443 78 475 110
rect 545 149 577 181
rect 545 81 577 113
rect 647 146 679 178
rect 647 78 679 110
<< pdiffc >>
rect 35 500 67 532
rect 35 432 67 464
rect 137 500 169 532
rect 137 432 169 464
rect 239 500 271 532
rect 239 432 271 464
rect 341 557 373 589
rect 341 489 373 521
rect 341 421 373 453
rect 443 557 475 589
rect 443 489 475 521
rect 443 421 475 453
rect 545 557 577 589
rect 545 489 577 521
rect 545 421 577 453
rect 647 557 679 589
rect 647 489 679 521
rect 647 421 679 453
<< poly >>
rect 89 566 115 648
rect 191 566 217 648
rect 293 612 319 648
rect 395 612 421 648
rect 497 612 523 648
rect 599 612 625 648
rect 89 366 115 386
rect 191 366 217 386
rect 293 366 319 386
rect 395 366 421 386
rect 497 366 523 386
rect 599 366 625 386
rect 21 352 217 366
rect 21 320 35 352
rect 67 320 217 352
rect 21 306 217 320
rect 253 352 625 366
rect 253 320 267 352
rect 299 320 625 352
rect 253 306 625 320
rect 89 210 115 306
rect 293 202 319 306
rect 395 202 421 306
rect 497 202 523 306
rect 599 202 625 306
rect 89 18 115 54
rect 293 18 319 54
rect 395 18 421 54
rect 497 18 523 54
rect 599 18 625 54
<< polycont >>
rect 35 320 67 352
rect 267 320 299 352
<< metal1 >>
rect 0 644 768 700
rect 35 532 67 644
rect 35 464 67 500
rect 35 422 67 432
rect 137 532 169 542
rect 137 464 169 500
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 137 362 169 432
rect 239 532 271 644
rect 239 464 271 500
rect 239 422 271 432
rect 341 589 373 599
rect 341 521 373 557
rect 341 453 373 489
rect 137 352 299 362
rect 137 320 267 352
rect 137 310 299 320
rect 341 358 373 421
rect 443 589 475 644
rect 443 521 475 557
rect 443 453 475 489
rect 443 411 475 421
rect 545 589 577 599
rect 545 521 577 557
rect 545 453 577 489
rect 545 358 577 421
rect 647 589 679 644
rect 647 521 679 557
rect 647 453 679 489
rect 647 411 679 421
rect 341 314 577 358
rect 137 185 169 310
rect 35 172 67 182
rect 35 104 67 140
rect 137 117 169 153
rect 137 75 169 85
rect 239 178 271 188
rect 239 110 271 146
rect 35 28 67 72
rect 239 28 271 78
rect 341 181 373 314
rect 341 113 373 149
rect 341 71 373 81
rect 443 178 475 188
rect 443 110 475 146
rect 443 28 475 78
rect 545 181 577 314
rect 545 113 577 149
rect 545 71 577 81
rect 647 178 679 188
rect 647 110 679 146
rect 647 28 679 78
rect 0 -28 768 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 341 314 577 358 0 X
port 2 nsew signal output
rlabel metal1 0 644 768 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 768 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 672
string generator layout/draw/ag_buf_4.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 784 672
<< end >>
