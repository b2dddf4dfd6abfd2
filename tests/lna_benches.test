package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks sim.tcl]
set benches [file join $root lna benches]
set cases [file join $root tests cases lna_benches]
set folder [file join $root build tests lna_benches]
file delete -force $folder
file mkdir $folder

proc lines {path} {
    split [string trimright [common::read_text $path "file"]] \n
}

# A bench with its xdut line and includes replaced by a test two-port, at
# one temperature. Every other line of the bench is kept as written, and the
# changes (a string map) and extra lines before .endc are the only edits.
proc derive {bench dut temperature {changes {}} {extra {}}} {
    set text [common::read_text $bench "bench"]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "[file tail $bench] has no '$old' to change"
        }
    }
    set text [string map $changes $text]

    set rows [split [string trimright $text] \n]
    set deck [list [lindex $rows 0] ".temp $temperature"]
    set instances 0
    set closed 0
    set continued 0
    foreach line [lrange $rows 1 end] {
        if {$continued && [string match +* $line]} {
            continue
        }
        set continued 0
        if {[regexp -nocase {^\s*\.temp\M} $line]} {
            error "[file tail $bench] sets its own temperature"
        }
        if {[regexp -nocase {^\s*\.inc(lude)?\M} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*xdut\s} $line]} {
            incr instances
            set continued 1
            lappend deck {*}[lines $dut]
            continue
        }
        if {[regexp -nocase {^\s*\.endc\M} $line]} {
            incr closed
            lappend deck {*}$extra
        }
        lappend deck $line
    }
    if {$instances != 1} {
        error "[file tail $bench] has $instances xdut lines, not one"
    }
    if {$closed != 1} {
        error "[file tail $bench] has $closed .endc lines, not one"
    }
    return "[join $deck \n]\n"
}

# One deck in its own run folder with the kit's start-up file and one thread.
# An ngspice error, a name = value line that is not a figure, a figure printed
# twice or a missing figure is an error.
proc simulate {name deck names} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts -nonewline $channel [common::read_text [file join [sim::kit] .spiceinit] "kit start-up file"]
    puts $channel "\nset num_threads=1"
    close $channel
    set channel [open [file join $run deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $run
    set here [pwd]
    cd $run
    try {
        set status [catch {exec ngspice -b deck.sp > run.log 2> run.err} message]
    } finally {
        cd $here
    }
    set log [common::read_text [file join $run run.log] "ngspice log"]
    set messages [common::read_text [file join $run run.err] "ngspice messages"]
    set found [sim::errors "$log\n$messages"]
    if {$status && ![llength $found]} {
        lappend found $message
    }
    if {[llength $found]} {
        error "ngspice failed on $name: [join [lrange $found 0 2] {; }] (see $run)"
    }

    foreach line [split $log \n] {
        if {[regexp {^\s*[\w.]+\s*=(.*)$} $line -> value] && ![common::is_number [string trim $value]]} {
            error "$name printed '[string trim $line]', not a figure"
        }
    }
    set figures {}
    foreach {key value} [sim::figures $log] {
        if {[dict exists $figures $key]} {
            error "$name printed $key twice"
        }
        dict set figures $key $value
    }
    foreach key $names {
        if {![dict exists $figures $key]} {
            error "$name printed no $key (see $run)"
        }
    }
    return $figures
}

# the sp bench on a two-port, with ngspice's own NF printed beside it
set printed {s11_db s21_db nf_db nfmin_db nf_excess_db s22_db nf_raw_db}
set raw {{let nf_raw_db = vecmax(real(nf))} {echo nf_raw_db = $&nf_raw_db}}
proc sp {name dut temperature {changes {}}} {
    global benches cases printed raw
    set deck [derive [file join $benches sp.sp] [file join $cases $dut] $temperature $changes $raw]
    simulate $name $deck $printed
}

proc stability {name dut {changes {}}} {
    global benches cases
    set deck [derive [file join $benches stability.sp] [file join $cases $dut] 27 $changes]
    simulate $name $deck mu_min
}

# pad runs, each made once
set pads {}
proc pad {temperature} {
    global pads
    if {![dict exists $pads $temperature]} {
        dict set pads $temperature [sp pad_t$temperature pad.inc $temperature]
    }
    dict get $pads $temperature
}

# "" when the figure is within the tolerance, else what it reads
proc off {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} {
        return ""
    }
    return "$name reads $value, not $expected"
}

