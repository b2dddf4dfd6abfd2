# Writes the adv_* cases of this folder that README lists, for the rewritten checks/rings.tcl.
# Run with PDK=ihp-sg13g2: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/rings/make_adversary.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require primitives

# each case with its cells, children first
set cases {
    adv_deep_unringed {adv_deep_unringed_pair adv_deep_unringed_wrap adv_deep_unringed}
    adv_deep_ringed {adv_deep_ringed_pair adv_deep_ringed_wrap adv_deep_ringed}
    adv_two_down_ringed {adv_two_down_ringed_pair adv_two_down_ringed_inner adv_two_down_ringed_outer adv_two_down_ringed}
    adv_two_down_unringed {adv_two_down_unringed_pair adv_two_down_unringed_inner adv_two_down_unringed_outer adv_two_down_unringed}
    adv_pmos_well_cut {adv_pmos_well_cut_xpair adv_pmos_well_cut}
    adv_pmos_well_joined {adv_pmos_well_joined_xpair adv_pmos_well_joined}
    adv_nmos_ring_under_well {adv_nmos_ring_under_well_xpair adv_nmos_ring_under_well}
    adv_nmos_well_clear {adv_nmos_well_clear_xpair adv_nmos_well_clear}
    adv_cap_dummy_top {adv_cap_dummy_top_xcap adv_cap_dummy_top}
    adv_cap_dummy_floating {adv_cap_dummy_floating_xcap adv_cap_dummy_floating}
    adv_cap_parent_wired {adv_cap_parent_wired_xcap adv_cap_parent_wired}
    adv_pair_flat_unringed {adv_pair_flat_unringed}
    adv_pair_flat_ringed {adv_pair_flat_ringed}
    adv_cap_flat_unringed {adv_cap_flat_unringed}
    adv_cap_flat_ok {adv_cap_flat_ok}
    adv_pair_as_res {adv_pair_as_res_xpair adv_pair_as_res}
    adv_pair_as_res_unringed {adv_pair_as_res_unringed_xpair adv_pair_as_res_unringed}
    adv_two_pairs_stacked {adv_two_pairs_stacked_xlower adv_two_pairs_stacked_xupper adv_two_pairs_stacked}
    adv_two_pairs_side {adv_two_pairs_side_xleft adv_two_pairs_side_xright adv_two_pairs_side}
    adv_cap_corner_spare {adv_cap_corner_spare_xcap adv_cap_corner_spare}
    adv_corner_active {adv_corner_active_xcap adv_corner_active}
}
set written [concat {*}[dict values $cases]]

# load would read a committed case back instead of starting an empty cell
cd $here
foreach path [glob -nocomplain adv_*.mag] {
    file delete $path
}

proc new_cell {name} {
    load $name -silent
    box 0 0 0 0
}

# nmos pair of 4/0.5 um per device in 2 fingers, in its p+ ring
proc nmos_pair {name args} {
    return [primitives::pair_interdigitated $name -w 4 -l 0.5 -fingers 2 -nets {DA DB GA GB S VSS} {*}$args]
}

# offset of a drawn child's own coordinates in its parent, read before any erase
proc offset_of {drawn} {
    load [dict get $drawn cell]
    lassign [primitives::written_box] x1 y1
    lassign [dict get $drawn bbox] bx1 by1
    return [list [primitives::snap [expr {$bx1 - $x1}]] [primitives::snap [expr {$by1 - $y1}]]]
}

proc erase_all {cell types} {
    load $cell
    select top cell
    primitives::rect {*}[select bbox]
    select clear
    erase $types
}

# cell placed in parent with its own origin on dx dy
proc place {parent cell instance dx dy} {
    load $parent
    primitives::rect $dx $dy $dx $dy
    getcell $cell child 0 0
    identify $instance
    select clear
}

# A parent ring 0.3 um from the pair's box keeps its right side 4.7 um from
# the gates, past the metal3 trunks, inside the 5 um limit.
proc ring_around {box} {
    return [primitives::guard_ring $box -spacing 0.3]
}

# pair cell named pair drawn for a wrapper, taps erased or kept
proc wrapped_pair {pair wrapper erased} {
    new_cell $wrapper
    set drawn [nmos_pair xpair]
    set offset [offset_of $drawn]
    cellname rename ${wrapper}_xpair $pair
    if {$erased} {
        erase_all $pair psd,psc
    }
    return [list [dict get $drawn bbox] $offset]
}

