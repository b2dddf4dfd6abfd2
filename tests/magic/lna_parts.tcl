# Draws every part of lna/lna_parts.tcl alone, and prints its DRC count and
# the devices of its flat extraction, one line each:
#   part NAME drc COUNT
#   device NAME {MODEL TERMINALS... W L}
# A net without a label is written mid. tests/lna_parts.test compares them
# with lna/lna.spice.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]
source [file join $root lna lna_parts.tcl]

proc micro {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        error "size \"$value\" is not in um"
    }
    return [format %.4g $number]
}

foreach {name instances call} $lna_parts {
    load $name -silent
    set command [list primitives::[lindex $call 0] x$name {*}[lrange $call 1 end]]
    if {[catch $command message]} {
        puts "part $name error [list $message]"
        continue
    }
    puts "part $name drc [drc_errors]"
    foreach line [split [flat_netlist $name] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]]} continue
        set at [lsearch -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)$}]
        if {$at < 2} {
            puts "device $name [list unread $line]"
            continue
        }
        set terminals [lmap net [lrange $words 1 $at-1] {expr {[regexp {^[A-Z][A-Z0-9]*$} $net] ? $net : "mid"}}]
        set w ""
        set l ""
        foreach word [lrange $words $at+1 end] {
            regexp {^w=(.*)$} $word -> w
            regexp {^l=(.*)$} $word -> l
        }
        puts "device $name [list [list [lindex $words $at] {*}$terminals [micro $w] [micro $l]]]"
    }
}
puts "parts done"
quit -noprompt
