magic
tech ihp-sg13g2
timestamp 1798030876
<< metal3 >>
rect 2431 1490 2461 1495
rect 2431 1470 2436 1490
rect 2456 1470 2461 1490
rect 2371 1430 2401 1435
rect 2371 1410 2376 1430
rect 2396 1410 2401 1430
rect 2311 1000 2341 1005
rect 2311 980 2316 1000
rect 2336 980 2341 1000
rect 2311 415 2341 980
rect 2371 570 2401 1410
rect 2371 550 2376 570
rect 2396 550 2401 570
rect 2371 415 2401 550
rect 2431 1060 2461 1470
rect 2431 1040 2436 1060
rect 2456 1040 2461 1060
rect 2431 630 2461 1040
rect 2431 610 2436 630
rect 2456 610 2461 630
rect 2431 415 2461 610
<< via3 >>
rect 2436 1470 2456 1490
rect 2376 1410 2396 1430
rect 2316 980 2336 1000
rect 2376 550 2396 570
rect 2436 1040 2456 1060
rect 2436 610 2456 630
<< metal4 >>
rect 1459 1490 2461 1495
rect 1459 1470 1464 1490
rect 1484 1470 2436 1490
rect 2456 1470 2461 1490
rect 1459 1465 2461 1470
rect 1027 1430 2401 1435
rect 1027 1410 1032 1430
rect 1052 1410 2376 1430
rect 2396 1410 2401 1430
rect 1027 1405 2401 1410
rect 595 1060 2461 1065
rect 595 1040 600 1060
rect 620 1040 1464 1060
rect 1484 1040 2436 1060
rect 2456 1040 2461 1060
rect 595 1035 2461 1040
rect 1027 1000 2341 1005
rect 1027 980 1032 1000
rect 1052 980 2316 1000
rect 2336 980 2341 1000
rect 1027 975 2341 980
rect 595 630 2461 635
rect 595 610 600 630
rect 620 610 2436 630
rect 2456 610 2461 630
rect 595 605 2461 610
rect 1027 570 2401 575
rect 1027 550 1032 570
rect 1052 550 2376 570
rect 2396 550 2401 570
rect 1027 545 2401 550
<< via4 >>
rect 1464 1470 1484 1490
rect 1032 1410 1052 1430
rect 600 1040 620 1060
rect 1464 1040 1484 1060
rect 1032 980 1052 1000
rect 600 610 620 630
rect 1032 550 1052 570
<< metal5 >>
rect 163 1980 533 2040
rect 595 1980 965 2040
rect 1027 1980 1397 2040
rect 1459 1980 1829 2040
rect 1891 1980 2261 2040
rect 163 1780 2261 1980
rect 163 1720 533 1780
rect 595 1720 965 1780
rect 1027 1720 1397 1780
rect 1459 1720 1829 1780
rect 1891 1720 2261 1780
rect 273 1610 473 1720
rect 705 1610 905 1720
rect 2001 1610 2201 1720
rect 163 1290 533 1610
rect 595 1290 965 1610
rect 1027 1430 1397 1610
rect 1027 1410 1032 1430
rect 1052 1410 1397 1430
rect 1027 1290 1397 1410
rect 1459 1490 1829 1610
rect 1459 1470 1464 1490
rect 1484 1470 1829 1490
rect 1459 1290 1829 1470
rect 1891 1290 2261 1610
rect 273 1180 473 1290
rect 2001 1180 2201 1290
rect 163 860 533 1180
rect 595 1060 965 1180
rect 595 1040 600 1060
rect 620 1040 965 1060
rect 595 860 965 1040
rect 1027 1000 1397 1180
rect 1027 980 1032 1000
rect 1052 980 1397 1000
rect 1027 860 1397 980
rect 1459 1060 1829 1180
rect 1459 1040 1464 1060
rect 1484 1040 1829 1060
rect 1459 860 1829 1040
rect 1891 860 2261 1180
rect 273 750 473 860
rect 2001 750 2201 860
rect 163 430 533 750
rect 595 630 965 750
rect 595 610 600 630
rect 620 610 965 630
rect 595 430 965 610
rect 1027 570 1397 750
rect 1027 550 1032 570
rect 1052 550 1397 570
rect 1027 430 1397 550
rect 1459 430 1829 750
rect 1891 430 2261 750
rect 273 320 473 430
rect 1569 320 1769 430
rect 2001 320 2201 430
rect 163 260 533 320
rect 595 260 965 320
rect 1027 260 1397 320
rect 1459 260 1829 320
rect 1891 260 2261 320
rect 163 210 2261 260
rect 23 191 2261 210
rect 23 129 32 191
rect 94 129 2261 191
rect 23 110 2261 129
rect 163 60 2261 110
rect 163 0 533 60
rect 595 0 965 60
rect 1027 0 1397 60
rect 1459 0 1829 60
rect 1891 0 2261 60
<< via5 >>
rect 32 129 94 191
<< mimcap >>
rect 273 1960 473 1980
rect 273 1800 293 1960
rect 453 1800 473 1960
rect 273 1780 473 1800
rect 705 1960 905 1980
rect 705 1800 725 1960
rect 885 1800 905 1960
rect 705 1780 905 1800
rect 1137 1960 1337 1980
rect 1137 1800 1157 1960
rect 1317 1800 1337 1960
rect 1137 1780 1337 1800
rect 1569 1960 1769 1980
rect 1569 1800 1589 1960
rect 1749 1800 1769 1960
rect 1569 1780 1769 1800
rect 2001 1960 2201 1980
rect 2001 1800 2021 1960
rect 2181 1800 2201 1960
rect 2001 1780 2201 1800
rect 273 1530 473 1550
rect 273 1370 293 1530
rect 453 1370 473 1530
rect 273 1350 473 1370
rect 705 1530 905 1550
rect 705 1370 725 1530
rect 885 1370 905 1530
rect 705 1350 905 1370
rect 1137 1530 1337 1550
rect 1137 1370 1157 1530
rect 1317 1370 1337 1530
rect 1137 1350 1337 1370
rect 1569 1530 1769 1550
rect 1569 1370 1589 1530
rect 1749 1370 1769 1530
rect 1569 1350 1769 1370
rect 2001 1530 2201 1550
rect 2001 1370 2021 1530
rect 2181 1370 2201 1530
rect 2001 1350 2201 1370
rect 273 1100 473 1120
rect 273 940 293 1100
rect 453 940 473 1100
rect 273 920 473 940
rect 705 1100 905 1120
rect 705 940 725 1100
rect 885 940 905 1100
rect 705 920 905 940
rect 1137 1100 1337 1120
rect 1137 940 1157 1100
rect 1317 940 1337 1100
rect 1137 920 1337 940
rect 1569 1100 1769 1120
rect 1569 940 1589 1100
rect 1749 940 1769 1100
rect 1569 920 1769 940
rect 2001 1100 2201 1120
rect 2001 940 2021 1100
rect 2181 940 2201 1100
rect 2001 920 2201 940
rect 273 670 473 690
rect 273 510 293 670
rect 453 510 473 670
rect 273 490 473 510
rect 705 670 905 690
rect 705 510 725 670
rect 885 510 905 670
rect 705 490 905 510
rect 1137 670 1337 690
rect 1137 510 1157 670
rect 1317 510 1337 670
rect 1137 490 1337 510
rect 1569 670 1769 690
rect 1569 510 1589 670
rect 1749 510 1769 670
rect 1569 490 1769 510
rect 2001 670 2201 690
rect 2001 510 2021 670
rect 2181 510 2201 670
rect 2001 490 2201 510
rect 273 240 473 260
rect 273 80 293 240
rect 453 80 473 240
rect 273 60 473 80
rect 705 240 905 260
rect 705 80 725 240
rect 885 80 905 240
rect 705 60 905 80
rect 1137 240 1337 260
rect 1137 80 1157 240
rect 1317 80 1337 240
rect 1137 60 1337 80
rect 1569 240 1769 260
rect 1569 80 1589 240
rect 1749 80 1769 240
rect 1569 60 1769 80
rect 2001 240 2201 260
rect 2001 80 2021 240
rect 2181 80 2201 240
rect 2001 60 2201 80
<< mimcapcontact >>
rect 293 1800 453 1960
rect 725 1800 885 1960
rect 1157 1800 1317 1960
rect 1589 1800 1749 1960
rect 2021 1800 2181 1960
rect 293 1370 453 1530
rect 725 1370 885 1530
rect 1157 1370 1317 1530
rect 1589 1370 1749 1530
rect 2021 1370 2181 1530
rect 293 940 453 1100
rect 725 940 885 1100
rect 1157 940 1317 1100
rect 1589 940 1749 1100
rect 2021 940 2181 1100
rect 293 510 453 670
rect 725 510 885 670
rect 1157 510 1317 670
rect 1589 510 1749 670
rect 2021 510 2181 670
rect 293 80 453 240
rect 725 80 885 240
rect 1157 80 1317 240
rect 1589 80 1749 240
rect 2021 80 2181 240
<< metal6 >>
rect 291 1960 2183 1962
rect 291 1800 293 1960
rect 453 1800 725 1960
rect 885 1800 1157 1960
rect 1317 1800 1589 1960
rect 1749 1800 2021 1960
rect 2181 1800 2183 1960
rect 291 1798 2183 1800
rect 291 1530 455 1798
rect 291 1370 293 1530
rect 453 1370 455 1530
rect 291 1100 455 1370
rect 723 1530 887 1798
rect 723 1370 725 1530
rect 885 1370 887 1530
rect 723 1368 887 1370
rect 2019 1530 2183 1798
rect 2019 1370 2021 1530
rect 2181 1370 2183 1530
rect 291 940 293 1100
rect 453 940 455 1100
rect 291 670 455 940
rect 2019 1100 2183 1370
rect 2019 940 2021 1100
rect 2181 940 2183 1100
rect 291 510 293 670
rect 453 510 455 670
rect 291 242 455 510
rect 1587 670 1751 672
rect 1587 510 1589 670
rect 1749 510 1751 670
rect 1587 242 1751 510
rect 2019 670 2183 940
rect 2019 510 2021 670
rect 2181 510 2183 670
rect 2019 242 2183 510
rect 0 240 2183 242
rect 0 191 293 240
rect 0 129 32 191
rect 94 129 293 191
rect 0 80 293 129
rect 453 80 725 240
rect 885 80 1157 240
rect 1317 80 1589 240
rect 1749 80 2021 240
rect 2181 80 2183 240
rect 0 78 2183 80
<< via6 >>
rect 1142 1530 1332 1545
rect 1142 1370 1157 1530
rect 1157 1370 1317 1530
rect 1317 1370 1332 1530
rect 1142 1355 1332 1370
rect 1574 1530 1764 1545
rect 1574 1370 1589 1530
rect 1589 1370 1749 1530
rect 1749 1370 1764 1530
rect 1574 1355 1764 1370
rect 710 1100 900 1115
rect 710 940 725 1100
rect 725 940 885 1100
rect 885 940 900 1100
rect 710 925 900 940
rect 1142 1100 1332 1115
rect 1142 940 1157 1100
rect 1157 940 1317 1100
rect 1317 940 1332 1100
rect 1142 925 1332 940
rect 1574 1100 1764 1115
rect 1574 940 1589 1100
rect 1589 940 1749 1100
rect 1749 940 1764 1100
rect 1574 925 1764 940
rect 710 670 900 685
rect 710 510 725 670
rect 725 510 885 670
rect 885 510 900 670
rect 710 495 900 510
rect 1142 670 1332 685
rect 1142 510 1157 670
rect 1157 510 1317 670
rect 1317 510 1332 670
rect 1142 495 1332 510
<< metal7 >>
rect 689 1665 1785 1865
rect 689 1115 921 1665
rect 689 925 710 1115
rect 900 925 921 1115
rect 689 685 921 925
rect 689 495 710 685
rect 900 495 921 685
rect 689 375 921 495
rect 1121 1545 1353 1665
rect 1121 1355 1142 1545
rect 1332 1355 1353 1545
rect 1121 1115 1353 1355
rect 1121 925 1142 1115
rect 1332 925 1353 1115
rect 1121 685 1353 925
rect 1121 495 1142 685
rect 1332 495 1353 685
rect 1121 375 1353 495
rect 1553 1545 1785 1665
rect 1553 1355 1574 1545
rect 1764 1355 1785 1545
rect 1553 1115 1785 1355
rect 1553 925 1574 1115
rect 1764 925 1785 1115
rect 1553 375 1785 925
<< labels >>
rlabel metal7 1227 1755 1247 1775 0 T
rlabel metal3 2316 455 2336 475 0 B0
rlabel metal3 2376 455 2396 475 0 B1
rlabel metal3 2436 455 2456 475 0 B2
rlabel metal6 53 150 73 170 0 VSS
<< end >>
