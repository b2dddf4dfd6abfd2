magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -997 -997 2056 1463
<< metal1 >>
rect 11 223 31 243
<< metal3 >>
rect 971 367 991 387
rect 791 316 811 336
rect 851 264 871 284
rect 911 212 931 232
rect 1031 109 1051 129
use adv_pair_as_res_xpair  xpair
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
<< end >>
