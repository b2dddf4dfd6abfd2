package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lna analysis noise_budget.tcl]
set cases [file join $root tests cases noise_budget]

proc log {name} {
    common::read_text [file join $::cases $name] "case"
}

proc rounded {shares} {
    dict map {group share} $shares {format %.4f $share}
}

# sources from the log
test noise_budget-1.1 {a source's parts are left out and its total kept} -body {
    lsort [dict keys [noise_budget::sources [log two_sources.txt]]]
} -result {n.xdut.xcore.xm1.nsg13_lv_nmos n.xdut.xcore.xr1.nr1 rsource}

test noise_budget-1.2 {sources that do not add up to the printed total fail} -body {
    noise_budget::sources [log sum_off.txt]
} -returnCodes error -match glob -result {the sources add up to 1.3e-08 V/rtHz, not the printed 1.4*}

test noise_budget-1.3 {a log without onoise_spectrum fails} -body {
    noise_budget::sources [log no_spectrum.txt]
} -returnCodes error -result {the log holds no onoise_spectrum}

# shares
test noise_budget-2.1 {each share is its power over the source's at 290 K} -body {
    set shares [noise_budget::budget [noise_budget::sources [log two_sources.txt]] 290]
    list [format %.4f [dict get $shares m1]] [format %.4f [dict get $shares load1]]
} -result {0.0625 0.1111}

test noise_budget-2.2 {at 358.15 K the source's own noise is scaled down to 290 K} -body {
    set shares [noise_budget::budget [noise_budget::sources [log two_sources.txt]] 358.15]
    format %.4f [dict get $shares m1]
} -result 0.0772

test noise_budget-2.3 {two sources land in their own groups in either order} -body {
    set forward [noise_budget::budget {n.xdut.xcore.xm1.nsg13_lv_nmos 1.0 n.xdut.xcore.xr1.nr1 2.0 rsource 10.0} 290]
    set backward [noise_budget::budget {n.xdut.xcore.xr1.nr1 1.0 n.xdut.xcore.xm1.nsg13_lv_nmos 2.0 rsource 10.0} 290]
    list [dict get $forward m1] [dict get $forward load1] [dict get $backward m1] [dict get $backward load1]
} -result {0.01 0.04 0.04 0.01}

test noise_budget-2.4 {a source in no group is counted as other, not dropped} -body {
    dict get [noise_budget::budget {n.xdut.xcore.xnew.nsg13_lv_nmos 3.0 rsource 10.0} 290] other
} -result 0.09

test noise_budget-2.5 {a log without the source resistor fails} -body {
    noise_budget::budget [noise_budget::sources [log no_source.txt]] 290
} -returnCodes error -result {no noise of the source resistor rsource}

# the deck
test noise_budget-4.1 {the deck runs the bench at the band asked for, with the sources printed} -body {
    set text [noise_budget::deck [file join $root lna benches noise.sp] 1]
    list [regexp -line {^\.param band=1 } $text] [regexp {print all\n\.endc} $text] \
        [regexp {noise v\(rfout\) vsource lin 1 \$&centre \$&centre 1} $text]
} -result {1 1 1}

test noise_budget-4.2 {a band past 7 fails} -body {
    noise_budget::deck [file join $root lna benches noise.sp] 8
} -returnCodes error -result {band must be a whole number from 0 to 7, not '8'}

# the bench and the sum of the budget at tt
test noise_budget-3.1 {the budget of the real LNA adds up to the noise bench's own figure} -body {
    set status [catch {exec [info nameofexecutable] [file join $root lna analysis noise_budget.tcl] -corner tt} output]
    if {$status} {
        error $output
    }
    regexp {nf_db = (\S+)} $output -> budget
    regexp {nf_noise_db = (\S+)} $output -> bench
    expr {abs($budget - $bench) < 0.005}
} -result 1

cleanupTests
