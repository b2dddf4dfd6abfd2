package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests switch_layout]
file delete -force $folder
file mkdir $folder

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic cmos_switch.tcl]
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
foreach name {switch_form switch_option switch_wn_under switch_wn_narrow switch_wp_text switch_wp_grid switch_l_under
              switch_l_grid switch_spacing switch_nets_short switch_nets_repeated switch_nets_rails switch_nets_well
              switch_nets_body switch_net_name switch_origin bypass_w_under bypass_l_text bypass_w_grid bypass_area
              bypass_nets_same bypass_nets_short bypass_origin} {
    incr number
    test switch_layout-1.$number "$name" -body [list verdict $name] -result ok
}

# both forms, a pmos source apart from its well, and a bypass above the generator's size
set number 0
foreach name {drawn_inverter_mode drawn_inverter_apart drawn_buffer drawn_bypass} {
    incr number
    test switch_layout-2.$number "$name" -body [list verdict $name] -result ok
}

cleanupTests
