magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1066 -1066 3288 1532
<< psubdiff >>
rect -66 522 2288 532
rect -66 -56 -56 522
rect -40 496 2262 506
rect -40 -30 -30 496
rect 2252 -30 2262 496
rect -40 -40 2262 -30
rect 2278 -56 2288 522
rect -66 -66 2288 -56
<< psubdiffcont >>
rect -56 506 2278 522
rect -56 -40 -40 506
rect 2262 -40 2278 506
rect -56 -56 2278 -40
<< metal1 >>
rect -66 522 2288 532
rect -66 -56 -56 522
rect -40 496 2262 506
rect -40 -30 -30 496
rect 11 223 31 243
rect 1177 223 1197 243
rect 2252 -30 2262 496
rect -40 -40 2262 -30
rect 2278 -56 2288 522
rect -66 -66 2288 -56
<< metal3 >>
rect 971 367 991 387
rect 2137 367 2157 387
rect 791 316 811 336
rect 1957 316 1977 336
rect 851 264 871 284
rect 2017 264 2037 284
rect 911 212 931 232
rect 2077 212 2097 232
rect 1031 109 1051 129
rect 2197 109 2217 129
use adv_two_pairs_side_xleft  xleft
timestamp 1798030876
transform 1 0 368 0 1 233
box -365 -230 688 230
use adv_two_pairs_side_xright  xright
timestamp 1798030876
transform 1 0 1534 0 1 233
box -365 -230 688 230
<< labels >>
rlabel metal3 791 316 811 336 0 S
rlabel metal3 851 264 871 284 0 DA
rlabel metal3 911 212 931 232 0 DB
rlabel metal3 971 367 991 387 0 GA
rlabel metal3 1031 109 1051 129 0 GB
rlabel metal1 11 223 31 243 0 VSS
rlabel metal3 1957 316 1977 336 0 S
rlabel metal3 2017 264 2037 284 0 DA
rlabel metal3 2077 212 2097 232 0 DB
rlabel metal3 2137 367 2157 387 0 GA
rlabel metal3 2197 109 2217 129 0 GB
rlabel metal1 1177 223 1197 243 0 VSS
rlabel metal1 -58 223 -38 243 0 VSS
<< end >>
