namespace eval rings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable max_distance 5.0
    variable kit ihp-sg13g2

    variable primitives {pair_interdigitated pair_centroid mirror_cascode mirror_simple switched_cap mos_array steering_array cmos_switch}

    # structures that carry the property but need no guard ring
    variable ringless {res_array cap_group spiral_octagon mim_bypass}

    # structures judged by their ring of dummy units instead
    variable dummy_ringed {cap_array}

    # gate type, tap types around it, well the tap must sit in, name in messages
    variable gate_kinds {
        nmos {taps {psubdiff psubdiffcont} well {} ring psd}
        pmos {taps {nsubdiff nsubdiffcont} well nwell ring {nsd in nwell}}
    }

    # magic prints these on stderr when a cell cannot be read as written
    variable fatal_patterns {
        {couldn't be read} {contained format error} {has technology}
        {First line in file} {Unrecognized layer} {^Error}
    }

    variable magic_script {
proc rings_descendants {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        lappend found $child
        lappend found {*}[rings_descendants $child]
    }
    return [lsort -unique $found]
}

proc rings_primitive {cell} {
    load $cell
    foreach pair [property] {
        if {[lindex $pair 0] eq "primitive"} {
            return [property primitive]
        }
    }
    return {}
}

proc rings_save_flat {cell name rundir} {
    load $cell
    flatten -nolabels $name
    load $name
    set path [file join $rundir $name.mag]
    save $path
    return $path
}

# the cell flattened and extracted on its own, for its device lines; magic writes the file in its own folder
proc rings_extract {cell name rundir} {
    load $cell
    flatten -nolabels $name
    load $name
    extract all
    return [file join $rundir $name.ext]
}

proc rings_run {layout rundir} {
    global rings_dummy_ringed
    addpath [file dirname $layout]
    load $layout
    set top [file rootname [file tail $layout]]
    puts [list rings-top $top]

    # subcells with a timestamp are read only when expanded, and until then list no children
    select top cell
    expand
    select clear

    set direct [cellname list children $top]
    foreach cell [concat [list $top] [rings_descendants $top]] {
        set prim [rings_primitive $cell]
        if {$cell eq $top} {
            set level top
        } elseif {$cell in $direct} {
            set level child
        } else {
            set level deep
        }
        puts [list rings-cell $cell $level $prim]
        if {$prim in $rings_dummy_ringed} {
            puts [list rings-caps $cell [rings_extract $cell rings_caps_$cell $rundir]]
        } elseif {$prim ne {} && $level ne "deep"} {
            puts [list rings-gates $cell [rings_save_flat $cell rings_gates_$cell $rundir]]
        }
    }
    puts [list rings-flat [rings_save_flat $top rings_flat_$top $rundir]]

    # saving under a new path renames the top cell, so this comes last
    load $top
    set path [file join $rundir rings_top_$top.mag]
    save $path
    puts [list rings-uses $path]

    units lambda
    box 0 0 1um 1um
    set lambda [lindex [box values] 2]
    units internal
    set internal [lindex [box values] 2]
    units microns
    puts [list rings-scale $lambda $internal]
}

if {[catch {rings_run $rings_layout $rings_rundir} message]} {
    puts [list rings-error $message]
} else {
    puts rings-done
}
quit -noprompt
}
}

# mag file reading

