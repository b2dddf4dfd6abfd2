set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    bottom_unknown  bottom  {primitives::via metal9 metal3 0 0}
    bottom_topmetal bottom  {primitives::via TopMetal2 metal6 0 0}
    top_unknown     top     {primitives::via metal1 Metal7 0 0}
    top_below       bottom  {primitives::via metal4 metal2 0 0}
    top_same        bottom  {primitives::via Metal3 metal3 0 0}
    cuts_zero       cuts    {primitives::via metal1 metal2 0 0 -cuts 0}
    cuts_negative   cuts    {primitives::via metal2 metal5 0 0 -cuts {2 -1}}
    cuts_fraction   cuts    {primitives::via metal2 metal3 0 0 -cuts 1.5}
    cuts_three      cuts    {primitives::via metal2 metal3 0 0 -cuts {1 2 3}}
    x_off_grid      x       {primitives::via metal1 metal2 0.002 0}
    y_off_grid      y       {primitives::via metal1 metal2 0 1.0025}
    x_text          x       {primitives::via metal1 metal2 left 0}
    size_small      size    {primitives::via metal4 metal6 0 0 -size 0.5}
    size_negative   size    {primitives::via metal1 metal2 0 0 -size {1 -1}}
    size_text       size    {primitives::via metal1 metal2 0 0 -size wide}
    size_and_cuts   size    {primitives::via metal1 metal2 0 0 -cuts 2 -size 1}
    unknown_option  -count  {primitives::via metal1 metal2 0 0 -count 2}
    bare_name       name    {primitives::via metal2 0 0}
}

run_bad_cases $cases

# Each stack alone in a cell of its own, judged by magic's rules, with its
# metals reported, then all of them placed apart in one cell for the kit's deck.
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set stacks {}
for {set low 0} {$low < 5} {incr low} {
    for {set high [expr {$low + 1}]} {$high < 6} {incr high} {
        lappend stacks stack_[lindex $metals $low]_[lindex $metals $high] [list [lindex $metals $low] [lindex $metals $high]] {}
    }
}
lappend stacks \
    cuts_two    {metal1 metal6} {-cuts 2} \
    cuts_row    {metal2 metal4} {-cuts {3 1}} \
    cuts_array  {metal1 metal3} {-cuts 4} \
    cuts_kit    {Metal4 TopMetal1} {-cuts {1 2}} \
    size_square {metal1 metal5} {-size 1.5} \
    size_wide   {metal3 metal6} {-size {2.5 1}}

proc drawn_stack {name pair options x y} {
    load $name -silent
    if {[catch {primitives::via {*}$pair $x $y {*}$options} result]} {
        return "fail: $result"
    }
    set errors [drc_errors]
    if {![string is integer -strict $errors] || $errors != 0} {
        return "fail: $errors drc errors"
    }
    set shapes [dict get $result metals]
    set low [lsearch $::metals [primitives::stack_metal test bottom [lindex $pair 0]]]
    set high [lsearch $::metals [primitives::stack_metal test top [lindex $pair 1]]]
    if {[dict keys $shapes] ne [lrange $::metals $low $high]} {
        return "fail: metals [dict keys $shapes]"
    }
    foreach shape [dict values $shapes] {
        lassign $shape x1 y1 x2 y2
        if {abs(($x1 + $x2) / 2.0 - $x) > 1e-6 || abs(($y1 + $y2) / 2.0 - $y) > 1e-6} {
            return "fail: $shape is not centred on $x $y"
        }
    }
    return "ok: [dict get $result bbox]"
}

set index 0
foreach {name pair options} $stacks {
    set x [expr {$index * 0.505}]
    set y [expr {-$index * 0.25}]
    puts "case $name: [drawn_stack $name $pair $options $x $y]"
    incr index
}

# all of them apart in one cell
load stacks -silent
set index 0
foreach {name pair options} $stacks {
    primitives::via {*}$pair [expr {10 * ($index % 6)}] [expr {10 * ($index / 6)}] {*}$options
    incr index
}
gds write stacks.gds

# The user's stack from a metal1 wire to a metal4 wire that ends on it, in the
# old single-via form and as one stack.
foreach {name form} {user_old single user_new stack} {
    load $name -silent
    primitives::paint_rect metal1 -2 -0.15 0.15 0.15
    primitives::paint_rect metal4 -0.1 -0.1 0.1 2
    if {$form eq "single"} {
        foreach cut {via1 via2 via3} {
            primitives::via $cut 0 0
        }
    } else {
        primitives::via metal1 metal4 0 0
    }
    gds write $name.gds
}
puts "cases done"
quit -noprompt
