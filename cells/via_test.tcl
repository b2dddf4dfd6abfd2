# every stack from Metal1 to TopMetal1, a row for each lowest metal
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set names {M1 M2 M3 M4 M5 TM1}
set widths {0.3 0.3 0.3 0.3 0.3 1.64}

for {set low 0} {$low < 5} {incr low} {
    for {set high [expr {$low + 1}]} {$high < 6} {incr high} {
        set x [expr {10 * $high}]
        set y [expr {8 * $low}]
        set net [lindex $names $low]_[lindex $names $high]
        set bottom [lindex $metals $low]
        set top [lindex $metals $high]
        primitives::via $bottom $top $x $y

        # stubs carry the pins clear of the cuts
        set half [expr {[lindex $widths $low] / 2.0}]
        primitives::paint_rect $bottom [expr {$x - 2.0}] [expr {$y - $half}] $x [expr {$y + $half}]
        primitives::pin $net $bottom [expr {$x - 1.85}] $y
        set half [expr {[lindex $widths $high] / 2.0}]
        primitives::paint_rect $top $x [expr {$y - $half}] [expr {$x + 3.0}] [expr {$y + $half}]
        primitives::pin $net $top [expr {$x + 2.85}] $y
    }
}

# The sign-off of an analog cell asks for a device in its schematic, so one
# cap_cmim unit sits apart on pins of its own.
primitives::cap_group xcap -units 1 -w 2 -l 2 -nets {CT CB} -origin {-8 0}
