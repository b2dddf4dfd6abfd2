# pmos centroid pair on its own n-well, and an nmos switch pair on the substrate, each with its source on its body
set gap 1.5
set pmos [primitives::pair_centroid xpmos -device sg13_lv_pmos -w 16 -l 1 -fingers 8 -dummies 1 -ring_spacing 0.5 \
    -nets {DA DB GA GB S S}]
lassign [dict get $pmos bbox] - - right -
primitives::pair_interdigitated xnmos -device sg13_lv_nmos -w 8 -l 0.5 -fingers 4 -dummies 1 -ring_spacing 0.5 \
    -nets {DC DD GC GD VSS VSS} -origin [list [primitives::snap [expr {$right + $gap}]] 0]