# class 1: a pair once in a top ring and once in a wrapper
foreach {case ringed} {adv_deep_unringed 0 adv_deep_ringed 1} {
    lassign [wrapped_pair ${case}_pair ${case}_wrap 1] box offset
    if {$ringed} {
        load ${case}_wrap
        ring_around $box
    }
    new_cell $case
    place $case ${case}_pair xpair {*}$offset
    ring_around $box
    place $case ${case}_wrap xwrap 16 0
}

# class 1: a pair below two wrappers
foreach {case erased} {adv_two_down_ringed 0 adv_two_down_unringed 1} {
    wrapped_pair ${case}_pair ${case}_inner $erased
    new_cell ${case}_outer
    place ${case}_outer ${case}_inner xinner 0 0
    new_cell $case
    place $case ${case}_outer xouter 0 0
}

# Class 2: the pair's own n+ ring erased and its well cut back to 0.31 um
# around the p+ diffusion. The parent's n+ ring lands where the erased one
# was, 2 um out, so the gap between the wells is about 1.4 um.
foreach {case cut} {adv_pmos_well_cut 1 adv_pmos_well_joined 0} {
    new_cell $case
    set drawn [primitives::pair_interdigitated xpair -device sg13_lv_pmos -w 4 -l 0.5 -fingers 2 -ring_spacing 2 \
        -nets {DA DB GA GB S VDD}]
    lassign [offset_of $drawn] dx dy
    set child ${case}_xpair
    load $child
    select top cell
    set all [select bbox]
    select clear
    set outer [primitives::find nsd $all]
    set diffusion [primitives::find {pdiff pdiffc} $all]
    erase_all $child nsd,nsc,nwell
    primitives::paint_rect nwell {*}[primitives::grow $diffusion 0.31]

    load $case
    set inner [primitives::shift_box [primitives::grow $outer -0.36] $dx $dy]
    set spacing 0.5
    primitives::guard_ring [primitives::grow $inner -$spacing] -type n -spacing $spacing -net VDD
    if {$cut} {
        primitives::rect {*}[primitives::grow $inner -0.31]
        erase nwell
    }
}

# class 3: a neighbour's n-well over the left side of a p+ ring, or 1 um clear of it
foreach {case over} {adv_nmos_ring_under_well 1 adv_nmos_well_clear 0} {
    new_cell $case
    set drawn [nmos_pair xpair]
    lassign [lrange [dict get $drawn pins VSS] 0 3] x1 y1 x2 y2
    set right [expr {$over ? ($x1 + $x2) / 2.0 : $x1 - 1.0}]
    primitives::paint_rect nwell [expr {$right - 4.0}] [expr {$y1 + 1.0}] $right [expr {$y2 - 1.0}]
}

# 2 x 2 um units at 1:2:4, a 3 x 3 core whose two spare places are the core corners
proc cap_case {parent args} {
    new_cell $parent
    set size 2
    set drawn [primitives::cap_array xcap -w $size -l $size -ratios {1 2 4} -nets {T B0 B1 B2} -dummy_net VSS {*}$args]
    load ${parent}_xcap
    return [dict replace $drawn size $size]
}

# centre of a unit in the child, column and row counted from the lower left ring unit
proc unit_centre {drawn column row} {
    lassign [dict get $drawn units] cols rows
    lassign [dict get $drawn pitch] px py
    return [list [expr {($column - ($cols + 1) / 2.0) * $px}] [expr {($row - ($rows + 1) / 2.0) * $py}]]
}

