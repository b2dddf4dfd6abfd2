package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests spiral_bench]
file delete -force $folder
file mkdir $folder
source [file join $root flow extract.tcl]

# the extracted netlist, written here so the suite does not lean on make extract
set built [catch {extract::cell spiral_test [dict create -mag [file join $root build mag] \
    -schematics [file join $root cells] -to $folder -model [file join $root analysis spiral.tcl] -tech "" -resistors "" \
    -freq 2.3e9]} summary]
set netlist [file join $folder spiral_test.spice]

# The bench on the extracted netlist at one temperature, in its own folder
# with the kit's start-up file and one thread.
proc bench {temperature} {
    global root folder netlist
    set run [file join $folder t$temperature]
    file mkdir $run
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $kit .spiceinit] [file join $run .spiceinit]
    set channel [open [file join $run .spiceinit] a]
    puts $channel "\nset num_threads=1"
    close $channel

    set channel [open [file join $root cells benches spiral.sp]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set deck [list [lindex $lines 0] ".temp $temperature" ".param vdd=1.2" \
        ".include [file join $root models inductor2.lib]" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {![string match -nocase .include* $line]} {
            lappend deck $line
        }
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set here [pwd]
    cd $run
    set ::env(SPICE_USERINIT_DIR) $run
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {$failed && ![dict size $figures]} {
        error "ngspice failed: [string range $output end-300 end]"
    }
    return $figures
}

# the one-port of the extracted netlist by hand: complex numbers as {re im}
proc plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc inverse {a} {
    lassign $a re im
    set size [expr {$re ** 2 + $im ** 2}]
    list [expr {$re / $size}] [expr {-$im / $size}]
}
proc by_hand {temperature l_nh} {
    set channel [open $::netlist]
    set text [read $channel]
    close $channel
    regexp -line {^RXL1 \S+ \S+ (\S+) tc1=(\S+)$} $text -> series tc
    regexp -line {^CXL1a1 \S+ \S+ (\S+)$} $text -> oxide
    regexp -line {^RXL1a1 \S+ \S+ (\S+)$} $text -> substrate
    regexp -line {^CXL1a1s \S+ \S+ (\S+)$} $text -> bulk
    set omega [expr {2 * acos(-1) * 2.3e9}]
    set series [expr {$series * (1 + $tc * ($temperature - 27))}]

    # LB is at ac ground, so only the branch at LA loads the port
    set branch [plus [list 0.0 [expr {-1.0 / ($omega * $oxide)}]] [inverse [list [expr {1.0 / $substrate}] [expr {$omega * $bulk}]]]]
    set port [inverse [plus [inverse [list $series [expr {$omega * $l_nh * 1e-9}]]] [inverse $branch]]]
    lassign $port re im
    list [expr {$im / $re}] [expr {$im / $omega * 1e9}]
}

proc model {name} {
    set output [exec [info nameofexecutable] [file join $::root analysis spiral.tcl] -turns 3 -width 15 -spacing 2.1 -inner 216]
    regexp -line "^$name = (\\S+)\$" $output -> value
    return $value
}

test spiral_bench-1.1 {the extracted netlist is written} -body {
    set built
} -result 0

test spiral_bench-1.2 {the bench prints q, l_nh and r_ohm} -body {
    lsort [dict keys [bench 27]]
} -result {l_nh q r_ohm}

test spiral_bench-2.1 {l_nh at 27 C is within 8 % of the modified Wheeler inductance} -body {
    set ratio [expr {[dict get [bench 27] l_nh] / [model l_wheeler_nh]}]
    list [expr {$ratio > 0.92}] [expr {$ratio < 1.08}]
} -result {1 1}

test spiral_bench-2.2 {q at 27 C is within 1 % of the one-port worked by hand from the netlist} -body {
    lassign [by_hand 27 [model l_nh]] q l_nh
    set found [bench 27]
    list [expr {abs([dict get $found q] / $q - 1) < 0.01}] [expr {abs([dict get $found l_nh] / $l_nh - 1) < 0.01}]
} -result {1 1}

test spiral_bench-2.3 {q at 85 C follows the series R raised by TC1, within 1 % of the hand figure} -body {
    lassign [by_hand 85 [model l_nh]] q
    expr {abs([dict get [bench 85] q] / $q - 1) < 0.01}
} -result 1

test spiral_bench-2.4 {q falls from 27 C to 85 C} -body {
    expr {[dict get [bench 85] q] < [dict get [bench 27] q]}
} -result 1

cleanupTests
