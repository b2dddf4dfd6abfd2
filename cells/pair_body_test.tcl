# pmos centroid pair on its own n-well, and an nmos switch pair on the substrate, each with its source on its body
set gap 1.5
set pmos [primitives::pair_centroid xpmos -device sg13_lv_pmos -w 16 -l 1 -fingers 8 -dummies 1 -ring_spacing 0.5 \
    -nets {DA DB GA GB S S}]
lassign [dict get $pmos bbox] - - right -

# the pair is drawn about its origin, so draw it clear of the first and slide it in with its pins
set far [expr {$right + 100.0}]
set nmos [primitives::pair_interdigitated xnmos -device sg13_lv_nmos -w 8 -l 0.5 -fingers 4 -dummies 1 -ring_spacing 0.5 \
    -nets {DC DD GC GD VSS VSS} -origin [list $far 0]]
lassign [dict get $nmos bbox] x1 y1 x2 y2
primitives::rect $x1 $y1 $x2 $y2
select area
move w [primitives::snap [expr {$x1 - $right - $gap}]]um
select clear
