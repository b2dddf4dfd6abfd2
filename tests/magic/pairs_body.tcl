set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require primitives
source [file join $root tests magic cases.tcl]

# the nets of every active finger, from a flat extraction of the cell being edited
proc finger_nets {cell} {
    flatten ${cell}_flat
    load ${cell}_flat -silent
    extract all
    ext2spice lvs
    ext2spice
    set channel [open ${cell}_flat.spice]
    set lines [split [read $channel] \n]
    close $channel
    load $cell -silent
    return [lmap line $lines {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos} $line -> drain gate source body]} continue
        list $drain $gate $source $body
    }]
}

# a pair with its source on the body: drawn clean, one pin for the joined net, every finger's body on the source
proc tied_case {name command} {
    load $name -silent
    if {[catch $command pair]} {
        puts "case $name: fail: $pair"
        return
    }
    lassign [dict get [lrange $command 2 end] -nets] drain_a drain_b gate_a gate_b source
    set errors [drc_errors]
    set pins [lsort [dict keys [dict get $pair pins]]]
    if {![string is integer -strict $errors] || $errors != 0} {
        puts "case $name: fail: $errors drc errors"
        return
    }
    if {$pins ne [lsort [list $drain_a $drain_b $gate_a $gate_b $source]]} {
        puts "case $name: fail: pins $pins"
        return
    }

    set fingers [finger_nets $name]
    set counted 0
    foreach finger $fingers {
        lassign $finger drain gate channel_source body
        set ends [lsort [list $drain $channel_source]]
        if {$gate eq $gate_a} {
            set expected [lsort [list $drain_a $source]]
        } elseif {$gate eq $gate_b} {
            set expected [lsort [list $drain_b $source]]
        } else {
            set expected [list $source $source]
        }
        if {$ends ne $expected || $body ne $source} {
            puts "case $name: fail: finger $finger, expected ends $expected and body $source"
            return
        }
        incr counted
    }
    if {!$counted} {
        puts "case $name: fail: no finger extracted"
        return
    }
    puts "case $name: ok: $counted fingers on body $source"
}

# case table
set channel [open [file join $root tests cases pairs_body nets.txt]]
set table [read $channel]
close $channel
set refused {}
set tied {}
foreach line [split $table \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
    lassign $line name verdict command
    if {$verdict eq "refused"} {
        lappend refused $name nets $command
    } else {
        lappend tied $name $command
    }
}

run_bad_cases $refused
foreach {name command} $tied {
    tied_case $name $command
}
puts "cases done"
quit -noprompt
