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
rect -704 330 -642 530
rect -272 330 -210 530
rect 160 330 222 530
rect 592 330 654 530
rect -964 160 -764 270
rect 764 160 964 270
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
rect -964 -270 -764 -160
rect 764 -270 964 -160
rect -1214 -399 -1074 -380
rect -1214 -461 -1205 -399
rect -1143 -461 -1074 -399
rect -1214 -480 -1074 -461
rect -704 -530 -642 -330
rect -272 -530 -210 -330
rect 160 -530 222 -330
rect 592 -530 654 -330
<< via5 >>
rect -1205 -461 -1143 -399
<< mimcap >>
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
<< mimcapcontact >>
rect -512 -80 -352 80
rect -80 -80 80 80
rect 352 -80 512 80
<< metal6 >>
rect -704 348 -642 512
rect -272 348 -210 512
rect 160 348 222 512
rect 592 348 654 512
rect -946 160 -782 270
rect 782 160 946 270
rect -946 -270 -782 -160
rect 782 -270 946 -160
rect -1237 -399 -1074 -348
rect -1237 -461 -1205 -399
rect -1143 -461 -1074 -399
rect -1237 -512 -1074 -461
rect -704 -512 -642 -348
rect -272 -512 -210 -348
rect 160 -512 222 -348
rect 592 -512 654 -348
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
