magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 4352 2740
rect -2000 -2028 4304 -1676
<< nwell >>
rect -48 324 2352 740
<< nmos >>
rect 89 54 115 134
rect 293 54 319 154
rect 355 54 381 154
rect 457 54 483 154
rect 519 54 545 154
rect 723 54 749 154
rect 785 54 811 154
rect 989 54 1015 134
rect 1253 54 1279 214
rect 1359 54 1385 214
rect 1465 54 1491 214
rect 1571 54 1597 214
rect 1777 54 1803 214
rect 2000 54 2026 174
rect 2102 54 2128 174
<< pmos >>
rect 89 492 115 612
rect 312 512 362 612
rect 476 512 526 612
rect 742 512 792 612
rect 989 492 1015 612
rect 1253 412 1279 612
rect 1359 412 1385 612
rect 1465 412 1491 612
rect 1571 412 1597 612
rect 1777 386 1803 612
rect 2000 386 2026 612
rect 2102 386 2128 612
<< ndiff >>
rect 21 110 89 134
rect 21 78 35 110
rect 67 78 89 110
rect 21 54 89 78
rect 115 110 183 134
rect 115 78 137 110
rect 169 78 183 110
rect 115 54 183 78
rect 225 120 293 154
rect 225 88 239 120
rect 271 88 293 120
rect 225 54 293 88
rect 319 54 355 154
rect 381 120 457 154
rect 381 88 403 120
rect 435 88 457 120
rect 381 54 457 88
rect 483 54 519 154
rect 545 120 613 154
rect 545 88 567 120
rect 599 88 613 120
rect 545 54 613 88
rect 655 120 723 154
rect 655 88 669 120
rect 701 88 723 120
rect 655 54 723 88
rect 749 54 785 154
rect 811 120 879 154
rect 811 88 833 120
rect 865 88 879 120
rect 811 54 879 88
rect 921 110 989 134
rect 921 78 935 110
rect 967 78 989 110
rect 921 54 989 78
rect 1015 110 1083 134
rect 1015 78 1037 110
rect 1069 78 1083 110
rect 1015 54 1083 78
rect 1183 184 1253 214
rect 1183 152 1197 184
rect 1229 152 1253 184
rect 1183 116 1253 152
rect 1183 84 1197 116
rect 1229 84 1253 116
rect 1183 54 1253 84
rect 1279 54 1359 214
rect 1385 100 1465 214
rect 1385 68 1409 100
rect 1441 68 1465 100
rect 1385 54 1465 68
rect 1491 54 1571 214
rect 1597 184 1667 214
rect 1597 152 1621 184
rect 1653 152 1667 184
rect 1597 116 1667 152
rect 1597 84 1621 116
rect 1653 84 1667 116
rect 1597 54 1667 84
rect 1709 184 1777 214
rect 1709 152 1723 184
rect 1755 152 1777 184
rect 1709 116 1777 152
rect 1709 84 1723 116
rect 1755 84 1777 116
rect 1709 54 1777 84
rect 1803 184 1871 214
rect 1803 152 1825 184
rect 1857 152 1871 184
rect 1803 116 1871 152
rect 1803 84 1825 116
rect 1857 84 1871 116
rect 1803 54 1871 84
rect 1932 130 2000 174
rect 1932 98 1946 130
rect 1978 98 2000 130
rect 1932 54 2000 98
rect 2026 130 2102 174
rect 2026 98 2048 130
rect 2080 98 2102 130
rect 2026 54 2102 98
rect 2128 130 2196 174
rect 2128 98 2150 130
rect 2182 98 2196 130
rect 2128 54 2196 98
<< pdiff >>
rect 21 568 89 612
rect 21 536 35 568
rect 67 536 89 568
rect 21 492 89 536
rect 115 568 183 612
rect 115 536 137 568
rect 169 536 183 568
rect 115 492 183 536
rect 225 578 312 612
rect 225 546 239 578
rect 271 546 312 578
rect 225 512 312 546
rect 362 578 476 612
rect 362 546 403 578
rect 435 546 476 578
rect 362 512 476 546
rect 526 578 613 612
rect 526 546 567 578
rect 599 546 613 578
rect 526 512 613 546
rect 655 578 742 612
rect 655 546 669 578
rect 701 546 742 578
rect 655 512 742 546
rect 792 578 879 612
rect 792 546 833 578
rect 865 546 879 578
rect 792 512 879 546
rect 921 568 989 612
rect 921 536 935 568
rect 967 536 989 568
rect 921 492 989 536
rect 1015 568 1083 612
rect 1015 536 1037 568
rect 1069 536 1083 568
rect 1015 492 1083 536
rect 1183 581 1253 612
rect 1183 549 1197 581
rect 1229 549 1253 581
rect 1183 513 1253 549
rect 1183 481 1197 513
rect 1229 481 1253 513
rect 1183 412 1253 481
rect 1279 581 1359 612
rect 1279 549 1303 581
rect 1335 549 1359 581
rect 1279 412 1359 549
rect 1385 581 1465 612
rect 1385 549 1409 581
rect 1441 549 1465 581
rect 1385 513 1465 549
rect 1385 481 1409 513
rect 1441 481 1465 513
rect 1385 412 1465 481
rect 1491 526 1571 612
rect 1491 494 1515 526
rect 1547 494 1571 526
rect 1491 458 1571 494
rect 1491 426 1515 458
rect 1547 426 1571 458
rect 1491 412 1571 426
rect 1597 581 1667 612
rect 1597 549 1621 581
rect 1653 549 1667 581
rect 1597 513 1667 549
rect 1597 481 1621 513
rect 1653 481 1667 513
rect 1597 412 1667 481
rect 1709 583 1777 612
rect 1709 551 1723 583
rect 1755 551 1777 583
rect 1709 515 1777 551
rect 1709 483 1723 515
rect 1755 483 1777 515
rect 1709 447 1777 483
rect 1709 415 1723 447
rect 1755 415 1777 447
rect 1709 386 1777 415
rect 1803 583 1871 612
rect 1803 551 1825 583
rect 1857 551 1871 583
rect 1803 515 1871 551
rect 1803 483 1825 515
rect 1857 483 1871 515
rect 1803 447 1871 483
rect 1803 415 1825 447
rect 1857 415 1871 447
rect 1803 386 1871 415
rect 1932 583 2000 612
rect 1932 551 1946 583
rect 1978 551 2000 583
rect 1932 515 2000 551
rect 1932 483 1946 515
rect 1978 483 2000 515
rect 1932 447 2000 483
rect 1932 415 1946 447
rect 1978 415 2000 447
rect 1932 386 2000 415
rect 2026 583 2102 612
rect 2026 551 2048 583
rect 2080 551 2102 583
rect 2026 515 2102 551
rect 2026 483 2048 515
rect 2080 483 2102 515
rect 2026 447 2102 483
rect 2026 415 2048 447
rect 2080 415 2102 447
rect 2026 386 2102 415
rect 2128 583 2196 612
rect 2128 551 2150 583
rect 2182 551 2196 583
rect 2128 515 2196 551
rect 2128 483 2150 515
rect 2182 483 2196 515
rect 2128 447 2196 483
rect 2128 415 2150 447
rect 2182 415 2196 447
rect 2128 386 2196 415
<< ndiffc >>
rect 35 78 67 110
rect 137 78 169 110
rect 239 88 271 120
rect 403 88 435 120
rect 567 88 599 120
rect 669 88 701 120
rect 833 88 865 120
rect 935 78 967 110
rect 1037 78 1069 110
rect 1197 152 1229 184
rect 1197 84 1229 116
rect 1409 68 1441 100
rect 1621 152 1653 184
rect 1621 84 1653 116
rect 1723 152 1755 184
rect 1723 84 1755 116
rect 1825 152 1857 184
rect 1825 84 1857 116
rect 1946 98 1978 130
rect 2048 98 2080 130
rect 2150 98 2182 130
<< pdiffc >>
rect 35 536 67 568
rect 137 536 169 568
rect 239 546 271 578
rect 403 546 435 578
rect 567 546 599 578
rect 669 546 701 578
rect 833 546 865 578
rect 935 536 967 568
rect 1037 536 1069 568
rect 1197 549 1229 581
rect 1197 481 1229 513
rect 1303 549 1335 581
rect 1409 549 1441 581
rect 1409 481 1441 513
rect 1515 494 1547 526
rect 1515 426 1547 458
rect 1621 549 1653 581
rect 1621 481 1653 513
rect 1723 551 1755 583
rect 1723 483 1755 515
rect 1723 415 1755 447
rect 1825 551 1857 583
rect 1825 483 1857 515
rect 1825 415 1857 447
rect 1946 551 1978 583
rect 1946 483 1978 515
rect 1946 415 1978 447
rect 2048 551 2080 583
rect 2048 483 2080 515
rect 2048 415 2080 447
rect 2150 551 2182 583
rect 2150 483 2182 515
rect 2150 415 2182 447
<< poly >>
rect 89 612 115 648
rect 312 612 362 648
rect 476 612 526 648
rect 742 612 792 648
rect 989 612 1015 648
rect 1253 612 1279 648
rect 1359 612 1385 648
rect 1465 612 1491 648
rect 1571 612 1597 648
rect 1777 612 1803 648
rect 2000 612 2026 648
rect 2102 612 2128 648
rect 89 366 115 492
rect 312 432 362 512
rect 476 432 526 512
rect 742 432 792 512
rect 1101 568 1161 582
rect 1101 536 1115 568
rect 1147 536 1161 568
rect 989 432 1015 492
rect 293 366 381 432
rect 21 352 381 366
rect 21 320 35 352
rect 67 350 381 352
rect 67 320 321 350
rect 21 318 321 320
rect 353 318 381 350
rect 21 306 381 318
rect 89 134 115 306
rect 293 168 381 306
rect 293 154 319 168
rect 355 154 381 168
rect 457 418 545 432
rect 457 386 485 418
rect 517 386 545 418
rect 457 214 545 386
rect 457 182 485 214
rect 517 182 545 214
rect 457 168 545 182
rect 457 154 483 168
rect 519 154 545 168
rect 723 418 811 432
rect 723 386 751 418
rect 783 386 811 418
rect 723 214 811 386
rect 972 418 1032 432
rect 972 386 986 418
rect 1018 386 1032 418
rect 972 372 1032 386
rect 989 228 1015 372
rect 1101 300 1161 536
rect 1253 300 1279 412
rect 1359 364 1385 412
rect 1342 350 1402 364
rect 1342 318 1356 350
rect 1388 318 1402 350
rect 1342 304 1402 318
rect 1101 240 1279 300
rect 723 182 751 214
rect 783 182 811 214
rect 723 168 811 182
rect 972 214 1032 228
rect 972 182 986 214
rect 1018 182 1032 214
rect 972 168 1032 182
rect 723 154 749 168
rect 785 154 811 168
rect 989 134 1015 168
rect 1101 110 1161 240
rect 1253 214 1279 240
rect 1359 214 1385 304
rect 1465 296 1491 412
rect 1571 364 1597 412
rect 1554 350 1614 364
rect 1554 318 1568 350
rect 1600 318 1614 350
rect 1777 330 1803 386
rect 2000 330 2026 386
rect 2102 330 2128 386
rect 1554 304 1614 318
rect 1709 316 1803 330
rect 1448 282 1508 296
rect 1448 250 1462 282
rect 1494 250 1508 282
rect 1448 236 1508 250
rect 1465 214 1491 236
rect 1571 214 1597 304
rect 1709 284 1723 316
rect 1755 284 1803 316
rect 1709 270 1803 284
rect 1932 316 2128 330
rect 1932 284 1946 316
rect 1978 284 2128 316
rect 1932 270 2128 284
rect 1777 214 1803 270
rect 1101 78 1115 110
rect 1147 78 1161 110
rect 1101 64 1161 78
rect 2000 174 2026 270
rect 2102 174 2128 270
rect 89 18 115 54
rect 293 18 319 54
rect 355 18 381 54
rect 457 18 483 54
rect 519 18 545 54
rect 723 18 749 54
rect 785 18 811 54
rect 989 18 1015 54
rect 1253 18 1279 54
rect 1359 18 1385 54
rect 1465 18 1491 54
rect 1571 18 1597 54
rect 1777 18 1803 54
rect 2000 18 2026 54
rect 2102 18 2128 54
<< polycont >>
rect 1115 536 1147 568
rect 35 320 67 352
rect 321 318 353 350
rect 485 386 517 418
rect 485 182 517 214
rect 751 386 783 418
rect 986 386 1018 418
rect 1356 318 1388 350
rect 751 182 783 214
rect 986 182 1018 214
rect 1568 318 1600 350
rect 1462 250 1494 282
rect 1723 284 1755 316
rect 1946 284 1978 316
rect 1115 78 1147 110
<< metal1 >>
rect 0 644 2304 700
rect 35 568 67 644
rect 239 578 271 588
rect 35 526 67 536
rect 137 568 169 578
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 137 282 169 536
rect 239 418 271 546
rect 403 578 435 644
rect 403 536 435 546
rect 567 578 599 588
rect 567 418 599 546
rect 669 578 701 644
rect 669 536 701 546
rect 833 578 865 588
rect 833 418 865 546
rect 935 568 967 644
rect 1197 581 1229 608
rect 1027 536 1037 568
rect 1069 536 1115 568
rect 1147 536 1157 568
rect 935 526 967 536
rect 1197 513 1229 549
rect 1303 581 1335 644
rect 1303 539 1335 549
rect 1409 581 1653 608
rect 1441 572 1621 581
rect 1409 513 1441 549
rect 1229 481 1409 486
rect 1197 454 1441 481
rect 1515 526 1547 536
rect 1515 458 1547 494
rect 1621 513 1653 549
rect 1621 454 1653 481
rect 1723 583 1755 644
rect 1723 515 1755 551
rect 1515 418 1547 426
rect 1723 447 1755 483
rect 239 386 485 418
rect 517 386 527 418
rect 567 386 751 418
rect 783 386 793 418
rect 833 386 986 418
rect 1018 386 1466 418
rect 1515 386 1683 418
rect 1723 405 1755 415
rect 1825 583 1857 593
rect 1825 515 1857 551
rect 1825 447 1857 483
rect 1434 350 1466 386
rect 311 318 321 350
rect 353 318 1356 350
rect 1388 318 1398 350
rect 1434 318 1568 350
rect 1600 318 1610 350
rect 1651 316 1683 386
rect 1825 316 1857 415
rect 1946 583 1978 644
rect 1946 515 1978 551
rect 1946 447 1978 483
rect 1946 405 1978 415
rect 2040 583 2088 593
rect 2040 551 2048 583
rect 2080 551 2088 583
rect 2040 515 2088 551
rect 2040 483 2048 515
rect 2080 483 2088 515
rect 2040 447 2088 483
rect 2040 415 2048 447
rect 2080 415 2088 447
rect 1651 284 1723 316
rect 1755 284 1765 316
rect 1825 284 1946 316
rect 1978 284 1988 316
rect 137 250 1462 282
rect 1494 250 1504 282
rect 35 110 67 120
rect 35 28 67 78
rect 137 110 169 250
rect 239 182 485 214
rect 517 182 527 214
rect 567 182 751 214
rect 783 182 793 214
rect 833 182 986 214
rect 1018 182 1028 214
rect 1651 206 1683 284
rect 1197 184 1683 206
rect 239 120 271 182
rect 239 78 271 88
rect 403 120 435 130
rect 137 68 169 78
rect 403 28 435 88
rect 567 120 599 182
rect 567 78 599 88
rect 669 120 701 130
rect 669 28 701 88
rect 833 120 865 182
rect 1229 174 1621 184
rect 833 78 865 88
rect 935 110 967 120
rect 1197 116 1229 152
rect 1027 78 1037 110
rect 1069 78 1115 110
rect 1147 78 1157 110
rect 1653 174 1683 184
rect 1723 184 1755 194
rect 1621 116 1653 152
rect 935 28 967 78
rect 1197 74 1229 84
rect 1409 100 1441 110
rect 1621 74 1653 84
rect 1723 116 1755 152
rect 1409 28 1441 68
rect 1723 28 1755 84
rect 1825 184 1857 284
rect 1825 116 1857 152
rect 1825 74 1857 84
rect 1946 130 1978 140
rect 1946 28 1978 98
rect 2040 130 2088 415
rect 2150 583 2182 644
rect 2150 515 2182 551
rect 2150 447 2182 483
rect 2150 405 2182 415
rect 2040 98 2048 130
rect 2080 98 2088 130
rect 2040 88 2088 98
rect 2150 130 2182 140
rect 2150 28 2182 98
rect 0 -28 2304 28
<< labels >>
rlabel metal1 26 222 70 366 0 CLK
port 1 nsew signal input
rlabel metal1 2040 88 2088 593 0 PULS
port 2 nsew signal output
rlabel metal1 0 644 2304 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 2304 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2304 672
string generator layout/draw/ag_dpg.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 2320 672
<< end >>
