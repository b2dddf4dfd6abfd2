magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1000 -1000 3401 2180
use cap_wrap  xwrap
timestamp 1798019175
transform 1 0 0 0 1 0
box 0 0 2401 1180
<< end >>
