magic
tech ihp-sg13g2
timestamp 1798020105
<< checkpaint >>
rect -1000 -1000 2708 1840
<< metal1 >>
rect 39 410 59 430
<< metal3 >>
rect 1563 595 1583 615
rect 1623 506 1643 526
rect 1683 455 1703 475
rect 1383 344 1403 364
use mirror_pmos_ringed_xmirror  xmirror
timestamp 1798020105
transform 1 0 664 0 1 261
box -664 -261 1044 579
<< labels >>
rlabel metal3 1383 344 1403 364 0 S
rlabel metal3 1563 595 1583 615 0 REF
rlabel metal3 1623 506 1643 526 0 OUT
rlabel metal3 1683 455 1703 475 0 VC
rlabel metal1 39 410 59 430 0 VDD
<< end >>
