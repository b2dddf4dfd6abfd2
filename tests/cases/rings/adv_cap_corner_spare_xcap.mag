magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -2074 1475 2024 2020
rect -2074 222 2224 1475
rect -2237 -1605 2224 222
rect -2237 -1942 2024 -1605
rect -2074 -2020 2024 -1942
<< metal3 >>
rect 1194 470 1224 475
rect 1194 450 1199 470
rect 1219 450 1224 470
rect 1134 410 1164 415
rect 1134 390 1139 410
rect 1159 390 1164 410
rect 1074 -20 1104 -15
rect 1074 -40 1079 -20
rect 1099 -40 1104 -20
rect 1074 -605 1104 -40
rect 1134 -450 1164 390
rect 1134 -470 1139 -450
rect 1159 -470 1164 -450
rect 1134 -605 1164 -470
rect 1194 40 1224 450
rect 1194 20 1199 40
rect 1219 20 1224 40
rect 1194 -390 1224 20
rect 1194 -410 1199 -390
rect 1219 -410 1224 -390
rect 1194 -605 1224 -410
<< via3 >>
rect 1199 450 1219 470
rect 1139 390 1159 410
rect 1079 -40 1099 -20
rect 1139 -470 1159 -450
rect 1199 20 1219 40
rect 1199 -410 1219 -390
<< metal4 >>
rect 222 470 1224 475
rect 222 450 227 470
rect 247 450 1199 470
rect 1219 450 1224 470
rect 222 445 1224 450
rect -210 410 1164 415
rect -210 390 -205 410
rect -185 390 1139 410
rect 1159 390 1164 410
rect -210 385 1164 390
rect -642 40 1224 45
rect -642 20 -637 40
rect -617 20 227 40
rect 247 20 1199 40
rect 1219 20 1224 40
rect -642 15 1224 20
rect -210 -20 1104 -15
rect -210 -40 -205 -20
rect -185 -40 1079 -20
rect 1099 -40 1104 -20
rect -210 -45 1104 -40
rect -642 -390 1224 -385
rect -642 -410 -637 -390
rect -617 -410 1199 -390
rect 1219 -410 1224 -390
rect -642 -415 1224 -410
rect -210 -450 1164 -445
rect -210 -470 -205 -450
rect -185 -470 1139 -450
rect 1159 -470 1164 -450
rect -210 -475 1164 -470
<< via4 >>
rect 227 450 247 470
rect -205 390 -185 410
rect -637 20 -617 40
rect 227 20 247 40
rect -205 -40 -185 -20
rect -637 -410 -617 -390
rect -205 -470 -185 -450
<< metal5 >>
rect -642 960 -272 1020
rect -210 960 160 1020
rect 222 960 592 1020
rect 654 960 1024 1020
rect -704 760 1024 960
rect -642 700 -272 760
rect -210 700 160 760
rect 222 700 592 760
rect 654 700 1024 760
rect -964 590 -764 700
rect -532 590 -332 700
rect 764 590 964 700
rect -1074 270 -704 590
rect -642 270 -272 590
rect -210 410 160 590
rect -210 390 -205 410
rect -185 390 160 410
rect -210 270 160 390
rect 222 470 592 590
rect 222 450 227 470
rect 247 450 592 470
rect 222 270 592 450
rect 654 270 1024 590
rect -964 160 -764 270
rect 764 160 964 270
rect -1074 -160 -704 160
rect -642 40 -272 160
rect -642 20 -637 40
rect -617 20 -272 40
rect -642 -160 -272 20
rect -210 -20 160 160
rect -210 -40 -205 -20
rect -185 -40 160 -20
rect -210 -160 160 -40
rect 222 40 592 160
rect 222 20 227 40
rect 247 20 592 40
rect 222 -160 592 20
rect 654 -160 1024 160
rect -964 -270 -764 -160
rect 764 -270 964 -160
rect -1074 -590 -704 -270
rect -642 -390 -272 -270
rect -642 -410 -637 -390
rect -617 -410 -272 -390
rect -642 -590 -272 -410
rect -210 -450 160 -270
rect -210 -470 -205 -450
rect -185 -470 160 -450
rect -210 -590 160 -470
rect 222 -590 592 -270
rect 654 -590 1024 -270
rect -964 -700 -764 -590
rect 332 -700 532 -590
rect 764 -700 964 -590
rect -1074 -760 -704 -700
rect -642 -760 -272 -700
rect -210 -760 160 -700
rect 222 -760 592 -700
rect 654 -760 1024 -700
rect -1074 -810 1024 -760
rect -1214 -829 1024 -810
rect -1214 -891 -1205 -829
rect -1143 -891 1024 -829
rect -1214 -910 1024 -891
rect -1074 -960 1024 -910
rect -1074 -1020 -704 -960
rect -642 -1020 -272 -960
rect -210 -1020 160 -960
rect 222 -1020 592 -960
rect 654 -1020 1024 -960
<< via5 >>
rect -1205 -891 -1143 -829
<< mimcap >>
rect -532 940 -332 960
rect -532 780 -512 940
rect -352 780 -332 940
rect -532 760 -332 780
rect -100 940 100 960
rect -100 780 -80 940
rect 80 780 100 940
rect -100 760 100 780
rect 332 940 532 960
rect 332 780 352 940
rect 512 780 532 940
rect 332 760 532 780
rect 764 940 964 960
rect 764 780 784 940
rect 944 780 964 940
rect 764 760 964 780
rect -964 510 -764 530
rect -964 350 -944 510
rect -784 350 -764 510
rect -964 330 -764 350
rect -532 510 -332 530
rect -532 350 -512 510
rect -352 350 -332 510
rect -532 330 -332 350
rect -100 510 100 530
rect -100 350 -80 510
rect 80 350 100 510
rect -100 330 100 350
rect 332 510 532 530
rect 332 350 352 510
rect 512 350 532 510
rect 332 330 532 350
rect 764 510 964 530
rect 764 350 784 510
rect 944 350 964 510
rect 764 330 964 350
rect -964 80 -764 100
rect -964 -80 -944 80
rect -784 -80 -764 80
rect -964 -100 -764 -80
rect -532 80 -332 100
rect -532 -80 -512 80
rect -352 -80 -332 80
rect -532 -100 -332 -80
rect -100 80 100 100
rect -100 -80 -80 80
rect 80 -80 100 80
rect -100 -100 100 -80
rect 332 80 532 100
rect 332 -80 352 80
rect 512 -80 532 80
rect 332 -100 532 -80
rect 764 80 964 100
rect 764 -80 784 80
rect 944 -80 964 80
rect 764 -100 964 -80
rect -964 -350 -764 -330
rect -964 -510 -944 -350
rect -784 -510 -764 -350
rect -964 -530 -764 -510
rect -532 -350 -332 -330
rect -532 -510 -512 -350
rect -352 -510 -332 -350
rect -532 -530 -332 -510
rect -100 -350 100 -330
rect -100 -510 -80 -350
rect 80 -510 100 -350
rect -100 -530 100 -510
rect 332 -350 532 -330
rect 332 -510 352 -350
rect 512 -510 532 -350
rect 332 -530 532 -510
rect 764 -350 964 -330
rect 764 -510 784 -350
rect 944 -510 964 -350
rect 764 -530 964 -510
rect -964 -780 -764 -760
rect -964 -940 -944 -780
rect -784 -940 -764 -780
rect -964 -960 -764 -940
rect -532 -780 -332 -760
rect -532 -940 -512 -780
rect -352 -940 -332 -780
rect -532 -960 -332 -940
rect -100 -780 100 -760
rect -100 -940 -80 -780
rect 80 -940 100 -780
rect -100 -960 100 -940
rect 332 -780 532 -760
rect 332 -940 352 -780
rect 512 -940 532 -780
rect 332 -960 532 -940
rect 764 -780 964 -760
rect 764 -940 784 -780
rect 944 -940 964 -780
rect 764 -960 964 -940
<< mimcapcontact >>
rect -512 780 -352 940
rect -80 780 80 940
rect 352 780 512 940
rect 784 780 944 940
rect -944 350 -784 510
rect -512 350 -352 510
rect -80 350 80 510
rect 352 350 512 510
rect 784 350 944 510
rect -944 -80 -784 80
rect -512 -80 -352 80
rect -80 -80 80 80
rect 352 -80 512 80
rect 784 -80 944 80
rect -944 -510 -784 -350
rect -512 -510 -352 -350
rect -80 -510 80 -350
rect 352 -510 512 -350
rect 784 -510 944 -350
rect -944 -940 -784 -780
rect -512 -940 -352 -780
rect -80 -940 80 -780
rect 352 -940 512 -780
rect 784 -940 944 -780
<< metal6 >>
rect -704 940 946 942
rect -704 780 -512 940
rect -352 780 -80 940
rect 80 780 352 940
rect 512 780 784 940
rect 944 780 946 940
rect -704 778 946 780
rect -946 510 -782 700
rect -946 350 -944 510
rect -784 350 -782 510
rect -946 80 -782 350
rect -514 510 -350 778
rect -514 350 -512 510
rect -352 350 -350 510
rect -514 348 -350 350
rect 782 510 946 778
rect 782 350 784 510
rect 944 350 946 510
rect -946 -80 -944 80
rect -784 -80 -782 80
rect -946 -350 -782 -80
rect 782 80 946 350
rect 782 -80 784 80
rect 944 -80 946 80
rect -946 -510 -944 -350
rect -784 -510 -782 -350
rect -946 -778 -782 -510
rect 350 -350 514 -348
rect 350 -510 352 -350
rect 512 -510 514 -350
rect 350 -778 514 -510
rect 782 -350 946 -80
rect 782 -510 784 -350
rect 944 -510 946 -350
rect 782 -778 946 -510
rect -1237 -780 946 -778
rect -1237 -829 -944 -780
rect -1237 -891 -1205 -829
rect -1143 -891 -944 -829
rect -1237 -940 -944 -891
rect -784 -940 -512 -780
rect -352 -940 -80 -780
rect 80 -940 352 -780
rect 512 -940 784 -780
rect 944 -940 946 -780
rect -1237 -942 946 -940
<< via6 >>
rect -95 510 95 525
rect -95 350 -80 510
rect -80 350 80 510
rect 80 350 95 510
rect -95 335 95 350
rect 337 510 527 525
rect 337 350 352 510
rect 352 350 512 510
rect 512 350 527 510
rect 337 335 527 350
rect -527 80 -337 95
rect -527 -80 -512 80
rect -512 -80 -352 80
rect -352 -80 -337 80
rect -527 -95 -337 -80
rect -95 80 95 95
rect -95 -80 -80 80
rect -80 -80 80 80
rect 80 -80 95 80
rect -95 -95 95 -80
rect 337 80 527 95
rect 337 -80 352 80
rect 352 -80 512 80
rect 512 -80 527 80
rect 337 -95 527 -80
rect -527 -350 -337 -335
rect -527 -510 -512 -350
rect -512 -510 -352 -350
rect -352 -510 -337 -350
rect -527 -525 -337 -510
rect -95 -350 95 -335
rect -95 -510 -80 -350
rect -80 -510 80 -350
rect 80 -510 95 -350
rect -95 -525 95 -510
<< metal7 >>
rect -548 645 548 845
rect -548 95 -316 645
rect -548 -95 -527 95
rect -337 -95 -316 95
rect -548 -335 -316 -95
rect -548 -525 -527 -335
rect -337 -525 -316 -335
rect -548 -645 -316 -525
rect -116 525 116 645
rect -116 335 -95 525
rect 95 335 116 525
rect -116 95 116 335
rect -116 -95 -95 95
rect 95 -95 116 95
rect -116 -335 116 -95
rect -116 -525 -95 -335
rect 95 -525 116 -335
rect -116 -645 116 -525
rect 316 525 548 645
rect 316 335 337 525
rect 527 335 548 525
rect 316 95 548 335
rect 316 -95 337 95
rect 527 -95 548 95
rect 316 -645 548 -95
<< properties >>
string primitive cap_array
<< end >>
