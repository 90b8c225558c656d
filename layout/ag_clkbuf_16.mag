magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1676 4256 2740
rect -2000 -2028 4208 -1676
<< nwell >>
rect -48 324 2256 740
<< nmos >>
rect 89 54 115 176
rect 191 54 217 176
rect 293 54 319 176
rect 395 54 421 176
rect 517 54 543 188
rect 619 54 645 188
rect 721 54 747 188
rect 823 54 849 188
rect 925 54 951 188
rect 1027 54 1053 188
rect 1129 54 1155 188
rect 1231 54 1257 188
rect 1333 54 1359 188
rect 1435 54 1461 188
rect 1537 54 1563 188
rect 1639 54 1665 188
rect 1741 54 1767 188
rect 1843 54 1869 188
rect 1945 54 1971 188
rect 2047 54 2073 188
<< pmos >>
rect 89 386 115 612
rect 191 386 217 612
rect 293 386 319 612
rect 395 386 421 612
rect 517 386 543 612
rect 619 386 645 612
rect 721 386 747 612
rect 823 386 849 612
rect 925 386 951 612
rect 1027 386 1053 612
rect 1129 386 1155 612
rect 1231 386 1257 612
rect 1333 386 1359 612
rect 1435 386 1461 612
rect 1537 386 1563 612
rect 1639 386 1665 612
rect 1741 386 1767 612
rect 1843 386 1869 612
rect 1945 386 1971 612
rect 2047 386 2073 612
<< ndiff >>
rect 459 176 517 188
rect 21 131 89 176
rect 21 99 35 131
rect 67 99 89 131
rect 21 54 89 99
rect 115 134 191 176
rect 115 102 137 134
rect 169 102 191 134
rect 115 54 191 102
rect 217 131 293 176
rect 217 99 239 131
rect 271 99 293 131
rect 217 54 293 99
rect 319 134 395 176
rect 319 102 341 134
rect 373 102 395 134
rect 319 54 395 102
rect 421 131 517 176
rect 421 99 443 131
rect 475 99 517 131
rect 421 54 517 99
rect 543 174 619 188
rect 543 142 565 174
rect 597 142 619 174
rect 543 106 619 142
rect 543 74 565 106
rect 597 74 619 106
rect 543 54 619 74
rect 645 171 721 188
rect 645 139 667 171
rect 699 139 721 171
rect 645 103 721 139
rect 645 71 667 103
rect 699 71 721 103
rect 645 54 721 71
rect 747 174 823 188
rect 747 142 769 174
rect 801 142 823 174
rect 747 106 823 142
rect 747 74 769 106
rect 801 74 823 106
rect 747 54 823 74
rect 849 171 925 188
rect 849 139 871 171
rect 903 139 925 171
rect 849 103 925 139
rect 849 71 871 103
rect 903 71 925 103
rect 849 54 925 71
rect 951 174 1027 188
rect 951 142 973 174
rect 1005 142 1027 174
rect 951 106 1027 142
rect 951 74 973 106
rect 1005 74 1027 106
rect 951 54 1027 74
rect 1053 171 1129 188
rect 1053 139 1075 171
rect 1107 139 1129 171
rect 1053 103 1129 139
rect 1053 71 1075 103
rect 1107 71 1129 103
rect 1053 54 1129 71
rect 1155 174 1231 188
rect 1155 142 1177 174
rect 1209 142 1231 174
rect 1155 106 1231 142
rect 1155 74 1177 106
rect 1209 74 1231 106
rect 1155 54 1231 74
rect 1257 171 1333 188
rect 1257 139 1279 171
rect 1311 139 1333 171
rect 1257 103 1333 139
rect 1257 71 1279 103
rect 1311 71 1333 103
rect 1257 54 1333 71
rect 1359 174 1435 188
rect 1359 142 1381 174
rect 1413 142 1435 174
rect 1359 106 1435 142
rect 1359 74 1381 106
rect 1413 74 1435 106
rect 1359 54 1435 74
rect 1461 171 1537 188
rect 1461 139 1483 171
rect 1515 139 1537 171
rect 1461 103 1537 139
rect 1461 71 1483 103
rect 1515 71 1537 103
rect 1461 54 1537 71
rect 1563 174 1639 188
rect 1563 142 1585 174
rect 1617 142 1639 174
rect 1563 106 1639 142
rect 1563 74 1585 106
rect 1617 74 1639 106
rect 1563 54 1639 74
rect 1665 171 1741 188
rect 1665 139 1687 171
rect 1719 139 1741 171
rect 1665 103 1741 139
rect 1665 71 1687 103
rect 1719 71 1741 103
rect 1665 54 1741 71
rect 1767 174 1843 188
rect 1767 142 1789 174
rect 1821 142 1843 174
rect 1767 106 1843 142
rect 1767 74 1789 106
rect 1821 74 1843 106
rect 1767 54 1843 74
rect 1869 171 1945 188
rect 1869 139 1891 171
rect 1923 139 1945 171
rect 1869 103 1945 139
rect 1869 71 1891 103
rect 1923 71 1945 103
rect 1869 54 1945 71
rect 1971 174 2047 188
rect 1971 142 1993 174
rect 2025 142 2047 174
rect 1971 106 2047 142
rect 1971 74 1993 106
rect 2025 74 2047 106
rect 1971 54 2047 74
rect 2073 171 2141 188
rect 2073 139 2095 171
rect 2127 139 2141 171
rect 2073 103 2141 139
rect 2073 71 2095 103
rect 2127 71 2141 103
rect 2073 54 2141 71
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
rect 421 589 517 612
rect 421 557 443 589
rect 475 557 517 589
rect 421 521 517 557
rect 421 489 443 521
rect 475 489 517 521
rect 421 453 517 489
rect 421 421 443 453
rect 475 421 517 453
rect 421 386 517 421
rect 543 589 619 612
rect 543 557 565 589
rect 597 557 619 589
rect 543 521 619 557
rect 543 489 565 521
rect 597 489 619 521
rect 543 453 619 489
rect 543 421 565 453
rect 597 421 619 453
rect 543 386 619 421
rect 645 589 721 612
rect 645 557 667 589
rect 699 557 721 589
rect 645 521 721 557
rect 645 489 667 521
rect 699 489 721 521
rect 645 453 721 489
rect 645 421 667 453
rect 699 421 721 453
rect 645 386 721 421
rect 747 589 823 612
rect 747 557 769 589
rect 801 557 823 589
rect 747 521 823 557
rect 747 489 769 521
rect 801 489 823 521
rect 747 453 823 489
rect 747 421 769 453
rect 801 421 823 453
rect 747 386 823 421
rect 849 589 925 612
rect 849 557 871 589
rect 903 557 925 589
rect 849 521 925 557
rect 849 489 871 521
rect 903 489 925 521
rect 849 453 925 489
rect 849 421 871 453
rect 903 421 925 453
rect 849 386 925 421
rect 951 589 1027 612
rect 951 557 973 589
rect 1005 557 1027 589
rect 951 521 1027 557
rect 951 489 973 521
rect 1005 489 1027 521
rect 951 453 1027 489
rect 951 421 973 453
rect 1005 421 1027 453
rect 951 386 1027 421
rect 1053 589 1129 612
rect 1053 557 1075 589
rect 1107 557 1129 589
rect 1053 521 1129 557
rect 1053 489 1075 521
rect 1107 489 1129 521
rect 1053 453 1129 489
rect 1053 421 1075 453
rect 1107 421 1129 453
rect 1053 386 1129 421
rect 1155 589 1231 612
rect 1155 557 1177 589
rect 1209 557 1231 589
rect 1155 521 1231 557
rect 1155 489 1177 521
rect 1209 489 1231 521
rect 1155 453 1231 489
rect 1155 421 1177 453
rect 1209 421 1231 453
rect 1155 386 1231 421
rect 1257 589 1333 612
rect 1257 557 1279 589
rect 1311 557 1333 589
rect 1257 521 1333 557
rect 1257 489 1279 521
rect 1311 489 1333 521
rect 1257 453 1333 489
rect 1257 421 1279 453
rect 1311 421 1333 453
rect 1257 386 1333 421
rect 1359 589 1435 612
rect 1359 557 1381 589
rect 1413 557 1435 589
rect 1359 521 1435 557
rect 1359 489 1381 521
rect 1413 489 1435 521
rect 1359 453 1435 489
rect 1359 421 1381 453
rect 1413 421 1435 453
rect 1359 386 1435 421
rect 1461 589 1537 612
rect 1461 557 1483 589
rect 1515 557 1537 589
rect 1461 521 1537 557
rect 1461 489 1483 521
rect 1515 489 1537 521
rect 1461 453 1537 489
rect 1461 421 1483 453
rect 1515 421 1537 453
rect 1461 386 1537 421
rect 1563 589 1639 612
rect 1563 557 1585 589
rect 1617 557 1639 589
rect 1563 521 1639 557
rect 1563 489 1585 521
rect 1617 489 1639 521
rect 1563 453 1639 489
rect 1563 421 1585 453
rect 1617 421 1639 453
rect 1563 386 1639 421
rect 1665 589 1741 612
rect 1665 557 1687 589
rect 1719 557 1741 589
rect 1665 521 1741 557
rect 1665 489 1687 521
rect 1719 489 1741 521
rect 1665 453 1741 489
rect 1665 421 1687 453
rect 1719 421 1741 453
rect 1665 386 1741 421
rect 1767 589 1843 612
rect 1767 557 1789 589
rect 1821 557 1843 589
rect 1767 521 1843 557
rect 1767 489 1789 521
rect 1821 489 1843 521
rect 1767 453 1843 489
rect 1767 421 1789 453
rect 1821 421 1843 453
rect 1767 386 1843 421
rect 1869 589 1945 612
rect 1869 557 1891 589
rect 1923 557 1945 589
rect 1869 521 1945 557
rect 1869 489 1891 521
rect 1923 489 1945 521
rect 1869 453 1945 489
rect 1869 421 1891 453
rect 1923 421 1945 453
rect 1869 386 1945 421
rect 1971 589 2047 612
rect 1971 557 1993 589
rect 2025 557 2047 589
rect 1971 521 2047 557
rect 1971 489 1993 521
rect 2025 489 2047 521
rect 1971 453 2047 489
rect 1971 421 1993 453
rect 2025 421 2047 453
rect 1971 386 2047 421
rect 2073 589 2141 612
rect 2073 557 2095 589
rect 2127 557 2141 589
rect 2073 521 2141 557
rect 2073 489 2095 521
rect 2127 489 2141 521
rect 2073 453 2141 489
rect 2073 421 2095 453
rect 2127 421 2141 453
rect 2073 386 2141 421
<< ndiffc >>
rect 35 99 67 131
rect 137 102 169 134
rect 239 99 271 131
rect 341 102 373 134
rect 443 99 475 131
rect 565 142 597 174
rect 565 74 597 106
rect 667 139 699 171
rect 667 71 699 103
rect 769 142 801 174
rect 769 74 801 106
rect 871 139 903 171
rect 871 71 903 103
rect 973 142 1005 174
rect 973 74 1005 106
rect 1075 139 1107 171
rect 1075 71 1107 103
rect 1177 142 1209 174
rect 1177 74 1209 106
rect 1279 139 1311 171
rect 1279 71 1311 103
rect 1381 142 1413 174
rect 1381 74 1413 106
rect 1483 139 1515 171
rect 1483 71 1515 103
rect 1585 142 1617 174
rect 1585 74 1617 106
rect 1687 139 1719 171
rect 1687 71 1719 103
rect 1789 142 1821 174
rect 1789 74 1821 106
rect 1891 139 1923 171
rect 1891 71 1923 103
rect 1993 142 2025 174
rect 1993 74 2025 106
rect 2095 139 2127 171
rect 2095 71 2127 103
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
rect 565 557 597 589
rect 565 489 597 521
rect 565 421 597 453
rect 667 557 699 589
rect 667 489 699 521
rect 667 421 699 453
rect 769 557 801 589
rect 769 489 801 521
rect 769 421 801 453
rect 871 557 903 589
rect 871 489 903 521
rect 871 421 903 453
rect 973 557 1005 589
rect 973 489 1005 521
rect 973 421 1005 453
rect 1075 557 1107 589
rect 1075 489 1107 521
rect 1075 421 1107 453
rect 1177 557 1209 589
rect 1177 489 1209 521
rect 1177 421 1209 453
rect 1279 557 1311 589
rect 1279 489 1311 521
rect 1279 421 1311 453
rect 1381 557 1413 589
rect 1381 489 1413 521
rect 1381 421 1413 453
rect 1483 557 1515 589
rect 1483 489 1515 521
rect 1483 421 1515 453
rect 1585 557 1617 589
rect 1585 489 1617 521
rect 1585 421 1617 453
rect 1687 557 1719 589
rect 1687 489 1719 521
rect 1687 421 1719 453
rect 1789 557 1821 589
rect 1789 489 1821 521
rect 1789 421 1821 453
rect 1891 557 1923 589
rect 1891 489 1923 521
rect 1891 421 1923 453
rect 1993 557 2025 589
rect 1993 489 2025 521
rect 1993 421 2025 453
rect 2095 557 2127 589
rect 2095 489 2127 521
rect 2095 421 2127 453
<< poly >>
rect 89 612 115 648
rect 191 612 217 648
rect 293 612 319 648
rect 395 612 421 648
rect 517 612 543 648
rect 619 612 645 648
rect 721 612 747 648
rect 823 612 849 648
rect 925 612 951 648
rect 1027 612 1053 648
rect 1129 612 1155 648
rect 1231 612 1257 648
rect 1333 612 1359 648
rect 1435 612 1461 648
rect 1537 612 1563 648
rect 1639 612 1665 648
rect 1741 612 1767 648
rect 1843 612 1869 648
rect 1945 612 1971 648
rect 2047 612 2073 648
rect 89 366 115 386
rect 191 366 217 386
rect 293 366 319 386
rect 395 366 421 386
rect 517 366 543 386
rect 619 366 645 386
rect 721 366 747 386
rect 823 366 849 386
rect 925 366 951 386
rect 1027 366 1053 386
rect 1129 366 1155 386
rect 1231 366 1257 386
rect 1333 366 1359 386
rect 1435 366 1461 386
rect 1537 366 1563 386
rect 1639 366 1665 386
rect 1741 366 1767 386
rect 1843 366 1869 386
rect 1945 366 1971 386
rect 2047 366 2073 386
rect 21 352 421 366
rect 21 320 35 352
rect 67 320 421 352
rect 21 306 421 320
rect 465 352 2073 366
rect 465 320 479 352
rect 511 320 2073 352
rect 465 306 2073 320
rect 89 176 115 306
rect 191 176 217 306
rect 293 176 319 306
rect 395 176 421 306
rect 517 188 543 306
rect 619 188 645 306
rect 721 188 747 306
rect 823 188 849 306
rect 925 188 951 306
rect 1027 188 1053 306
rect 1129 188 1155 306
rect 1231 188 1257 306
rect 1333 188 1359 306
rect 1435 188 1461 306
rect 1537 188 1563 306
rect 1639 188 1665 306
rect 1741 188 1767 306
rect 1843 188 1869 306
rect 1945 188 1971 306
rect 2047 188 2073 306
rect 89 18 115 54
rect 191 18 217 54
rect 293 18 319 54
rect 395 18 421 54
rect 517 18 543 54
rect 619 18 645 54
rect 721 18 747 54
rect 823 18 849 54
rect 925 18 951 54
rect 1027 18 1053 54
rect 1129 18 1155 54
rect 1231 18 1257 54
rect 1333 18 1359 54
rect 1435 18 1461 54
rect 1537 18 1563 54
rect 1639 18 1665 54
rect 1741 18 1767 54
rect 1843 18 1869 54
rect 1945 18 1971 54
rect 2047 18 2073 54
<< polycont >>
rect 35 320 67 352
rect 479 320 511 352
<< metal1 >>
rect 0 644 2208 700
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
rect 239 589 271 644
rect 239 521 271 557
rect 239 453 271 489
rect 239 411 271 421
rect 341 589 373 599
rect 341 521 373 557
rect 341 453 373 489
rect 341 352 373 421
rect 443 589 475 644
rect 443 521 475 557
rect 443 453 475 489
rect 443 411 475 421
rect 565 589 597 599
rect 565 521 597 557
rect 565 453 597 489
rect 565 366 597 421
rect 667 589 699 644
rect 667 521 699 557
rect 667 453 699 489
rect 667 411 699 421
rect 769 589 801 599
rect 769 521 801 557
rect 769 453 801 489
rect 769 366 801 421
rect 871 589 903 644
rect 871 521 903 557
rect 871 453 903 489
rect 871 411 903 421
rect 973 589 1005 599
rect 973 521 1005 557
rect 973 453 1005 489
rect 973 366 1005 421
rect 1075 589 1107 644
rect 1075 521 1107 557
rect 1075 453 1107 489
rect 1075 411 1107 421
rect 1177 589 1209 599
rect 1177 521 1209 557
rect 1177 453 1209 489
rect 1177 366 1209 421
rect 1279 589 1311 644
rect 1279 521 1311 557
rect 1279 453 1311 489
rect 1279 411 1311 421
rect 1381 589 1413 599
rect 1381 521 1413 557
rect 1381 453 1413 489
rect 1381 366 1413 421
rect 1483 589 1515 644
rect 1483 521 1515 557
rect 1483 453 1515 489
rect 1483 411 1515 421
rect 1585 589 1617 599
rect 1585 521 1617 557
rect 1585 453 1617 489
rect 1585 366 1617 421
rect 1687 589 1719 644
rect 1687 521 1719 557
rect 1687 453 1719 489
rect 1687 411 1719 421
rect 1789 589 1821 599
rect 1789 521 1821 557
rect 1789 453 1821 489
rect 1789 366 1821 421
rect 1891 589 1923 644
rect 1891 521 1923 557
rect 1891 453 1923 489
rect 1891 411 1923 421
rect 1993 589 2025 599
rect 1993 521 2025 557
rect 1993 453 2025 489
rect 1993 366 2025 421
rect 2095 589 2127 644
rect 2095 521 2127 557
rect 2095 453 2127 489
rect 2095 411 2127 421
rect 137 320 479 352
rect 511 320 521 352
rect 35 131 67 141
rect 35 28 67 99
rect 137 134 169 320
rect 137 92 169 102
rect 239 131 271 141
rect 239 28 271 99
rect 341 134 373 320
rect 565 308 2025 366
rect 565 174 597 308
rect 341 92 373 102
rect 443 131 475 141
rect 443 28 475 99
rect 565 106 597 142
rect 565 64 597 74
rect 667 171 699 181
rect 667 103 699 139
rect 667 28 699 71
rect 769 174 801 308
rect 769 106 801 142
rect 769 64 801 74
rect 871 171 903 181
rect 871 103 903 139
rect 871 28 903 71
rect 973 174 1005 308
rect 973 106 1005 142
rect 973 64 1005 74
rect 1075 171 1107 181
rect 1075 103 1107 139
rect 1075 28 1107 71
rect 1177 174 1209 308
rect 1177 106 1209 142
rect 1177 64 1209 74
rect 1279 171 1311 181
rect 1279 103 1311 139
rect 1279 28 1311 71
rect 1381 174 1413 308
rect 1381 106 1413 142
rect 1381 64 1413 74
rect 1483 171 1515 181
rect 1483 103 1515 139
rect 1483 28 1515 71
rect 1585 174 1617 308
rect 1585 106 1617 142
rect 1585 64 1617 74
rect 1687 171 1719 181
rect 1687 103 1719 139
rect 1687 28 1719 71
rect 1789 174 1821 308
rect 1789 106 1821 142
rect 1789 64 1821 74
rect 1891 171 1923 181
rect 1891 103 1923 139
rect 1891 28 1923 71
rect 1993 174 2025 308
rect 1993 106 2025 142
rect 1993 64 2025 74
rect 2095 171 2127 181
rect 2095 103 2127 139
rect 2095 28 2127 71
rect 0 -28 2208 28
<< labels >>
rlabel metal1 26 222 70 366 0 A
port 1 nsew signal input
rlabel metal1 565 308 2025 366 0 X
port 2 nsew signal output
rlabel metal1 0 644 2208 700 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -28 2208 28 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2208 672
string generator layout/draw/ag_clkbuf_16.tcl
string LEFclass CORE
string LEFsite ag_site
string LEFsymmetry X Y
string MASKHINTS_PSD -16 324 2224 672
<< end >>
