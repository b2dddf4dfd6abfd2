magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1000 -1000 3461 3040
<< metal3 >>
rect 2316 455 2336 475
rect 2376 455 2396 475
rect 2436 455 2456 475
<< metal6 >>
rect 53 150 73 170
<< metal7 >>
rect 1227 1755 1247 1775
use adv_cap_dummy_floating_xcap  xcap
timestamp 1798030876
transform 1 0 1237 0 1 1020
box -1237 -1020 1224 1020
<< labels >>
rlabel metal7 1227 1755 1247 1775 0 T
rlabel metal3 2316 455 2336 475 0 B0
rlabel metal3 2376 455 2396 475 0 B1
rlabel metal3 2436 455 2456 475 0 B2
<< end >>