proc kelvin_db {nf_db temperature} {
    set factor [expr {10 ** ($nf_db / 10.0)}]
    expr {10 * log10(1 + ($factor - 1) * ($temperature + 273.15) / 290)}
}

# the pad's figures that miss their hand values at 85 C
proc pad_misses {figures} {
    set misses {}
    foreach {name expected} [list nf_raw_db [expr {10 * log10(2)}] nf_db [kelvin_db [expr {10 * log10(2)}] 85] \
            s21_db [expr {-10 * log10(2)}]] {
        if {[off $figures $name $expected 0.01] ne ""} {
            lappend misses $name
        }
    }
    if {[dict get $figures s11_db] >= -40} {
        lappend misses s11_db
    }
    return $misses
}

# Edwards-Sinsky mu of a two-port with real S-parameters
proc mu {s11 s12 s21 s22} {
    set delta [expr {$s11 * $s22 - $s12 * $s21}]
    expr {(1 - $s11 ** 2) / (abs($s22 - $delta * $s11) + abs($s12 * $s21))}
}

# series 50 ohm: S11 = S22 = 50/150, S21 = S12 = 100/150
set series [list [expr {1 / 3.0}] [expr {2 / 3.0}] [expr {2 / 3.0}] [expr {1 / 3.0}]]

# series 100 ohm, shunt 50 ohm at port 2: ABCD {3 100 0.02 1}, so S11 = 3/7, S12 = S21 = 2/7, S22 = -1/7
set ell [list [expr {3 / 7.0}] [expr {2 / 7.0}] [expr {2 / 7.0}] [expr {-1 / 7.0}]]
lassign $ell s11 s12 s21 s22
set ell_mu [mu $s11 $s12 $s21 $s22]
set ell_swapped [mu $s22 $s12 $s21 $s11]

# derived decks
test lna_benches-1.1 {the derived sp deck holds every bench line but xdut and the includes, in order} -body {
    set bench [lines [file join $benches sp.sp]]
    set dut [lines [file join $cases pad.inc]]
    set deck [split [string trimright [derive [file join $benches sp.sp] [file join $cases pad.inc] 85 {} $raw]] \n]
    set kept [lsearch -all -inline -not -regexp $bench {^\s*(\.include|xdut)\M}]
    set rest {}
    foreach line $deck {
        if {$line ni $dut && $line ni $raw && $line ne ".temp 85"} {
            lappend rest $line
        }
    }
    list [expr {$rest eq $kept}] [lsearch -regexp $deck {^\s*(\.include|xdut)\M}] \
        [expr {[lsearch -regexp $kept {^btemperature }] > 0}] [expr {[lsearch -exact $kept .control] > 0}]
} -result {1 -1 1 1}

test lna_benches-1.2 {the raw NF lines go in just before .endc} -body {
    set deck [split [derive [file join $benches sp.sp] [file join $cases pad.inc] 85 {} $raw] \n]
    set end [lsearch -exact $deck .endc]
    expr {[lrange $deck [expr {$end - 2}] [expr {$end - 1}]] eq $raw}
} -result 1

test lna_benches-1.3 {a change to text the bench lacks is an error} -body {
    derive [file join $benches sp.sp] [file join $cases pad.inc] 85 {{no such line} {}}
} -returnCodes error -result {sp.sp has no 'no such line' to change}

# noise figure referred to 290 K
test lna_benches-2.1 {the pad at 85 C: ngspice's own NF at band 3 reads 3.01 dB} -body {
    off [pad 85] nf_raw_db [expr {10 * log10(2)}] 0.01
} -result {}

test lna_benches-2.2 {the pad at 85 C: nf_db reads 3.49 dB} -body {
    off [pad 85] nf_db 3.4928 0.01
} -result {}

test lna_benches-2.3 {the pad at 85 C: nfmin_db reads 3.49 dB as well} -body {
    off [pad 85] nfmin_db 3.4928 0.01
} -result {}

test lna_benches-2.4 {the pad at 85 C: s21_db reads -3.01 dB and s11_db is under -40 dB} -body {
    set figures [pad 85]
    list [off $figures s21_db -3.0103 0.01] [expr {[dict get $figures s11_db] < -40}]
} -result {{} 1}

