set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    switch_form          form         {primitives::cmos_switch xsw -form gate}
    switch_option        -fingers     {primitives::cmos_switch xsw -fingers 2}
    switch_wn_under      wn           {primitives::cmos_switch xsw -wn 0.1}
    switch_wn_narrow     wn           {primitives::cmos_switch xsw -wn 0.5}
    switch_wp_text       wp           {primitives::cmos_switch xsw -wp abc}
    switch_wp_grid       wp           {primitives::cmos_switch xsw -wp 2.005}
    switch_l_under       l            {primitives::cmos_switch xsw -l 0.12}
    switch_l_grid        l            {primitives::cmos_switch xsw -l 0.132}
    switch_spacing       ring_spacing {primitives::cmos_switch xsw -ring_spacing 0.2}
    switch_nets_short    nets         {primitives::cmos_switch xsw -nets {A Y VDD VSS}}
    switch_nets_repeated nets         {primitives::cmos_switch xsw -nets {A A VDD VSS VDD VSS}}
    switch_nets_rails    nets         {primitives::cmos_switch xsw -nets {A Y X X VDD VSS}}
    switch_nets_well     nets         {primitives::cmos_switch xsw -nets {A Y VDD VSS Y VSS}}
    switch_nets_body     nets         {primitives::cmos_switch xsw -nets {A Y VDD VSS VDD A}}
    switch_net_name      nets         {primitives::cmos_switch xsw -nets {A _mid VDD VSS VDD VSS}}
    switch_origin        origin       {primitives::cmos_switch xsw -origin {0}}
    bypass_w_under       w            {primitives::mim_bypass xcap -w 1.5}
    bypass_l_text        l            {primitives::mim_bypass xcap -l abc}
    bypass_w_grid        w            {primitives::mim_bypass xcap -w 26.005}
    bypass_area          w            {primitives::mim_bypass xcap -w 80 -l 75}
    bypass_nets_same     nets         {primitives::mim_bypass xcap -nets {VSS VSS}}
    bypass_nets_short    nets         {primitives::mim_bypass xcap -nets {LINE}}
    bypass_origin        origin       {primitives::mim_bypass xcap -origin {1 2 3}}
}

run_bad_cases $cases

# switches and bypasses drawn for real, judged by magic's own rules and by extraction
set drawn {
    drawn_inverter_mode cmos_switch {-nets {A Y VCAS VSS VDD VSS}}
        {A VCAS VDD VSS Y}
        {{sg13_lv_nmos VSS A Y VSS} 1 {sg13_lv_pmos VCAS A Y VDD} 1}
    drawn_inverter_apart cmos_switch {-wn 2 -wp 4 -l 0.2 -nets {A Y HI LO VDD VSS}}
        {A HI LO VDD VSS Y}
        {{sg13_lv_nmos LO A Y VSS} 1 {sg13_lv_pmos HI A Y VDD} 1}
    drawn_buffer cmos_switch {-form buffer -nets {C Z VDD VSS VDD VSS}}
        {C VDD VSS Z}
        {{sg13_lv_nmos VSS C mid VSS} 1 {sg13_lv_nmos VSS mid Z VSS} 1 {sg13_lv_pmos VDD C mid VDD} 1
         {sg13_lv_pmos VDD mid Z VDD} 1}
    drawn_bypass mim_bypass {-w 42 -l 42 -nets {S VSS}}
        {S VSS}
        {{cap_cmim S VSS} 1}
}
run_drawn_cases [concat {*}[lmap {name primitive options pins expected} $drawn {
    list $name [list primitives::$primitive xdrawn {*}$options] $pins $expected
}]]
puts "cases done"
quit -noprompt
