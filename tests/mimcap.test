package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis mimcap.tcl]
set cases [file join $root tests cases]
set limits [mimcap::generator]
set terms [mimcap::model]

proc estimate {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root analysis mimcap.tcl] {*}$args 2>@1} output]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    return [list $code $output]
}

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * abs($expected)}
}

# kit terms
test mimcap-1.1 {the magic generator's terms and size limits} -body {
    set limits
} -result {carea 1.50 cperi 0.19 wmin 2.00 lmin 2.00 wmax 30.0 lmax 30.0}

test mimcap-1.2 {the model's area term from the typical corner and its own perimeter term} -body {
    list [near 1.5 [dict get $terms carea]] [near 0.04 [dict get $terms cperi]]
} -result {1 1}

test mimcap-1.3 {the area term at bcs and wcs is 0.9 and 1.1 times the typical one, the edge term unchanged} -body {
    set low [mimcap::model "" "" bcs]
    set high [mimcap::model "" "" wcs]
    list [near 1.35 [dict get $low carea]] [near 1.65 [dict get $high carea]] \
        [near 0.04 [dict get $low cperi]] [near 0.04 [dict get $high cperi]]
} -result {1 1 1 1}

test mimcap-1.4 {a corner's product of numbers is read from the corner file} -body {
    near 1.35 [dict get [mimcap::model [file join $cases mimcap_corner_noarea.lib] "" bcs] carea]
} -result 1

# hand values
# 6.15 x 6.15 um: 1.5*37.8225 = 56.73375 fF of area and 2*0.04*12.3 = 0.984 fF of edge, 57.71775 fF
test mimcap-2.1 {one 6.15 um unit on the model's terms} -body {
    near 57.71775 [mimcap::unit_ff $terms $limits 6.15 6.15]
} -result 1

test mimcap-2.2 {the generator's edge term of 0.19 fF/um gives 61.40775 fF for the same unit} -body {
    near 61.40775 [mimcap::unit_ff $limits $limits 6.15 6.15]
} -result 1

# 6.3 um base: 59.535 + 1.008 = 60.543 fF, so code 7 is 60.543 + 7*57.71775 = 464.56725 fF
test mimcap-2.3 {code 7 of the test cell} -body {
    near 464.56725 [mimcap::code_ff $terms $limits {6.15 6.15} {6.3 6.3} {1 2 4} 7]
} -result 1

test mimcap-2.4 {bit 0 is the first count, in either order of the counts} -body {
    set unit [mimcap::unit_ff $terms $limits 6.15 6.15]
    list [near [expr {$unit}] [mimcap::code_ff $terms $limits {6.15 6.15} {} {1 2 4} 1]] \
        [near [expr {4 * $unit}] [mimcap::code_ff $terms $limits {6.15 6.15} {} {1 2 4} 4]] \
        [near [expr {4 * $unit}] [mimcap::code_ff $terms $limits {6.15 6.15} {} {4 2 1} 1]] \
        [near [expr {6 * $unit}] [mimcap::code_ff $terms $limits {6.15 6.15} {} {4 2 1} 3]]
} -result {1 1 1 1}

test mimcap-2.5 {a rectangle takes area and edge of both sides} -body {
    near [expr {1.5 * 2 * 30 + 2 * 0.04 * 32}] [mimcap::unit_ff $terms $limits 30 2]
} -result 1

# Q: 464.6 fF at 2.3 GHz over 7 units of 57.72 fF behind 33.29 ohm each
test mimcap-2.6 {q estimate of code 7} -body {
    near 41.40 [mimcap::q_estimate 464.6 57.72 33.29 7] 1e-3
} -result 1

test mimcap-2.7 {q falls as the switch resistance rises and as more units are on} -body {
    list [expr {[mimcap::q_estimate 464.6 57.72 40 7] < [mimcap::q_estimate 464.6 57.72 30 7]}] \
        [expr {[mimcap::q_estimate 464.6 57.72 33 7] < [mimcap::q_estimate 464.6 57.72 33 3]}]
} -result {1 1}

# shunt: one unit of 57.72 fF over 10.22 + 8.04 fF gives 57.72*18.26/75.98 = 13.8716 fF
test mimcap-2.8 {gate shunt of one off bit} -body {
    near 13.8716 [mimcap::shunt_ff 57.72 10.22 8.04 {1}] 1e-5
} -result 1

test mimcap-2.9 {gate shunt of the three off bits adds each bit} -body {
    set each [lmap count {1 2 4} {mimcap::shunt_ff 57.72 10.22 8.04 [list $count]}]
    near [tcl::mathop::+ {*}$each] [mimcap::shunt_ff 57.72 10.22 8.04 {1 2 4}]
} -result 1

