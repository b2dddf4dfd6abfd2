magic
tech ihp-sg13g2
magscale 1 2
use pair_short xpair
transform 1 0 0 0 1 0
box 0 0 1 1
<< end >>
