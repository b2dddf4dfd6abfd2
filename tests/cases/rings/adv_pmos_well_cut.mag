magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1000 -1000 2412 1822
<< nwell >>
rect 0 724 1092 822
rect 0 98 98 724
rect 994 98 1092 724
rect 0 0 1092 98
<< nsubdiff >>
rect 31 781 1061 791
rect 31 41 41 781
rect 57 755 1035 765
rect 57 67 67 755
rect 1025 67 1035 755
rect 57 57 1035 67
rect 1051 41 1061 781
rect 31 31 1061 41
<< nsubdiffcont >>
rect 41 765 1051 781
rect 41 57 57 765
rect 1035 57 1051 765
rect 41 41 1051 57
<< metal1 >>
rect 31 781 1061 791
rect 31 41 41 781
rect 57 755 1035 765
rect 57 67 67 755
rect 1025 67 1035 755
rect 57 57 1035 67
rect 1051 41 1061 781
rect 31 31 1061 41
<< metal3 >>
rect 1327 545 1347 565
rect 1147 494 1167 514
rect 1207 442 1227 462
rect 1267 390 1287 410
rect 1387 287 1407 307
use adv_pmos_well_cut_xpair  xpair
timestamp 1798030876
transform 1 0 546 0 1 411
box -515 -380 866 380
<< labels >>
rlabel metal3 1147 494 1167 514 0 S
rlabel metal3 1207 442 1227 462 0 DA
rlabel metal3 1267 390 1287 410 0 DB
rlabel metal3 1327 545 1347 565 0 GA
rlabel metal3 1387 287 1407 307 0 GB
rlabel metal1 39 401 59 421 0 VDD
<< end >>
