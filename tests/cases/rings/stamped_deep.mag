magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1000 -1000 1300 1200
use stamped_wrap  xwrap
timestamp 1798019175
transform 1 0 0 0 1 0
box 0 0 300 200
<< end >>
