set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives

# Record what each proc returns to the cell script, and not the calls that
# the procs make of each other.
set depth 0
set calls {}
foreach name {pair_interdigitated pair_centroid guard_ring mirror_cascode mirror_simple cap_array switched_cap cap_group res_array
              spiral_octagon via mos_array steering_array cmos_switch mim_bypass} {
    rename primitives::$name primitives::${name}_drawn
    proc primitives::$name {args} [string map [list NAME $name] {
        incr ::depth
        set failed [catch {primitives::NAME_drawn {*}$args} result options]
        incr ::depth -1
        if {!$failed && $::depth == 0 && ("NAME" ne "via" || [llength $args] > 3)} {
            lappend ::calls [list NAME [dict get $result bbox] [expr {[dict exists $result cell] ? [dict get $result cell] : ""}] \
                [expr {[dict exists $result pins] ? [dict get $result pins] : ""}]]
        }
        return -options $options $result
    }]
}

proc write_gds {cell path} {
    load $cell -silent
    select top cell
    select clear
    gds write $path
}

# a via that fits inside each corner of every pin, on its layer and the one above
proc land_vias {cell calls} {
    set above {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6}
    set sides {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
    load $cell -silent
    set landed 0
    set skipped {}
    foreach call $calls {
        dict for {net rect} [lindex $call 3] {
            if {[llength $rect] != 5} {
                puts [list landing $cell fail "pin $net is [list $rect], not a rectangle"]
                return
            }
            lassign $rect x1 y1 x2 y2 layer
            set side 0
            if {[dict exists $above $layer]} {
                set cut [dict get $above $layer]
                set side [dict get $sides $cut]
            }
            if {!$side || $x2 - $x1 < $side - 1e-6 || $y2 - $y1 < $side - 1e-6} {
                lappend skipped $net
                continue
            }
            foreach x [list $x1 [expr {$x2 - $side}]] {
                foreach y [list $y1 [expr {$y2 - $side}]] {
                    primitives::paint_rect $cut $x $y [expr {$x + $side}] [expr {$y + $side}]
                    incr landed
                }
            }
        }
    }
    write_gds $cell [file join pins $cell.gds]
    puts [list landing $cell $landed $skipped]
}

# every test cell as make layout draws it, some with vias on their pins
file mkdir pins
foreach script [lsort [glob -directory [file join $root cells] *_test.tcl]] {
    set cell [file rootname [file tail $script]]
    load $cell -silent
    box 0 0 0 0
    set calls {}
    if {[catch {source $script} message]} {
        puts "cell $cell: fail: $message"
        continue
    }
    puts [list cell $cell $calls]

    # Magic leaves out the pSD of an rppd when it writes a cell a second time
    # in one session, so the cells that take vias are written with them only.
    if {$cell in {pair_centroid_test res_array_test cap_array_test}} {
        land_vias $cell $calls
    } else {
        write_gds $cell $cell.gds
    }
}

# origin is the lower left corner of the returned box
set origin {3.5 -2.25}
set placed {
    pair_interdigitated {primitives::pair_interdigitated xpair -w 4 -fingers 2 -origin {3.5 -2.25}}
    pair_centroid       {primitives::pair_centroid xpair -device sg13_lv_pmos -w 12 -fingers 8 -origin {3.5 -2.25}}
    mirror_cascode      {primitives::mirror_cascode xmirror -device sg13_lv_pmos -origin {3.5 -2.25}}
    mirror_simple       {primitives::mirror_simple xmirror -device sg13_lv_pmos -nets {REF OUT VDD VDD} -origin {3.5 -2.25}}
    cap_array           {primitives::cap_array xcap -w 2 -l 2 -ratios {1 2} -nets {T B0 B1} -origin {3.5 -2.25}}
    switched_cap        {primitives::switched_cap xbit -w 2 -l 2 -origin {3.5 -2.25}}
    cap_group           {primitives::cap_group xgroup -w 2 -l 2 -origin {3.5 -2.25}}
    res_array           {primitives::res_array xres -w 1 -l 4 -ratios {2 2} -origin {3.5 -2.25}}
    spiral_octagon      {primitives::spiral_octagon xind -turns 1 -width 4 -spacing 2.1 -inner 60 -clearance 5 -origin {3.5 -2.25}}
    mos_array           {primitives::mos_array xarray -device sg13_lv_pmos -w 8 -fingers 4 -origin {3.5 -2.25}}
    steering_array      {primitives::steering_array xsteer -groups {1 3} -nets {S L D GLA VSS GLB GDB VSS} -origin {3.5 -2.25}}
    cmos_switch         {primitives::cmos_switch xsw -form buffer -nets {A Y HI LO VDD VSS} -origin {3.5 -2.25}}
    mim_bypass          {primitives::mim_bypass xcap -w 36 -l 36 -origin {3.5 -2.25}}
}
foreach {name command} $placed {
    set cell origin_$name
    load $cell -silent
    box 0 0 0 0
    if {[catch $command result]} {
        puts "case origin_$name: fail: $result"
        continue
    }
    write_gds $cell $cell.gds
    lassign [dict get $result bbox] x1 y1
    if {abs($x1 - [lindex $origin 0]) > 1e-6 || abs($y1 - [lindex $origin 1]) > 1e-6} {
        puts "case origin_$name: fail: box [dict get $result bbox] against origin $origin"
    } else {
        puts "case origin_$name: ok"
    }
    puts [list alone $cell [dict get $result bbox]]
}

# the flat procs alone
foreach {cell command} {
    alone_ring_p {primitives::guard_ring {1 2 5 4} -type p}
    alone_ring_n {primitives::guard_ring {1 2 5 4} -type n -net VDD}
    alone_via    {primitives::via metal1 metal4 1 2}
    alone_via_top {primitives::via metal2 metal6 1 2 -cuts {2 1}}
} {
    load $cell -silent
    box 0 0 0 0
    set result [eval $command]
    write_gds $cell $cell.gds
    puts [list alone $cell [dict get $result bbox]]
}

# off-grid values stop every proc with the parameter, the value and the grid
set grid {
    pair_interdigitated origin {primitives::pair_interdigitated xpair -w 4 -fingers 2 -origin {0.001 0}}
    pair_centroid       origin {primitives::pair_centroid xpair -origin {0 -0.0025}}
    mirror_cascode      origin {primitives::mirror_cascode xmirror -origin {0.001 0}}
    mirror_simple       origin {primitives::mirror_simple xmirror -origin {0 0.002}}
    cap_array           origin {primitives::cap_array xcap -origin {0.001 0}}
    switched_cap        origin {primitives::switched_cap xbit -origin {0.001 0}}
    cap_group           origin {primitives::cap_group xgroup -origin {0.001 0}}
    res_array           origin {primitives::res_array xres -origin {0.001 0}}
    spiral_octagon      origin {primitives::spiral_octagon xind -origin {0.001 0}}
    mos_array           origin {primitives::mos_array xarray -origin {0.001 0}}
    steering_array      origin {primitives::steering_array xsteer -origin {0.001 0}}
    guard_ring          box    {primitives::guard_ring {0.001 0 4 4}}
    via                 x      {primitives::via metal1 metal2 0.001 0}
    cmos_switch         origin {primitives::cmos_switch xsw -origin {0.001 0}}
    mim_bypass          origin {primitives::mim_bypass xcap -origin {0 0.001}}
}
foreach {name parameter command} $grid {
    set value [lindex $command end-[expr {$name eq "via" ? 1 : 0}]]
    if {$name eq "guard_ring"} {
        set value [lindex $command 1]
    }
    set expected "$parameter = [list $value] is off the 0.005 um grid"
    load grid_$name -silent
    set before [cellname list allcells]
    if {![catch $command message]} {
        puts "case grid_$name: fail: no error"
        continue
    }
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {[string first $expected $message] < 0} {
        puts "case grid_$name: fail: $message"
    } elseif {[cellname list allcells] ne $before || $x2 - $x1 > 0.005 || $y2 - $y1 > 0.005} {
        puts "case grid_$name: fail: something was drawn"
    } else {
        puts "case grid_$name: ok: $message"
    }
}
puts "cases done"
quit -noprompt
