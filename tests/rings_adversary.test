package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rings]

# case, class, expected exit code of the check: 1 must fail, 0 must pass
set planted {
    adv_deep_unringed 1 1
    adv_deep_ringed 1 0
    adv_two_down_ringed 1 0
    adv_two_down_unringed 1 1
    adv_pmos_well_cut 2 1
    adv_pmos_well_joined 2 0
    adv_nmos_ring_under_well 3 1
    adv_nmos_well_clear 3 0
    adv_cap_dummy_top 4 1
    adv_cap_dummy_floating 4 1
    adv_cap_parent_wired 4 0
    adv_pair_flat_unringed 5 1
    adv_pair_flat_ringed 5 0
    adv_cap_flat_unringed 5 1
    adv_cap_flat_ok 5 0
    adv_pair_as_res 5 1
    adv_pair_as_res_unringed 5 1
    adv_two_pairs_stacked 6 0
    adv_two_pairs_side 6 0
    adv_cap_corner_spare 7 0
    adv_corner_active 7 1
}

# Runs the check as CI does and returns its exit code and its output.
proc check {args} {
    global root
    set command [list [info nameofexecutable] [file join $root checks rings.tcl] {*}$args]
    set channel [open |[concat $command [list << {} 2>@1]] r]
    set output [string trimright [read $channel] \n]
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "check did not run: $message"
        }
        set code [lindex $status 2]
    } else {
        set code 0
    }
    return [list $code $output]
}

set numbers {}
foreach {name class sense} $planted {
    dict incr numbers $class
    set verdict [expr {$sense ? "fails" : "passes"}]
    test rings_adversary-$class.[dict get $numbers $class] "$name $verdict" {
        lindex [check [file join $cases $name.mag]] 0
    } $sense
}

cleanupTests
