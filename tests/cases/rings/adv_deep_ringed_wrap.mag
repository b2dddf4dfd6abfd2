magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1066 -1066 2122 1532
<< psubdiff >>
rect -66 522 1122 532
rect -66 -56 -56 522
rect -40 496 1096 506
rect -40 -30 -30 496
rect 1086 -30 1096 496
rect -40 -40 1096 -30
rect 1112 -56 1122 522
rect -66 -66 1122 -56
<< psubdiffcont >>
rect -56 506 1112 522
rect -56 -40 -40 506
rect 1096 -40 1112 506
rect -56 -56 1112 -40
<< metal1 >>
rect -66 522 1122 532
rect -66 -56 -56 522
rect -40 496 1096 506
rect -40 -30 -30 496
rect 11 223 31 243
rect 1086 -30 1096 496
rect -40 -40 1096 -30
rect 1112 -56 1122 522
rect -66 -66 1122 -56
<< metal3 >>
rect 971 367 991 387
rect 791 316 811 336
rect 851 264 871 284
rect 911 212 931 232
rect 1031 109 1051 129
use adv_deep_ringed_pair  xpair
timestamp 1798030876
transform 1 0 368 0 1 233
box -365 -230 688 230
<< labels >>
rlabel metal3 791 316 811 336 0 S
rlabel metal3 851 264 871 284 0 DA
rlabel metal3 911 212 931 232 0 DB
rlabel metal3 971 367 991 387 0 GA
rlabel metal3 1031 109 1051 129 0 GB
rlabel metal1 11 223 31 243 0 VSS
rlabel metal1 -58 223 -38 243 0 VSS
<< end >>
