magic
tech ihp-sg13g2
magscale 1 2
<< nmos >>
rect 0 0 100 400
rect 400 0 300 400
<< properties >>
string primitive pair_interdigitated
<< end >>
