package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks common.tcl]
set scratch [file join $root build tests common]
file delete -force $scratch
file mkdir $scratch

# numbers
test common-1.1 {plain, signed, fractional and exponent forms are numbers} -body {
    lmap value {3 -2 +0.5 .5 2. 1e-3 6.5E+2} {common::is_number $value}
} -result {1 1 1 1 1 1 1}

test common-1.2 {units, words, a bare exponent and an empty string are not} -body {
    lmap value {6u 1e nokit {} . {1 2}} {common::is_number $value}
} -result {0 0 0 0 0 0}

# text files
test common-2.1 {a file is read whole} -body {
    set channel [open [file join $scratch text.txt] w]
    puts -nonewline $channel "first\nsecond\n"
    close $channel
    common::read_text [file join $scratch text.txt] "text file"
} -result "first\nsecond\n"

test common-2.2 {a missing file fails with what it is} -body {
    common::read_text [file join $scratch no_such.txt] "corner table"
} -returnCodes error -result "corner table [file join $scratch no_such.txt] is missing"

test common-2.3 {a folder is no file} -body {
    common::read_text $scratch "deck"
} -returnCodes error -result "deck $scratch is missing"

# kit folders
test common-3.1 {paths below the kit's libs.tech folder} -body {
    list [common::tech] [common::tech ngspice models cornerRES.lib]
} -result [list [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech] [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerRES.lib]]

test common-3.2 {no PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    common::tech ngspice
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# model library sections
set library ".lib res_wcs\n.param rsh_rppd = 320\n.endl res_wcs\n.LIB res_typ\n  .param rsh_rppd=260.0 $ typical\n.endl\n.param rsh_rppd = 1\n"

test common-4.1 {a .param is read from its own section alone, whatever the case} -body {
    list [common::lib_param $library res_typ rsh_rppd] [common::lib_param $library res_wcs rsh_rppd]
} -result {260.0 320}

test common-4.2 {a section without the .param and a missing section give nothing} -body {
    list [common::lib_param $library res_typ rsh_rhigh] [common::lib_param $library res_bcs rsh_rppd]
} -result {{} {}}

test common-4.3 {a value with spaces is read whole, up to its comment} -body {
    common::lib_param ".lib cap_bcs\n.param cap_carea = 0.9 * 1.5E-15 \$ scaled\n.endl cap_bcs\n" cap_bcs cap_carea
} -result {0.9 * 1.5E-15}

# command lines
test common-5.1 {given values replace the defaults and the rest stay} -body {
    common::options {-l 6 -w 4} {-w -l -counts} {-w -l} {-counts {1 2 4} -l 2}
} -result {-counts {1 2 4} -l 6 -w 4}

test common-5.2 {an odd count fails} -body {
    common::options {-w 4 -l} {-w -l} {}
} -returnCodes error -result {options come in pairs}

test common-5.3 {an unknown key fails} -body {
    common::options {-w 4 -kit nokit} {-w -l} {}
} -returnCodes error -result {unknown option -kit}

test common-5.4 {a missing key fails even with the others given} -body {
    common::options {-w 4 -counts {1 2}} {-w -l -counts} {-w -l}
} -returnCodes error -result {option -l is missing}

::tcltest::cleanupTests
