# Each case must stop with an error naming its parameter and leave the cell empty.
proc run_bad_cases {cases} {
    load parameters -silent
    foreach {name parameter command} $cases {
        set before [cellname list allcells]
        if {![catch $command message]} {
            puts "case $name: fail: no error"
            continue
        }
        select top cell
        lassign [select bbox] x1 y1 x2 y2
        select clear

        # an empty cell reports a box of one grid step
        set empty [expr {$x2 - $x1 <= 0.005 && $y2 - $y1 <= 0.005}]
        # the parameter as a whole word, so that a one-letter name is not found inside a Tcl error
        set word [regsub -all {[][\\.*+?(){}^$|]} $parameter {\\&}]
        if {[string match "invalid command name*" $message] || ![regexp "(^|\[^A-Za-z0-9_\])${word}(\[^A-Za-z0-9_\]|\$)" $message]} {
            puts "case $name: fail: message does not name $parameter: $message"
        } elseif {[cellname list allcells] ne $before || !$empty} {
            puts "case $name: fail: something was drawn"
        } else {
            puts "case $name: ok: $message"
        }
    }
}

# Magic's full DRC count of the cell being edited
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    select clear
    return $errors
}

# text of the flat extraction of the cell being edited, written as CELL.spice
proc flat_netlist {cell} {
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $cell.spice
    set channel [open $cell.spice]
    set text [read $channel]
    close $channel
    return $text
}

# Devices of the flat extraction of a cell as sorted {model terminal nets}
# entries, with every net that carries no label named mid.
proc devices {cell} {
    set text [flat_netlist $cell]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]]} continue
        set model [lsearch -inline -regexp $words {^(sg13_lv_[np]mos|cap_cmim)$}]
        set count [expr {$model eq "cap_cmim" ? 2 : 4}]
        set nets [lmap net [lrange $words 1 $count] {expr {[regexp {^[A-Z][A-Z0-9]*$} $net] ? $net : "mid"}}]
        # drain and source are interchangeable
        if {$count == 4 && [string compare [lindex $nets 0] [lindex $nets 2]] > 0} {
            set nets [list [lindex $nets 2] [lindex $nets 1] [lindex $nets 0] [lindex $nets 3]]
        }
        lappend found [list $model {*}$nets]
    }
    return [lsort $found]
}

proc tally {entries} {
    set counts {}
    foreach entry $entries {
        dict incr counts $entry
    }
    return [lsort -stride 2 [dict get $counts]]
}

# Each drawn case: its command, its pins and its devices as {entry count ...}, judged by
# Magic's own rules and by the flat extraction of the cell named after the case.
proc run_drawn_cases {cases} {
    foreach {name command pins expected} $cases {
        load $name -silent
        if {[catch $command result]} {
            puts "case $name: fail: $result"
            continue
        }
        set errors [drc_errors]
        set found [tally [devices $name]]
        set labelled [lsort [dict keys [dict get $result pins]]]
        if {![string is integer -strict $errors] || $errors != 0} {
            puts "case $name: fail: $errors drc errors"
        } elseif {$labelled ne $pins} {
            puts "case $name: fail: pins $labelled"
        } elseif {$found ne [lsort -stride 2 $expected]} {
            puts "case $name: fail: devices $found"
        } else {
            puts "case $name: ok"
        }
    }
}
