set options {-tests tests -pending signoff/pending -cells cells -blocks lna -layouts build/mag -rings 1}
set usage "usage: tclsh tests/all.tcl ?-tests DIR? ?-pending FILE? ?-cells DIR? ?-blocks DIRS? ?-layouts DIR? ?-rings 0|1?"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "unknown option $key\n$usage"
        exit 2
    }
    dict set options $key $value
}
if {[dict get $options -rings] ni {0 1}} {
    puts stderr "-rings takes 0 or 1, not [dict get $options -rings]"
    exit 2
}

# results maps SUITE:TEST to an empty string on a pass and to the cause on a failure
set results {}
set logs {}
set broken {}

proc record {key cause} {
    global results
    if {![dict exists $results $key] || [dict get $results $key] eq ""} {
        dict set results $key $cause
    }
}

proc run {args} {
    set chan [open |[list [info nameofexecutable] {*}$args << {} 2>@1] r]
    set out [read $chan]
    if {![catch {close $chan} message details]} {
        return [list 0 $out]
    }
    set status [dict get $details -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS"} {
        return [list "exit [lindex $status 2]" $out]
    }
    return [list [string trim "$message [lrange $status 2 end]"] $out]
}

# suites
set suites [lsort [glob -nocomplain -directory [dict get $options -tests] *.test]]
if {![llength $suites]} {
    lappend broken "no suite in [dict get $options -tests]"
}
foreach path $suites {
    set suite [file rootname [file tail $path]]
    lassign [run $path -verbose {pass fail skip}] code out
    dict set logs $suite $out
    set seen {pass 0 fail 0 skip 0}
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            record $suite:$test ""
            dict incr seen pass
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            record $suite:$test failed
            dict incr seen fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test why]} {
            record $suite:$test "skipped, $why"
            dict incr seen skip
        }
    }

    set summary [regexp -all -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $out]
    if {$code ne "0"} {
        record $suite:suite $code
    } elseif {[llength $summary] != 5} {
        record $suite:suite "[expr {[llength $summary] / 5}] summary lines instead of one"
    } else {
        lassign $summary -> total pass skip fail
        if {$total == 0} {
            record $suite:suite "ran no test"
        } elseif {$total != $pass + $skip + $fail || $pass != [dict get $seen pass]
                  || $fail != [dict get $seen fail] || $skip != [dict get $seen skip]} {
            record $suite:suite "summary of $pass passed $fail failed $skip skipped disagrees with the names seen"
        }
    }
}

# ring checks
if {[dict get $options -rings]} {
    set cells [lsort [glob -nocomplain -directory [dict get $options -cells] *_test.tcl]]
    if {![llength $cells]} {
        record rings:suite "no cell script in [dict get $options -cells]"
    }
    # the blocks' layout scripts, all but their lists of parts
    foreach folder [dict get $options -blocks] {
        foreach script [lsort [glob -nocomplain -directory $folder *.tcl]] {
            if {![string match *_parts.tcl $script]} {
                lappend cells $script
            }
        }
    }
    foreach script $cells {
        set cell [file rootname [file tail $script]]
        set layout [file join [dict get $options -layouts] $cell.mag]
        if {![file isfile $layout]} {
            record rings:rings-built-$cell "no layout $layout"
            continue
        }
        lassign [run checks/rings.tcl $layout] code out
        dict set logs rings:rings-built-$cell $out
        record rings:rings-built-$cell [expr {$code eq "0" ? "" : "ring check $code"}]
    }
}

# pending misses
set misses {}
set pending [dict get $options -pending]
if {[catch {open $pending} chan]} {
    lappend broken "pending file unreadable: $pending"
} else {
    set number 0
    foreach line [split [read $chan] \n] {
        incr number
        if {![regexp {^\s*miss:(\S*)(.*)$} $line -> row reason] || $row eq "*"} {
            continue
        }
        set reason [string trim $reason]
        set parts [split $row :]
        if {[llength $parts] != 2 || "" in $parts || [regexp {[][*?]} $row] || $reason eq ""
            || [dict exists $misses $row]} {
            lappend broken "garbled pending row $number in $pending: $line"
            continue
        }
        dict set misses $row $reason
    }
    close $chan
}

# report
set passed 0
set failures {}
set listed {}
set shown {}
dict for {key cause} $results {
    if {$cause eq ""} {
        incr passed
        if {[dict exists $misses $key]} {
            lappend failures "listed miss now passes, drop its row: miss:$key"
        }
    } elseif {[dict exists $misses $key]} {
        lappend listed "listed miss: $key  [dict get $misses $key]"
    } else {
        lappend failures [string trimright "failed: $key  [expr {$cause eq "failed" ? "" : $cause}]"]
        set source [expr {[dict exists $logs $key] ? $key : [lindex [split $key :] 0]}]
        if {[dict exists $logs $source] && $source ni $shown} {
            lappend shown $source

            # indent the log so a runner started inside a suite cannot leak result lines upward
            puts "output of $source:"
            foreach line [split [string trimright [dict get $logs $source]] \n] {
                puts [string trimright "    $line"]
            }
        }
    }
}
dict for {key reason} $misses {
    if {![dict exists $results $key]} {
        lappend failures "listed miss was not run, drop its row: miss:$key"
    }
}

set failures [concat $broken $failures]
foreach line $failures {
    puts $line
}
if {[llength $listed]} {
    puts ""
    puts [join $listed \n]
}
puts "[llength $listed] listed misses"
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $failures] == 0 && $passed > 0 ? 0 : 1}]