proc rings::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc rings::read_mag {path} {
    set lines [read_lines $path]

    set mag [dict create scale {1 1} tech {} rects {} tris {} uses {} props {}]
    set rects [dict create]
    set tris [dict create]
    set layer {}
    set use {}
    set ended 0
    set number 0
    set first 1
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {$ended} {
            error "line $number after << end >>: $line"
        }
        if {$first} {
            if {$line ne "magic"} {
                error "line $number is not the magic header: $line"
            }
            set first 0
            continue
        }
        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> layer]} {
            if {$layer eq "end"} {
                set ended 1
            }
            continue
        }
        if {[catch {llength $line}]} {
            error "unparsed line $number: $line"
        }
        set words $line
        set key [lindex $words 0]
        set args [lrange $words 1 end]
        switch -- $key {
            tech {
                dict set mag tech [lindex $args 0]
            }
            magscale {
                if {[llength $args] != 2 || ![all_integers $args] || [lindex $args 0] <= 0 || [lindex $args 1] <= 0} {
                    error "bad magscale on line $number: $line"
                }
                dict set mag scale $args
            }
            timestamp {
            }
            rect {
                if {$layer eq {} || [llength $args] != 4 || ![all_integers $args]} {
                    error "unparsed rect on line $number: $line"
                }
                lassign $args x1 y1 x2 y2
                if {$x1 > $x2 || $y1 > $y2} {
                    error "inverted rect on line $number: $line"
                }
                dict lappend rects $layer $args
            }
            tri {
                if {$layer eq {} || [llength $args] != 5 || ![all_integers [lrange $args 0 3]]
                    || [lindex $args 4] ni {ne nw se sw}} {
                    error "unparsed tri on line $number: $line"
                }
                dict lappend tris $layer [lrange $args 0 3]
            }
            rlabel - flabel - port {
                if {$layer ne "labels"} {
                    error "label outside << labels >> on line $number: $line"
                }
            }
            use {
                if {[llength $args] < 2 || [llength $args] > 3} {
                    error "unparsed use on line $number: $line"
                }
                set use [lindex $args 1]
                dict set mag uses $use [dict create cell [lindex $args 0] transform {1 0 0 0 1 0} array 0]
            }
            transform {
                if {$use eq {} || [llength $args] != 6 || ![all_integers $args]} {
                    error "unparsed transform on line $number: $line"
                }
                dict set mag uses $use transform $args
            }
            array {
                if {$use eq {} || [llength $args] != 6 || ![all_integers $args]} {
                    error "unparsed array on line $number: $line"
                }
                dict set mag uses $use array 1
            }
            box {
                if {$use eq {} || [llength $args] != 4 || ![all_integers $args]} {
                    error "unparsed box on line $number: $line"
                }
            }
            string {
                if {$layer ne "properties" || [llength $args] < 1} {
                    error "unparsed property on line $number: $line"
                }
                dict set mag props [lindex $args 0] [lrange $args 1 end]
            }
            default {
                error "unparsed line $number: $line"
            }
        }
    }
    if {$first} {
        error "empty file"
    }
    if {!$ended} {
        error "no << end >> line"
    }
    if {[dict get $mag tech] eq {}} {
        error "no tech line"
    }
    dict set mag rects $rects
    dict set mag tris $tris
    return $mag
}

proc rings::all_integers {values} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

# rects of the given types in internal units
proc rings::rects_of {mag types internal_per_lambda} {
    lassign [dict get $mag scale] n d
    set result {}
    foreach type $types {
        # a 45-degree piece of a type the check needs would be taken for its whole box
        if {[dict exists $mag tris $type]} {
            error "$type has 45-degree pieces, which this check cannot judge"
        }
        if {![dict exists $mag rects $type]} {
            continue
        }
        foreach rect [dict get $mag rects $type] {
            set scaled {}
            foreach value $rect {
                set product [expr {$value * $n * $internal_per_lambda}]
                if {$product % $d} {
                    error "rect $rect of $type is off the internal grid"
                }
                lappend scaled [expr {$product / $d}]
            }
            lappend result $scaled
        }
    }
    return $result
}

