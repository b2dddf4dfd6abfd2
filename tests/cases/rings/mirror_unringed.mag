magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798019175
<< checkpaint >>
rect -3086 -2460 3732 3096
<< metal1 >>
rect -20 -447 20 -407
<< metal3 >>
rect 1562 668 1602 708
rect 1682 490 1722 530
rect 1202 166 1242 206
use mirror_unringed_xmirror  xmirror
timestamp 1798019175
transform 1 0 0 0 1 0
box -1086 -460 1732 1096
<< labels >>
rlabel metal3 1202 166 1242 206 0 S
rlabel metal3 1562 668 1602 708 0 REF
rlabel metal3 1682 490 1722 530 0 OUT
rlabel metal1 -20 -447 20 -407 0 VSS
<< end >>
