magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1000 -1000 1300 1200
use stamped_pair  xpair
timestamp 1798019175
transform 1 0 50 0 1 0
box -50 0 250 200
<< end >>
