package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests switched]
file delete -force $folder
file mkdir $folder

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic switched.tcl]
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
foreach name {units_zero units_fraction units_text w_under_min l_under_min w_over_max w_off_grid switch_w_under
              switch_l_under switch_fingers switch_narrow switch_off_grid bias_w_under bias_l_under spacing_small
              nets_short nets_repeated nets_name origin_short unknown_option group_units group_w_under group_nets
              drawn_default drawn_minimum drawn_wide drawn_source_body drawn_group} {
    incr number
    test switched-1.$number "$name" -body [list verdict $name] -result ok
}

cleanupTests
