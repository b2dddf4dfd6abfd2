package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests primitives]
file delete -force $folder
file mkdir $folder

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic parameters.tcl]
set results {}
set finished 0
if {![catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output]} {
    foreach line [split $output \n] {
        if {[regexp {^case (\S+): (ok|fail)(.*)$} $line -> name verdict rest]} {
            dict set results $name "$verdict$rest"
        }
        if {$line eq "cases done"} {
            set finished 1
        }
    }
}

proc verdict {name} {
    global results finished
    if {!$finished} {
        return "magic did not finish"
    }
    if {![dict exists $results $name]} {
        return "no result"
    }
    return [lindex [split [dict get $results $name] :] 0]
}

set number 0
foreach name {fingers_zero fingers_text split_abab split_centroid w_under_min w_off_grid w_too_narrow
              l_under_min l_pmos_under dummies_negative spacing_small device_nokit nets_short unknown_option
              ring_type ring_box_empty ring_box_short ring_spacing ring_width drawn_pmos
              ratios_empty ratios_single ratios_zero ratios_negative ratios_fraction ratios_text ratios_odd
              mirror_nokit mirror_w_under mirror_w_narrow mirror_l_under mirror_fingers mirror_bias
              mirror_nets mirror_net_name find_area stale_selection drawn_mirror_pmos} {
    incr number
    test primitives-1.$number "$name" -body [list verdict $name] -result ok
}

test primitives-1.99 {the case runner fails a Tcl error that only holds the parameter's letter} -body {
    verdict runner_tcl_error
} -result fail

# mirror row order, plain Tcl
source [file join $root lib mirrors.tcl]

proc centroids {sequence} {
    set found {}
    set index 0
    foreach branch $sequence {
        dict lappend found $branch $index
        incr index
    }
    set middle [expr {([llength $sequence] - 1) / 2.0}]
    lmap branch [lsort -integer [dict keys $found]] {
        set places [dict get $found $branch]
        list $branch [llength $places] [expr {[tcl::mathop::+ {*}$places] / double([llength $places]) - $middle}]
    }
}

test primitives-2.1 {1:4 in two-finger units puts the reference pair in the middle} -body {
    primitives::centroid_sequence {1 4}
} -result {1 1 0 1 1}

test primitives-2.2 {three branches share one centroid} -body {
    set sequence [primitives::centroid_sequence {2 2 4}]
    list $sequence [centroids $sequence]
} -result {{2 0 1 2 2 1 0 2} {{0 2 0.0} {1 2 0.0} {2 4 0.0}}}

test primitives-2.3 {the odd branch may come last or first} -body {
    list [centroids [primitives::centroid_sequence {4 3}]] [centroids [primitives::centroid_sequence {3 4}]]
} -result {{{0 4 0.0} {1 3 0.0}} {{0 3 0.0} {1 4 0.0}}}

test primitives-2.4 {a large ratio keeps every count and centroid} -body {
    centroids [primitives::centroid_sequence {2 16 1}]
} -result {{0 2 0.0} {1 16 0.0} {2 1 0.0}}

test primitives-2.5 {two odd branches share the middle, half a pair either side, in branch order, so the 7-pair
        branch's centroid moves 0.5/7 pair} -body {
    set sequence [primitives::centroid_sequence {4 4 7 1}]
    list [lrange $sequence 7 8] [lmap entry [centroids $sequence] {lreplace $entry 2 2 [format %.4f [lindex $entry 2]]}]
} -result {{2 3} {{0 4 0.0000} {1 4 0.0000} {2 7 -0.0714} {3 1 0.5000}}}

test primitives-2.6 {three odd branches, the outer two a pair from the centre} -body {
    centroids [primitives::centroid_sequence {1 3 1}]
} -result {{0 1 -1.0} {1 3 0.0} {2 1 1.0}}

cleanupTests
