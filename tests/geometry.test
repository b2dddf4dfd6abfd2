package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests geometry]
file delete -force $folder
file mkdir $folder
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# one magic run draws every test cell and case and writes their layouts
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic geometry.tcl]
set results {}
set cells {}
set landings {}
set alone {}
set finished 0
if {![catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output]} {
    foreach line [split $output \n] {
        if {[regexp {^case (\S+): (ok|fail)(.*)$} $line -> name verdict rest]} {
            dict set results $name "$verdict$rest"
        } elseif {[regexp {^(cell|landing|alone) } $line] && [string is list $line]} {
            lassign $line kind cell value extra
            switch $kind {
                cell {dict set cells $cell $value}
                landing {dict set landings $cell [list $value $extra]}
                alone {dict set alone $cell $value}
            }
        } elseif {$line eq "cases done"} {
            set finished 1
        }
    }
}

# the GDS steps of make layout, then the extent of every layout and placed child
set layouts [glob -nocomplain -directory $folder *.gds]
set landed [glob -nocomplain -directory [file join $folder pins] *.gds]
set extents {}
if {[llength $layouts]} {
    foreach step {extblock inductor} {
        catch {exec -ignorestderr $python [file join $root flow $step.py] {*}$layouts {*}$landed}
    }
    catch {exec -ignorestderr $python [file join $root tests cases geometry extents.py] {*}$layouts {*}$landed} found
    foreach line [split $found \n] {
        if {[lindex $line 0] eq "extent"} {
            dict set extents [lindex $line 1] [lrange $line 2 end]
        } elseif {[lindex $line 0] eq "instance"} {
            dict set extents [lindex $line 1]/[lindex $line 2] [lrange $line 3 end]
        }
    }
}

proc verdict {name} {
    global results finished
    if {!$finished} {
        return "magic did not finish"
    }
    if {![dict exists $results $name]} {
        return "no result"
    }
    return [dict get $results $name]
}

proc same_box {a b} {
    if {[llength $a] != 4 || [llength $b] != 4} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 0.0005} {
            return 0
        }
    }
    return 1
}

# Each box returned to a test cell against its child's extent in the GDS, and
# the union of the boxes against the whole cell where the script draws nothing
# else. Returns "ok" or what differs.
proc box_verdict {cell whole} {
    global cells extents
    if {![dict exists $cells $cell]} {
        return "$cell was not drawn"
    }
    set union ""
    set wrong {}
    foreach call [dict get $cells $cell] {
        lassign $call primitive bbox child
        set union [primitives_union $union $bbox]
        if {$child eq ""} continue
        if {![dict exists $extents $cell/$child]} {
            lappend wrong "$child not in the GDS"
        } elseif {![same_box $bbox [dict get $extents $cell/$child]]} {
            lappend wrong "$primitive returned {$bbox}, GDS {[dict get $extents $cell/$child]}"
        }
    }
    if {$whole && ![same_box $union [dict get $extents $cell]]} {
        lappend wrong "boxes cover {$union}, GDS {[dict get $extents $cell]}"
    }
    return [expr {[llength $wrong] ? [join $wrong "; "] : "ok"}]
}

proc primitives_union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

# every pin a rectangle on a layer, inside the box of its proc
proc pin_verdict {cell} {
    global cells
    if {![dict exists $cells $cell]} {
        return "$cell was not drawn"
    }
    set wrong {}
    foreach call [dict get $cells $cell] {
        lassign $call primitive bbox child pins
        lassign $bbox bx1 by1 bx2 by2
        dict for {net rect} $pins {
            lassign $rect x1 y1 x2 y2 layer
            if {[llength $rect] != 5 || ![string match metal* $layer]} {
                lappend wrong "$net is {$rect}"
            } elseif {$x2 <= $x1 || $y2 <= $y1 || $x1 < $bx1 - 1e-6 || $y1 < $by1 - 1e-6 || $x2 > $bx2 + 1e-6 || $y2 > $by2 + 1e-6} {
                lappend wrong "$net {$rect} is empty or outside {$bbox}"
            }
        }
    }
    return [expr {[llength $wrong] ? [join $wrong "; "] : "ok"}]
}

