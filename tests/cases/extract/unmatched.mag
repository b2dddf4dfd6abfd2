magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 100 200
rect 0 1000 100 1200
use unmatched_spiral  xl1
timestamp 0
transform 1 0 0 0 1 0
box -500 -500 1500 1700
<< labels >>
rlabel metal7 0 0 100 200 0 LA
rlabel metal7 0 1000 100 1200 0 LX
<< end >>
