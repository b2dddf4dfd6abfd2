package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis greenhouse.tcl]

proc estimate {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root analysis greenhouse.tcl] {*}$args 2>@1} output]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    return [list $code $output]
}

proc near {expected actual {tolerance 1e-6}} {
    expr {abs($expected - $actual) <= $tolerance * abs($expected)}
}

# turns, width, spacing and inner diameter of every inductor2 line of a netlist
proc spirals {path} {
    set found {}
    foreach line [split [::common::read_text $path netlist] \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\minductor2\s+(.*)$} $line -> words]} {
            continue
        }
        set values {}
        foreach word $words {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
                dict set values $key $value
            }
        }
        lappend found [list [dict get $values nr_r] [dict get $values w] [dict get $values s] [dict get $values d]]
    }
    return $found
}

set lna [spirals [file join $root lna lna.spice]]
set cell [lindex [spirals [file join $root cells spiral_test.spice]] 0]

# pieces
# 2e-7 * 100e-6 * (ln(200/13) + 0.50049 + 13/300) = 2e-11 * (2.733368 + 0.50049 + 0.043333) = 65.5438 pH
test greenhouse-1.1 {self inductance of a bar 100 um long, 10 um wide and 3 um thick} -body {
    near 65.5438e-12 [greenhouse::bar 100 10 3] 1e-5
} -result 1

# 2e-7 * 100e-6 * (asinh(10) - sqrt(1.01) + 0.1) = 2e-11 * (2.998223 - 1.004988 + 0.1) = 41.8647 pH
test greenhouse-1.2 {two parallel filaments of 100 um at 10 um, and the same with one current reversed} -body {
    list [near 41.8647e-12 [greenhouse::mutual {0 0 100 0 0 1 1} {0 10 100 10 0 1 1}] 1e-5] \
        [near -41.8647e-12 [greenhouse::mutual {0 0 100 0 0 1 1} {100 10 0 10 0 1 1}] 1e-5]
} -result {1 1}

# One filament of 100 um over 30 to 80 um of the other at 20 um gives 1e-7 * (G(70) + G(-80) - G(20) - G(-30))
# with G(z) = z asinh(z/20) - sqrt(z^2 + 400), 16.0784 pH. The same line from 120 to 150 um gives
# 1e-7 * (150 ln 150 - 120 ln 120 - 50 ln 50 + 20 ln 20) = 4.14098 pH.
test greenhouse-1.3 {unequal parallel filaments with an offset, and on one line past the end} -body {
    list [near 16.0784e-12 [greenhouse::mutual {0 0 100 0 0 1 1} {30 20 80 20 0 1 1}] 1e-4] \
        [near 4.14098e-12 [greenhouse::mutual {0 0 100 0 0 1 1} {120 0 150 0 0 1 1}] 1e-5]
} -result {1 1}

test greenhouse-1.4 {perpendicular filaments give zero, meeting or apart} -body {
    list [greenhouse::mutual {0 0 100 0 0 1 1} {100 0 100 100 0 1 1}] \
        [greenhouse::mutual {0 0 100 0 0 1 1} {150 20 150 90 0 1 1}]
} -result {0.0 0.0}

# Two filaments of 100 um leaving one point at 45 degrees, far ends R = 76.53669 um apart:
# 2e-7 * cos 45 * 2 * 100e-6 * atanh(100/176.53669) = 2e-11 * 0.707107 * 1.284573 = 18.1666 pH
test greenhouse-1.5 {filaments meeting at 45 degrees, and the sign with one current reversed} -body {
    set end [expr {sqrt(0.5) * 100}]
    list [near 18.1666e-12 [greenhouse::mutual {0 0 100 0 0 1 1} [list 0 0 $end $end 0 1 1]] 1e-5] \
        [near -18.1666e-12 [greenhouse::mutual {0 0 100 0 0 1 1} [list $end $end 0 0 0 1 1]] 1e-5]
} -result {1 1}

# a diagonal of the octagon beside a flat side without meeting it, and its 135 degree mirror
test greenhouse-1.6 {filaments at 45 and 135 degrees that do not meet} -body {
    set far [greenhouse::mutual {0 0 100 0 0 1 1} {120 10 190.7106781 80.7106781 0 1 1}]
    set back [greenhouse::mutual {0 0 100 0 0 1 1} {150 10 79.2893219 80.7106781 0 1 1}]
    list [near 7.03078e-12 $far 1e-4] [near -8.86165e-12 $back 1e-4]
} -result {1 1}

