magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 1000 200
rect 800 200 1000 1000
rect 0 1000 1000 1200
<< inductor >>
rect -500 -500 1500 1700
<< labels >>
rlabel metal7 0 0 100 200 0 LA
rlabel metal7 0 1000 100 1200 0 LB
<< end >>
