magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -997 -997 2056 1463
use adv_two_down_ringed_outer  xouter
timestamp 1798030876
transform 1 0 0 0 1 0
box 3 3 1056 463
<< end >>
