package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set step [file join $root flow inductor.py]
set maker [file join $root tests cases spiral_cases.py]
set scratch [file join $root build tests inductor]
file delete -force $scratch
file mkdir $scratch

proc python {args} {
    set status [catch {exec $::python {*}$args 2>@1} output]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    return [list $code $output]
}

proc case {name} {
    file join $::scratch $name.gds
}

proc markers {name} {
    lindex [python $::maker markers [case $name]] 1
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# test layouts written fresh for every run
set made [python $maker write $scratch]

test inductor-0.1 {the test layouts are written} -body {
    set made
} -result {0 {}}

# markers
test inductor-1.1 {a keep-out with one lead on each top metal gets pins across its edge, LA, LB and inductor2} -body {
    list [python $step [case pair]] [markers pair]
} -result [list [list 0 "inductor [case pair]: markers added to 1 inductors"] \
    "-25.000 -51.000 -15.000 -49.000\n15.000 -51.000 25.000 -49.000\nports LA LB\nnames inductor2"]

test inductor-1.2 {a second run adds nothing and leaves the file as it is} -body {
    set before [bytes [case pair]]
    list [python $step [case pair]] [expr {[bytes [case pair]] eq $before}]
} -result [list [list 0 "inductor [case pair]: 1 inductors, nothing added"] 1]

test inductor-1.3 {a keep-out in a child cell is marked in that cell} -body {
    python $step [case nested]
    markers nested
} -result "175.000 -51.000 185.000 -49.000\n215.000 -51.000 225.000 -49.000\nports LA LB\nnames inductor2"

test inductor-1.4 {a layout without a keep-out is not rewritten} -body {
    set before [bytes [case plain]]
    list [python $step [case plain]] [expr {[bytes [case plain]] eq $before}]
} -result [list [list 0 "inductor [case plain]: 0 inductors, nothing added"] 1]

# keep-outs that the deck would misread
test inductor-2.1 {poly inside the keep-out fails, since the deck cuts it out of the core} -body {
    python $step [case poly]
} -result [list 1 "inductor: poly: GatPoly (5/0) lies in the inductor keep-out at (0, 0)"]

test inductor-2.2 {two TopMetal2 leads and no TopMetal1 lead fail} -body {
    python $step [case two_upper]
} -result [list 1 "inductor: two_upper: the inductor keep-out at (0, 0) has 2 TopMetal2 and 0 TopMetal1 leads across its edge, where one of each is needed"]

test inductor-2.3 {a third lead fails} -body {
    python $step [case three_leads]
} -result [list 1 "inductor: three_leads: the inductor keep-out at (0, 0) has 1 TopMetal2 and 2 TopMetal1 leads across its edge, where one of each is needed"]

test inductor-2.4 {a missing TopMetal1 lead fails} -body {
    python $step [case no_lower]
} -result [list 1 "inductor: no_lower: the inductor keep-out at (0, 0) has 1 TopMetal2 and 0 TopMetal1 leads across its edge, where one of each is needed"]

test inductor-2.5 {some markers there already fail rather than doubling} -body {
    python $step [case partial]
} -result [list 1 "inductor: partial: the inductor keep-out at (0, 0) has some of its markers already (LA)"]

test inductor-2.6 {poly of the parent over a child's keep-out fails too} -body {
    python $step [case poly_parent]
} -result [list 1 "inductor: poly_parent: GatPoly (5/0) lies in the inductor keep-out at (200, 0)"]

# bad inputs
test inductor-3.1 {a missing layout fails} -body {
    python $step [file join $scratch no_such.gds]
} -result [list 1 "inductor: [file join $scratch no_such.gds] is missing"]

test inductor-3.2 {a garbled layout fails} -body {
    python $step [case garbled]
} -match glob -result [list 1 "inductor: cannot read [case garbled]: *"]

test inductor-3.3 {a layout without a cell fails} -body {
    python $step [case empty]
} -result [list 1 "inductor: [case empty] holds no cell"]

test inductor-3.4 {no layout named is a usage error} -body {
    lindex [python $step] 0
} -result 2

test inductor-3.5 {a bad layout among good ones still fails the run} -body {
    lindex [python $step [case plain] [case garbled]] 0
} -result 1

# The kit's LVS deck, run as signoff runs it (flat, netlist only), must find
# the built spiral as inductor2 with the schematic's sizes and nets.
proc deck {cell} {
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs sg13g2.lvs]
    set netlist [file join $::scratch $cell.cir]
    set arguments {}
    foreach {key value} [list input [file join $::root build gds $cell.gds] topcell $cell target_netlist $netlist \
                             report [file join $::scratch $cell.lvsdb] log [file join $::scratch $cell.log] \
                             run_mode flat thr 1 net_only true no_simplify true top_lvl_pins true] {
        lappend arguments -rd $key=$value
    }
    if {[catch {exec klayout -b -r $deck {*}$arguments 2>@1} output] || ![file isfile $netlist]} {
        return "deck failed: [string range $output end-300 end]"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor\s+(.*)$} $line -> a b sub sizes]} {
            lappend found [list [lsort [list $a $b]] $sub $sizes]
        }
    }
    return $found
}

test inductor-4.1 {the kit's deck reads the built spiral_test as one inductor2 of the schematic's sizes} -body {
    deck spiral_test
} -result {{{LA LB} VSS {w=15u s=2.1u d=216u nr_r=3}}}

::tcltest::cleanupTests
