magic
tech ihp-sg13g2
timestamp 1798019175
<< checkpaint >>
rect -1050 -1000 1250 1200
<< nmos >>
rect 0 0 50 200
rect 150 0 200 200
<< ndiff >>
rect -50 0 0 200
rect 50 0 150 200
rect 200 0 250 200
<< properties >>
string primitive pair_interdigitated
<< end >>