# Side 100 um, 10 x 3 um: 4 * 65.5438 - 4 * 2e-11 * (asinh(1) - sqrt(2) + 1) = 262.1753 - 37.3728 = 224.8025 pH.
# The square loop of rectangular section in Terman's Radio Engineers' Handbook, after Grover,
# 0.008 a (ln(a/(w + t)) + 0.2235 (w + t)/a + 0.726) uH with a in cm, gives 223.62 pH.
test greenhouse-1.7 {a square of one turn against the hand sum and the handbook loop} -body {
    set square [greenhouse::inductance {{0 0 100 0 0 10 3} {100 0 100 100 0 10 3} {100 100 0 100 0 10 3} {0 100 0 0 0 10 3}}]
    list [near 224.8025e-12 $square 1e-5] [near 223.622e-12 $square 0.01]
} -result {1 1}

# the drawn path
# 3 turns of 15 um spaced 2.1 um: 8 (sqrt(2) - 1) (3 * 231 + 6 * 17.1) = 2636.386 um of closed octagons,
# less one pitch of 17.1 um a turn where the jog leaves, 2585.086 um
test greenhouse-2.1 {the path of spiral_test runs unbroken from keep-out edge to keep-out edge} -body {
    set segments [greenhouse::segments {*}$cell]
    set joins 1
    for {set i 1} {$i < [llength $segments]} {incr i} {
        lassign [lindex $segments [expr {$i - 1}]] - - x y
        lassign [lindex $segments $i] u v
        set joins [expr {$joins && abs($x - $u) < 1e-9 && abs($y - $v) < 1e-9}]
    }
    set metal2 0.0
    set metal1 0
    foreach segment [lrange $segments 0 end-1] {
        lassign $segment x1 y1 x2 y2 z
        if {$z > 10} {
            set metal2 [expr {$metal2 + hypot($x2 - $x1, $y2 - $y1)}]
        } else {
            incr metal1
        }
    }
    list [llength $segments] $joins [format %.3f [lindex $segments 0 1]] [format %.3f [lindex $segments end 3]] $metal1 \
        [near 2585.086 $metal2 1e-4]
} -result {31 1 -187.200 -187.200 3 1}

test greenhouse-2.2 {the command line prints both values and their ratio} -body {
    estimate -turns 3 -width 15 -spacing 2.1 -inner 216
} -result {0 {greenhouse_nh = 3.807
current_sheet_nh = 4.043
ratio = 0.9416}}

# without the 45 and 135 degree pairs spiral_test falls from 3.807 to 2.833 nH
test greenhouse-2.3 {the pairs at 45 and 135 degrees carry more than 15 % of spiral_test} -body {
    set all [greenhouse::inductance [greenhouse::segments {*}$cell]]
    set square [greenhouse::inductance [greenhouse::segments {*}$cell] 0]
    expr {1 - $square / $all > 0.15}
} -result 1

# agreement with the current sheet
test greenhouse-3.1 {the LNA netlist holds its two spirals} -body {
    llength $lna
} -result 2

set number 0
foreach shape [list {*}$lna $cell] {
    incr number
    test greenhouse-3.2.$number "Greenhouse and the current sheet agree within 10 % at turns, w, s, d = $shape" -body {
        set result [greenhouse::spiral {*}$shape]
        expr {abs([dict get $result ratio] - 1) <= 0.10}
    } -result 1
}

# arguments
test greenhouse-4.1 {a missing inner diameter and an unknown option are refused} -body {
    list [lindex [estimate -turns 3 -width 15 -spacing 2.1] 0] [lindex [estimate -turns 3 -width 15 -spacing 2.1 -inner 216 -freq 1e9] 0]
} -result {2 2}

test greenhouse-4.2 {a width with a unit after it and a fraction of a turn fail} -body {
    list [estimate -turns 3 -width 15u -spacing 2.1 -inner 216] [estimate -turns 2.5 -width 15 -spacing 2.1 -inner 216]
} -result {{1 {width must be a number of micrometres, not '15u'}} {1 {turns must be a whole number of 1 or more, not '2.5'}}}

test greenhouse-4.3 {an inner diameter too small for the underpass fails} -body {
    estimate -turns 3 -width 15 -spacing 2.1 -inner 200
} -result {1 {inner diameter = 200 um is under 215.465 um, the least that inductor2 leaves for its leads and underpass at 3 turns of 15 um spaced 2.1 um}}

::tcltest::cleanupTests
