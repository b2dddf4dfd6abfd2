set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    steering_groups_empty   groups       {primitives::steering_array xsteer -groups {} -nets {S L D B}}
    steering_groups_zero    groups       {primitives::steering_array xsteer -groups {2 0}}
    steering_groups_text    groups       {primitives::steering_array xsteer -groups {2 abc}}
    steering_groups_odd     groups       {primitives::steering_array xsteer -groups {1 3} -fingers 3 -w 6}
    steering_nokit          device       {primitives::steering_array xsteer -device nokit}
    steering_w_text         w            {primitives::steering_array xsteer -w wide}
    steering_w_under        w            {primitives::steering_array xsteer -w 0.28 -fingers 2}
    steering_w_narrow       w            {primitives::steering_array xsteer -w 2.9 -fingers 2}
    steering_w_grid         w            {primitives::steering_array xsteer -w 4.002 -fingers 2}
    steering_l_under        l            {primitives::steering_array xsteer -l 0.125}
    steering_l_grid         l            {primitives::steering_array xsteer -l 0.132}
    steering_fingers        fingers      {primitives::steering_array xsteer -fingers 0}
    steering_dummies        dummies      {primitives::steering_array xsteer -dummies -1}
    steering_spacing        ring_spacing {primitives::steering_array xsteer -ring_spacing 0.25}
    steering_spacing_grid   ring_spacing {primitives::steering_array xsteer -ring_spacing 0.502}
    steering_nets_short     nets         {primitives::steering_array xsteer -nets {S L D GL1 GD1 B}}
    steering_nets_long      nets         {primitives::steering_array xsteer -groups {3} -nets {S L D GL1 GD1 GL2 GD2 B}}
    steering_nets_repeated  nets         {primitives::steering_array xsteer -nets {S L D GL1 GD1 GL1 GD2 B}}
    steering_nets_drains    nets         {primitives::steering_array xsteer -nets {S L L GL1 GD1 GL2 GD2 B}}
    steering_nets_gate_load nets         {primitives::steering_array xsteer -nets {S L D L GD1 GL2 GD2 B}}
    steering_nets_body_load nets         {primitives::steering_array xsteer -nets {S L D GL1 GD1 GL2 GD2 L}}
    steering_net_name       nets         {primitives::steering_array xsteer -nets {S L D _g GD1 GL2 GD2 B}}
    steering_origin         origin       {primitives::steering_array xsteer -origin {0}}
    steering_unknown        -bias        {primitives::steering_array xsteer -bias self}
}

run_bad_cases $cases

# arrays drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_steering_test {-w 4 -l 0.13 -fingers 2 -groups {2 4} -nets {S L D GLA GDA GLB GDB B}}
        {B D GDA GDB GLA GLB L S}
        {{sg13_lv_nmos L GLA S B} 4 {sg13_lv_nmos D GDA S B} 4 {sg13_lv_nmos L GLB S B} 8 {sg13_lv_nmos D GDB S B} 8
         {sg13_lv_nmos S S S B} 2}
    drawn_steering_odd {-w 4 -l 0.13 -fingers 2 -groups {3 5} -dummies 2 -nets {S L D GLA GDA GLB GDB B}}
        {B D GDA GDB GLA GLB L S}
        {{sg13_lv_nmos L GLA S B} 6 {sg13_lv_nmos D GDA S B} 6 {sg13_lv_nmos L GLB S B} 10 {sg13_lv_nmos D GDB S B} 10
         {sg13_lv_nmos S S S B} 4}
    drawn_steering_lone {-w 6 -l 0.13 -fingers 3 -groups {1 2} -nets {S L D GLA VSS GLB GDB VSS}}
        {D GDB GLA GLB L S VSS}
        {{sg13_lv_nmos L GLA S VSS} 3 {sg13_lv_nmos D VSS S VSS} 3 {sg13_lv_nmos L GLB S VSS} 6 {sg13_lv_nmos D GDB S VSS} 6
         {sg13_lv_nmos L L L VSS} 1 {sg13_lv_nmos D D D VSS} 1}
    drawn_steering_lna_stage1 {-w 13.32 -l 0.13 -fingers 3 -groups {1 14} -nets {S L D GLA VSS GLB GDB VSS}}
        {D GDB GLA GLB L S VSS}
        {{sg13_lv_nmos L GLA S VSS} 3 {sg13_lv_nmos D VSS S VSS} 3 {sg13_lv_nmos L GLB S VSS} 42 {sg13_lv_nmos D GDB S VSS} 42
         {sg13_lv_nmos L L L VSS} 1 {sg13_lv_nmos D D D VSS} 1}
    drawn_steering_lna_stage2 {-w 10 -l 0.13 -fingers 2 -groups {9 11} -nets {S L D GLA VSS GLB GDB VSS}}
        {D GDB GLA GLB L S VSS}
        {{sg13_lv_nmos L GLA S VSS} 18 {sg13_lv_nmos D VSS S VSS} 18 {sg13_lv_nmos L GLB S VSS} 22 {sg13_lv_nmos D GDB S VSS} 22
         {sg13_lv_nmos S S S VSS} 2}
    drawn_steering_gate_body {-w 8 -l 0.13 -fingers 2 -groups {1 3} -nets {S L D GLA VSS GLB GDB VSS}}
        {D GDB GLA GLB L S VSS}
        {{sg13_lv_nmos L GLA S VSS} 2 {sg13_lv_nmos D VSS S VSS} 2 {sg13_lv_nmos L GLB S VSS} 6 {sg13_lv_nmos D GDB S VSS} 6
         {sg13_lv_nmos S S S VSS} 2}
    drawn_steering_source_body {-w 4 -l 0.13 -fingers 2 -groups {1 1 2} -nets {VSS L D GLA GDA GLB GDB GLC GDC VSS}}
        {D GDA GDB GDC GLA GLB GLC L VSS}
        {{sg13_lv_nmos L GLA VSS VSS} 2 {sg13_lv_nmos D GDA VSS VSS} 2 {sg13_lv_nmos L GLB VSS VSS} 2
         {sg13_lv_nmos D GDB VSS VSS} 2 {sg13_lv_nmos L GLC VSS VSS} 4 {sg13_lv_nmos D GDC VSS VSS} 4
         {sg13_lv_nmos VSS VSS VSS VSS} 2}
}
run_drawn_cases [concat {*}[lmap {name options pins expected} $drawn {
    list $name [list primitives::steering_array xsteer {*}$options] $pins $expected
}]]

# the test cell's array with and without its ring taps, for the ring check
foreach {name erased} {ring_kept 0 ring_erased 1} {
    load steering_$name -silent
    primitives::steering_array xsteer -w 4 -l 0.13 -fingers 2 -groups {2 4} -nets {S L D GLA GDA GLB GDB VSS}
    if {$erased} {
        load steering_${name}_xsteer -silent
        select top cell
        set box [select bbox]
        select clear
        box {*}[lmap value $box {string cat $value um}]
        erase psd
        erase psc
    }
    load steering_$name -silent
    writeall force
    puts "case write_$name: ok"
}
puts "cases done"
quit -noprompt
