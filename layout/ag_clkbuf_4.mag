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
rect 89 54 115 174
rect 299 54 325 198
rect 401 54 427 198
rect 503 54 529 198
rect 605 54 631 198
<< pmos >>
rect 89 386 115 612
rect 299 386 325 612
rect 401 386 427 612
rect 503 386 529 612
rect 605 386 631 612
<< ndiff >>
rect 231 176 299 198
rect 21 130 89 174
rect 21 98 35 130
rect 67 98 89 130
rect 21 54 89 98
rect 115 130 183 174
rect 115 98 137 130
rect 169 98 183 130
rect 115 54 183 98
rect 231 144 245 176
rect 277 144 299 176
rect 231 108 299 144
rect 231 76 245 108
rect 277 76 299 108
rect 231 54 299 76
rect 325 179 401 198
rect 325 147 347 179
rect 379 147 401 179
rect 325 111 401 147
rect 325 79 347 111
rect 379 79 401 111
rect 325 54 401 79
rect 427 176 503 198
rect 427 144 449 176
rect 481 144 503 176
rect 427 108 503 144
rect 427 76 449 108
rect 481 76 503 108
rect 427 54 503 76
rect 529 179 605 198
rect 529 147 551 179
rect 583 147 605 179
rect 529 111 605 147
rect 529 79 551 111
rect 583 79 605 111
rect 529 54 605 79
rect 631 176 699 198
rect 631 144 653 176
rect 685 144 699 176
rect 631 108 699 144
rect 631 76 653 108
rect 685 76 699 108
rect 631 54 699 76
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
rect 115 589 183 612
rect 115 557 137 589
rect 169 557 183 589
rect 115 521 183 557
rect 115 489 137 521
rect 169 489 183 521
rect 115 453 183 489
rect 115 421 137 453
rect 169 421 183 453
rect 115 386 183 421
rect 231 589 299 612
rect 231 557 245 589
rect 277 557 299 589
rect 231 521 299 557
rect 231 489 245 521
rect 277 489 299 521
rect 231 453 299 489
rect 231 421 245 453
rect 277 421 299 453
rect 231 386 299 421
rect 325 589 401 612
rect 325 557 347 589
rect 379 557 401 589
rect 325 521 401 557
rect 325 489 347 521
rect 379 489 401 521
rect 325 453 401 489
rect 325 421 347 453
rect 379 421 401 453
rect 325 386 401 421
rect 427 589 503 612
rect 427 557 449 589
rect 481 557 503 589
rect 427 521 503 557
rect 427 489 449 521
rect 481 489 503 521
rect 427 453 503 489
rect 427 421 449 453
rect 481 421 503 453
rect 427 386 503 421
rect 529 589 605 612
rect 529 557 551 589
rect 583 557 605 589
rect 529 521 605 557
rect 529 489 551 521
rect 583 489 605 521
rect 529 453 605 489
rect 529 421 551 453
rect 583 421 605 453
rect 529 386 605 421
rect 631 589 699 612
rect 631 557 653 589
rect 685 557 699 589
rect 631 521 699 557
rect 631 489 653 521
rect 685 489 699 521
rect 631 453 699 489
rect 631 421 653 453
rect 685 421 699 453
rect 631 386 699 421
<< ndiffc >>
rect 35 98 67 130
rect 137 98 169 130
rect 245 144 277 176
rect 245 76 277 108
rect 347 147 379 179
rect 347 79 379 111
rect 449 144 481 176
rect 449 76 481 108
rect 551 147 583 179
rect 551 79 583 111
rect 653 144 685 176
rect 653 76 685 108
<< pdiffc >>
rect 35 557 67 589
rect 35 489 67 521
rect 35 421 67 453
rect 137 557 169 589
rect 137 489 169 521
rect 137 421 169 453
rect 245 557 277 589
rect 245 489 277 521
rect 245 421 277 453
rect 347 557 379 589
rect 347 489 379 521
rect 347 421 379 453
rect 449 557 481 589
rect 449 489 481 521
rect 449 421 481 453
rect 551 557 583 589
rect 551 489 583 521
rect 551 421 583 453
rect 653 557 685 589
rect 653 489 685 521
rect 653 421 685 453
<< poly >>
rect 89 612 115 648
rect 299 612 325 648
rect 401 612 427 648
rect 503 612 529 648
rect 605 612 631 648
rect 89 366 115 386
rect 299 366 325 386
rect 401 366 427 386
rect 503 366 529 386
rect 605 366 631 386
rect 21 352 115 366
rect 21 320 35 352
rect 67 320 115 352
rect 21 306 115 320
rect 176 352 631 366
rect 176 320 190 352
rect 222 320 631 352
rect 176 306 631 320
rect 89 174 115 306
rect 299 198 325 306
rect 401 198 427 306
rect 503 198 529 306
rect 605 198 631 306
rect 89 18 115 54
rect 299 18 325 54
rect 401 18 427 54
rect 503 18 529 54
rect 605 18 631 54
<< polycont >>
rect 35 320 67 352
rect 190 320 222 352
<< metal1 >>
rect 0 644 768 700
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
rect 137 352 169 421
rect 245 589 277 644
rect 245 521 277 557
rect 245 453 277 489
rect 245 411 277 421
rect 347 589 379 599
rect 347 521 379 557
rect 347 453 379 489
rect 347 358 379 421
rect 449 589 481 644
rect 449 521 481 557
rect 449 453 481 489
rect 449 411 481 421
rect 551 589 583 599
rect 551 521 583 557
rect 551 453 583 489
rect 551 358 583 421
rect 653 589 685 644
rect 653 521 685 557
rect 653 453 685 489
rect 653 411 685 421
rect 137 320 190 352
rect 222 320 232 352
rect 35 130 67 140
rect 35 28 67 98
rect 137 130 169 320
rect 347 314 583 358
rect 137 88 169 98
rect 245 176 277 186
rect 245 108 277 144
rect 245 28 277 76
rect 347 179 379 314
rect 347 111 379 147
rect 347 69 379 79
rect 449 176 481 186
rect 449 108 481 144
rect 449 28 481 76
rect 551 179 583 314
rect 551 111 583 147
rect 551 69 583 79
rect 653 176 685 186
rect 653 108 685 144
rect 653 28 685 76
rect 0 -28 768 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 347 314 583 358 0 X
port 2 nsew signal output
rlabel metal1 0 644 768 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 768 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 672
string generator layout/draw/ag_clkbuf_4.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 784 672
<< end >>
