package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lna analysis band_plan.tcl]
set cases [file join $root tests cases band_plan]
set folder [file join $root build tests band_plan]
file delete -force $folder
file mkdir $folder

# ngspice figures and the band-3 bench, run once for the suite
set design [band_plan::design]
set fixture [band_plan::fixture]
set measured [catch {band_plan::measure_all $design $folder} figures]
set benched [catch {sim::run [file join $cases gamma.sp] -corner tt -dir [file join $folder gamma]} bench]

proc figures {} {
    if {$::measured} {
        error "the figures runs failed: $::figures"
    }
    return $::figures
}

proc bench {name} {
    if {$::benched} {
        error "the gamma bench failed: $::bench"
    }
    if {![dict exists $::bench $name]} {
        error "the gamma bench printed no $name"
    }
    return [dict get $::bench $name]
}

proc placed {} {
    if {![info exists ::placed]} {
        set ::placed [band_plan::build [figures]]
    }
    return $::placed
}

proc scaled {values factors} {
    dict for {name factor} $factors {
        dict set values $name [expr {[dict get $values $name] * $factor}]
    }
    return $values
}

# |S11| by hand at the bench's Lg and code: low edge, centre and high edge of band 3 at tt
proc predicted {{part_factors {}} {fixture_factors {}}} {
    set values [band_plan::code_values [dict get $::design cex_array] typ]
    set parts [scaled [band_plan::parts [dict get [figures] tt] $values [bench cex_code]] $part_factors]
    set fixture [scaled $::fixture $fixture_factors]
    set edges [band_plan::edges]
    lmap frequency [list [lindex $edges 3] [band_plan::centre 3] [lindex $edges 4]] {
        set chip [band_plan::chip $parts $fixture $frequency]
        band_plan::gamma [band_plan::port $chip $fixture $frequency [bench lg_nh]]
    }
}

proc differences {values} {
    lmap value $values name {gamma_low gamma_centre gamma_high} {
        expr {abs($value - [bench $name])}
    }
}

proc script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root lna analysis band_plan.tcl] {*}$args 2>@1} output]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    return [list $code $output]
}

# prediction against the bench
test band_plan-1.1 {the bench prints its Lg, its code and three magnitudes} -body {
    lsort [dict keys $bench]
} -result {cex_code gamma_centre gamma_high gamma_low lg_nh}

test band_plan-1.2 {|S11| by hand is within 0.05 of the bench at both edges and the centre of band 3} -body {
    lmap difference [differences [predicted]] {expr {$difference < 0.05}}
} -result {1 1 1}

test band_plan-1.3 {twice the Cex in the hand model misses the bench by more than 0.05} -body {
    expr {[tcl::mathfunc::max {*}[differences [predicted {cex 2}]]] > 0.05}
} -result 1

test band_plan-1.4 {the hand model without its shunt branch misses the bench by more than 0.05} -body {
    expr {[tcl::mathfunc::max {*}[differences [predicted {cgd 0 cgb 0 off 0} {pad_in_f 0}]]] > 0.05}
} -result 1

# the -10 dB line
test band_plan-2.1 {-9.99 dB misses and -10.01 dB meets} -body {
    list [band_plan::met -9.99] [band_plan::met -10.01]
} -result {0 1}

# worst and best
test band_plan-3.1 {the worse edge wins in either order} -body {
    list [band_plan::worst {{{low tt} -12.5} {{high tt} -17.0}}] \
        [band_plan::worst {{{high tt} -17.0} {{low tt} -12.5}}]
} -result {{{low tt} -12.5} {{low tt} -12.5}}

test band_plan-3.2 {the worst corner wins in either order} -body {
    list [band_plan::worst {{{low tt} -16.0} {{low ss_hot} -11.2} {{low ff_cold} -13.4}}] \
        [band_plan::worst {{{low ff_cold} -13.4} {{low ss_hot} -11.2} {{low tt} -16.0}}]
} -result {{{low ss_hot} -11.2} {{low ss_hot} -11.2}}

test band_plan-3.3 {the best code wins in either order} -body {
    list [lindex [band_plan::best {{3 -12.1} {4 -18.6} {5 -14.0}}] 0] \
        [lindex [band_plan::best {{5 -14.0} {4 -18.6} {3 -12.1}}] 0]
} -result {4 4}

