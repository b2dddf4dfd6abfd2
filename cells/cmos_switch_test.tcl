# mode-line inverter with its pmos source on VCAS and its well on VDD, a code buffer, and a bypass on each output
set gap 2.0
set inverter [primitives::cmos_switch xinv -form inverter -wn 1 -wp 2 -l 0.13 -nets {A Y VCAS VSS VDD VSS}]
lassign [dict get $inverter bbox] - - right inverter_top
set buffer [primitives::cmos_switch xbuf -form buffer -wn 1 -wp 2 -l 0.13 -nets {C Z VDD VSS VDD VSS} \
    -origin [list [primitives::snap [expr {$right + $gap}]] 0]]
lassign [dict get $buffer bbox] - - right buffer_top

# bypasses below the switches, tops level
set drop 8.0
set large [primitives::mim_bypass xcy -w 42 -l 42 -nets {Y VSS} -origin [list 0 [expr {-$drop - 45.2}]]]
lassign [dict get $large bbox] - - large_right
set small [primitives::mim_bypass xcz -w 26 -l 26 -nets {Z VSS} -origin [list [expr {$large_right + $gap}] [expr {-$drop - 29.2}]]]

# outputs down on metal3 to a TopMetal1 band each, then into the top plate strips
foreach net {Y Z} placed [list $inverter $buffer] cap [list $large $small] band {-5.68 -2.38} {
    lassign [dict get $placed pins $net] x1 y1 x2 -
    set x [expr {($x1 + $x2) / 2.0}]
    primitives::paint_rect metal3 $x1 [expr {$band - 0.4}] $x2 $y1
    primitives::via metal3 metal6 $x $band
    lassign [dict get $cap strip] sx1 - sx2 sy2
    primitives::paint_rect metal6 [expr {$x - 0.82}] [expr {$band - 0.82}] $sx2 [expr {$band + 0.82}]
    primitives::paint_rect metal6 $sx1 $sy2 $sx2 [expr {$band + 0.82}]
}

# VSS: the p+ rings joined below the switches, down to the bottom plates on metal5
set vss_x 1.5
set vss_y -0.6
lassign [dict get $buffer bbox] buffer_left
primitives::paint_rect metal1 0.03 -1.0 [expr {$right - 0.03}] 0.39
primitives::via metal1 metal5 $vss_x $vss_y
primitives::paint_rect metal5 [expr {$vss_x - 0.36}] -$drop [expr {$vss_x + 0.36}] $vss_y
primitives::paint_rect metal5 [expr {$large_right - 1.0}] [expr {-$drop - 20.0}] [expr {$large_right + $gap + 1.0}] [expr {-$drop - 10.0}]

# VDD: the n+ rings joined above the switches
set top [expr {max($inverter_top, $buffer_top) - 0.31}]
primitives::paint_rect metal1 0.31 [expr {min($inverter_top, $buffer_top) - 0.67}] [expr {$right - 0.31}] $top
