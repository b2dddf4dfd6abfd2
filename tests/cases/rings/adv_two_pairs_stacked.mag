magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1066 -1066 2122 3198
<< psubdiff >>
rect -66 2188 1122 2198
rect -66 -56 -56 2188
rect -40 2162 1096 2172
rect -40 -30 -30 2162
rect 1086 -30 1096 2162
rect -40 -40 1096 -30
rect 1112 -56 1122 2188
rect -66 -66 1122 -56
<< psubdiffcont >>
rect -56 2172 1112 2188
rect -56 -40 -40 2172
rect 1096 -40 1112 2172
rect -56 -56 1112 -40
<< metal1 >>
rect -66 2188 1122 2198
rect -66 -56 -56 2188
rect -40 2162 1096 2172
rect -40 -30 -30 2162
rect 11 1889 31 1909
rect 11 223 31 243
rect 1086 -30 1096 2162
rect -40 -40 1096 -30
rect 1112 -56 1122 2188
rect -66 -66 1122 -56
<< metal3 >>
rect 971 2033 991 2053
rect 791 1982 811 2002
rect 851 1930 871 1950
rect 911 1878 931 1898
rect 1031 1775 1051 1795
rect 971 367 991 387
rect 791 316 811 336
rect 851 264 871 284
rect 911 212 931 232
rect 1031 109 1051 129
use adv_two_pairs_stacked_xlower  xlower
timestamp 1798030876
transform 1 0 368 0 1 233
box -365 -230 688 230
use adv_two_pairs_stacked_xupper  xupper
timestamp 1798030876
transform 1 0 368 0 1 1899
box -365 -230 688 230
<< labels >>
rlabel metal3 791 316 811 336 0 S
rlabel metal3 851 264 871 284 0 DA
rlabel metal3 911 212 931 232 0 DB
rlabel metal3 971 367 991 387 0 GA
rlabel metal3 1031 109 1051 129 0 GB
rlabel metal1 11 223 31 243 0 VSS
rlabel metal3 791 1982 811 2002 0 S
rlabel metal3 851 1930 871 1950 0 DA
rlabel metal3 911 1878 931 1898 0 DB
rlabel metal3 971 2033 991 2053 0 GA
rlabel metal3 1031 1775 1051 1795 0 GB
rlabel metal1 11 1889 31 1909 0 VSS
rlabel metal1 -58 1056 -38 1076 0 VSS
<< end >>
