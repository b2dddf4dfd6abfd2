package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks sim.tcl]
source [file join $root analysis pelgrom.tcl]
set bench [file join $root cells benches mirror_simple.sp]
set scratch [file join $root build tests mirror_simple]
set samples 30
set parallel 3
set devices {xr xo1 xo2 xo3 xo4}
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
        if {$::status($seed) || ![regexp -line {^ratio_error_pct = (\S+)$} $::output($seed) -> value]} {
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
    regsub -line {^\.include\s+\S*mirror_simple_test\.spice\s*$} $text \
        ".include [file join $::root cells mirror_simple_test.spice]" text
    if {![regsub -line $pattern $text $replacement text]} {
        error "the bench has no line matching $pattern"
    }
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# nominal ratio error
set typical [nominal tt]

foreach {number corner} {1 tt 2 ss_hot 3 ff_cold} {
    test mirror_simple-1.$number "$corner ratio error without mismatch is within 0.05 % of zero" -body {
        expr {abs([dict get [nominal $corner] ratio_error_pct]) < 0.05}
    } -result 1
}

# saturation of every device in the cell, the kit's pmos reports vds and vdss as magnitudes
set margin {let margin_%1$s_mv = 1e3*(@n.xdut.%1$s.nsg13_lv_pmos[vds]-@n.xdut.%1$s.nsg13_lv_pmos[vdss])}
set probes [list op {*}[lmap device $devices {format $margin $device}] \
    "print [join [lmap device $devices {string cat margin_ $device _mv}]]" \
    {let cell_id_gm_mv = 1e3*@n.xdut.xr.nsg13_lv_pmos[ids]/@n.xdut.xr.nsg13_lv_pmos[gm]} \
    {print cell_id_gm_mv}]
set probed [bench_copy mirror_simple_probed {^op$} [join $probes \n]]

foreach {number corner} {1 tt 2 ss_hot 3 ff_cold} {
    test mirror_simple-2.$number "every device is saturated by 100 mV or more at $corner" -body {
        set figures [sim::run $probed -corner $corner -dir [file join $scratch probed_$corner]]
        set margins [lmap device $devices {dict get $figures margin_${device}_mv}]
        expr {[tcl::mathfunc::min {*}$margins] >= 100}
    } -result 1
}

# the bench's own figures against a second reading
test mirror_simple-3.1 {the unit replica's id/gm is within 5 % of the reference device's ids/gm at tt} -body {
    set figures [sim::run $probed -corner tt -dir [file join $scratch probed_tt]]
    set ratio [expr {[dict get $figures id_gm_mv] / [dict get $figures cell_id_gm_mv]}]
    expr {$ratio > 0.95 && $ratio < 1.05}
} -result 1

test mirror_simple-3.2 {read against a drawn ratio of 2 the output is 100 % high, against 8 it is 50 % low} -body {
    set high [sim::run [bench_copy mirror_simple_ratio2 {^\.param ratio=4$} {.param ratio=2}] -corner tt \
        -dir [file join $scratch ratio2]]
    set low [sim::run [bench_copy mirror_simple_ratio8 {^\.param ratio=4$} {.param ratio=8}] -corner tt \
        -dir [file join $scratch ratio8]]
    list [expr {abs([dict get $high ratio_error_pct] - 100) < 0.2}] [expr {abs([dict get $low ratio_error_pct] + 50) < 0.1}]
} -result {1 1}

# Mismatch samples against the hand estimate. Over 30 normal samples the sample sigma leaves 1/1.4
# to 1.4 of the true one about once in a hundred draws, and a true sigma twice the estimate stays
# inside about three times in a thousand.
test mirror_simple-4.1 "the sample sigma of $samples seeds agrees with the Pelgrom sigma within a factor 1.4" -body {
    set errors [run_samples $samples $parallel]
    set simulated [pelgrom::sample_sigma $errors]
    set values [pelgrom::device [pelgrom::parameters] sg13_lv_pmos]
    set id_gm [expr {[dict get $typical id_gm_mv] * 1e-3}]
    set estimate [expr {100 * [pelgrom::mirror_sigma $values 8 4 $id_gm 1 4]}]
    puts [format "simple mirror at tt: sample sigma %.4g %% over %d seeds, Pelgrom sigma %.4g %%, id/gm %.4g mV" \
        $simulated $samples $estimate [dict get $typical id_gm_mv]]
    pelgrom::agrees $simulated $estimate
} -result 1

::tcltest::cleanupTests
