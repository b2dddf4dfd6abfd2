package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks sim.tcl]
source [file join $root analysis pelgrom.tcl]
set bench [file join $root cells benches steering.sp]
set scratch [file join $root build tests steering]
set samples 30
set parallel 3
file mkdir $scratch

# one process per sample, at most three at once
proc start_sample {seed} {
    set command [list [info nameofexecutable] [file join $::root checks sim.tcl] $::bench -seed $seed \
        -dir [file join $::scratch seed$seed] 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set ::output($seed) ""
    fileevent $channel readable [list read_sample $channel $seed]
}

proc read_sample {channel seed} {
    append ::output($seed) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ::status($seed) [catch {close $channel}]
    if {[llength $::waiting]} {
        start_sample [lindex $::waiting 0]
        set ::waiting [lrange $::waiting 1 end]
    }
    incr ::finished
}

proc run_samples {count limit} {
    set ::waiting {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend ::waiting $seed
    }
    set ::finished 0
    foreach seed [lrange $::waiting 0 [expr {$limit - 1}]] {
        start_sample $seed
    }
    set ::waiting [lrange $::waiting $limit end]
    while {$::finished < $count} {
        vwait ::finished
    }
    set errors {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        if {$::status($seed) || ![regexp -line {^load_share_fixed_error_pct = (\S+)$} $::output($seed) -> value]} {
            error "sample $seed failed: [string trim $::output($seed)]"
        }
        lappend errors $value
    }
    return $errors
}

proc nominal {corner} {
    sim::run $::bench -corner $corner -dir [file join $::scratch $corner]
}

# a copy of the bench with its include made absolute and one substitution applied
proc bench_copy {name pattern replacement} {
    set channel [open $::bench]
    set text [read $channel]
    close $channel
    regsub -line {^\.include\s+\S*steering_array_test\.spice\s*$} $text \
        ".include [file join $::root cells steering_array_test.spice]" text
    if {![regsub -line $pattern $text $replacement text]} {
        error "the bench has no line matching $pattern"
    }
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# nominal share errors on the schematic
set typical [nominal tt]

foreach {number corner} {1 tt 2 ss_hot 3 ff_cold} {
    test steering-1.$number "$corner load share errors without mismatch are within 0.01 % of zero" -body {
        set figures [nominal $corner]
        list [expr {abs([dict get $figures load_share_all_error_pct]) < 0.01}] \
            [expr {abs([dict get $figures load_share_fixed_error_pct]) < 0.01}]
    } -result {1 1}
}

# the bench's own reading against a wrong drawn share
test steering-2.1 {read against a drawn share of 3 units in 6 the fixed group is 33.3 % low} -body {
    set wrong [sim::run [bench_copy steering_fixed3 {^\.param fixed=2$} {.param fixed=3}] -corner tt \
        -dir [file join $scratch fixed3]]
    expr {abs([dict get $wrong load_share_fixed_error_pct] + 100.0 / 3) < 0.01}
} -result 1

# Mismatch samples against the hand estimate. The share of 2 units in 6 moves by (1 - 2/6) times the
# error of 2 units against 4. Over 30 samples a correct estimate passes about 99 times in 100, and a true
# sigma twice the estimate passes about 3 times in 1000.
test steering-3.1 "the sample sigma of $samples seeds agrees with the Pelgrom sigma within a factor 1.4" -body {
    set errors [run_samples $samples $parallel]
    set simulated [pelgrom::sample_sigma $errors]
    set values [pelgrom::device [pelgrom::parameters] sg13_lv_nmos]
    set id_gm [expr {[dict get $typical id_gm_mv] * 1e-3}]
    set estimate [expr {100 * (1 - 2.0 / 6) * [pelgrom::mirror_sigma $values 4 0.13 $id_gm 2 4]}]
    puts [format "steering array at tt: sample sigma %.4g %% over %d seeds, Pelgrom sigma %.4g %%, id/gm %.4g mV" \
        $simulated $samples $estimate [dict get $typical id_gm_mv]]
    pelgrom::agrees $simulated $estimate
} -result 1

::tcltest::cleanupTests
