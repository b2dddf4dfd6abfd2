set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    ratios_empty     ratios    {primitives::cap_array xcap -ratios {}}
    ratios_zero      ratios    {primitives::cap_array xcap -ratios {1 0 4}}
    ratios_negative  ratios    {primitives::cap_array xcap -ratios {1 -2 4}}
    ratios_fraction  ratios    {primitives::cap_array xcap -ratios {1 2.5 4}}
    ratios_text      ratios    {primitives::cap_array xcap -ratios {1 two 4}}
    ratios_two_odd   ratios    {primitives::cap_array xcap -ratios {1 3} -nets {T B0 B1}}
    ratios_rows      ratios    {primitives::cap_array xcap -w 2 -l 2 -ratios {2 2 2 2 2 2 2 2 2 2 2 2} -nets {T B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11}}
    w_under_min      w         {primitives::cap_array xcap -w 1.99}
    l_under_min      l         {primitives::cap_array xcap -l 1.5}
    w_over_max       w         {primitives::cap_array xcap -w 30.5}
    w_off_grid       w         {primitives::cap_array xcap -w 6.005}
    l_text           l         {primitives::cap_array xcap -l 6u}
    nets_short       nets      {primitives::cap_array xcap -nets {T B0 B1}}
    nets_repeated    nets      {primitives::cap_array xcap -nets {T B0 B0 B2}}
    nets_dummy       nets      {primitives::cap_array xcap -nets {T B0 B1 VSS}}
    nets_name        nets      {primitives::cap_array xcap -nets {T B0 B1 2x}}
    dummy_net_name   dummy_net {primitives::cap_array xcap -dummy_net 1v}
    spacing_small    spacing   {primitives::cap_array xcap -spacing 1.05}
    origin_short     origin    {primitives::cap_array xcap -origin {0}}
    unknown_option   -width    {primitives::cap_array xcap -width 6}
}

run_bad_cases $cases

# Terminal nets of every cap_cmim in the flat extraction of a cell, as sorted
# {top bottom count} entries.
proc caps_in {cell} {
    set text [flat_netlist $cell]
    set counts {}
    foreach {-> top bottom} [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\M} $text] {
        dict incr counts [list $top $bottom]
    }
    set found {}
    dict for {pair count} $counts {
        lappend found [list {*}$pair $count]
    }
    return [lsort $found]
}

# arrays drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_test    {-w 6 -l 6 -ratios {1 2 4} -nets {T B0 B1 B2}}
                  {B0 B1 B2 T VSS} {..... ..BC. .CAC. .CB.. .....}
                  {{T B0 1} {T B1 2} {T B2 4} {VSS VSS 18}}
    drawn_minimum {-w 2 -l 2 -ratios {1 2} -nets {T B0 B1}}
                  {B0 B1 T VSS} {..... .BAB. .....}
                  {{T B0 1} {T B1 2} {VSS VSS 12}}
    drawn_pairs   {-w 4 -l 4 -ratios {2 2} -nets {C X Y} -dummy_net GND -origin {10 5}}
                  {C GND X Y} {.... .BA. .AB. ....}
                  {{C X 2} {C Y 2} {GND GND 12}}
    drawn_binary  {-w 4 -l 4 -ratios {1 2 4 8} -nets {T B0 B1 B2 B3}}
                  {B0 B1 B2 B3 T VSS} {}
                  {{T B0 1} {T B1 2} {T B2 4} {T B3 8} {VSS VSS 20}}
    drawn_wide    {-w 8 -l 4 -ratios {2 4} -nets {T B0 B1} -spacing 1.5}
                  {B0 B1 T VSS} {}
                  {{T B0 2} {T B1 4} {VSS VSS 14}}
}
foreach {name options pins picture expected} $drawn {
    load $name -silent
    if {[catch {primitives::cap_array xcap {*}$options} result]} {
        puts "case $name: fail: $result"
        continue
    }
    set errors [drc_errors]
    set found [caps_in $name]
    set rows [join [split [dict get $result grid] \n]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
    } elseif {[lsort [dict keys [dict get $result pins]]] ne $pins} {
        puts "case $name: fail: pins [lsort [dict keys [dict get $result pins]]]"
    } elseif {$picture ne "" && $rows ne $picture} {
        puts "case $name: fail: grid $rows"
    } elseif {$found ne $expected} {
        puts "case $name: fail: caps $found"
    } else {
        puts "case $name: ok"
    }
}
puts "cases done"
quit -noprompt
