magic
tech ihp-sg13g2
timestamp 1798020105
<< checkpaint >>
rect -997 -997 2592 1781
<< metal1 >>
rect 11 382 31 402
<< metal3 >>
rect 1507 567 1527 587
rect 1567 478 1587 498
rect 1327 316 1347 336
use mirror_unringed_xmirror  xmirror
timestamp 1798020105
transform 1 0 636 0 1 233
box -633 -230 956 548
<< labels >>
rlabel metal3 1327 316 1347 336 0 S
rlabel metal3 1507 567 1527 587 0 REF
rlabel metal3 1567 478 1587 498 0 OUT
rlabel metal1 11 382 31 402 0 VSS
<< end >>