test lna_benches-2.5 {the pad at 27 C: NF still reads 3.01 dB and nf_db 3.09 dB} -body {
    set figures [pad 27]
    list [off $figures nf_raw_db 3.0103 0.01] [off $figures nf_db 3.0856 0.01]
} -result {{} {}}

test lna_benches-2.6 {the pad at 16.85 C, a 290 K source: nf_db reads NF, 3.01 dB} -body {
    set figures [pad 16.85]
    list [off $figures nf_db 3.0103 0.01] [off $figures nf_db [dict get $figures nf_raw_db] 0.001]
} -result {{} {}}

test lna_benches-2.7 {the pad passes every check at 85 C} -body {
    pad_misses [pad 85]
} -result {}

test lna_benches-2.8 {NF taken as a 20 log ratio fails the nf_db check} -body {
    pad_misses [sp pad_twenty_log pad.inc 85 {{10^(real(nf)/10)} {10^(real(nf)/20)}}]
} -result nf_db

test lna_benches-2.9 {a factor of 2 on the way back to dB fails the nf_db check} -body {
    pad_misses [sp pad_twice pad.inc 85 {{let nf290 = 10*log10} {let nf290 = 20*log10}}]
} -result nf_db

test lna_benches-2.10 {a source taken at 300.15 K fails the nf_db check} -body {
    pad_misses [sp pad_nominal pad.inc 85 {{let const.simulated_k = v(temperature)} {let const.simulated_k = 300.15}}]
} -result nf_db

test lna_benches-2.11 {NF printed without the conversion fails the nf_db check} -body {
    pad_misses [sp pad_unconverted pad.inc 85 {{let nf_db = vecmax(nf290)} {let nf_db = vecmax(real(nf))}}]
} -result nf_db

# stability factor
test lna_benches-3.1 {a series 50 ohm two-port reads the hand mu, 1} -body {
    set expected [mu {*}$series]
    list [format %.4f $expected] [off [stability series series.inc] mu_min $expected 1e-3]
} -result {1.0000 {}}

test lna_benches-3.2 {the ell reads the hand mu, 5} -body {
    list [format %.4f $ell_mu] [off [stability ell ell.inc] mu_min $ell_mu 1e-3]
} -result {5.0000 {}}

test lna_benches-3.3 {the ell's mu and the mu with S11 and S22 swapped are 3 apart} -body {
    list [format %.4f $ell_swapped] [expr {abs($ell_mu - $ell_swapped) > 1}]
} -result {2.0000 1}

test lna_benches-3.4 {the bench with S11 and S22 swapped reads the swapped mu on the ell and fails it} -body {
    set figures [stability ell_swapped ell.inc {s_1_1 s_2_2 s_2_2 s_1_1}]
    list [off $figures mu_min $ell_swapped 1e-3] [expr {[off $figures mu_min $ell_mu 1e-3] ne ""}]
} -result {{} 1}

test lna_benches-3.5 {the ell turned round reads the swapped mu} -body {
    off [stability ell_flipped ell_flipped.inc] mu_min [mu $s22 $s12 $s21 $s11] 1e-3
} -result {}

# runs that cannot be read
test lna_benches-4.1 {a resistor without a value is an error, though ngspice simulates on} -body {
    sp pad_novalue pad_novalue.inc 85
} -returnCodes error -match glob -result {ngspice failed on pad_novalue: *'rseries1 rf mid' is not a valid resistor instance line*}

test lna_benches-4.2 {an unclosed brace is an error} -body {
    sp pad_unclosed pad_unclosed.inc 85
} -returnCodes error -match glob -result {ngspice failed on pad_unclosed: *fatal error*}

test lna_benches-4.3 {a bench that no longer prints nf_db is an error} -body {
    sp pad_silent pad.inc 85 [list "echo nf_db = \$&nf_db\n" ""]
} -returnCodes error -match glob -result {pad_silent printed no nf_db *}

test lna_benches-4.4 {a figure with a unit after it is an error} -body {
    sp pad_unit pad.inc 85 [list "echo nf_db = \$&nf_db" "echo nf_db = \$&nf_db dB"]
} -returnCodes error -match glob -result {pad_unit printed 'nf_db = * dB', not a figure}

test lna_benches-4.5 {a stability deck without its figure is an error} -body {
    stability mu_silent ell.inc [list "echo mu_min = \$&mu_min" ""]
} -returnCodes error -match glob -result {mu_silent printed no mu_min *}

cleanupTests
