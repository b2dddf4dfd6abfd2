namespace eval rings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable max_distance 5.0
    variable kit ihp-sg13g2

    # plates of one array stand closer than this, in um
    variable cap_gap 3.0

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

proc rings_run {layout rundir} {
    addpath [file dirname $layout]
    load $layout
    set top [file rootname [file tail $layout]]

    # subcells with a timestamp are read only when expanded, and until then list no children
    select top cell
    expand
    select clear

    set channel [open [file join $rundir cells.txt] w]
    foreach cell [concat [list $top] [rings_descendants $top]] {
        puts $channel [list $cell [rings_primitive $cell]]
        puts [list rings-cell $cell]
    }
    close $channel

    load $top
    set gds [file join $rundir $top.gds]
    gds write $gds
    puts [list rings-gds $gds]

    # the flat copy keeps only the top's own labels, so a net is named only when the top wires it to a pin
    flatten -nolabels -dotoplabels rings_flat_$top
    load rings_flat_$top
    extract all
    puts [list rings-ext [file join $rundir rings_flat_$top.ext]]
}

if {[catch {rings_run $rings_layout $rings_rundir} message]} {
    puts [list rings-error $message]
} else {
    puts rings-done
}
quit -noprompt
}
}

proc rings::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc rings::all_integers {values} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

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
# net are dummies, and they must share one named net that no active plate is on. All units must have one size and sit on one pitch in each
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

    # dummies on one fixed net that the top wires to a pin, apart from every plate of the active units
    set plates {}
    set fixed {}
    foreach unit $units {
        lassign $unit - - - - top bottom
        if {$top eq $bottom} {
            lappend fixed $top
        } else {
            lappend plates $top $bottom
        }
    }
    set fixed [lsort -unique $fixed]
    if {[llength $fixed] > 1} {
        return [list 0 "has dummies on [llength $fixed] nets ([join $fixed {, }])"]
    }
    if {[llength $fixed] && [lindex $fixed 0] in $plates} {
        return [list 0 "has its dummies on [lindex $fixed 0], a plate net of its active units"]
    }
    if {[llength $fixed] && [string match {*#*} [lindex $fixed 0]]} {
        return [list 0 "has its dummies on [lindex $fixed 0], which no pin of the top reaches"]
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

    set script [file join $folder rings_magic.tcl]
    set channel [open $script w]
    puts $channel [list set rings_layout $layout]
    puts $channel [list set rings_rundir $folder]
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

# every line of a mag file in a form magic reads, since magic skips a bad rect without a word
proc rings::mag_check {path} {
    variable kit
    set patterns {
        {^magic$} {^tech \S+$} {^magscale \d+ \d+$} {^timestamp \d+$} {^<< [\w.-]+ >>$}
        {^rect -?\d+ -?\d+ -?\d+ -?\d+$} {^tri -?\d+ -?\d+ -?\d+ -?\d+ [ns][ew]$}
        {^use \S+\s+\S+(\s+\S+)?$} {^array( -?\d+){6}$} {^transform( -?\d+){6}$} {^box( -?\d+){4}$}
        {^[rf]label \S+ .+$} {^port \d+ .+$} {^string \S+ .*$} {^parameters .*$} {^checkpaint( -?\d+){4}$}
    }
    set lines [lmap line [read_lines $path] {string trim $line}]
    set lines [lsearch -all -inline -not -exact $lines {}]
    if {[lindex $lines 0] ne "magic"} {
        error "no magic header line"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "no end line"
    }
    set tech [lsearch -inline -regexp $lines {^tech }]
    if {[lindex $tech 1] ne $kit} {
        error "layout of kit [lindex $tech 1], not $kit"
    }
    set number 0
    foreach line $lines {
        incr number
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "unparsed line $number: $line"
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2] && ($x1 > $x2 || $y1 > $y2)} {
            error "inverted rect on line $number: $line"
        }
    }
}

proc rings::check_layout {layout} {
    variable fatal_patterns

    set cell [file rootname [file tail $layout]]
    set label "rings: $cell:"
    if {![file exists $layout]} {
        return [list 0 [list "$label cannot read layout $layout (no such file)"]]
    }
    set layout [file normalize $layout]
    if {[catch {mag_check $layout} message]} {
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
    return [judge_layout $cell $layout $results $folder]
}

proc rings::run_geometry {gds folder} {
    variable root
    variable max_distance
    global env
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne {} ? $env(PYTHON_EXE) : "python3"}]
    if {[auto_execok $python] eq {}} {
        error "python not found ($python)"
    }
    set command [list $python [file join $root checks rings.py] $gds [file join $folder cells.txt] $max_distance]
    if {[catch {exec {*}$command 2>@1} output]} {
        set output [lsearch -inline -glob [split $output \n] rings-error*]
        error "the geometry step failed ([lindex $output 1])"
    }
    set lines [split $output \n]
    if {[lindex $lines end] ne "rings-done"} {
        error "the geometry step stopped early"
    }
    return [lrange $lines 0 end-1]
}