proc rings::bbox {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rings::transform_box {box transform} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# closed loop search

proc rings::index_map {coords} {
    set map [dict create]
    set i 0
    foreach value $coords {
        dict set map $value $i
        incr i
    }
    return $map
}

# Returns the bounding box of the area reachable from the free cells inside
# box without crossing tap, or {} when that area reaches the outer frame.
# With need_well set, tap counts only where a well rect also covers it.
proc rings::hole {box taps wells need_well} {
    set all [concat [list $box] $taps $wells]
    lassign [bbox $all] fx1 fy1 fx2 fy2
    incr fx1 -1
    incr fy1 -1
    incr fx2
    incr fy2
    lappend all [list $fx1 $fy1 $fx2 $fy2]

    set xs {}
    set ys {}
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xmap [index_map $xs]
    set ymap [index_map $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set grid [lrepeat [expr {$nx * $ny}] 0]
    foreach {rects bit} [list $taps 1 $wells 2] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set i1 [dict get $xmap $x1]
            set i2 [dict get $xmap $x2]
            set j1 [dict get $ymap $y1]
            set j2 [dict get $ymap $y2]
            for {set j $j1} {$j < $j2} {incr j} {
                for {set i $i1} {$i < $i2} {incr i} {
                    set k [expr {$j * $nx + $i}]
                    lset grid $k [expr {[lindex $grid $k] | $bit}]
                }
            }
        }
    }
    set blocked [expr {$need_well ? 3 : 1}]

    # seeds and fill
    lassign $box bx1 by1 bx2 by2
    set queue {}
    for {set j [dict get $ymap $by1]} {$j < [dict get $ymap $by2]} {incr j} {
        for {set i [dict get $xmap $bx1]} {$i < [dict get $xmap $bx2]} {incr i} {
            set k [expr {$j * $nx + $i}]
            if {([lindex $grid $k] & $blocked) != $blocked} {
                lset grid $k 4
                lappend queue $k
            }
        }
    }
    if {![llength $queue]} {
        return {}
    }
    set imin $nx
    set imax -1
    set jmin $ny
    set jmax -1

    # Diagonal steps let the fill slip between two tap corners that touch
    # only at a point, so such a joint counts as a gap in the ring.
    set steps [list -1 1 -$nx $nx [expr {-$nx - 1}] [expr {1 - $nx}] [expr {$nx - 1}] [expr {$nx + 1}]]
    set head 0
    while {$head < [llength $queue]} {
        set k [lindex $queue $head]
        incr head
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return {}
        }
        set imin [expr {min($imin, $i)}]
        set imax [expr {max($imax, $i)}]
        set jmin [expr {min($jmin, $j)}]
        set jmax [expr {max($jmax, $j)}]
        foreach step $steps {
            set n [expr {$k + $step}]
            set value [lindex $grid $n]
            if {$value & 4 || ($value & $blocked) == $blocked} {
                continue
            }
            lset grid $n 4
            lappend queue $n
        }
    }
    return [list [lindex $xs $imin] [lindex $ys $jmin] \
                 [lindex $xs [expr {$imax + 1}]] [lindex $ys [expr {$jmax + 1}]]]
}

# Judges one gate box against its tap: {ok D}, {far D} or {open}, with D the
# largest gap in internal units between the box and the inner edge of the ring.
proc rings::judge {box taps wells need_well limit} {
    set hole [hole $box $taps $wells $need_well]
    if {$hole eq {}} {
        return open
    }
    lassign $box bx1 by1 bx2 by2
    lassign $hole hx1 hy1 hx2 hy2
    set gap [expr {max($bx1 - $hx1, $hx2 - $bx2, $by1 - $hy1, $hy2 - $by2)}]
    if {$gap > $limit} {
        return [list far $gap]
    }
    return [list ok $gap]
}

# dummy rings of cap arrays

