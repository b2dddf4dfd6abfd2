# nmos device of the M1 kind, and a pmos device with its source on its n-well
set gap 1.5
set nmos [primitives::mos_array xnmos -device sg13_lv_nmos -w 44.4 -l 0.13 -fingers 10 -dummies 1 -ring_spacing 0.5 \
    -nets {DN GN SN VSS}]
lassign [dict get $nmos bbox] - - right -
primitives::mos_array xpmos -device sg13_lv_pmos -w 8 -l 0.13 -fingers 4 -dummies 1 -ring_spacing 0.5 \
    -nets {DP GP VDD VDD} -origin [list [primitives::snap [expr {$right + $gap}]] 0]
