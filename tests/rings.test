package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rings]
set scratch [file join $root build rings_test]
file delete -force $scratch
file mkdir $scratch
source [file join $root checks rings.tcl]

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

proc case {name} {
    global cases
    return [file join $cases $name.mag]
}

proc with_env {name value body} {
    set saved [array get ::env $name]
    set ::env($name) $value
    set failed [catch {uplevel 1 $body} result]
    unset ::env($name)
    array set ::env $saved
    if {$failed} {
        error $result
    }
    return $result
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# planted layouts

test rings-1.1 {closed psd ring in the child passes} {
    check [case ring_ok]
} [list 0 "rings: ring_ok: cell pair_ring (pair_centroid) agrees with its devices
rings: ring_ok: nmos gates at {5 5 7 7} in pair_ring (pair_centroid) ok
rings: 1 layouts, 0 failed"]

test rings-1.2 {pair without any ring fails} {
    check [case ring_missing]
} [list 1 "rings: ring_missing: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_missing: nmos gates at {5 5 7 7} in pair_bare (pair_interdigitated) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.3 {ring with a gap on its top side fails} {
    check [case ring_gap]
} [list 1 "rings: ring_gap: cell pair_gap (pair_centroid) agrees with its devices
rings: ring_gap: nmos gates at {5 5 7 7} in pair_gap (pair_centroid) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.4 {closed ring 7 um away fails the default distance} {
    check [case ring_far]
} [list 1 "rings: ring_far: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_far: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) ring is farther than 5 um (inner edge 7 um from the gates on the top)
rings: 1 layouts, 1 failed"]

test rings-1.5 {the same ring passes with the limit at its distance} {
    check -max_distance 7 [case ring_far]
} [list 0 "rings: ring_far: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_far: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) ok
rings: 1 layouts, 0 failed"]

test rings-1.6 {the same ring fails with the limit 0.05 um short} {
    check -max_distance 6.95 [case ring_far]
} [list 1 "rings: ring_far: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_far: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) ring is farther than 6.95 um (inner edge 7 um from the gates on the top)
rings: 1 layouts, 1 failed"]

test rings-1.7 {ring drawn in the parent around a rotated child passes} {
    check [case ring_parent]
} [list 0 "rings: ring_parent: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_parent: nmos gates at {8 2.5 10 4.5} in pair_bare (pair_interdigitated) ok
rings: 1 layouts, 0 failed"]

test rings-1.8 {left side 0.05 um past the limit fails} {
    check [case ring_edge_out]
} [list 1 "rings: ring_edge_out: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_edge_out: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) ring is farther than 5 um (inner edge 5.05 um from the gates on the left)
rings: 1 layouts, 1 failed"]

test rings-1.9 {left side 0.05 um inside the limit passes} {
    check [case ring_edge_in]
} [list 0 "rings: ring_edge_in: cell pair_bare (pair_interdigitated) agrees with its devices
rings: ring_edge_in: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) ok
rings: 1 layouts, 0 failed"]

test rings-1.10 {pmos pair with an nsd ring in nwell passes} {
    check [case pmos_ok]
} [list 0 "rings: pmos_ok: cell pmos_pair (pair_centroid) agrees with its devices
rings: pmos_ok: pmos gates at {0 0 2 2} in pmos_pair (pair_centroid) ok
rings: 1 layouts, 0 failed"]

test rings-1.11 {nsd ring outside any nwell fails} {
    check [case pmos_nowell]
} [list 1 "rings: pmos_nowell: cell pmos_pair_nowell (pair_centroid) agrees with its devices
rings: pmos_nowell: pmos gates at {0 0 2 2} in pmos_pair_nowell (pair_centroid) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.12 {mirror with only its nmos ringed fails on pmos} {
    check [case mixed_n_ringed]
} [list 1 "rings: mixed_n_ringed: cell mirror_n_ringed (mirror_cascode) agrees with its devices
rings: mixed_n_ringed: pmos gates at {0 10 2 12} in mirror_n_ringed (mirror_cascode) has no closed guard ring
rings: mixed_n_ringed: nmos gates at {0 0 2 2} in mirror_n_ringed (mirror_cascode) ok
rings: 1 layouts, 1 failed"]

test rings-1.13 {mirror with only its pmos ringed fails on nmos} {
    check [case mixed_p_ringed]
} [list 1 "rings: mixed_p_ringed: cell mirror_p_ringed (mirror_cascode) agrees with its devices
rings: mixed_p_ringed: pmos gates at {0 10 2 12} in mirror_p_ringed (mirror_cascode) ok
rings: mixed_p_ringed: nmos gates at {0 0 2 2} in mirror_p_ringed (mirror_cascode) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.14 {ring alone with no structure passes} {
    check [case no_structure]
} {0 {rings: no_structure: no matched structure found
rings: 1 layouts, 0 failed}}

test rings-1.15 {a ringed child without the primitive property is judged by its gates} {
    check [case plain_child]
} [list 0 "rings: plain_child: nmos gates at {0 0 2 2} ok
rings: 1 layouts, 0 failed"]

test rings-1.16 {two instances with the bad one first fail} {
    check [case two_bad_first]
} [list 1 "rings: two_bad_first: cell pair_bare (pair_interdigitated) agrees with its devices
rings: two_bad_first: cell pair_ring (pair_centroid) agrees with its devices
rings: two_bad_first: nmos gates at {0 0 2 2} in pair_ring (pair_centroid) ok
rings: two_bad_first: nmos gates at {15 0 17 2} in pair_bare (pair_interdigitated) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.17 {two instances with the good one first fail} {
    check [case two_good_first]
} [list 1 "rings: two_good_first: cell pair_bare (pair_interdigitated) agrees with its devices
rings: two_good_first: cell pair_ring (pair_centroid) agrees with its devices
rings: two_good_first: nmos gates at {0 0 2 2} in pair_ring (pair_centroid) ok
rings: two_good_first: nmos gates at {15 0 17 2} in pair_bare (pair_interdigitated) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.18 {a structure cell checked on its own is judged} {
    check [case pair_ring]
} [list 0 "rings: pair_ring: cell pair_ring (pair_centroid) agrees with its devices
rings: pair_ring: nmos gates at {0 0 2 2} in pair_ring (pair_centroid) ok
rings: 1 layouts, 0 failed"]

test rings-1.19 {unknown primitive value fails} {
    check [case unknown_primitive]
} [list 1 "rings: unknown_primitive: cell pair_unknown (pair_bogus) has an unknown primitive value
rings: unknown_primitive: nmos gates at {0 0 2 2} has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.20 {cap array whose MiM has no plates fails as too few units to judge} {
    check [case cap_only]
} {1 {rings: cap_only: cell cap_mim (cap_array) holds 0 extracted cap_cmim units, too few to judge
rings: cap_only: cell cap_mim (cap_array) agrees with its devices
rings: 1 layouts, 1 failed}}

test rings-1.21 {a ringed structure two levels down is judged and passes} {
    check [case deep]
} [list 0 "rings: deep: cell pair_ring (pair_centroid) agrees with its devices
rings: deep: nmos gates at {0 0 2 2} in pair_ring (pair_centroid) ok
rings: 1 layouts, 0 failed"]

test rings-1.22 {real mirror with its ring taps erased fails} {
    check [case mirror_unringed]
} [list 1 "rings: mirror_unringed: cell mirror_unringed_xmirror (mirror_cascode) agrees with its devices
rings: mirror_unringed: nmos gates at {1.23 1.33 11.49 6.51} in mirror_unringed_xmirror (mirror_cascode) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.23 {real pmos mirror in its n-well ring passes} {
    check [case mirror_pmos_ringed]
} [list 0 "rings: mirror_pmos_ringed: cell mirror_pmos_ringed_xmirror (mirror_cascode) agrees with its devices
rings: mirror_pmos_ringed: pmos gates at {1.51 1.61 11.77 6.79} in mirror_pmos_ringed_xmirror (mirror_cascode) ok
rings: 1 layouts, 0 failed"]

test rings-1.24 {resistor array without a ring passes as one that holds no gate} {
    check [case res_only]
} {0 {rings: res_only: cell res_unit (res_array) agrees with its devices
rings: 1 layouts, 0 failed}}

test rings-1.25 {a resistor array beside a bare pair does not excuse the pair} {
    check [case res_and_pair]
} [list 1 "rings: res_and_pair: cell pair_bare (pair_interdigitated) agrees with its devices
rings: res_and_pair: cell res_unit (res_array) agrees with its devices
rings: res_and_pair: nmos gates at {0 0 2 2} in pair_bare (pair_interdigitated) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.26 {a resistor array two levels down passes too} {
    check [case res_deep]
} {0 {rings: res_deep: cell res_unit (res_array) agrees with its devices
rings: 1 layouts, 0 failed}}

test rings-1.27 {real cap array in its complete dummy ring passes} {
    check [case cap_ring_ok]
} [list 0 "rings: cap_ring_ok: cell cap_ringed (cap_array) agrees with its devices
rings: cap_ring_ok: cap array of 15 units at {20.01 0.6} dummy ring ok (3 active and 12 dummy units on 5 x 3)
rings: 1 layouts, 0 failed"]

test rings-1.28 {the same array with one ring dummy erased fails} {
    check [case cap_dummy_gone]
} [list 1 "rings: cap_dummy_gone: cell cap_one_gone (cap_array) agrees with its devices
rings: cap_dummy_gone: cap array of 14 units at {20.01 0.6} has no complete dummy ring (no unit at column 2 row 2)
rings: 1 layouts, 1 failed"]

test rings-1.29 {the same array with its whole ring erased fails} {
    check [case cap_ring_missing]
} [list 1 "rings: cap_ring_missing: cell cap_unringed (cap_array) agrees with its devices
rings: cap_ring_missing: cap array of 3 units at {15.69 4.9} has no complete dummy ring (active unit at column 0 row 0 on the outer edge, and 2 more)
rings: 1 layouts, 1 failed"]

test rings-1.30 {ring units whose plates are not tied together count as active and fail} {
    check [case cap_untied]
} [list 1 "rings: cap_untied: cell cap_ring_untied (cap_array) agrees with its devices
rings: cap_untied: cap array of 15 units at {20.01 0.6} has no complete dummy ring (active unit at column 0 row 0 on the outer edge, and 11 more)
rings: 1 layouts, 1 failed"]

test rings-1.31 {a cap array two levels down whose dummies reach no pin of the top fails} {
    check [case cap_deep]
} [list 1 "rings: cap_deep: cell cap_ringed (cap_array) agrees with its devices
rings: cap_deep: cap array of 15 units at {20.01 0.6} has its dummies on m5_46_220#, which no pin of the top reaches
rings: 1 layouts, 1 failed"]

test rings-1.32 {a bare pair two levels down in a hierarchy magic wrote with timestamps fails} {
    check [case stamped_deep]
} [list 1 "rings: stamped_deep: cell stamped_pair (pair_interdigitated) agrees with its devices
rings: stamped_deep: nmos gates at {0.5 0 2.5 2} in stamped_pair (pair_interdigitated) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.33 {switched-capacitor bit with its switch in a closed psd ring passes} {
    check [case switched_ok]
} [list 0 "rings: switched_ok: cell switched_unit (switched_cap) agrees with its devices
rings: switched_ok: nmos gates at {0 0 2 2} in switched_unit (switched_cap) ok
rings: 1 layouts, 0 failed"]

test rings-1.34 {switched-capacitor bit without a ring fails} {
    check [case switched_unringed]
} [list 1 "rings: switched_unringed: cell switched_bare (switched_cap) agrees with its devices
rings: switched_unringed: nmos gates at {0 0 2 2} in switched_bare (switched_cap) has no closed guard ring
rings: 1 layouts, 1 failed"]

test rings-1.35 {a fixed cap group needs no ring} {
    check [case capgroup_only]
} {0 {rings: capgroup_only: cell capgroup_unit (cap_group) agrees with its devices
rings: 1 layouts, 0 failed}}

test rings-1.36 {a spiral with 45-degree turns needs no ring} {
    check [case spiral_only]
} {0 {rings: spiral_only: cell spiral_unit (spiral_octagon) agrees with its devices
rings: 1 layouts, 0 failed}}

# unreadable input

test rings-2.1 {missing layout file fails} {
    check [file join $cases absent.mag]
} [list 1 "rings: absent: cannot read layout [file join $cases absent.mag] (no such file)
rings: 1 layouts, 1 failed"]

test rings-2.2 {garbled layout file fails before magic} {
    check [case garbled]
} [list 1 "rings: garbled: garbled layout [case garbled] (unparsed line 5: rect 0 0 100)
rings: 1 layouts, 1 failed"]

test rings-2.3 {empty layout file fails} {
    lindex [check [case empty]] 0
} 1

test rings-2.4 {garbled child file fails in magic} {
    check [case child_garbled]
} {1 {rings: child_garbled: magic could not read the layout (File pair_garbled contained format error)
rings: 1 layouts, 1 failed}}

test rings-2.5 {missing child file fails} {
    set result [check [case child_missing]]
    list [lindex $result 0] [string match "*ghost_pair.mag couldn't be read*" [lindex $result 1]]
} {1 1}

test rings-2.6 {layout of another kit fails before magic} {
    check [case nokit]
} [list 1 "rings: nokit: garbled layout [case nokit] (layout of kit nokit, not ihp-sg13g2)
rings: 1 layouts, 1 failed"]

test rings-2.7 {magic missing fails} {
    with_env MAGIC [file join $scratch no_magic_here] {
        check [case ring_ok]
    }
} [list 1 "rings: ring_ok: magic not found ([file join $scratch no_magic_here])
rings: 1 layouts, 1 failed"]

test rings-2.8 {magic that prints nothing fails} {
    set fake [write silent_magic "#!/bin/sh\nexit 0\n"]
    file attributes $fake -permissions 0755
    set result [with_env MAGIC $fake {
        check [case ring_ok]
    }]
    list [lindex $result 0] [string match "*no result line from magic*" [lindex $result 1]]
} {1 1}

test rings-2.9 {magic that stops early fails} {
    set fake [write early_magic "#!/bin/sh\necho rings-top ring_ok\necho rings-done\n"]
    file attributes $fake -permissions 0755
    set result [with_env MAGIC $fake {
        check [case ring_ok]
    }]
    list [lindex $result 0] [string match "*no result line from magic*" [lindex $result 1]]
} {1 1}

test rings-2.10 {kit root without the magic startup file fails} {
    set result [with_env PDK_ROOT [file join $scratch nokit] {
        check [case ring_ok]
    }]
    list [lindex $result 0] [string match "*no magic startup file for kit ihp-sg13g2*" [lindex $result 1]]
} {1 1}

test rings-2.11 {no layout given is a usage error} {
    lindex [check] 0
} 2

test rings-2.12 {garbled distance is a usage error} {
    check -max_distance five [case ring_ok]
} {2 {rings: bad -max_distance five}}

test rings-2.13 {negative distance is a usage error} {
    lindex [check -max_distance -1 [case ring_ok]] 0
} 2

test rings-2.14 {distance flag without a value is a usage error} {
    lindex [check [case ring_ok] -max_distance] 0
} 2

# several layouts

test rings-3.1 {passing layout then failing layout fails} {
    lindex [check [case ring_ok] [case ring_missing]] 0
} 1

test rings-3.2 {failing layout then passing layout fails} {
    set result [check [case ring_missing] [case ring_ok]]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} {1 {rings: 2 layouts, 1 failed}}

test rings-3.3 {two passing layouts pass} {
    lindex [check [case ring_ok] [case pmos_ok]] 0
} 0

# result lines

test rings-6.1 {error line from magic fails} {
    rings::judge_layout top [case ring_ok] {{rings-error {no such cell}}} $scratch
} {0 {{rings: top: magic stopped (no such cell)}}}

test rings-6.2 {missing done line fails} {
    rings::judge_layout top [case ring_ok] [list [list rings-gds [file join $scratch top.gds]] {rings-ext top.ext}] $scratch
} [list 0 [list "rings: top: no result line from magic (see $scratch)"]]

test rings-6.3 {missing GDS line fails} {
    rings::judge_layout top [case ring_ok] {{rings-ext top.ext} rings-done} $scratch
} [list 0 [list "rings: top: no result line from magic (see $scratch)"]]

test rings-6.4 {a GDS that is not there stops the geometry step} {
    set result [rings::judge_layout top [case ring_ok] [list [list rings-gds [file join $scratch gone.gds]] \
        [list rings-ext [file join $scratch gone.ext]] rings-done] $scratch]
    list [lindex $result 0] [string match "*the geometry step failed*" [lindex $result 1 0]]
} {0 1}

test rings-6.5 {a geometry step that prints nothing fails} {
    set fake [write silent_python "#!/bin/sh\nexit 0\n"]
    file attributes $fake -permissions 0755
    with_env PYTHON_EXE $fake {
        check [case ring_ok]
    }
} {1 {rings: ring_ok: the geometry step stopped early
rings: 1 layouts, 1 failed}}

test rings-6.6 {no python for the geometry step fails} {
    with_env PYTHON_EXE [file join $scratch no_python_here] {
        check [case ring_ok]
    }
} [list 1 "rings: ring_ok: python not found ([file join $scratch no_python_here])
rings: 1 layouts, 1 failed"]

test rings-6.7 {a child with an inverted rect, which magic reads without a word, fails} {
    check [case garbled_child]
} [list 1 "rings: garbled_child: garbled layout [file join $cases pair_short.mag] (inverted rect on line 6: rect 400 0 300 400)
rings: 1 layouts, 1 failed"]

# dummy rings from unit lists {x y w l top bottom} in um

proc grid_units {columns rows active args} {
    set units {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {"$i,$j" in $args} continue
            set net [expr {"$i,$j" in $active ? "B$i$j" : "VSS"}]
            lappend units [list [expr {$i * 8.3}] [expr {$j * 8.3}] 6 6 [expr {$net eq "VSS" ? "VSS" : "T"}] $net]
        }
    }
    return $units
}

test rings-7.1 {one active unit inside a full ring passes} {
    rings::judge_caps [grid_units 3 3 {1,1}]
} {1 {dummy ring ok (1 active and 8 dummy units on 3 x 3)}}

test rings-7.2 {a missing corner dummy fails and names its cell} {
    rings::judge_caps [grid_units 3 3 {1,1} 2,2]
} {0 {has no complete dummy ring (no unit at column 2 row 2)}}

test rings-7.3 {an active unit on the outer column fails} {
    rings::judge_caps [grid_units 3 3 {1,1 2,1}]
} {0 {has no complete dummy ring (active unit at column 2 row 1 on the outer edge)}}

test rings-7.4 {two gaps give the same verdict in either order of the units} {
    set units [grid_units 4 3 {1,1 2,1} 0,0 3,2]
    list [rings::judge_caps $units] [rings::judge_caps [lreverse $units]]
} {{0 {has no complete dummy ring (no unit at column 0 row 0, and 1 more)}} {0 {has no complete dummy ring (no unit at column 0 row 0, and 1 more)}}}

test rings-7.5 {a dummy of another size fails} {
    set units [grid_units 3 3 {1,1}]
    lset units end 2 5.9
    rings::judge_caps $units
} {0 {has no complete dummy ring (units of 6 x 6 and 5.9 x 6 um)}}

test rings-7.6 {a unit 0.011 um off its pitch fails and 0.009 um passes} {
    set far [grid_units 4 3 {1,1 2,1}]
    set near $far
    set index [lsearch -index 0 -real $far [expr {3 * 8.3}]]
    lset far $index 0 [expr {3 * 8.3 + 0.011}]
    lset near $index 0 [expr {3 * 8.3 + 0.009}]
    list [rings::judge_caps $far] [lindex [rings::judge_caps $near] 0]
} {{0 {has no complete dummy ring (columns not on one pitch: 8.3 and 0.011 um)}} 1}

test rings-7.7 {a ring column moved away fails as off the pitch} {
    set units [grid_units 4 3 {1,1 2,1}]
    foreach index [lsearch -all -index 0 -real $units [expr {3 * 8.3}]] {
        lset units $index 0 40.0
    }
    rings::judge_caps $units
} {0 {has no complete dummy ring (columns not on one pitch: 8.3 and 23.4 um)}}

test rings-7.8 {two units on one cell fail} {
    set units [grid_units 3 3 {1,1}]
    lappend units [lindex $units 0]
    rings::judge_caps $units
} {0 {has no complete dummy ring (two units at column 0 row 0)}}

test rings-7.9 {dummies alone fail} {
    rings::judge_caps [grid_units 3 3 {}]
} {0 {has no active unit, only 9 dummies}}

test rings-7.10 {no unit at all cannot be judged} {
    list [catch {rings::judge_caps {}} message] $message
} {1 {holds no cap_cmim unit}}


test rings-7.11 {dummies on two nets fail in either order of the units} {
    set units [grid_units 3 3 {1,1}]
    lset units 0 4 VDD
    lset units 0 5 VDD
    list [rings::judge_caps $units] [rings::judge_caps [lreverse $units]]
} {{0 {has dummies on 2 nets (VDD, VSS)}} {0 {has dummies on 2 nets (VDD, VSS)}}}

test rings-7.12 {dummies on the active units' top plate fail} {
    set units [lmap unit [grid_units 3 3 {1,1}] {
        expr {[lindex $unit 4] eq "VSS" ? [lreplace $unit 4 5 T T] : $unit}
    }]
    rings::judge_caps $units
} {0 {has its dummies on T, a plate net of its active units}}

test rings-7.13 {dummies on a net that no pin names fail} {
    set units [lmap unit [grid_units 3 3 {1,1}] {
        expr {[lindex $unit 4] eq "VSS" ? [lreplace $unit 4 5 m5_46_220# m5_46_220#] : $unit}
    }]
    rings::judge_caps $units
} {0 {has its dummies on m5_46_220#, which no pin of the top reaches}}

# extraction files

set header "timestamp 1\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"

test rings-8.1 {cap_cmim lines of an extraction file give corners, sizes and nets in um} {
    set path [write units.ext "${header}device csubckt cap_cmim 1060 -1430 1061 -1429 w=1200 l=1200 \"None\" \"c1_a#\" 0 0 \"m5_b#\" 0 2073600,5760\ndevice msubckt sg13_lv_nmos 0 0 1 1 w=100 l=20 \"sub!\" \"g\" 40 0 \"s\" 10 0 \"d\" 10 0\n"]
    rings::read_ext $path
} {{5.3 -7.15 6.0 6.0 c1_a# m5_b#}}

test rings-8.2 {merged nodes count as one net} {
    set path [write merged.ext "${header}device csubckt cap_cmim 0 0 1 1 w=1200 l=1200 \"None\" \"top#\" 0 0 \"bottom#\" 0 1,1\nmerge \"top#\" \"bottom#\" -1 0 0\n"]
    set unit [lindex [rings::read_ext $path] 0]
    expr {[lindex $unit 4] eq [lindex $unit 5]}
} 1

test rings-8.3 {a cut device line fails} {
    set path [write cut.ext "${header}device csubckt cap_cmim 0 0 1 1 w=1200 l=1200 \"None\" \"top#\" 0\n"]
    list [catch {rings::read_ext $path} message] $message
} {1 {unparsed device on line 6 of cut.ext: device csubckt cap_cmim 0 0 1 1 w=1200 l=1200 "None" "top#" 0}}

test rings-8.4 {a file without its scale fails} {
    set path [write noscale.ext "timestamp 1\ntech ihp-sg13g2\ndevice csubckt cap_cmim 0 0 1 1 w=1200 l=1200 \"None\" \"a\" 0 0 \"b\" 0 1,1\n"]
    list [catch {rings::read_ext $path} message] $message
} {1 {no scale line in noscale.ext}}

test rings-8.5 {a line with an open quote fails} {
    set path [write quote.ext "${header}node \"a 0 0\n"]
    list [catch {rings::read_ext $path} message] $message
} {1 {unparsed line 6 of quote.ext: node "a 0 0}}

test rings-8.6 {a missing extraction file fails} {
    catch {rings::read_ext [file join $scratch none.ext]}
} 1

# cap units into arrays

test rings-9.1 {units 3 um apart form one array, 3.01 um apart two} {
    set near {{0 0 6 6 T A} {9 0 6 6 T B}}
    set far {{0 0 6 6 T A} {9.01 0 6 6 T B}}
    list [llength [rings::cap_arrays $near]] [llength [rings::cap_arrays $far]]
} {1 2}

test rings-9.2 {a unit of another size stands apart in either order} {
    set units {{0 0 6 6 T A} {7 0 5 6 T B}}
    list [lmap array [rings::cap_arrays $units] {llength $array}] \
        [lmap array [rings::cap_arrays [lreverse $units]] {llength $array}]
} {{1 1} {1 1}}

test rings-9.3 {a chain of neighbours is one array} {
    llength [rings::cap_arrays {{0 0 2 2 T A} {4 0 2 2 T A} {8 0 2 2 T A} {12 0 2 2 T A}}]
} 1

test rings-9.4 {a unit whose centre is on a box edge is inside it, one 0.01 um past is not} {
    list [rings::inside_any {0 0 2 2 T A} {{1 1 5 5}}] [rings::inside_any {0 0 2 2 T A} {{1.01 1 5 5}}]
} {1 0}

cleanupTests
