set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    simple_ratios_single  ratios       {primitives::mirror_simple xmirror -ratios {4}}
    simple_ratios_zero    ratios       {primitives::mirror_simple xmirror -ratios {1 0}}
    simple_ratios_text    ratios       {primitives::mirror_simple xmirror -ratios {1 abc}}
    simple_ratios_odd     ratios       {primitives::mirror_simple xmirror -ratios {1 4} -fingers 1 -w 4}
    simple_nokit          device       {primitives::mirror_simple xmirror -device nokit}
    simple_w_under        w            {primitives::mirror_simple xmirror -w 0.28 -fingers 2}
    simple_w_narrow       w            {primitives::mirror_simple xmirror -w 2.9 -fingers 2}
    simple_l_under        l            {primitives::mirror_simple xmirror -l 0.125}
    simple_fingers        fingers      {primitives::mirror_simple xmirror -fingers 0}
    simple_dummies        dummies      {primitives::mirror_simple xmirror -dummies -1}
    simple_spacing        ring_spacing {primitives::mirror_simple xmirror -ring_spacing 0.25}
    simple_bias           -bias        {primitives::mirror_simple xmirror -bias self}
    simple_nets_short     nets         {primitives::mirror_simple xmirror -nets {REF S B}}
    simple_nets_repeated  nets         {primitives::mirror_simple xmirror -nets {REF REF S B}}
    simple_nets_body      nets         {primitives::mirror_simple xmirror -nets {REF B S B}}
    simple_net_name       nets         {primitives::mirror_simple xmirror -nets {REF _mid1 S B}}
    simple_origin         origin       {primitives::mirror_simple xmirror -origin {0}}
    cascode_nets_source   nets         {primitives::mirror_cascode xmirror -nets {REF S S B}}
    cascode_nets_body     nets         {primitives::mirror_cascode xmirror -nets {REF OUT S REF}}
    cascode_nets_external nets         {primitives::mirror_cascode xmirror -bias external -nets {REF OUT VDD VDD VDD}}
}

run_bad_cases $cases

# mirrors drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_simple_nmos mirror_simple {}
        {B OUT REF S}
        {{sg13_lv_nmos REF REF S B} 2 {sg13_lv_nmos OUT REF S B} 8 {sg13_lv_nmos S S S B} 2}
    drawn_simple_pmos mirror_simple {-device sg13_lv_pmos -w 8 -l 1 -ratios {1 2 4} -nets {REF OA OB VDD VDD}}
        {OA OB REF VDD}
        {{sg13_lv_pmos REF REF VDD VDD} 2 {sg13_lv_pmos OA REF VDD VDD} 4 {sg13_lv_pmos OB REF VDD VDD} 8
         {sg13_lv_pmos VDD VDD VDD VDD} 2}
    drawn_simple_two_odd mirror_simple {-ratios {1 1 2} -w 8 -nets {REF OA OB S B}}
        {B OA OB REF S}
        {{sg13_lv_nmos REF REF S B} 2 {sg13_lv_nmos OA REF S B} 2 {sg13_lv_nmos OB REF S B} 4 {sg13_lv_nmos S S S B} 2}
    drawn_simple_lna_bias mirror_simple {-device sg13_lv_pmos -w 10 -l 1 -ratios {4 4 7 1} -nets {PR XA XB VCAS VDD VDD}}
        {PR VCAS VDD XA XB}
        {{sg13_lv_pmos PR PR VDD VDD} 8 {sg13_lv_pmos VDD PR XA VDD} 8 {sg13_lv_pmos VDD PR XB VDD} 14
         {sg13_lv_pmos VCAS PR VDD VDD} 2 {sg13_lv_pmos VDD VDD VDD VDD} 2}
    drawn_cascode_two_odd mirror_cascode {-ratios {1 1 2} -w 8 -nets {REF OA OB S B}}
        {B OA OB REF S}
        {{sg13_lv_nmos REF REF mid B} 2 {sg13_lv_nmos OA REF mid B} 2 {sg13_lv_nmos OB REF mid B} 4
         {sg13_lv_nmos S mid mid B} 8 {sg13_lv_nmos S S S B} 2 {sg13_lv_nmos B B B B} 2}
    drawn_cascode_source_body mirror_cascode {-device sg13_lv_pmos -nets {X OUT VDD VDD}}
        {OUT VDD X}
        {{sg13_lv_pmos X X mid VDD} 2 {sg13_lv_pmos OUT X mid VDD} 8 {sg13_lv_pmos VDD mid mid VDD} 10
         {sg13_lv_pmos VDD VDD VDD VDD} 4}
    drawn_cascode_dummies mirror_cascode {-dummies 2}
        {B OUT REF S}
        {{sg13_lv_nmos REF REF mid B} 2 {sg13_lv_nmos OUT REF mid B} 8 {sg13_lv_nmos S mid mid B} 10
         {sg13_lv_nmos S S S B} 4 {sg13_lv_nmos B B B B} 4}
}
run_drawn_cases [concat {*}[lmap {name primitive options pins expected} $drawn {
    list $name [list primitives::$primitive xmirror {*}$options] $pins $expected
}]]
puts "cases done"
quit -noprompt
