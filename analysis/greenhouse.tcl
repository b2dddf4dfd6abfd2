source [file join [file dirname [file normalize [info script]]] spiral.tcl]

namespace eval greenhouse {
    namespace import ::common::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mu0 $::spiral::mu0
    variable pi $::spiral::pi

    # keep-out of spiral_test and of spiral_octagon's default
    variable clearance 30
}

# lib/spiral.tcl draws on the library's grid
namespace eval primitives {}
if {![info exists ::primitives::grid]} {
    regexp {variable grid (\S+)} [::common::read_text [file join $::greenhouse::root lib primitives.tcl] "library"] -> ::primitives::grid
}
source [file join $::greenhouse::root lib spiral.tcl]

# TopMetal1 centre height and thickness, from the same stack file as spiral::stack
proc greenhouse::underpass_metal {{path ""}} {
    if {$path eq ""} {
        set path [tech klayout tech d25 sg13g2_beol.lyd25]
    }
    set text [read_text $path "KLayout stack file"]
    if {![regexp -line {^\s*z\(\s*TopMetal1\s*,(.*)\)\s*$} $text -> body]
        || ![regexp {\mzstart:\s*([^,\s]+)} $body -> start] || ![regexp {\mheight:\s*([^,\s]+)} $body -> thickness]
        || ![is_number $start] || ![is_number $thickness]} {
        error "$path holds no z(TopMetal1, ...) line with its zstart and height"
    }
    return [list [expr {$start + $thickness / 2.0}] $thickness]
}

# Grover's straight bar of rectangular section, in um and henries
proc greenhouse::bar {length width thickness} {
    variable mu0
    variable pi
    set sum [expr {$width + $thickness}]
    return [expr {$mu0 / (2 * $pi) * $length * 1e-6 * (log(2.0 * $length / $sum) + 0.50049 + $sum / (3.0 * $length))}]
}

# |z| ln|z|, the part of the collinear kernel that survives the sum
proc greenhouse::collinear {z} {
    if {$z == 0} {
        return 0.0
    }
    return [expr {abs($z) * log(abs($z))}]
}

# z asinh(z/d) - sqrt(z^2 + d^2), asinh being odd
proc greenhouse::offset {z distance} {
    set root [expr {sqrt($z**2 + $distance**2)}]
    return [expr {abs($z) * log((abs($z) + $root) / $distance) - $root}]
}

# Parallel filaments at distance d, the first from a1 to a2 and the second from b1 to b2
# along the same axis, as Grover's unequal filaments with any offset. The filaments lie on the
# centre lines, without Greenhouse's geometric mean distance of two strips.
proc greenhouse::parallel {a1 a2 b1 b2 distance} {
    variable mu0
    variable pi
    if {$distance < 1e-6} {
        if {min($a2, $b2) > max($a1, $b1) + 1e-6} {
            error "collinear segments overlap"
        }
        set sum [expr {-[collinear [expr {$a2 - $b2}]] + [collinear [expr {$a2 - $b1}]] \
            + [collinear [expr {$a1 - $b2}]] - [collinear [expr {$a1 - $b1}]]}]
    } else {
        set sum [expr {-[offset [expr {$a2 - $b2}] $distance] + [offset [expr {$a2 - $b1}] $distance] \
            + [offset [expr {$a1 - $b2}] $distance] - [offset [expr {$a1 - $b1}] $distance]}]
    }
    return [expr {$mu0 / (4 * $pi) * $sum * 1e-6}]
}

# double integral of 1/r over s and t
proc greenhouse::corner {s t cosine} {
    set r [expr {sqrt(max(0.0, $s**2 + $t**2 - 2 * $s * $t * $cosine))}]
    set value 0.0
    if {$s != 0} {
        set value [expr {$value + $s * log($t - $s * $cosine + $r)}]
    }
    if {$t != 0} {
        set value [expr {$value + $t * log($s - $t * $cosine + $r)}]
    }
    return $value
}

# Filaments in one plane on lines that cross at an angle, meeting or not: s and t run along each
# filament's current from the crossing, and the cosine of the angle between the currents sets the sign.
proc greenhouse::inclined {s1 s2 t1 t2 cosine} {
    variable mu0
    variable pi
    set sum [expr {[corner $s2 $t2 $cosine] - [corner $s1 $t2 $cosine] - [corner $s2 $t1 $cosine] + [corner $s1 $t1 $cosine]}]
    return [expr {$mu0 / (4 * $pi) * $cosine * $sum * 1e-6}]
}

# A segment is {x1 y1 x2 y2 z width thickness} in um, its current from the first end to the second.
proc greenhouse::direction {segment} {
    lassign $segment x1 y1 x2 y2
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    return [list [expr {($x2 - $x1) / $length}] [expr {($y2 - $y1) / $length}] $length]
}

proc greenhouse::self {segment} {
    lassign $segment - - - - - width thickness
    return [bar [lindex [direction $segment] 2] $width $thickness]
}

# The height between TopMetal1 and TopMetal2 counts for parallel pairs only. Inclined pairs are taken
# in one plane, which moves spiral_test by less than 0.01 %.
proc greenhouse::mutual {first second} {
    lassign $first ax ay - - az
    lassign $second bx by - - bz
    lassign [direction $first] ux uy la
    lassign [direction $second] vx vy lb
    set cosine [expr {$ux * $vx + $uy * $vy}]
    set cross [expr {$ux * $vy - $uy * $vx}]
    if {abs($cosine) < 1e-9} {
        return 0.0
    }
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]
    if {abs($cross) < 1e-9} {
        set b1 [expr {$dx * $ux + $dy * $uy}]
        set b2 [expr {$b1 + $cosine * $lb}]
        set distance [expr {hypot($dx * $uy - $dy * $ux, $bz - $az)}]
        set sign [expr {$cosine > 0 ? 1 : -1}]
        return [expr {$sign * [parallel 0.0 $la [expr {min($b1, $b2)}] [expr {max($b1, $b2)}] $distance]}]
    }
    # crossing of the two lines, a + s u = b + t v
    set s [expr {($dx * $vy - $dy * $vx) / $cross}]
    set t [expr {($dx * $uy - $dy * $ux) / $cross}]
    return [inclined [expr {-$s}] [expr {$la - $s}] [expr {-$t}] [expr {$lb - $t}] $cosine]
}

