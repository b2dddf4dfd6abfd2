magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 1000 200
rect 800 200 1000 1000
rect 0 1000 1000 1200
<< inductor >>
rect -500 -500 1500 1700
<< properties >>
string nets LA LB
string primitive spiral_octagon
<< end >>