test band_plan-3.4 {each band's code is no worse than any other code at the chosen Lg} -body {
    set edges [band_plan::edges]
    set found {}
    foreach row [dict get [placed] rows] {
        set band [dict get $row band]
        set worst {}
        foreach code [band_plan::codes $design] {
            set values {}
            foreach corner $band_plan::corners {
                set cex [band_plan::code_values [dict get $design cex_array] [dict get [sim::corner $corner] cap]]
                set parts [band_plan::parts [dict get [figures] $corner] $cex $code]
                foreach frequency [lrange $edges $band $band+1] {
                    set chip [band_plan::chip $parts $fixture $frequency]
                    lappend values [band_plan::decibels [band_plan::gamma \
                        [band_plan::port $chip $fixture $frequency [dict get [placed] lg_nh]]]]
                }
            }
            lappend worst [tcl::mathfunc::max {*}$values]
        }
        set chosen [lindex $worst [dict get $row code]]
        lappend found [expr {$chosen <= [tcl::mathfunc::min {*}$worst] + 1e-9
                             && abs($chosen - [dict get $row worst]) < 1e-9
                             && $chosen == max([lindex [dict get $row low] 1], [lindex [dict get $row high] 1])}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test band_plan-3.5 {the load code never rises from one band to the next} -body {
    set codes [lmap row [dict get [placed] rows] {dict get $row load}]
    set found {}
    foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
        lappend found [expr {$higher <= $lower}]
    }
    set found
} -result {1 1 1 1 1 1 1}

# figures files
test band_plan-4.1 {a missing figures file fails} -body {
    band_plan::read_figures [file join $cases no_such_figures.txt] $design
} -returnCodes error -match glob -result {figures file * is missing}

test band_plan-4.2 {a figure with a unit after it fails} -body {
    band_plan::read_figures [file join $cases figures_garbled.txt] $design
} -returnCodes error -match glob -result {*figures_garbled.txt:5: cannot read 'cgd_ff = 85.2627 fF'}

test band_plan-4.3 {a file without cgd_ff at ss_hot fails} -body {
    band_plan::read_figures [file join $cases figures_partial.txt] $design
} -returnCodes error -match glob -result {*figures_partial.txt: ss_hot has no cgd_ff}

test band_plan-4.4 {the command line fails on a missing figures file} -body {
    script -figures [file join $cases no_such_figures.txt] -study 0
} -match glob -result {1 {figures file * is missing}}

test band_plan-4.5 {figures read back as they were written} -body {
    set path [file join $folder figures.txt]
    band_plan::write_file $path [band_plan::format_figures [figures] "figures of the suite's own runs"]
    expr {[band_plan::read_figures $path $design] eq [figures]}
} -result 1

test band_plan-4.9 {extra tank capacitance at D2 moves each band's load code down, never up} -body {
    set plain [lmap row [dict get [band_plan::build [figures]] rows] {dict get $row load}]
    set loaded [lmap row [dict get [band_plan::build [figures] 0 0 200] rows] {dict get $row load}]
    list $plain $loaded [lsearch -all -inline -not [lmap a $plain b $loaded {expr {$b <= $a}}] 1]
} -result {{7 6 5 4 3 2 2 1} {5 4 3 2 2 1 0 0} {}}

# codes file
test band_plan-5.1 {the committed codes file is what -write gives now with the extracted wiring and tank it names} -body {
    set text [common::read_text [file join $root lna benches codes.inc] "codes file"]
    # the file names the extracted wiring and tank capacitance it was planned for
    regexp {band_plan\.tcl((?: -\w+ \S+)*) -write} $text -> given
    set given [string trim $given]
    set options [dict merge {-wiring 0 -shunt 0 -tank 0} $given]
    set placed [band_plan::build [figures] [dict get $options -wiring] [dict get $options -shunt] [dict get $options -tank]]
    dict set placed given $given
    list $given [expr {$text eq [band_plan::codes_text $placed lna/benches/codes.inc]}]
} -result {{-wiring 88 -tank 200} 1}

cleanupTests
