magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -400 1342 4061 3040
rect -1000 -1000 4061 1342
rect -1000 -1022 1200 -1000
<< metal3 >>
rect 2916 455 2936 475
rect 2976 455 2996 475
rect 3036 455 3056 475
<< metal6 >>
rect 0 242 200 342
rect 0 78 700 242
rect 0 -22 200 78
<< metal7 >>
rect 1827 1755 1847 1775
use adv_cap_parent_wired_xcap  xcap
timestamp 1798030876
transform 1 0 1837 0 1 1020
box -1237 -1020 1224 1020
<< labels >>
rlabel metal7 1827 1755 1847 1775 0 T
rlabel metal3 2916 455 2936 475 0 B0
rlabel metal3 2976 455 2996 475 0 B1
rlabel metal3 3036 455 3056 475 0 B2
rlabel metal6 90 150 110 170 0 VSS
<< end >>
