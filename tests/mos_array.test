package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests mos_array]
file delete -force $folder
file mkdir $folder
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic mos_array.tcl]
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

# bad parameters stop the proc before anything is drawn
set number 0
foreach name {array_fingers_zero array_fingers_text array_w_under array_w_grid array_w_half_grid array_w_narrow
              array_l_under array_l_grid array_device array_dummies array_spacing array_nets_short array_nets_long
              array_nets_gate_source array_nets_drain_source array_nets_gate_body array_net_name array_origin_grid
              array_origin_short array_option} {
    incr number
    test mos_array-1.$number "$name" -body [list verdict $name] -result ok
}

# one device of the drawn size with its dummies shorted, clean in magic's rules
set number 0
foreach name {drawn_nmos drawn_odd drawn_replica drawn_pmos_body drawn_m1 drawn_m3 drawn_diode drawn_diode_pmos} {
    incr number
    test mos_array-2.$number "$name" -body [list verdict $name] -result ok
}

# every active gate contacted at both ends, a dummy at its top
set counts {}
set layouts [glob -nocomplain -directory $folder drawn_*.gds]
if {[llength $layouts]} {
    catch {exec -ignorestderr $python [file join $root tests cases mos_array gate_contacts.py] {*}$layouts} found
    foreach line [split $found \n] {
        if {[lindex $line 0] eq "contacts"} {
            dict set counts [lindex $line 1] [lindex $line 2]
        }
    }
}
set number 0
foreach {name expected} {drawn_nmos 22 drawn_odd 10 drawn_replica 4 drawn_pmos_body 10 drawn_m1 92 drawn_m3 82} {
    incr number
    test mos_array-3.$number "$name has $expected gate contacts" -body {
        expr {[dict exists $counts $name] ? [dict get $counts $name] : "not counted"}
    } -result $expected
}

# the ring check judges the device and fails it without its taps
proc rings {name} {
    global root folder
    set channel [open |[list [info nameofexecutable] [file join $root checks rings.tcl] [file join $folder $name.mag] << {} 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [expr {[catch {close $channel}] ? 1 : 0}]
    return [list $code [lindex [lsearch -all -inline -not [split $output \n] {* agrees with its devices}] 0]]
}

test mos_array-4.1 {nmos device in its p+ ring passes the ring check} -body {
    rings ring_nmos
} -result {0 {rings: ring_nmos: nmos gates at {1.23 1.33 2.89 5.77} in ring_nmos_xarray (mos_array) ok}}

test mos_array-4.2 {nmos device with its ring taps erased fails the ring check} -body {
    rings ring_nmos_erased
} -result {1 {rings: ring_nmos_erased: nmos gates at {1.23 1.33 2.89 5.77} in ring_nmos_erased_xarray (mos_array) has no closed guard ring}}

test mos_array-4.3 {pmos device with its n+ taps erased fails the ring check} -body {
    rings ring_pmos_erased
} -result {1 {rings: ring_pmos_erased: pmos gates at {1.51 1.61 4.19 3.61} in ring_pmos_erased_xarray (mos_array) has no closed guard ring}}

cleanupTests
