set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    ratios_empty     ratios       {primitives::res_array xres -ratios {}}
    ratios_zero      ratios       {primitives::res_array xres -ratios {4 0}}
    ratios_negative  ratios       {primitives::res_array xres -ratios {-4 4}}
    ratios_fraction  ratios       {primitives::res_array xres -ratios {4 2.5}}
    ratios_two_odd   ratios       {primitives::res_array xres -ratios {3 5} -nets {{T M} {M B}}}
    join_unknown     join         {primitives::res_array xres -join star}
    w_under_min      w            {primitives::res_array xres -w 0.49}
    l_under_min      l            {primitives::res_array xres -l 0.49}
    w_off_grid       w            {primitives::res_array xres -w 2.005}
    l_text           l            {primitives::res_array xres -l 10u}
    nets_one_pair    nets         {primitives::res_array xres -ratios {4 4} -nets {{T M}}}
    nets_three_pairs nets         {primitives::res_array xres -ratios {4 4} -nets {{T M} {M B} {B T}}}
    nets_shorted     nets         {primitives::res_array xres -nets {{T T} {M B}}}
    nets_body        nets         {primitives::res_array xres -nets {{T M} {M VSS}}}
    dummies_negative dummies      {primitives::res_array xres -dummies -1}
    spacing_small    ring_spacing {primitives::res_array xres -ring_spacing 0.695}
    unknown_option   -width       {primitives::res_array xres -width 2}
}

run_bad_cases $cases


# Resistor chains between pins in the flat extraction of a cell, as sorted
# {pin pin units} entries. Inner nodes must join exactly two units.
proc chains {cell pins} {
    set text [flat_netlist $cell]

    set ends {}
    set links {}
    set index 0
    foreach {-> a b} [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\M} $text] {
        dict set ends $index [list $a $b]
        dict lappend links $a $index
        dict lappend links $b $index
        incr index
    }
    set found {}
    set used {}
    dict for {device pair} $ends {
        if {[dict exists $used $device]} continue
        lassign $pair a b
        if {$a ni $pins} {
            if {$b ni $pins} continue
            lassign [list $b $a] a b
        }
        set count 1
        set node $b
        set last $device
        dict set used $device 1
        while {$node ni $pins} {
            set next [lsearch -all -inline -not -exact [dict get $links $node] $last]
            if {[llength [dict get $links $node]] != 2 || [llength $next] != 1} {
                return "node $node joins [llength [dict get $links $node]] units"
            }
            set last [lindex $next 0]
            dict set used $last 1
            incr count
            lassign [dict get $ends $last] x y
            set node [expr {$x eq $node ? $y : $x}]
        }
        lappend found [list {*}[lsort [list $a $node]] $count]
    }
    if {[dict size $used] != [dict size $ends]} {
        return "[expr {[dict size $ends] - [dict size $used]}] units reach no pin"
    }
    return [lsort $found]
}

# arrays drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_divider  {-w 2 -l 19.08 -ratios {8 8} -nets {{T M} {M B}}}
                   {B M T VSS} DABABABABBABABABAD
                   {{B M 8} {M T 8} {VSS VSS 1} {VSS VSS 1}}
    drawn_minimum  {-w 0.5 -l 0.5 -ratios {1 2} -nets {{T M} {M B}}}
                   {B M T VSS} DBABD
                   {{B M 2} {M T 1} {VSS VSS 1} {VSS VSS 1}}
    drawn_odd      {-w 1 -l 4 -ratios {3 4} -nets {{T M} {M B}} -dummies 2}
                   {B M T VSS} DDBABABABDD
                   {{B M 4} {M T 3} {VSS VSS 1} {VSS VSS 1} {VSS VSS 1} {VSS VSS 1}}
    drawn_parallel {-w 1 -l 4 -ratios {2 2 2} -join parallel -nets {{X Y} {Y Z} {Z X}} -dummies 0 -body GND}
                   {GND X Y Z} ABCCBA
                   {{X Y 1} {X Y 1} {X Z 1} {X Z 1} {Y Z 1} {Y Z 1}}
}
foreach {name options pins row expected} $drawn {
    load $name -silent
    if {[catch {primitives::res_array xres {*}$options} result]} {
        puts "case $name: fail: $result"
        continue
    }
    set errors [drc_errors]
    set found [chains $name $pins]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
    } elseif {[lsort [dict keys [dict get $result pins]]] ne $pins} {
        puts "case $name: fail: pins [lsort [dict keys [dict get $result pins]]]"
    } elseif {[dict get $result row] ne $row} {
        puts "case $name: fail: row [dict get $result row]"
    } elseif {$found ne $expected} {
        puts "case $name: fail: chains $found"
    } else {
        puts "case $name: ok"
    }
}
puts "cases done"
quit -noprompt
