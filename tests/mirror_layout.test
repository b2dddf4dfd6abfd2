package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests mirror_layout]
file delete -force $folder
file mkdir $folder

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic mirror_simple.tcl]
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
foreach name {simple_ratios_single simple_ratios_zero simple_ratios_text simple_ratios_odd
              simple_nokit simple_w_under simple_w_narrow simple_l_under simple_fingers simple_dummies simple_spacing
              simple_bias simple_nets_short simple_nets_repeated simple_nets_body simple_net_name simple_origin
              cascode_nets_source cascode_nets_body cascode_nets_external} {
    incr number
    test mirror_layout-1.$number "$name" -body [list verdict $name] -result ok
}

# source on the body, the simple mirror, the cascode row's dummies, two odd branches in the middle
# and the LNA's pmos bias array
set number 0
foreach name {drawn_cascode_source_body drawn_simple_nmos drawn_simple_pmos drawn_cascode_dummies drawn_simple_two_odd
              drawn_simple_lna_bias drawn_cascode_two_odd} {
    incr number
    test mirror_layout-2.$number "$name" -body [list verdict $name] -result ok
}

cleanupTests
