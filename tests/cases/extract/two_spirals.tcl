# two small spirals side by side over an nmos device with its ring
set first [primitives::spiral_octagon xl1 -turns 2 -width 5 -spacing 2.1 -inner 80 -clearance 10 -nets {A B}]
lassign [dict get $first bbox] - - right -
primitives::spiral_octagon xl2 -turns 2 -width 5 -spacing 2.1 -inner 80 -clearance 10 -nets {C D} \
    -origin [list [primitives::snap [expr {$right + 5.0}]] 0]
primitives::mos_array xnmos -device sg13_lv_nmos -w 2 -l 0.13 -fingers 2 -dummies 0 -ring_spacing 0.5 \
    -nets {DN GN SN VSS} -origin {0 -30}
