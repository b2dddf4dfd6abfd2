set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require primitives

set cell $env(CELL)
if {![info exists env(SOURCE)]} {
    puts "layout $cell: failed: SOURCE is not set"
    quit -noprompt
}
set script [file join $root $env(SOURCE) $cell.tcl]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]
load $cell -silent
box 0 0 0 0

if {[catch {source $script} message]} {
    puts "layout $cell: failed: $message"
    quit -noprompt
}

load $cell -silent
select top cell
writeall force
gds write [file join $root build gds $cell.gds]
puts "layout $cell: written"
quit -noprompt