# Erase the plates of one unit and its via strip only, so the metal4 tracks
# and metal7 strips of the active units still run across it.
proc erase_unit {drawn column row} {
    lassign [unit_centre $drawn $column $row] x y
    set half [expr {[dict get $drawn size] / 2.0 + $primitives::cap_surround}]
    primitives::rect [expr {$x - $half - $primitives::cap_strip}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    erase metal5,mimcap,mimcapcontact,metal6
}

# every dot of the grid picture, as column and row
proc dummy_places {drawn} {
    set lines [split [dict get $drawn grid] \n]
    set top [expr {[llength $lines] - 1}]
    set places {}
    for {set row 0} {$row <= $top} {incr row} {
        set line [lindex $lines [expr {$top - $row}]]
        for {set column 0} {$column < [string length $line]} {incr column} {
            if {[string index $line $column] eq "."} {
                lappend places $column $row
            }
        }
    }
    return $places
}

proc erase_label {drawn net} {
    lassign [dict get $drawn pins $net] x1 y1 x2 y2
    primitives::rect $x1 $y1 $x2 $y2
    erase labels
}

# class 4: the top middle dummy joined to the top plate by a via6 and a metal7 strip as on an active unit
set drawn [cap_case adv_cap_dummy_top]
lassign [dict get $drawn units] cols rows
lassign [unit_centre $drawn [expr {($cols + 1) / 2}] [expr {$rows + 1}]] x y
set v [expr {$primitives::cap_topvia / 2.0}]
primitives::paint_rect metal6 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
primitives::paint_rect via6 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
set strip [expr {min([lindex [dict get $drawn pitch] 0] - 2.0, 28.0)}]
primitives::paint_rect metal7 [expr {$x - $strip / 2.0}] [expr {$y - 2.0 * $v}] [expr {$x + $strip / 2.0}] [expr {$y + $v}]

# class 4: the dummy net's label erased in the parent
set drawn [cap_case adv_cap_dummy_floating]
load adv_cap_dummy_floating
erase_label $drawn VSS

# class 4: the label moved off the array, at the end of a topmetal1 strap in the parent
set drawn [cap_case adv_cap_parent_wired -origin {6 0}]
load adv_cap_parent_wired
erase_label $drawn VSS
lassign [dict get $drawn pins VSS] x1 y1 x2 y2
primitives::paint_rect metal6 0 $y1 [expr {$x1 + 1.0}] $y2
primitives::paint_rect metal6 0 [expr {$y1 - 1.0}] 2 [expr {$y2 + 1.0}]
primitives::pin VSS metal6 1 [primitives::snap [expr {($y1 + $y2) / 2.0}]]

# class 5: structures drawn in a draft cell and flattened into the case, leaving no child and no property
new_cell draft_pair_flat_unringed
nmos_pair xpair
erase_all draft_pair_flat_unringed_xpair psd,psc
load draft_pair_flat_unringed
flatten adv_pair_flat_unringed

new_cell draft_pair_flat_ringed
nmos_pair xpair
flatten adv_pair_flat_ringed

set drawn [cap_case draft_cap_flat_unringed]
foreach {column row} [dummy_places $drawn] {
    erase_unit $drawn $column $row
}
load draft_cap_flat_unringed
flatten adv_cap_flat_unringed

cap_case draft_cap_flat_ok
load draft_cap_flat_ok
flatten adv_cap_flat_ok

# class 5: a pair that calls itself a resistor array
foreach {case erased} {adv_pair_as_res 0 adv_pair_as_res_unringed 1} {
    new_cell $case
    nmos_pair xpair
    load ${case}_xpair
    property primitive res_array
    if {$erased} {
        erase_all ${case}_xpair psd,psc
    }
}

# class 6: two pairs with their taps erased in one parent ring, 12 um apart in y or 1.1 um apart in x
foreach {case first second dx dy} {adv_two_pairs_stacked xlower xupper 0 12 adv_two_pairs_side xleft xright 1.1 0} {
    new_cell $case
    set a [nmos_pair $first]
    lassign [dict get $a bbox] x1 y1 x2 y2
    set origin [list [expr {$dx ? $x2 + $dx : $x1}] [expr {$dy ? $y2 + $dy : $y1}]]
    set b [nmos_pair $second -origin $origin]
    erase_all ${case}_$first psd,psc
    erase_all ${case}_$second psd,psc
    load $case
    ring_around [primitives::union [dict get $a bbox] [dict get $b bbox]]
}

# Spares sit at core columns 1 and 3 of rows 3 and 1, so the corner dummy at
# column 0 row 4 touches only a spare and the one at column 4 row 4 an active unit.
set drawn [cap_case adv_cap_corner_spare]
erase_unit $drawn 0 4
set drawn [cap_case adv_corner_active]
erase_unit $drawn 4 4

# A parent saved before its child gets timestamp 0 on the use, so the list
# puts every child first and each use carries its child's timestamp.
foreach cell $written {
    load $cell
    save $cell
}
puts "make_adversary: [dict size $cases] cases written"
quit -noprompt
