magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -2074 1045 2024 1590
rect -2074 652 2164 1045
rect -2237 -1175 2164 652
rect -2237 -1512 2024 -1175
rect -2074 -1590 2024 -1512
<< metal3 >>
rect 1134 40 1164 45
rect 1134 20 1139 40
rect 1159 20 1164 40
rect 1074 -20 1104 -15
rect 1074 -40 1079 -20
rect 1099 -40 1104 -20
rect 1074 -175 1104 -40
rect 1134 -175 1164 20
<< via3 >>
rect 1139 20 1159 40
rect 1079 -40 1099 -20
<< metal4 >>
rect -642 40 1164 45
rect -642 20 -637 40
rect -617 20 227 40
rect 247 20 1139 40
rect 1159 20 1164 40
rect -642 15 1164 20
rect -210 -20 1104 -15
rect -210 -40 -205 -20
rect -185 -40 1079 -20
rect 1099 -40 1104 -20
rect -210 -45 1104 -40
<< via4 >>
rect -637 20 -617 40
rect 227 20 247 40
rect -205 -40 -185 -20
<< metal5 >>
rect -1074 530 -704 590
rect -642 530 -272 590
rect -210 530 160 590
rect 222 530 592 590
rect 654 530 1024 590
rect -1074 330 1024 530
rect -1074 270 -704 330
rect -642 270 -272 330
rect -210 270 160 330
rect 222 270 592 330
rect 654 270 1024 330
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
rect -1074 -330 -704 -270
rect -642 -330 -272 -270
rect -210 -330 160 -270
rect 222 -330 592 -270
rect 654 -330 1024 -270
rect -1074 -380 1024 -330
rect -1214 -399 1024 -380
rect -1214 -461 -1205 -399
rect -1143 -461 1024 -399
rect -1214 -480 1024 -461
rect -1074 -530 1024 -480
rect -1074 -590 -704 -530
rect -642 -590 -272 -530
rect -210 -590 160 -530
rect 222 -590 592 -530
rect 654 -590 1024 -530
<< mimcap >>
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
<< mimcapcontact >>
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
<< metal6 >>
rect -946 510 946 512
rect -946 350 -944 510
rect -784 350 -512 510
rect -352 350 -80 510
rect 80 350 352 510
rect 512 350 784 510
rect 944 350 946 510
rect -946 348 946 350
rect -946 80 -782 348
rect -946 -80 -944 80
rect -784 -80 -782 80
rect -946 -348 -782 -80
rect 782 80 946 348
rect 782 -80 784 80
rect 944 -80 946 80
rect 782 -348 946 -80
rect -1237 -350 946 -348
rect -1237 -399 -944 -350
rect -1237 -461 -1205 -399
rect -1143 -461 -944 -399
rect -1237 -510 -944 -461
rect -784 -510 -512 -350
rect -352 -510 -80 -350
rect 80 -510 352 -350
rect 512 -510 784 -350
rect 944 -510 946 -350
rect -1237 -512 946 -510
<< via6 >>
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
<< metal7 >>
rect -548 215 548 415
rect -548 95 -316 215
rect -548 -95 -527 95
rect -337 -95 -316 95
rect -548 -215 -316 -95
rect -116 95 116 215
rect -116 -95 -95 95
rect 95 -95 116 95
rect -116 -215 116 -95
rect 316 95 548 215
rect 316 -95 337 95
rect 527 -95 548 95
rect 316 -215 548 -95
<< properties >>
string primitive cap_array
<< end >>