set drawn {pair_interdigitated_test 1 pair_centroid_test 1 pair_body_test 1 guard_ring_test 1 mirror_cascode_test 1
           mirror_cascode_pmos_test 1 mirror_simple_test 1 res_array_test 1 cap_array_test 1 switched_cap_test 0
           spiral_test 1 via_test 0 mos_array_test 1 steering_array_test 1 cmos_switch_test 0}

# boxes cover every layer as written to GDS
set number 0
foreach {cell whole} $drawn {
    incr number
    test geometry-1.$number "the boxes returned to $cell are its GDS extent" -body [list box_verdict $cell $whole] -result ok
}
foreach cell {alone_ring_p alone_ring_n alone_via alone_via_top origin_pair_interdigitated origin_pair_centroid
              origin_mirror_cascode origin_mirror_simple origin_cap_array origin_switched_cap origin_cap_group
              origin_res_array origin_spiral_octagon origin_mos_array origin_steering_array origin_cmos_switch origin_mim_bypass} {
    incr number
    test geometry-1.$number "$cell alone returns its GDS extent" -body {
        if {![dict exists $alone $cell] || ![dict exists $extents $cell]} {
            return "$cell was not drawn"
        }
        expr {[same_box [dict get $alone $cell] [dict get $extents $cell]] ? "ok" : "[dict get $alone $cell] against [dict get $extents $cell]"}
    } -result ok
}

# origin is the lower left corner of the box
set number 0
foreach name {pair_interdigitated pair_centroid mirror_cascode mirror_simple cap_array switched_cap cap_group res_array
              spiral_octagon mos_array steering_array cmos_switch mim_bypass} {
    incr number
    test geometry-2.$number "$name puts the lower left corner of its box on -origin" -body [list verdict origin_$name] -result ok
}

# off-grid values stop every proc
set number 0
foreach name {pair_interdigitated pair_centroid mirror_cascode mirror_simple cap_array switched_cap cap_group res_array
              spiral_octagon guard_ring via mos_array steering_array cmos_switch mim_bypass} {
    incr number
    test geometry-3.$number "$name names an off-grid value and the grid" -body {
        lindex [split [verdict grid_$name] :] 0
    } -result ok
}

# pins are rectangles, and a via lands at every corner without a short
set number 0
foreach {cell whole} $drawn {
    incr number
    test geometry-4.$number "the pins of $cell are rectangles inside their box" -body [list pin_verdict $cell] -result ok
}

set config [file join $folder pins.toml]
set channel [open $config w]
puts $channel "kind = \"analog\"\nkit = \"ihp-sg13g2\"\nname = \"geometry_pins\"\n"
puts $channel "\[library\]\ncells = \[[join [lmap cell [dict keys $landings] {string cat \" $cell \"}] {, }]\]"
puts $channel "layout = \"build/tests/geometry/pins/{cell}.gds\"\nschematic = \"cells/{cell}.spice\""
close $channel
catch {exec -ignorestderr sh -c "cd '$root' && signoff run build/tests/geometry/pins.toml --only lvs -v 2>&1"} lvs_log

foreach {cell least} {pair_centroid_test 24 res_array_test 16 cap_array_test 12} {
    incr number
    test geometry-4.$number "vias at the corners of every pin of $cell keep LVS matched" -body {
        if {![dict exists $landings $cell]} {
            return "no vias landed"
        }
        lassign [dict get $landings $cell] count skipped
        if {![string is integer -strict $count]} {
            return "$count: $skipped"
        }
        list [expr {$count >= $least}] [regexp -line "^\\s*pass $cell\\M" $lvs_log]
    } -result {1 1}
}

cleanupTests
