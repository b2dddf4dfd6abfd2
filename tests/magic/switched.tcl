set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    units_zero       units          {primitives::switched_cap xsw -units 0}
    units_fraction   units          {primitives::switched_cap xsw -units 1.5}
    units_text       units          {primitives::switched_cap xsw -units two}
    w_under_min      w              {primitives::switched_cap xsw -w 1.995}
    l_under_min      l              {primitives::switched_cap xsw -l 1.99}
    w_over_max       w              {primitives::switched_cap xsw -w 30.01}
    w_off_grid       w              {primitives::switched_cap xsw -w 6.005}
    switch_w_under   switch_w       {primitives::switched_cap xsw -switch_w 0.145 -switch_fingers 1}
    switch_l_under   switch_l       {primitives::switched_cap xsw -switch_l 0.125}
    switch_fingers   switch_fingers {primitives::switched_cap xsw -switch_fingers 0}
    switch_narrow    switch_w       {primitives::switched_cap xsw -switch_w 12.4 -switch_fingers 10}
    switch_off_grid  switch_w       {primitives::switched_cap xsw -switch_w 20 -switch_fingers 3}
    bias_w_under     bias_w         {primitives::switched_cap xsw -bias_w 0.295}
    bias_l_under     bias_l         {primitives::switched_cap xsw -bias_l 0.125}
    spacing_small    ring_spacing   {primitives::switched_cap xsw -ring_spacing 0.295}
    nets_short       nets           {primitives::switched_cap xsw -nets {G S CTRL B}}
    nets_repeated    nets           {primitives::switched_cap xsw -nets {G S S B VB}}
    nets_name        nets           {primitives::switched_cap xsw -nets {G S 1CTRL B VB}}
    origin_short     origin         {primitives::switched_cap xsw -origin {0}}
    unknown_option   -width         {primitives::switched_cap xsw -width 3}
    group_units      units          {primitives::cap_group xgroup -units 0}
    group_w_under    w              {primitives::cap_group xgroup -w 1.995}
    group_nets       nets           {primitives::cap_group xgroup -nets {T}}
}

run_bad_cases $cases

# bits drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_default {} {B CTRL G S VB}
                  {{cap_cmim G mid} 1 {sg13_lv_nmos S CTRL mid B} 10 {sg13_lv_pmos VB CTRL mid VB} 1}
    drawn_minimum {-units 3 -w 2 -l 2 -switch_w 5 -switch_fingers 4 -bias_l 1} {B CTRL G S VB}
                  {{cap_cmim G mid} 3 {sg13_lv_nmos S CTRL mid B} 12 {sg13_lv_pmos VB CTRL mid VB} 1}
    drawn_wide    {-units 2 -w 30 -l 12 -switch_w 8 -switch_fingers 4 -switch_l 0.5 -ring_spacing 1} {B CTRL G S VB}
                  {{cap_cmim G mid} 2 {sg13_lv_nmos S CTRL mid B} 8 {sg13_lv_pmos VB CTRL mid VB} 1}
    drawn_source_body {-units 4 -w 10 -l 10 -switch_w 15 -switch_fingers 5 -nets {G VSS CTRL VSS VB}} {CTRL G VB VSS}
                  {{cap_cmim G mid} 4 {sg13_lv_nmos VSS CTRL mid VSS} 20 {sg13_lv_pmos VB CTRL mid VB} 1}
}
foreach {name options pins expected} $drawn {
    load $name -silent
    if {[catch {primitives::switched_cap xsw {*}$options} result]} {
        puts "case $name: fail: $result"
        continue
    }
    set errors [drc_errors]
    set found [tally [devices $name]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
    } elseif {[lsort [dict keys [dict get $result pins]]] ne $pins} {
        puts "case $name: fail: pins [lsort [dict keys [dict get $result pins]]]"
    } elseif {$found ne [lsort -stride 2 $expected]} {
        puts "case $name: fail: devices $found"
    } else {
        puts "case $name: ok"
    }
}

# a fixed group beside a bit, both placed by their lower left corner
load drawn_group -silent
if {[catch {
    set bit [primitives::switched_cap xsw -nets {G S C0 VSS VDD}]
    set group [primitives::cap_group xgroup -units 2 -nets {G S} -origin [list [expr {[lindex [dict get $bit bbox] 2] + 2}] 0]]
} message]} {
    puts "case drawn_group: fail: $message"
} else {
    set errors [drc_errors]
    set corners [list [lrange [dict get $bit bbox] 0 1] [lindex [dict get $group bbox] 1]]
    set found [tally [devices drawn_group]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case drawn_group: fail: $errors drc errors"
    } elseif {[lsearch -not -exact [lmap value [join $corners] {expr {$value == 0}}] 1] >= 0} {
        puts "case drawn_group: fail: corners $corners"
    } elseif {[lsearch -exact $found {cap_cmim G S}] < 0 || [dict get $found {cap_cmim G S}] != 2} {
        puts "case drawn_group: fail: devices $found"
    } else {
        puts "case drawn_group: ok"
    }
}
puts "cases done"
quit -noprompt
