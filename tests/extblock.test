package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set step [file join $root flow extblock.py]
set maker [file join $root tests cases extblock_cases.py]
set scratch [file join $root build tests extblock]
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

proc blocks {name} {
    lindex [python $::maker show [case $name]] 1
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# test layouts written fresh for every run
set made [python $maker write $scratch]

test extblock-0.1 {the test layouts are written} -body {
    set made
} -result {0 {}}

# rppd bodies
test extblock-1.1 {one rppd gets EXTBlock 0.18 um around its whole poly strip} -body {
    list [python $step [case one]] [blocks one]
} -result [list [list 0 "extblock [case one]: EXTBlock added over 1 rppd bodies"] "one: 1 blocks\n-0.680 -2.610 0.680 2.610"]

test extblock-1.2 {blocks 0.30 um apart are merged, as the kit's space rule needs} -body {
    python $step [case pair_close]
    blocks pair_close
} -result "pair_close: 1 blocks\n-0.680 -2.610 2.340 2.610"

test extblock-1.3 {blocks 0.32 um apart stay apart} -body {
    python $step [case pair_apart]
    blocks pair_apart
} -result "pair_apart: 2 blocks\n-0.680 -2.610 0.680 2.610\n1.000 -2.610 2.360 2.610"

test extblock-1.4 {an rppd in a child cell is covered from the top cell} -body {
    python $step [case nested]
    blocks nested
} -result "parent: 1 blocks\n9.320 -2.610 10.680 2.610"

# layouts left as they are
test extblock-2.1 {a layout with metal and an n-doped poly resistor but no rppd is not rewritten} -body {
    set before [bytes [case plain]]
    list [python $step [case plain]] [expr {[bytes [case plain]] eq $before}] [blocks plain]
} -result [list [list 0 "extblock [case plain]: 0 rppd bodies, nothing added"] 1 "plain: 0 blocks"]

test extblock-2.2 {an rppd that has its EXTBlock already is not rewritten} -body {
    set before [bytes [case covered]]
    list [python $step [case covered]] [expr {[bytes [case covered]] eq $before}]
} -result [list [list 0 "extblock [case covered]: 1 rppd bodies, nothing added"] 1]

test extblock-2.3 {a second run adds nothing} -body {
    set before [bytes [case one]]
    list [lindex [python $step [case one]] 0] [expr {[bytes [case one]] eq $before}]
} -result {0 1}

# bad inputs
test extblock-3.1 {a missing layout fails} -body {
    python $step [file join $scratch no_such.gds]
} -result [list 1 "extblock: [file join $scratch no_such.gds] is missing"]

test extblock-3.2 {a garbled layout fails} -body {
    python $step [case garbled]
} -match glob -result [list 1 "extblock: cannot read [case garbled]: *"]

test extblock-3.3 {a layout without a cell fails} -body {
    python $step [case empty]
} -result [list 1 "extblock: [case empty] holds no cell"]

test extblock-3.4 {no layout named is a usage error} -body {
    lindex [python $step] 0
} -result 2

test extblock-3.5 {a bad layout among good ones still fails the run} -body {
    lindex [python $step [case one] [case garbled]] 0
} -result 1

# the built test cell
test extblock-4.1 {every rppd of the built res_array_test has EXTBlock 0.18 um around its strip} -body {
    python $maker uncovered [file join $root build gds res_array_test.gds]
} -result {0 {18 bodies, 0 short of EXTBlock}}

test extblock-4.2 {the same check finds a strip that has no EXTBlock} -setup {
    file mkdir [file join $scratch bare]
    python $maker write [file join $scratch bare]
} -body {
    python $maker uncovered [file join $scratch bare one.gds]
} -result {0 {1 bodies, 1 short of EXTBlock}}

::tcltest::cleanupTests