# Units of an extracted cell: every cap_cmim device with its corner and size
# in um and its two terminal nets, merged nodes resolved.
proc rings::read_ext {path} {
    set lines [read_lines $path]

    set scale {}
    set tech {}
    set devices {}
    set parent [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[catch {llength $line}]} {
            error "unparsed line $number of [file tail $path]: $line"
        }
        switch -- [lindex $line 0] {
            tech {
                set tech [lindex $line 1]
            }
            scale {
                if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [lindex $line 3] <= 0} {
                    error "bad scale on line $number of [file tail $path]: $line"
                }
                set scale [lindex $line 3]
            }
            merge {
                set names [lrange $line 1 end]
                set names [lsearch -all -inline -not -regexp $names {^-?[0-9]}]
                if {[llength $names] < 2} {
                    error "unparsed merge on line $number of [file tail $path]: $line"
                }
                set first [ext_root $parent [lindex $names 0]]
                foreach name [lrange $names 1 end] {
                    set root [ext_root $parent $name]
                    if {$root ne $first} {
                        dict set parent $root $first
                    }
                }
            }
            device {
                if {[lindex $line 2] ne "cap_cmim"} {
                    continue
                }
                set words [lrange $line 3 end]
                if {[llength $words] < 5 || ![all_integers [lrange $words 0 3]]} {
                    error "unparsed device on line $number of [file tail $path]: $line"
                }
                set corner [lrange $words 0 1]
                set words [lrange $words 4 end]
                set values {}
                while {[llength $words] && [regexp {^(\w+)=(.*)$} [lindex $words 0] -> key value]} {
                    dict set values $key $value
                    set words [lrange $words 1 end]
                }
                set terminals [lrange $words 1 end]
                if {[llength $terminals] != 6 || ![dict exists $values w] || ![dict exists $values l]
                    || ![string is double -strict [dict get $values w]] || ![string is double -strict [dict get $values l]]} {
                    error "unparsed device on line $number of [file tail $path]: $line"
                }
                lappend devices [list {*}$corner [dict get $values w] [dict get $values l] \
                    [lindex $terminals 0] [lindex $terminals 3]]
            }
        }
    }
    if {$tech eq {}} {
        error "no tech line in [file tail $path]"
    }
    if {$scale eq {}} {
        error "no scale line in [file tail $path]"
    }

    # ext lengths are in centimicrons times the scale
    set um [expr {$scale / 100.0}]
    set units {}
    foreach device $devices {
        lassign $device x y w l top bottom
        lappend units [list [expr {$x * $um}] [expr {$y * $um}] [expr {$w * $um}] [expr {$l * $um}] \
            [ext_root $parent $top] [ext_root $parent $bottom]]
    }
    return $units
}

proc rings::ext_root {parent name} {
    while {[dict exists $parent $name]} {
        set name [dict get $parent $name]
    }
    return $name
}

# distinct values of a sorted list, within a tolerance
proc rings::clusters {values tolerance} {
    set found {}
    foreach value [lsort -real $values] {
        if {![llength $found] || $value - [lindex $found end] > $tolerance} {
            lappend found $value
        }
    }
    return $found
}

proc rings::cluster_index {clusters value tolerance} {
    set index 0
    foreach centre $clusters {
        if {abs($value - $centre) <= $tolerance} {
            return $index
        }
        incr index
    }
    error "no column or row for $value"
}

