set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

# the least inner diameter of 3 turns of 10 um at 2.1 um, less one grid step of the diameter
set least [primitives::spiral_inner_min 3 10 2.1]
set under [format %.2f [expr {$least - 0.01}]]

set cases [list \
    turns_zero      turns     {primitives::spiral_octagon xind -turns 0} \
    turns_fraction  turns     {primitives::spiral_octagon xind -turns 2.5} \
    turns_text      turns     {primitives::spiral_octagon xind -turns three} \
    width_under     width     {primitives::spiral_octagon xind -width 1.99} \
    width_off_grid  width     {primitives::spiral_octagon xind -width 10.005} \
    width_text      width     {primitives::spiral_octagon xind -width 10u} \
    spacing_under   spacing   {primitives::spiral_octagon xind -spacing 1.99} \
    spacing_off     spacing   {primitives::spiral_octagon xind -spacing 2.105} \
    inner_under     inner     [list primitives::spiral_octagon xind -turns 3 -width 10 -spacing 2.1 -inner $under] \
    inner_four      inner     {primitives::spiral_octagon xind -turns 4 -width 10 -spacing 2.1 -inner 140} \
    inner_text      inner     {primitives::spiral_octagon xind -inner wide} \
    clearance_small clearance {primitives::spiral_octagon xind -clearance 4.99} \
    nets_same       nets      {primitives::spiral_octagon xind -nets {LA LA}} \
    nets_one        nets      {primitives::spiral_octagon xind -nets {LA}} \
    nets_name       nets      {primitives::spiral_octagon xind -nets {LA 2b}} \
    origin_short    origin    {primitives::spiral_octagon xind -origin {0}} \
    unknown_option  -diameter {primitives::spiral_octagon xind -diameter 180} \
]

run_bad_cases $cases

# spirals drawn for real: magic's own rules, the pins, and a GDS for the shape checks
# and the outer diameter, inner + 2 n w + 2 (n - 1) s
set drawn [list \
    drawn_test  {-turns 3 -width 15 -spacing 2.1 -inner 216} {LA LB} 314.400 \
    drawn_least [list -turns 3 -width 10 -spacing 2.1 -inner $least] {LA LB} 180.170 \
    drawn_one   {-turns 1 -width 10 -spacing 2.1 -inner 60 -clearance 10} {LA LB} 80.000 \
    drawn_four  {-turns 4 -width 2 -spacing 2 -inner 60 -nets {P N} -origin {20 -10}} {N P} 88.000 \
]
foreach {name options pins outer} $drawn {
    load $name -silent
    if {[catch {primitives::spiral_octagon xind {*}$options} result]} {
        puts "case $name: fail: $result"
        continue
    }
    # The kit's KLayout deck leaves the inductor keep-out out of the recommended
    # wide-line space (TM2.bR), which Magic's deck applies there too. The parent
    # points at errors in the child without their rule, so the child is judged
    # on its own.
    set errors 0
    foreach cell [list [dict get $result cell] $name] {
        load $cell -silent
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            if {![string match *TM2.bR* $why] && ![string match "See error definition in the subcell*" $why]} {
                incr errors [llength $boxes]
            }
        }
        select clear
    }
    gds write $name.gds
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
    } elseif {[lsort [dict keys [dict get $result pins]]] ne $pins} {
        puts "case $name: fail: pins [lsort [dict keys [dict get $result pins]]]"
    } elseif {[dict get $result outer] ne $outer} {
        puts "case $name: fail: outer diameter [dict get $result outer]"
    } else {
        puts "case $name: ok"
    }
}
puts "least $least"
puts "cases done"
quit -noprompt
