magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1000 -1000 3401 2180
<< metal3 >>
rect 2316 455 2336 475
rect 2376 455 2396 475
<< metal6 >>
rect 53 150 73 170
<< metal7 >>
rect 1227 895 1247 915
use cap_ringed  xcap
timestamp 1798019175
transform 1 0 1237 0 1 590
box -1237 -590 1164 590
<< labels >>
rlabel metal7 1227 895 1247 915 0 T
rlabel metal3 2316 455 2336 475 0 B0
rlabel metal3 2376 455 2396 475 0 B1
rlabel metal6 53 150 73 170 0 VSS
<< end >>
