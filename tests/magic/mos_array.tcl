set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    array_fingers_zero     fingers      {primitives::mos_array xarray -fingers 0}
    array_fingers_text     fingers      {primitives::mos_array xarray -fingers two}
    array_w_under          w            {primitives::mos_array xarray -w 0.28 -fingers 2}
    array_w_grid           w            {primitives::mos_array xarray -w 10 -fingers 3}
    array_w_half_grid      w            {primitives::mos_array xarray -w 4.005 -fingers 1}
    array_w_narrow         w            {primitives::mos_array xarray -w 1.8 -fingers 2}
    array_l_under          l            {primitives::mos_array xarray -l 0.125}
    array_l_grid           l            {primitives::mos_array xarray -l 0.1325}
    array_device           device       {primitives::mos_array xarray -device sg13_hv_nmos}
    array_dummies          dummies      {primitives::mos_array xarray -dummies -1}
    array_spacing          ring_spacing {primitives::mos_array xarray -ring_spacing 0.25}
    array_nets_short       nets         {primitives::mos_array xarray -nets {D G S}}
    array_nets_long        nets         {primitives::mos_array xarray -nets {D G S B X}}
    array_nets_gate_source nets         {primitives::mos_array xarray -nets {D S S B}}
    array_nets_drain_source nets        {primitives::mos_array xarray -nets {D G D B}}
    array_nets_gate_body   nets         {primitives::mos_array xarray -nets {D G S G}}
    array_net_name         nets         {primitives::mos_array xarray -nets {D G S 1B}}
    array_origin_grid      origin       {primitives::mos_array xarray -origin {0.001 0}}
    array_origin_short     origin       {primitives::mos_array xarray -origin {0}}
    array_option           -bias        {primitives::mos_array xarray -bias self}
}

run_bad_cases $cases

# width and length of the devices whose gate is on the given net, from the flat extraction
proc gate_sizes {cell gate} {
    set total 0.0
    set lengths {}
    foreach line [split [flat_netlist $cell] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]] || [lindex $words 2] ne $gate} continue
        regexp {\mw=([0-9.e+-]+)} $line -> w
        regexp {\ml=([0-9.e+-]+)} $line -> l
        set total [expr {$total + $w}]
        lappend lengths $l
    }
    return [list [format %.4g $total] [lsort -unique $lengths]]
}

# devices drawn for real, judged by magic's own rules and by extraction; in drawn_diode the dummy right
# of the one finger sits on the drain, so its gate is on G too and counts in the width
set drawn {
    drawn_nmos {-w 44.4 -fingers 10}
        {B D G S} {44.4 0.13}
        {{sg13_lv_nmos D G S B} 10 {sg13_lv_nmos S S S B} 2}
    drawn_odd {-w 13.32 -fingers 3 -dummies 2}
        {B D G S} {13.32 0.13}
        {{sg13_lv_nmos D G S B} 3 {sg13_lv_nmos S S S B} 2 {sg13_lv_nmos D D D B} 2}
    drawn_replica {-w 4.44 -fingers 1 -nets {D G VSS VSS}}
        {D G VSS} {4.44 0.13}
        {{sg13_lv_nmos D G VSS VSS} 1 {sg13_lv_nmos VSS VSS VSS VSS} 1 {sg13_lv_nmos D D D VSS} 1}
    drawn_pmos_body {-device sg13_lv_pmos -w 8 -l 0.5 -fingers 4 -nets {D G VDD VDD}}
        {D G VDD} {8 0.5}
        {{sg13_lv_pmos D G VDD VDD} 4 {sg13_lv_pmos VDD VDD VDD VDD} 2}
    drawn_m1 {-w 199.8 -fingers 45 -nets {D G S VSS}}
        {D G S VSS} {199.8 0.13}
        {{sg13_lv_nmos D G S VSS} 45 {sg13_lv_nmos S S S VSS} 1 {sg13_lv_nmos D D D VSS} 1}
    drawn_m3 {-w 200 -fingers 40 -nets {D G VSS VSS}}
        {D G VSS} {200 0.13}
        {{sg13_lv_nmos D G VSS VSS} 40 {sg13_lv_nmos VSS VSS VSS VSS} 2}
    drawn_diode {-w 2 -l 1 -fingers 1 -nets {G G S VSS}}
        {G S VSS} {4 1}
        {{sg13_lv_nmos G G S VSS} 1 {sg13_lv_nmos S S S VSS} 1 {sg13_lv_nmos G G G VSS} 1}
    drawn_diode_pmos {-device sg13_lv_pmos -w 10 -l 1 -fingers 2 -nets {G G VDD VDD}}
        {G VDD} {10 1}
        {{sg13_lv_pmos G G VDD VDD} 2 {sg13_lv_pmos VDD VDD VDD VDD} 2}
}
foreach {name options pins sizes expected} $drawn {
    load $name -silent
    if {[catch {primitives::mos_array xarray {*}$options} result]} {
        puts "case $name: fail: $result"
        continue
    }
    set errors [drc_errors]
    set found [tally [devices $name]]
    set measured [gate_sizes $name G]
    set labelled [lsort [dict keys [dict get $result pins]]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
    } elseif {$labelled ne $pins} {
        puts "case $name: fail: pins $labelled"
    } elseif {$found ne [lsort -stride 2 $expected]} {
        puts "case $name: fail: devices $found"
    } elseif {$measured ne $sizes} {
        puts "case $name: fail: gate width and length $measured"
    } else {
        puts "case $name: ok"
    }
    puts [list size $name [dict get $result bbox]]
    select top cell
    select clear
    gds write $name.gds
}

# ring cases for checks/rings.tcl, the taps erased in the child of two of them
foreach {name options taps} {
    ring_nmos {-w 8.88 -fingers 2} {}
    ring_nmos_erased {-w 8.88 -fingers 2} psd,psc
    ring_pmos_erased {-device sg13_lv_pmos -w 8 -fingers 4 -nets {D G VDD VDD}} nsd,nsc
} {
    load $name -silent
    primitives::mos_array xarray {*}$options
    if {$taps ne ""} {
        load ${name}_xarray
        select top cell
        primitives::rect {*}[select bbox]
        select clear
        erase $taps
    }
    foreach cell [list ${name}_xarray $name] {
        load $cell
        save $cell
    }
}
puts "cases done"
quit -noprompt