proc rings::judge_layout {cell layout results folder} {
    set label "rings: $cell:"
    set done 0
    set gds {}
    set ext {}
    foreach line $results {
        switch -- [lindex $line 0] {
            rings-error {
                return [list 0 [list "$label magic stopped ([lindex $line 1])"]]
            }
            rings-done {
                set done 1
            }
            rings-gds {
                set gds [lindex $line 1]
            }
            rings-ext {
                set ext [lindex $line 1]
            }
            rings-cell {
                set path [file join [file dirname $layout] [lindex $line 1].mag]
                if {[file exists $path] && [catch {mag_check $path} message]} {
                    return [list 0 [list "$label garbled layout $path ($message)"]]
                }
            }
        }
    }
    if {!$done || $gds eq {} || $ext eq {}} {
        return [list 0 [list "$label no result line from magic (see $folder)"]]
    }
    if {[catch {run_geometry $gds $folder} geometry]} {
        return [list 0 [list "$label $geometry"]]
    }
    if {[catch {read_ext $ext} units]} {
        return [list 0 [list "$label cannot read the extraction ($units)"]]
    }

    set pass 1
    set lines {}
    set exempt {}
    foreach line $geometry {
        if {[catch {llength $line}]} {
            return [list 0 [list "$label unparsed line from the geometry step: $line"]]
        }
        switch -- [lindex $line 0] {
            rings-cell {
                lassign $line - name primitive verdict text
                lappend lines "$label cell $name ($primitive) $text"
            }
            rings-mos {
                lassign $line - type box owners verdict text
                set where [expr {$owners eq {} ? "" : " in $owners"}]
                lappend lines "$label $type gates at \{[format_box $box]\}$where $text"
            }
            rings-exempt {
                lappend exempt [lindex $line 1]
                continue
            }
            rings-array {
                lassign $line - name box
                set inside [llength [lmap unit $units {expr {[inside_any $unit [list $box]] ? 1 : [continue]}}]]
                if {$inside < 2} {
                    lappend lines "$label cell $name (cap_array) holds $inside extracted cap_cmim units, too few to judge"
                    set pass 0
                }
                continue
            }
            default {
                return [list 0 [list "$label unparsed line from the geometry step: $line"]]
            }
        }
        if {$verdict ne "ok"} {
            set pass 0
        }
    }

    # cap units outside the bits and bypasses, in arrays of one size side by side
    set loose {}
    foreach unit $units {
        if {![inside_any $unit $exempt]} {
            lappend loose $unit
        }
    }
    foreach array [cap_arrays $loose] {
        lassign [lindex $array 0] x y
        set head [format "%s cap array of %d units at {%g %g}" $label [llength $array] $x $y]
        if {[llength $array] < 2} {
            continue
        }
        if {[catch {judge_caps $array} verdict]} {
            lappend lines "$head cannot be judged ($verdict)"
            set pass 0
            continue
        }
        lassign $verdict ok text
        lappend lines "$head $text"
        if {!$ok} {
            set pass 0
        }
    }
    if {![llength $lines]} {
        lappend lines "$label no matched structure found"
    }
    return [list $pass $lines]
}

proc rings::format_box {box} {
    return [join [lmap value $box {format %g $value}]]
}

# a unit whose centre lies in one of the boxes
proc rings::inside_any {unit boxes} {
    lassign $unit x y w l
    set cx [expr {$x + $w / 2.0}]
    set cy [expr {$y + $l / 2.0}]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$cx >= $x1 && $cx <= $x2 && $cy >= $y1 && $cy <= $y2} {
            return 1
        }
    }
    return 0
}

# Units of one size whose plates stand no more than cap_gap apart, grouped.
proc rings::cap_arrays {units} {
    variable cap_gap
    set count [llength $units]
    set group [lsearch -all $units *]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $units $i] xi yi wi li
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $units $j] xj yj wj lj
            if {abs($wi - $wj) > 1e-6 || abs($li - $lj) > 1e-6} continue
            set across [expr {max($xj - $xi - $wi, $xi - $xj - $wj)}]
            set along [expr {max($yj - $yi - $li, $yi - $yj - $lj)}]
            if {$across > $cap_gap || $along > $cap_gap} continue
            set from [lindex $group $j]
            set to [lindex $group $i]
            set group [lmap value $group {expr {$value == $from ? $to : $value}}]
        }
    }
    set arrays {}
    foreach unit $units index $group {
        dict lappend arrays $index $unit
    }
    return [dict values $arrays]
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
