package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests pairs_body]
file delete -force $folder
file mkdir $folder

# case names in table order
set names {}
set channel [open [file join $root tests cases pairs_body nets.txt]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
        lappend names [lindex $line 0]
    }
}
close $channel

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic pairs_body.tcl]
set results {}
set finished 0
if {![catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output]} {
    foreach line [split $output \n] {
        if {[regexp {^case (\S+): (ok|fail)(.*)$} $line -> name verdict rest]} {
            dict set results $name "$verdict$rest"
        }
        if {$line eq "cases done"} {
            set finished 1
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

set number 0
foreach name $names {
    incr number
    test pairs_body-1.$number $name -body {
        set said [verdict $name]
        expr {[string match ok* $said] ? "ok" : $said}
    } -result ok
}

cleanupTests