test mimcap-2.10 {the command line prints the unit, the base and every code} -body {
    lindex [estimate -w 6.15 -l 6.15 -base {6.3 6.3}] 1
} -result {unit_ff = 57.72
base_ff = 60.54
c0_ff = 60.54
c1_ff = 118.3
c2_ff = 176
c3_ff = 233.7
c4_ff = 291.4
c5_ff = 349.1
c6_ff = 406.8
c7_ff = 464.6}

# bounds
test mimcap-3.1 {a side just under 2 um fails and 2 um passes} -body {
    list [catch {mimcap::unit_ff $terms $limits 1.995 6} message] $message \
        [expr {[mimcap::unit_ff $terms $limits 2 6] > 0}]
} -result {1 {w = 1.995 um is under the cap_cmim minimum of 2.00 um} 1}

test mimcap-3.2 {a side just over 30 um fails and 30 um passes} -body {
    list [catch {mimcap::unit_ff $terms $limits 6 30.005} message] $message \
        [expr {[mimcap::unit_ff $terms $limits 6 30] > 0}]
} -result {1 {l = 30.005 um is over the cap_cmim maximum of 30.0 um} 1}

test mimcap-3.3 {code 8 of three bits fails and code 7 passes} -body {
    list [catch {mimcap::code_ff $terms $limits {6 6} {} {1 2 4} 8} message] $message \
        [expr {[mimcap::code_ff $terms $limits {6 6} {} {1 2 4} 7] > 0}]
} -result {1 {code must be a whole number from 0 to 7, not '8'} 1}

test mimcap-3.4 {a bit of no units fails} -body {
    mimcap::code_ff $terms $limits {6 6} {} {1 0 4} 1
} -returnCodes error -result {a unit count must be a whole number of 1 or more, not '0'}

test mimcap-3.5 {a side with a unit after it fails on the command line} -body {
    estimate -w 6u -l 6
} -result {1 {w must be a number of micrometres, not '6u'}}

test mimcap-3.6 {a q estimate without switch resistance fails} -body {
    mimcap::q_estimate 464.6 57.72 0 7
} -returnCodes error -result {ron must be a positive number, not '0'}

test mimcap-3.7 {a negative shunt term fails} -body {
    mimcap::shunt_ff 57.72 -10 8 {1 2 4}
} -returnCodes error -result {coff_ff must be a number of zero or more, not '-10'}

test mimcap-3.8 {a missing side is refused} -body {
    lindex [estimate -w 6] 0
} -result 2

test mimcap-3.9 {an unknown set of terms is refused} -body {
    lindex [estimate -w 6 -l 6 -terms nokit] 0
} -result 2

# files
test mimcap-4.1 {a missing generator file fails} -body {
    mimcap::generator [file join $cases no_such_cap.tcl]
} -returnCodes error -match glob -result {cap generator * is missing}

test mimcap-4.2 {a garbled generator term fails} -body {
    mimcap::generator [file join $cases mimcap_generator_garbled.tcl]
} -returnCodes error -match glob -result {*: cap_cmim_defaults carea reads '1.5x', not a positive number}

test mimcap-4.3 {a generator without the edge term fails} -body {
    mimcap::generator [file join $cases mimcap_generator_partial.tcl]
} -returnCodes error -match glob -result {*: cap_cmim_defaults has no cperi}

test mimcap-4.4 {a generator file without cap_cmim fails} -body {
    mimcap::generator [file join $cases mimcap_generator_other.tcl]
} -returnCodes error -match glob -result {* holds no cap_cmim_defaults}

test mimcap-4.5 {a garbled model edge term fails} -body {
    mimcap::model "" [file join $cases mimcap_model_garbled.lib]
} -returnCodes error -match glob -result {*: cmim_core CJSW reads '40E-18x', not a number of zero or more}

test mimcap-4.6 {a library without cmim_core fails} -body {
    mimcap::model "" [file join $cases mimcap_model_other.lib]
} -returnCodes error -match glob -result {* holds no cmim_core model}

test mimcap-4.7 {a model without an edge term fails} -body {
    mimcap::model "" [file join $cases mimcap_model_noperimeter.lib]
} -returnCodes error -match glob -result {*: cmim_core has no CJSW}

test mimcap-4.8 {a corner file whose typical section sets no area term fails} -body {
    mimcap::model [file join $cases mimcap_corner_noarea.lib]
} -returnCodes error -match glob -result {*: cap_typ sets no cap_carea}

test mimcap-4.9 {a missing corner file fails} -body {
    mimcap::model [file join $cases no_such_corner.lib]
} -returnCodes error -match glob -result {cap corner file * is missing}

test mimcap-4.10 {a corner that the corner file lacks fails} -body {
    mimcap::model "" "" nocorner
} -returnCodes error -match glob -result {*: cap_nocorner sets no cap_carea}

test mimcap-4.11 {a garbled corner product fails} -body {
    mimcap::model [file join $cases band_plan cap_corner_garbled.lib] "" wcs
} -returnCodes error -result {cmim_core area term reads '1.1*1.5E-15x', not a positive number}

::tcltest::cleanupTests
