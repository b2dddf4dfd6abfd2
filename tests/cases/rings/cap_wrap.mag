magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1000 -1000 3401 2180
use cap_ringed  xcap
timestamp 1798019175
transform 1 0 1237 0 1 590
box -1237 -590 1164 590
<< end >>