# every self term and both orders of every pair; inclined 0 leaves out the pairs at 45 and 135 degrees
proc greenhouse::inductance {segments {inclined 1}} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $segments $i]
        set total [expr {$total + [self $first]}]
        lassign [direction $first] ux uy
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $segments $j]
            lassign [direction $second] vx vy
            if {!$inclined && abs($ux * $vy - $uy * $vx) > 1e-9 && abs($ux * $vx + $uy * $vy) > 1e-9} {
                continue
            }
            set total [expr {$total + 2 * [mutual $first $second]}]
        }
    }
    return $total
}

# Centre lines of the turns that spiral_shapes draws, from LB to LA. The turns, the TopMetal1 jogs,
# the TopMetal1 underpass from the inner turn and the TopMetal2 lead from the outer turn are all
# included, the last two out to the keep-out edge where the ports begin.
proc greenhouse::segments {turns width spacing inner {clearance ""}} {
    if {$clearance eq ""} {
        set clearance $::greenhouse::clearance
    }
    set grid $::primitives::grid
    set top [dict get [spiral::stack] thickness_um]
    set height [expr {[dict get [spiral::stack] height_um] + $top / 2.0}]
    lassign [underpass_metal] low thin
    set shapes [primitives::spiral_shapes $turns $width $spacing $inner $clearance]
    set polygons [dict get $shapes polygons]
    if {[llength $polygons] != 9 * $turns} {
        error "spiral_shapes gave [llength $polygons] polygons for $turns turns, not nine a turn"
    }
    set boxes [dict get $shapes underpass]
    set centres [lmap box $boxes {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}]
    set exit [expr {([lindex [dict get $shapes leads] 0 0] + [lindex [dict get $shapes leads] 0 2]) / 2.0}]
    set keepout [lindex [dict get $shapes apothems] 2]

    # This reads spiral_shapes' order of nine polygons a turn, the top side first and the upper right diagonal third.
    set apothems {}
    set diagonals {}
    for {set k 0} {$k < $turns} {incr k} {
        lassign [lindex $polygons [expr {9 * $k}]] - ro corner - - ri
        lassign [lindex $polygons [expr {9 * $k + 2}]] inside
        lappend apothems [expr {($ri + $ro) / 2.0}]
        lappend diagonals [expr {($inside + $ri + $corner + $ro) / 2.0}]
    }

    set path {}
    set first [lindex $apothems 0]
    lappend path [list [lindex $centres end] -$keepout [lindex $centres end] -$first TopMetal1]
    for {set k 0} {$k < $turns} {incr k} {
        set a [lindex $apothems $k]
        set e [expr {[lindex $diagonals $k] - $a}]
        set begin [expr {$k == 0 ? [lindex $centres end] : [lindex $centres [expr {$k - 1}]]}]
        set end [expr {$k == $turns - 1 ? $exit : [lindex $centres $k]}]
        set corners [list $begin -$a $e -$a $a -$e $a $e $e $a -$e $a -$a $e -$a -$e -$e -$a $end -$a]
        for {set i 0} {$i < 18} {incr i 2} {
            lappend path [list {*}[lrange $corners $i [expr {$i + 3}]] TopMetal2]
        }
        if {$k < $turns - 1} {
            lappend path [list $end -$a $end -[lindex $apothems [expr {$k + 1}]] TopMetal1]
        }
    }
    lappend path [list $exit -[lindex $apothems end] $exit -$keepout TopMetal2]

    set segments {}
    foreach piece $path {
        lassign $piece x1 y1 x2 y2 layer
        set metal [expr {$layer eq "TopMetal2" ? [list $height $width $top] : [list $low $width $thin]}]
        lappend segments [list {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $grid}}] {*}$metal]
    }
    return $segments
}

proc greenhouse::spiral {turns width spacing inner {inclined 1}} {
    set figures [spiral::figures [spiral::kit] $turns $width $spacing $inner]
    set least [primitives::spiral_inner_min $turns $width $spacing]
    if {$inner < $least - 1e-9} {
        error "inner diameter = $inner um is under $least um, the least that spiral_octagon draws at $turns turns of $width um spaced $spacing um"
    }
    set value [expr {[inductance [segments $turns $width $spacing $inner] $inclined] * 1e9}]
    set sheet [dict get $figures l_nh]
    return [dict create greenhouse_nh $value current_sheet_nh $sheet ratio [expr {$value / $sheet}]]
}

proc greenhouse::main {argv} {
    set usage "usage: tclsh analysis/greenhouse.tcl -turns N -width UM -spacing UM -inner UM"
    if {[catch {options $argv {-turns -width -spacing -inner} {-turns -width -spacing -inner}} options]} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        spiral [dict get $options -turns] [dict get $options -width] [dict get $options -spacing] [dict get $options -inner]
    } result]} {
        puts stderr $result
        return 1
    }
    dict for {name value} $result {
        puts [format "%s = %.4g" $name $value]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [greenhouse::main $::argv]
}