# Judges the units of one cap array: {ok text}. Units with both plates on one
# net are dummies. All units must have one size and sit on one pitch in each
# direction, every active unit must be off the outer row and column, and each
# of its eight neighbour cells must hold a unit.
proc rings::judge_caps {units} {
    if {![llength $units]} {
        error "holds no cap_cmim unit"
    }
    lassign [lindex $units 0] - - w l
    foreach unit $units {
        lassign $unit x y uw ul
        if {abs($uw - $w) > 1e-6 || abs($ul - $l) > 1e-6} {
            return [list 0 [format "has no complete dummy ring (units of %g x %g and %g x %g um)" $w $l $uw $ul]]
        }
    }
    # the generator puts every unit exactly on its pitch, so 10 nm is ample
    set tolerance 0.01
    set columns [clusters [lmap unit $units {lindex $unit 0}] $tolerance]
    set rows [clusters [lmap unit $units {lindex $unit 1}] $tolerance]
    foreach name {columns rows} {
        set values [set $name]
        for {set i 1} {$i < [llength $values] - 1} {incr i} {
            set step [expr {[lindex $values [expr {$i + 1}]] - [lindex $values $i]}]
            set first [expr {[lindex $values 1] - [lindex $values 0]}]
            if {abs($step - $first) > $tolerance} {
                return [list 0 [format "has no complete dummy ring (%s not on one pitch: %g and %g um)" $name $first $step]]
            }
        }
    }

    set cells [dict create]
    set active 0
    foreach unit $units {
        lassign $unit x y - - top bottom
        set key [cluster_index $columns $x $tolerance],[cluster_index $rows $y $tolerance]
        if {[dict exists $cells $key]} {
            return [list 0 "has no complete dummy ring (two units at column [string map {, { row }} $key])"]
        }
        set role [expr {$top eq $bottom ? "dummy" : "active"}]
        dict set cells $key $role
        if {$role eq "active"} {
            incr active
        }
    }
    if {!$active} {
        return [list 0 "has no active unit, only [llength $units] dummies"]
    }

    set last_column [expr {[llength $columns] - 1}]
    set last_row [expr {[llength $rows] - 1}]
    set problems {}
    foreach key [lsort -dictionary [dict keys $cells]] {
        if {[dict get $cells $key] ne "active"} continue
        lassign [split $key ,] i j
        if {$i == 0 || $j == 0 || $i == $last_column || $j == $last_row} {
            lappend problems "active unit at column $i row $j on the outer edge"
            continue
        }
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                set near [expr {$i + $di}],[expr {$j + $dj}]
                if {![dict exists $cells $near]} {
                    lappend problems "no unit at column [string map {, { row }} $near]"
                }
            }
        }
    }
    set problems [lsort -unique -dictionary $problems]
    if {[llength $problems]} {
        set text [lindex $problems 0]
        if {[llength $problems] > 1} {
            append text ", and [expr {[llength $problems] - 1}] more"
        }
        return [list 0 "has no complete dummy ring ($text)"]
    }
    set dummies [expr {[llength $units] - $active}]
    return [list 1 "dummy ring ok ($active active and $dummies dummy units on [llength $columns] x [llength $rows])"]
}

# magic run

proc rings::magic_command {} {
    global env
    if {[info exists env(MAGIC)]} {
        set program $env(MAGIC)
    } else {
        set program magic
    }
    set found [auto_execok $program]
    if {$found eq {}} {
        error "magic not found ($program)"
    }
    return $found
}

proc rings::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    variable kit
    set rc [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {
        error "no magic startup file for kit $kit at $rc"
    }
    return $rc
}

