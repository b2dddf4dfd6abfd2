set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

set cases {
    fingers_zero     fingers      {primitives::pair_centroid xpair -fingers 0}
    fingers_text     fingers      {primitives::pair_interdigitated xpair -fingers four}
    split_abab       fingers      {primitives::pair_interdigitated xpair -w 6 -fingers 3}
    split_centroid   fingers      {primitives::pair_centroid xpair -w 12 -fingers 4}
    w_under_min      w            {primitives::pair_interdigitated xpair -w 1 -fingers 8}
    w_off_grid       w            {primitives::pair_interdigitated xpair -w 16.002 -fingers 8}
    w_too_narrow     w            {primitives::pair_centroid xpair -w 8 -fingers 8}
    l_under_min      l            {primitives::pair_centroid xpair -l 0.12}
    l_pmos_under     l            {primitives::pair_interdigitated xpair -device sg13_lv_pmos -l 0.125}
    dummies_negative dummies      {primitives::pair_centroid xpair -dummies -1}
    spacing_small    ring_spacing {primitives::pair_centroid xpair -ring_spacing 0.25}
    device_nokit     device       {primitives::pair_centroid xpair -device nokit}
    nets_short       nets         {primitives::pair_centroid xpair -nets {DA DB GA GB S}}
    unknown_option   -width       {primitives::pair_centroid xpair -width 3}
    ring_type        type         {primitives::guard_ring {0 0 4 4} -type x}
    ring_box_empty   box          {primitives::guard_ring {4 0 4 4}}
    ring_box_short   box          {primitives::guard_ring {0 0 4}}
    ring_spacing     spacing      {primitives::guard_ring {0 0 4 4} -spacing 0.2}
    ring_width       width        {primitives::guard_ring {0 0 4 4} -width 0.3}
    ratios_empty     ratios       {primitives::mirror_cascode xmirror -ratios {}}
    ratios_single    ratios       {primitives::mirror_cascode xmirror -ratios {4}}
    ratios_zero      ratios       {primitives::mirror_cascode xmirror -ratios {1 0}}
    ratios_negative  ratios       {primitives::mirror_cascode xmirror -ratios {1 -4}}
    ratios_fraction  ratios       {primitives::mirror_cascode xmirror -ratios {1 1.5}}
    ratios_text      ratios       {primitives::mirror_cascode xmirror -ratios {1 abc}}
    ratios_odd       ratios       {primitives::mirror_cascode xmirror -ratios {1 4} -fingers 1 -w 4}
    mirror_nokit     device       {primitives::mirror_cascode xmirror -device nokit}
    mirror_w_under   w            {primitives::mirror_cascode xmirror -w 0.28 -fingers 2}
    mirror_w_narrow  w            {primitives::mirror_cascode xmirror -w 3.9 -fingers 2}
    mirror_l_under   l            {primitives::mirror_cascode xmirror -l 0.125}
    mirror_fingers   fingers      {primitives::mirror_cascode xmirror -fingers 0}
    mirror_bias      bias         {primitives::mirror_cascode xmirror -bias cascode}
    mirror_nets      nets         {primitives::mirror_cascode xmirror -bias external -nets {REF OUT S B}}
    mirror_net_name  nets         {primitives::mirror_cascode xmirror -nets {REF _mid1 S B}}
}

run_bad_cases $cases

# the runner itself: a Tcl error that happens to hold the parameter's letter names no parameter
run_bad_cases {runner_tcl_error l {primitives::no_such_proc xpair -l 1}}

# a pmos pair and a ring drawn for real, judged by magic's own rules
load drawn -silent
if {[catch {
    set pair [primitives::pair_centroid xpair -device sg13_lv_pmos -w 16 -l 0.5 -fingers 8 -dummies 2 -nets {DA DB GA GB S VDD}]
    primitives::guard_ring [dict get $pair bbox] -type p -net VSS
} message]} {
    puts "case drawn_pmos: fail: $message"
} else {
    set errors [drc_errors]
    set pins [lsort [dict keys [dict get $pair pins]]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case drawn_pmos: fail: $errors drc errors"
    } elseif {$pins ne [lsort {DA DB GA GB S VDD}]} {
        puts "case drawn_pmos: fail: pins $pins"
    } else {
        puts "case drawn_pmos: ok"
    }
}
# search for paint in an empty area and over a drawn patch
load search -silent
box 0 0 1um 1um
paint metal1
set empty [primitives::find metal1 {5 5 6 6}]
set found [primitives::find metal1 {-1 -1 0.5 0.5}]
if {$empty ne "" || $found ne {0 0 0.5 0.5}} {
    puts "case find_area: fail: empty area gave \"$empty\", drawn patch gave \"$found\""
} else {
    puts "case find_area: ok"
}

# a selection left in another cell must not decide where the child goes
load stale_first -silent
box 0 0 1um 1um
paint metal1
select top cell
load stale_second -silent
if {[catch {primitives::pair_interdigitated xstale -w 4 -fingers 2} message]} {
    puts "case stale_selection: fail: $message"
} elseif {"stale_second_xstale" ni [cellname list allcells] || "stale_first_xstale" in [cellname list allcells]} {
    puts "case stale_selection: fail: child cells [lsearch -all -inline [cellname list allcells] *xstale]"
} else {
    puts "case stale_selection: ok"
}

# a pmos mirror with three branches and an external cascode bias
load drawn_mirror -silent
if {[catch {
    set mirror [primitives::mirror_cascode xmirror -device sg13_lv_pmos -w 12.8 -l 0.5 -fingers 4 -ratios {1 1 2} \
        -dummies 2 -bias external -nets {REF OA OB VC S VDD}]
} message]} {
    puts "case drawn_mirror_pmos: fail: $message"
} else {
    set errors [drc_errors]
    set pins [lsort [dict keys [dict get $mirror pins]]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case drawn_mirror_pmos: fail: $errors drc errors"
    } elseif {$pins ne [lsort {REF OA OB VC S VDD}]} {
        puts "case drawn_mirror_pmos: fail: pins $pins"
    } else {
        puts "case drawn_mirror_pmos: ok"
    }
}
puts "cases done"
quit -noprompt
