magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 5216 2740
rect -2000 -2028 5168 -1676
<< nwell >>
rect -48 324 3216 740
<< nmos >>
rect 89 54 115 174
rect 299 54 325 214
rect 505 54 531 194
rect 567 54 593 194
rect 673 54 699 154
rect 735 54 761 154
rect 943 54 969 194
rect 1005 54 1031 194
rect 1111 54 1137 154
rect 1173 54 1199 154
rect 1416 64 1442 124
rect 1592 64 1618 124
rect 1768 64 1794 124
rect 1944 64 1970 124
rect 2222 54 2248 214
rect 2398 54 2424 214
rect 2676 54 2702 214
rect 2852 54 2878 214
rect 3021 54 3047 214
<< pmos >>
rect 89 452 115 612
rect 299 432 325 612
rect 1005 492 1031 612
rect 1379 552 1479 612
rect 1585 492 1625 612
rect 1761 492 1801 612
rect 1907 552 2007 612
rect 2222 412 2248 612
rect 2381 552 2441 612
rect 2659 552 2719 612
rect 2852 412 2878 612
rect 3021 386 3047 612
<< ndiff >>
rect 231 184 299 214
rect 21 130 89 174
rect 21 98 35 130
rect 67 98 89 130
rect 21 54 89 98
rect 115 130 183 174
rect 115 98 137 130
rect 169 98 183 130
rect 115 54 183 98
rect 231 152 245 184
rect 277 152 299 184
rect 231 116 299 152
rect 231 84 245 116
rect 277 84 299 116
rect 231 54 299 84
rect 325 184 393 214
rect 325 152 347 184
rect 379 152 393 184
rect 325 116 393 152
rect 325 84 347 116
rect 379 84 393 116
rect 325 54 393 84
rect 435 174 505 194
rect 435 142 449 174
rect 481 142 505 174
rect 435 106 505 142
rect 435 74 449 106
rect 481 74 505 106
rect 435 54 505 74
rect 531 54 567 194
rect 593 154 640 194
rect 873 174 943 194
rect 593 120 673 154
rect 593 88 617 120
rect 649 88 673 120
rect 593 54 673 88
rect 699 54 735 154
rect 761 120 831 154
rect 761 88 785 120
rect 817 88 831 120
rect 761 54 831 88
rect 873 142 887 174
rect 919 142 943 174
rect 873 106 943 142
rect 873 74 887 106
rect 919 74 943 106
rect 873 54 943 74
rect 969 54 1005 194
rect 1031 154 1078 194
rect 1031 120 1111 154
rect 1031 88 1055 120
rect 1087 88 1111 120
rect 1031 54 1111 88
rect 1137 54 1173 154
rect 1199 120 1269 154
rect 2117 184 2222 214
rect 2117 152 2131 184
rect 2163 152 2222 184
rect 1199 88 1223 120
rect 1255 88 1269 120
rect 1199 54 1269 88
rect 1311 110 1416 124
rect 1311 78 1325 110
rect 1357 78 1416 110
rect 1311 64 1416 78
rect 1442 64 1592 124
rect 1618 110 1768 124
rect 1618 78 1677 110
rect 1709 78 1768 110
rect 1618 64 1768 78
rect 1794 64 1944 124
rect 1970 110 2075 124
rect 1970 78 2029 110
rect 2061 78 2075 110
rect 1970 64 2075 78
rect 2117 116 2222 152
rect 2117 84 2131 116
rect 2163 84 2222 116
rect 2117 54 2222 84
rect 2248 54 2398 214
rect 2424 184 2529 214
rect 2424 152 2483 184
rect 2515 152 2529 184
rect 2424 116 2529 152
rect 2424 84 2483 116
rect 2515 84 2529 116
rect 2424 54 2529 84
rect 2571 184 2676 214
rect 2571 152 2585 184
rect 2617 152 2676 184
rect 2571 116 2676 152
rect 2571 84 2585 116
rect 2617 84 2676 116
rect 2571 54 2676 84
rect 2702 54 2852 214
rect 2878 184 3021 214
rect 2878 152 2937 184
rect 2969 152 3021 184
rect 2878 116 3021 152
rect 2878 84 2937 116
rect 2969 84 3021 116
rect 2878 54 3021 84
rect 3047 184 3147 214
rect 3047 152 3101 184
rect 3133 152 3147 184
rect 3047 116 3147 152
rect 3047 84 3101 116
rect 3133 84 3147 116
rect 3047 54 3147 84
<< pdiff >>
rect 21 582 89 612
rect 21 550 35 582
rect 67 550 89 582
rect 21 514 89 550
rect 21 482 35 514
rect 67 482 89 514
rect 21 452 89 482
rect 115 582 183 612
rect 115 550 137 582
rect 169 550 183 582
rect 115 514 183 550
rect 115 482 137 514
rect 169 482 183 514
rect 115 452 183 482
rect 231 572 299 612
rect 231 540 245 572
rect 277 540 299 572
rect 231 504 299 540
rect 231 472 245 504
rect 277 472 299 504
rect 231 432 299 472
rect 325 572 393 612
rect 325 540 347 572
rect 379 540 393 572
rect 325 504 393 540
rect 325 472 347 504
rect 379 472 393 504
rect 935 568 1005 612
rect 935 536 949 568
rect 981 536 1005 568
rect 935 492 1005 536
rect 1031 568 1101 612
rect 1031 536 1055 568
rect 1087 536 1101 568
rect 1311 598 1379 612
rect 1311 566 1325 598
rect 1357 566 1379 598
rect 1311 552 1379 566
rect 1479 598 1585 612
rect 1479 566 1501 598
rect 1533 566 1585 598
rect 1479 552 1585 566
rect 1031 492 1101 536
rect 325 432 393 472
rect 1517 492 1585 552
rect 1625 568 1761 612
rect 1625 536 1677 568
rect 1709 536 1761 568
rect 1625 492 1761 536
rect 1801 598 1907 612
rect 1801 566 1853 598
rect 1885 566 1907 598
rect 1801 552 1907 566
rect 2007 598 2075 612
rect 2007 566 2029 598
rect 2061 566 2075 598
rect 2007 552 2075 566
rect 2117 596 2222 612
rect 2117 564 2131 596
rect 2163 564 2222 596
rect 1801 492 1869 552
rect 2117 528 2222 564
rect 2117 496 2131 528
rect 2163 496 2222 528
rect 2117 460 2222 496
rect 2117 428 2131 460
rect 2163 428 2222 460
rect 2117 412 2222 428
rect 2248 598 2381 612
rect 2248 566 2307 598
rect 2339 566 2381 598
rect 2248 552 2381 566
rect 2441 598 2659 612
rect 2441 566 2534 598
rect 2566 566 2659 598
rect 2441 552 2659 566
rect 2719 598 2852 612
rect 2719 566 2761 598
rect 2793 566 2852 598
rect 2719 552 2852 566
rect 2248 412 2323 552
rect 2777 412 2852 552
rect 2878 596 3021 612
rect 2878 564 2937 596
rect 2969 564 3021 596
rect 2878 528 3021 564
rect 2878 496 2937 528
rect 2969 496 3021 528
rect 2878 460 3021 496
rect 2878 428 2937 460
rect 2969 428 3021 460
rect 2878 412 3021 428
rect 2953 386 3021 412
rect 3047 583 3147 612
rect 3047 551 3101 583
rect 3133 551 3147 583
rect 3047 515 3147 551
rect 3047 483 3101 515
rect 3133 483 3147 515
rect 3047 447 3147 483
rect 3047 415 3101 447
rect 3133 415 3147 447
rect 3047 386 3147 415
<< ndiffc >>
rect 35 98 67 130
rect 137 98 169 130
rect 245 152 277 184
rect 245 84 277 116
rect 347 152 379 184
rect 347 84 379 116
rect 449 142 481 174
rect 449 74 481 106
rect 617 88 649 120
rect 785 88 817 120
rect 887 142 919 174
rect 887 74 919 106
rect 1055 88 1087 120
rect 2131 152 2163 184
rect 1223 88 1255 120
rect 1325 78 1357 110
rect 1677 78 1709 110
rect 2029 78 2061 110
rect 2131 84 2163 116
rect 2483 152 2515 184
rect 2483 84 2515 116
rect 2585 152 2617 184
rect 2585 84 2617 116
rect 2937 152 2969 184
rect 2937 84 2969 116
rect 3101 152 3133 184
rect 3101 84 3133 116
<< pdiffc >>
rect 35 550 67 582
rect 35 482 67 514
rect 137 550 169 582
rect 137 482 169 514
rect 245 540 277 572
rect 245 472 277 504
rect 347 540 379 572
rect 347 472 379 504
rect 949 536 981 568
rect 1055 536 1087 568
rect 1325 566 1357 598
rect 1501 566 1533 598
rect 1677 536 1709 568
rect 1853 566 1885 598
rect 2029 566 2061 598
rect 2131 564 2163 596
rect 2131 496 2163 528
rect 2131 428 2163 460
rect 2307 566 2339 598
rect 2534 566 2566 598
rect 2761 566 2793 598
rect 2937 564 2969 596
rect 2937 496 2969 528
rect 2937 428 2969 460
rect 3101 551 3133 583
rect 3101 483 3133 515
rect 3101 415 3133 447
<< poly >>
rect 89 612 115 648
rect 299 612 325 648
rect 1005 612 1031 648
rect 1379 612 1479 648
rect 1585 612 1625 648
rect 1761 612 1801 648
rect 1907 612 2007 648
rect 2222 612 2248 648
rect 2381 612 2441 648
rect 2659 612 2719 648
rect 2852 612 2878 648
rect 3021 612 3047 648
rect 89 366 115 452
rect 299 366 325 432
rect 1005 366 1031 492
rect 21 352 115 366
rect 21 320 35 352
rect 67 320 115 352
rect 21 306 115 320
rect 176 352 325 366
rect 176 320 190 352
rect 222 320 325 352
rect 176 306 325 320
rect 988 352 1048 366
rect 988 320 1002 352
rect 1034 320 1048 352
rect 1379 352 1479 552
rect 1585 366 1625 492
rect 1761 366 1801 492
rect 1379 336 1413 352
rect 988 306 1048 320
rect 1399 320 1413 336
rect 1445 336 1479 352
rect 1575 352 1635 366
rect 1445 320 1459 336
rect 1399 306 1459 320
rect 1575 320 1589 352
rect 1621 320 1635 352
rect 1575 306 1635 320
rect 1751 352 1811 366
rect 1751 320 1765 352
rect 1797 320 1811 352
rect 1907 352 2007 552
rect 2222 366 2248 412
rect 1907 336 1941 352
rect 1751 306 1811 320
rect 1927 320 1941 336
rect 1973 336 2007 352
rect 2205 352 2265 366
rect 1973 320 1987 336
rect 1927 306 1987 320
rect 2205 320 2219 352
rect 2251 320 2265 352
rect 2205 306 2265 320
rect 2381 352 2441 552
rect 2381 320 2395 352
rect 2427 320 2441 352
rect 2381 306 2441 320
rect 2659 352 2719 552
rect 2852 366 2878 412
rect 3021 366 3047 386
rect 2659 320 2673 352
rect 2705 320 2719 352
rect 2659 306 2719 320
rect 2835 352 2895 366
rect 2835 320 2849 352
rect 2881 320 2895 352
rect 2835 306 2895 320
rect 3004 352 3064 366
rect 3004 320 3018 352
rect 3050 320 3064 352
rect 3004 306 3064 320
rect 89 174 115 306
rect 299 214 325 306
rect 1005 266 1031 306
rect 505 230 1199 266
rect 505 194 531 230
rect 567 194 593 230
rect 673 154 699 230
rect 735 154 761 230
rect 943 194 969 230
rect 1005 194 1031 230
rect 1111 154 1137 230
rect 1173 154 1199 230
rect 1416 124 1442 306
rect 1592 124 1618 306
rect 1768 124 1794 306
rect 1944 124 1970 306
rect 2222 214 2248 306
rect 2398 214 2424 306
rect 2676 214 2702 306
rect 2852 214 2878 306
rect 3021 214 3047 306
rect 89 18 115 54
rect 299 18 325 54
rect 505 18 531 54
rect 567 18 593 54
rect 673 18 699 54
rect 735 18 761 54
rect 943 18 969 54
rect 1005 18 1031 54
rect 1111 18 1137 54
rect 1173 18 1199 54
rect 1416 18 1442 64
rect 1592 18 1618 64
rect 1768 18 1794 64
rect 1944 18 1970 64
rect 2222 18 2248 54
rect 2398 18 2424 54
rect 2676 18 2702 54
rect 2852 18 2878 54
rect 3021 18 3047 54
<< polycont >>
rect 35 320 67 352
rect 190 320 222 352
rect 1002 320 1034 352
rect 1413 320 1445 352
rect 1589 320 1621 352
rect 1765 320 1797 352
rect 1941 320 1973 352
rect 2219 320 2251 352
rect 2395 320 2427 352
rect 2673 320 2705 352
rect 2849 320 2881 352
rect 3018 320 3050 352
<< metal1 >>
rect 0 644 3168 700
rect 35 582 67 644
rect 35 514 67 550
rect 35 472 67 482
rect 137 582 169 608
rect 137 514 169 550
rect 26 352 70 366
rect 26 320 35 352
rect 67 320 70 352
rect 26 222 70 320
rect 137 352 169 482
rect 245 572 277 644
rect 245 504 277 540
rect 245 462 277 472
rect 347 572 379 608
rect 772 607 830 608
rect 772 567 781 607
rect 821 567 830 607
rect 772 566 830 567
rect 949 568 981 644
rect 1325 598 1357 644
rect 347 504 379 540
rect 436 524 494 525
rect 436 484 445 524
rect 485 484 494 524
rect 436 483 494 484
rect 137 320 190 352
rect 222 320 232 352
rect 35 130 67 140
rect 137 130 169 320
rect 347 273 379 472
rect 334 272 392 273
rect 334 232 343 272
rect 383 232 392 272
rect 334 231 392 232
rect 35 28 67 98
rect 124 105 137 106
rect 245 184 277 194
rect 245 116 277 152
rect 169 105 182 106
rect 124 65 133 105
rect 173 65 182 105
rect 124 64 182 65
rect 245 28 277 84
rect 347 184 379 231
rect 347 116 379 152
rect 347 64 379 84
rect 449 174 481 483
rect 604 272 662 273
rect 604 232 613 272
rect 653 232 662 272
rect 604 231 662 232
rect 449 106 481 142
rect 617 120 649 231
rect 617 78 649 88
rect 785 120 817 566
rect 949 526 981 536
rect 1055 568 1087 598
rect 1400 607 1458 608
rect 1400 567 1409 607
rect 1449 567 1458 607
rect 1400 566 1458 567
rect 1501 598 1533 608
rect 1853 598 1885 608
rect 1325 556 1357 566
rect 1055 441 1087 536
rect 1042 440 1100 441
rect 1042 400 1051 440
rect 1091 400 1100 440
rect 1042 399 1100 400
rect 883 352 1044 357
rect 883 320 1002 352
rect 1034 320 1044 352
rect 883 315 1044 320
rect 1210 356 1268 357
rect 1210 316 1219 356
rect 1259 316 1268 356
rect 1210 315 1268 316
rect 1413 352 1445 566
rect 874 188 932 189
rect 874 148 883 188
rect 923 148 932 188
rect 874 147 887 148
rect 785 78 817 88
rect 919 147 932 148
rect 887 106 919 142
rect 1055 120 1087 180
rect 449 64 481 74
rect 887 64 919 74
rect 1042 105 1055 106
rect 1223 120 1255 315
rect 1413 310 1445 320
rect 1501 192 1533 566
rect 1677 568 1709 598
rect 1677 441 1709 536
rect 1853 525 1885 566
rect 2029 598 2061 644
rect 2029 556 2061 566
rect 2131 596 2163 644
rect 2294 607 2352 608
rect 2294 567 2303 607
rect 2343 567 2352 607
rect 2294 566 2307 567
rect 2339 566 2352 567
rect 2534 598 2566 644
rect 2660 607 2718 608
rect 2660 567 2669 607
rect 2709 567 2718 607
rect 2660 566 2718 567
rect 2761 598 2793 608
rect 2131 528 2163 564
rect 1840 524 1898 525
rect 1840 484 1849 524
rect 1889 484 1898 524
rect 1840 483 1898 484
rect 1664 440 1722 441
rect 1664 400 1673 440
rect 1713 400 1722 440
rect 1664 399 1722 400
rect 1589 352 1621 362
rect 1589 273 1621 320
rect 1765 352 1797 362
rect 1576 272 1634 273
rect 1576 232 1585 272
rect 1625 232 1634 272
rect 1576 231 1634 232
rect 1325 189 1533 192
rect 1312 188 1533 189
rect 1312 148 1321 188
rect 1361 160 1533 188
rect 1361 148 1370 160
rect 1312 147 1370 148
rect 1087 105 1100 106
rect 1042 65 1051 105
rect 1091 65 1100 105
rect 1223 78 1255 88
rect 1325 110 1357 147
rect 1325 68 1357 78
rect 1677 110 1709 120
rect 1765 106 1797 320
rect 1853 192 1885 483
rect 2131 460 2163 496
rect 2131 416 2163 428
rect 1936 357 1978 382
rect 1928 356 1986 357
rect 1928 316 1937 356
rect 1977 316 1986 356
rect 1928 315 1986 316
rect 2219 352 2251 362
rect 1936 292 1978 315
rect 1853 160 2061 192
rect 2029 110 2061 160
rect 1042 64 1100 65
rect 1677 28 1709 78
rect 1752 105 1810 106
rect 1752 65 1761 105
rect 1801 65 1810 105
rect 1752 64 1810 65
rect 2016 105 2029 106
rect 2131 184 2163 194
rect 2219 189 2251 320
rect 2307 273 2339 566
rect 2534 556 2566 566
rect 2390 357 2432 400
rect 2382 356 2440 357
rect 2382 316 2391 356
rect 2431 316 2440 356
rect 2382 315 2440 316
rect 2673 352 2705 566
rect 2761 357 2793 566
rect 2937 596 2969 644
rect 2937 528 2969 564
rect 2937 460 2969 496
rect 2937 416 2969 428
rect 3099 583 3142 608
rect 3099 551 3101 583
rect 3133 551 3142 583
rect 3099 515 3142 551
rect 3099 483 3101 515
rect 3133 483 3142 515
rect 3099 447 3142 483
rect 3099 415 3101 447
rect 3133 415 3142 447
rect 2390 310 2432 315
rect 2673 310 2705 320
rect 2748 356 2806 357
rect 2748 316 2757 356
rect 2797 316 2806 356
rect 2748 315 2806 316
rect 2849 352 2881 362
rect 3013 357 3055 400
rect 2761 273 2793 315
rect 2307 231 2515 273
rect 2131 116 2163 152
rect 2206 188 2264 189
rect 2206 148 2215 188
rect 2255 148 2264 188
rect 2206 147 2264 148
rect 2483 184 2515 231
rect 2061 105 2074 106
rect 2016 65 2025 105
rect 2065 65 2074 105
rect 2016 64 2074 65
rect 2131 28 2163 84
rect 2483 116 2515 152
rect 2483 74 2515 84
rect 2585 231 2793 273
rect 2585 184 2617 231
rect 2585 116 2617 152
rect 2849 106 2881 320
rect 3005 356 3063 357
rect 3005 316 3014 356
rect 3054 316 3063 356
rect 3005 315 3063 316
rect 3013 310 3055 315
rect 2937 184 2969 194
rect 2937 116 2969 152
rect 2585 74 2617 84
rect 2836 105 2894 106
rect 2836 65 2845 105
rect 2885 65 2894 105
rect 2836 64 2894 65
rect 2937 28 2969 84
rect 3099 184 3142 415
rect 3099 152 3101 184
rect 3133 152 3142 184
rect 3099 116 3142 152
rect 3099 84 3101 116
rect 3133 84 3142 116
rect 3099 64 3142 84
rect 0 -28 3168 28
<< via1 >>
rect 781 567 821 607
rect 445 484 485 524
rect 343 232 383 272
rect 133 98 137 105
rect 137 98 169 105
rect 169 98 173 105
rect 133 65 173 98
rect 613 232 653 272
rect 1409 567 1449 607
rect 1051 400 1091 440
rect 1219 316 1259 356
rect 883 174 923 188
rect 883 148 887 174
rect 887 148 919 174
rect 919 148 923 174
rect 2303 598 2343 607
rect 2303 567 2307 598
rect 2307 567 2339 598
rect 2339 567 2343 598
rect 2669 567 2709 607
rect 1849 484 1889 524
rect 1673 400 1713 440
rect 1585 232 1625 272
rect 1321 148 1361 188
rect 1051 88 1055 105
rect 1055 88 1087 105
rect 1087 88 1091 105
rect 1051 65 1091 88
rect 1937 352 1977 356
rect 1937 320 1941 352
rect 1941 320 1973 352
rect 1973 320 1977 352
rect 1937 316 1977 320
rect 1761 65 1801 105
rect 2391 352 2431 356
rect 2391 320 2395 352
rect 2395 320 2427 352
rect 2427 320 2431 352
rect 2391 316 2431 320
rect 2757 316 2797 356
rect 2215 148 2255 188
rect 2025 78 2029 105
rect 2029 78 2061 105
rect 2061 78 2065 105
rect 2025 65 2065 78
rect 3014 352 3054 356
rect 3014 320 3018 352
rect 3018 320 3050 352
rect 3050 320 3054 352
rect 3014 316 3054 320
rect 2845 65 2885 105
<< metal2 >>
rect 772 567 781 607
rect 821 567 1409 607
rect 1449 567 2303 607
rect 2343 567 2669 607
rect 2709 567 2718 607
rect 436 484 445 524
rect 485 484 1849 524
rect 1889 484 1898 524
rect 1042 400 1051 440
rect 1091 400 1673 440
rect 1713 400 1722 440
rect 1210 316 1219 356
rect 1259 316 1937 356
rect 1977 316 2391 356
rect 2431 316 2757 356
rect 2797 316 3014 356
rect 3054 316 3063 356
rect 334 232 343 272
rect 383 232 613 272
rect 653 232 1585 272
rect 1625 232 1634 272
rect 874 148 883 188
rect 923 148 1321 188
rect 1361 148 2215 188
rect 2255 148 2264 188
rect 124 65 133 105
rect 173 65 1051 105
rect 1091 65 1761 105
rect 1801 65 1810 105
rect 2016 65 2025 105
rect 2065 65 2845 105
rect 2885 65 2894 105
<< labels >>
rlabel metal1 26 222 70 366 0 D
port 1 nsew signal input
rlabel metal1 1381 160 1477 192 0 SB
rlabel metal1 1909 160 2005 192 0 RB
rlabel metal1 2641 231 2737 273 0 QB
rlabel metal1 2307 231 2515 273 0 QI
rlabel metal1 883 315 1044 357 0 PULS
port 2 nsew signal input
rlabel metal1 3099 64 3142 608 0 Q
port 3 nsew signal output
rlabel metal1 0 644 3168 700 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -28 3168 28 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3168 672
string generator layout/draw/ag_ndetsaff.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 3184 672
<< end >>