proc rings::run_folder {cell} {
    variable root
    variable used_folders
    set name $cell
    set n 1
    while {[info exists used_folders($name)]} {
        incr n
        set name ${cell}_$n
    }
    set used_folders($name) 1
    set folder [file join $root build rings $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc rings::run_magic {layout folder} {
    variable magic_script
    set command [magic_command]
    set rc [magicrc]

    variable dummy_ringed
    set script [file join $folder rings_magic.tcl]
    set channel [open $script w]
    puts $channel [list set rings_layout $layout]
    puts $channel [list set rings_rundir $folder]
    puts $channel [list set rings_dummy_ringed $dummy_ringed]
    puts -nonewline $channel $magic_script
    close $channel

    set out [file join $folder magic.out]
    set err [file join $folder magic.err]
    # the shell may name another kit in PDK, and magic must see this one
    variable kit
    set saved [array get ::env PDK]
    set ::env(PDK) $kit
    set here [pwd]
    cd $folder
    set failed [catch {
        exec {*}$command -dnull -noconsole -rcfile $rc $script < /dev/null > $out 2> $err
    } message]
    cd $here
    unset ::env(PDK)
    array set ::env $saved
    if {$failed && ![file exists $out]} {
        error "magic did not run: $message"
    }

    set results {}
    set channel [open $out r]
    foreach line [split [read $channel] \n] {
        if {[string match rings-* $line] && ![catch {llength $line}]} {
            lappend results $line
        }
    }
    close $channel
    set problems {}
    if {[file exists $err]} {
        set channel [open $err r]
        set problems [split [string trim [read $channel]] \n]
        close $channel
    }
    return [list $results $problems]
}

# one layout

proc rings::check_layout {layout} {
    variable fatal_patterns

    set cell [file rootname [file tail $layout]]
    set label "rings: $cell:"
    if {![file exists $layout]} {
        return [list 0 [list "$label cannot read layout $layout (no such file)"]]
    }
    set layout [file normalize $layout]
    if {[catch {read_mag $layout} message]} {
        return [list 0 [list "$label garbled layout $layout ($message)"]]
    }

    if {[catch {run_folder $cell} folder]} {
        return [list 0 [list "$label cannot make run folder ($folder)"]]
    }
    if {[catch {run_magic $layout $folder} outcome]} {
        return [list 0 [list "$label $outcome"]]
    }
    lassign $outcome results problems

    foreach line $problems {
        foreach pattern $fatal_patterns {
            if {[regexp -- $pattern $line]} {
                return [list 0 [list "$label magic could not read the layout ([string trim $line])"]]
            }
        }
    }
    return [judge_layout $cell $results $folder]
}

proc rings::judge_layout {cell results folder} {
    variable max_distance
    variable primitives
    variable ringless
    variable dummy_ringed

    set label "rings: $cell:"
    set done 0
    set cells [dict create]
    set gate_files [dict create]
    set cap_files [dict create]
    set flat {}
    set uses {}
    set scale {}
    foreach line $results {
        switch -- [lindex $line 0] {
            rings-error {
                return [list 0 [list "$label magic stopped ([lindex $line 1])"]]
            }
            rings-done {
                set done 1
            }
            rings-cell {
                dict set cells [lindex $line 1] [lrange $line 2 3]
            }
            rings-gates {
                dict set gate_files [lindex $line 1] [lindex $line 2]
            }
            rings-caps {
                dict set cap_files [lindex $line 1] [lindex $line 2]
            }
            rings-flat {
                set flat [lindex $line 1]
            }
            rings-uses {
                set uses [lindex $line 1]
            }
            rings-scale {
                set scale [lrange $line 1 2]
            }
        }
    }
    if {!$done || ![dict exists $cells $cell] || $flat eq {} || $uses eq {} || [llength $scale] != 2} {
        return [list 0 [list "$label no result line from magic (see $folder)"]]
    }
    lassign $scale lambda internal
    if {![all_integers $scale] || $lambda <= 0 || $internal <= 0 || $internal % $lambda} {
        return [list 0 [list "$label magic reported a bad scale ($scale)"]]
    }
    set per_lambda [expr {$internal / $lambda}]
    set limit [expr {$max_distance * $internal + 1e-6}]
    if {[catch {
        set top_mag [read_mag $uses]
        set flat_mag [read_mag $flat]
    } message]} {
        return [list 0 [list "$label cannot read magic output ($message)"]]
    }

    # structures to judge, the top itself first when it is one
    set targets {}
    set lines {}
    set pass 1
    lassign [dict get $cells $cell] level prim
    if {$prim ne {}} {
        lappend targets [list "$label cell $cell ($prim)" $cell $prim {1 0 0 0 1 0} 0]
    }
    dict for {inst use} [dict get $top_mag uses] {
        set def [dict get $use cell]
        if {![dict exists $cells $def]} {
            return [list 0 [list "$label magic did not report cell $def of instance $inst"]]
        }
        lassign [dict get $cells $def] level prim
        if {$prim ne {}} {
            set placement [list [dict get $use transform] [dict get $use array]]
            lappend targets [list "$label instance $inst ($prim)" $def $prim {*}$placement]
        }
    }
    dict for {def entry} $cells {
        lassign $entry level prim
        if {$level ne "deep" || $prim eq {}} {
            continue
        }
        if {$prim in $ringless} {
            lappend lines "$label cell $def ($prim) is below the top level and needs no ring"
        } elseif {$prim in $dummy_ringed} {
            lappend targets [list "$label cell $def ($prim)" $def $prim {1 0 0 0 1 0} 0]
        } else {
            lappend lines "$label cell $def ($prim) is below the top level and is not checked"
            set pass 0
        }
    }

    foreach target $targets {
        lassign $target head def prim transform array
        if {$prim in $ringless} {
            lappend lines "$head needs no ring"
        } elseif {$prim in $dummy_ringed} {
            if {![dict exists $cap_files $def]} {
                lappend lines "$head is missing from the magic output"
                set pass 0
            } elseif {[catch {judge_caps [read_ext [dict get $cap_files $def]]} verdict]} {
                lappend lines "$head cannot be judged ($verdict)"
                set pass 0
            } else {
                lassign $verdict ok text
                lappend lines "$head $text"
                if {!$ok} {
                    set pass 0
                }
            }
        } elseif {$prim ni $primitives} {
            lappend lines "$head has an unknown primitive value"
            set pass 0
        } elseif {$array} {
            lappend lines "$head is an array, which this check cannot place"
            set pass 0
        } elseif {![dict exists $gate_files $def]} {
            lappend lines "$head is missing from the magic output"
            set pass 0
        } elseif {[catch {
            set gates_mag [read_mag [dict get $gate_files $def]]
            lassign [dict get $top_mag scale] n d
            foreach position {2 5} {
                set value [expr {[lindex $transform $position] * $n * $per_lambda}]
                if {$value % $d} {
                    error "instance offset is off the internal grid"
                }
                lset transform $position [expr {$value / $d}]
            }
            judge_structure $gates_mag $flat_mag $transform $per_lambda $internal $limit
        } verdict]} {
            lappend lines "$head cannot be judged ($verdict)"
            set pass 0
        } else {
            lassign $verdict ok text
            lappend lines "$head $text"
            if {!$ok} {
                set pass 0
            }
        }
    }
    if {![llength $targets] && ![llength $lines]} {
        lappend lines "$label no matched structure found"
    }
    return [list $pass $lines]
}

# Judges each gate type of one structure, returning {ok text}.
proc rings::judge_structure {gates_mag flat_mag transform per_lambda internal limit} {
    variable gate_kinds
    variable max_distance
    set verdicts {}
    set all_ok 1
    dict for {type kind} $gate_kinds {
        set gates [rects_of $gates_mag [list $type] $per_lambda]
        if {![llength $gates]} {
            continue
        }
        set box [transform_box [bbox $gates] $transform]
        set taps [rects_of $flat_mag [dict get $kind taps] $per_lambda]
        set need_well [expr {[dict get $kind well] ne {}}]
        set wells {}
        if {$need_well} {
            set wells [rects_of $flat_mag [list [dict get $kind well]] $per_lambda]
        }
        set verdict [judge $box $taps $wells $need_well $limit]
        switch -- [lindex $verdict 0] {
            ok {
                lappend verdicts "$type ok"
            }
            far {
                set gap [expr {[lindex $verdict 1] / double($internal)}]
                set text "ring is farther than %g um (inner edge %g um from the gates)"
                lappend verdicts "$type [format $text $max_distance $gap]"
                set all_ok 0
            }
            open {
                lappend verdicts "$type has no closed guard ring of [dict get $kind ring]"
                set all_ok 0
            }
        }
    }
    if {![llength $verdicts]} {
        error "holds no gates of type [join [dict keys $gate_kinds] {, }]"
    }
    return [list $all_ok [join $verdicts {, }]]
}

# command line

proc rings::main {argv} {
    variable max_distance
    set layouts {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word eq "-max_distance"} {
            if {![llength $argv]} {
                puts stderr "rings: -max_distance needs a value in um"
                return 2
            }
            set argv [lassign $argv value]
            if {![string is double -strict $value] || $value < 0} {
                puts stderr "rings: bad -max_distance $value"
                return 2
            }
            set max_distance $value
        } elseif {[string match -* $word]} {
            puts stderr "rings: unknown option $word"
            return 2
        } else {
            lappend layouts $word
        }
    }
    if {![llength $layouts]} {
        puts stderr "usage: tclsh checks/rings.tcl ?-max_distance UM? LAYOUT.mag ..."
        return 2
    }

    set failed 0
    foreach layout $layouts {
        lassign [check_layout $layout] pass lines
        foreach line $lines {
            puts $line
        }
        if {!$pass} {
            incr failed
        }
    }
    puts "rings: [llength $layouts] layouts, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rings::main $argv]
}
