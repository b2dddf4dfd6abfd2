magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798019175
<< checkpaint >>
rect -3148 -2522 3970 3158
<< metal1 >>
rect -20 -475 20 -435
<< metal3 >>
rect 1680 668 1720 708
rect 1800 490 1840 530
rect 1920 388 1960 428
rect 1320 166 1360 206
use mirror_pmos_ringed_xmirror  xmirror
timestamp 1798019175
transform 1 0 0 0 1 0
box -1148 -522 1970 1158
<< labels >>
rlabel metal3 1320 166 1360 206 0 S
rlabel metal3 1680 668 1720 708 0 REF
rlabel metal3 1800 490 1840 530 0 OUT
rlabel metal3 1920 388 1960 428 0 VC
rlabel metal1 -20 -475 20 -435 0 VDD
<< end >>
