package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks sim.tcl]
set benches [file join $root lna benches]
set cases [file join $root tests cases lna_crosscheck]
set folder [file join $root build tests lna_crosscheck]
file delete -force $folder
file mkdir $folder

proc lines {path} {
    split [string trimright [common::read_text $path "file"]] \n
}

# A bench with its xdut line and includes replaced by a test two-port, at one
# temperature. The changes (a string map) and the extra lines before .endc are
# the only other edits.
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

# the benches on a two-port, with the analysis frequency printed beside them
set frequency {{let analysis_hz = real(frequency)} {echo analysis_hz = $&analysis_hz}}
proc noise {name dut temperature {changes {}}} {
    global benches cases frequency
    set deck [derive [file join $benches noise.sp] [file join $cases $dut] $temperature $changes $frequency]
    simulate $name $deck {nf_noise_db nf_sp_db nf_agreement_db analysis_hz}
}

proc ac {name dut temperature {changes {}}} {
    global benches cases frequency
    set deck [derive [file join $benches ac.sp] [file join $cases $dut] $temperature $changes $frequency]
    simulate $name $deck {s21_ac_db s21_sp_db s21_agreement_db analysis_hz}
}

# pad runs, each made once
set pads {}
proc pad {bench temperature} {
    global pads
    set key $bench/$temperature
    if {![dict exists $pads $key]} {
        dict set pads $key [$bench pad_${bench}_t$temperature pad.inc $temperature]
    }
    dict get $pads $key
}

# "" when the figure is within the tolerance, else what it reads
proc off {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} {
        return ""
    }
    return "$name reads $value, not $expected"
}

# hand figures of the pad
proc kelvin_db {nf_db temperature} {
    set factor [expr {10 ** ($nf_db / 10.0)}]
    expr {10 * log10(1 + ($factor - 1) * ($temperature + 273.15) / 290)}
}
set pad_db [expr {10 * log10(2)}]
set centre_hz [expr {1.85e9 * (2.8 / 1.85) ** (3.5 / 8)}]

# the noise figures of a pad run that miss their hand values
proc noise_misses {figures temperature} {
    global pad_db
    set misses {}
    foreach name {nf_noise_db nf_sp_db} {
        if {[off $figures $name [kelvin_db $pad_db $temperature] 0.002] ne ""} {
            lappend misses $name
        }
    }
    return $misses
}

proc ac_misses {figures} {
    global pad_db
    set misses {}
    foreach name {s21_ac_db s21_sp_db} {
        if {[off $figures $name [expr {-$pad_db}] 0.001] ne ""} {
            lappend misses $name
        }
    }
    return $misses
}

# derived decks
test lna_crosscheck-1.1 {the derived noise deck holds every bench line but xdut and the includes, in order} -body {
    set bench [lines [file join $benches noise.sp]]
    set dut [lines [file join $cases pad.inc]]
    set deck [split [string trimright [derive [file join $benches noise.sp] [file join $cases pad.inc] 85 {} $frequency]] \n]
    set kept [lsearch -all -inline -not -regexp $bench {^\s*(\.include|xdut)\M}]
    set rest {}
    foreach line $deck {
        if {$line ni $dut && $line ni $frequency && $line ne ".temp 85"} {
            lappend rest $line
        }
    }
    list [expr {$rest eq $kept}] [lsearch -regexp $deck {^\s*(\.include|xdut)\M}]
} -result {1 -1}

test lna_crosscheck-1.2 {the hand figures: 3.0856 and 3.4928 dB at 27 and 85 C, -3.0103 dB, 2.2178 GHz} -body {
    list [format %.4f [kelvin_db $pad_db 27]] [format %.4f [kelvin_db $pad_db 85]] [format %.4f [expr {-$pad_db}]] \
        [format %.4e $centre_hz]
} -result {3.0856 3.4928 -3.0103 2.2178e+09}

test lna_crosscheck-1.3 {both benches run at the centre of band 3} -body {
    list [off [pad noise 27] analysis_hz $centre_hz 1e4] [off [pad ac 27] analysis_hz $centre_hz 1e4]
} -result {{} {}}

# noise figure from .noise and from .sp
test lna_crosscheck-2.1 {the pad at 27 C: nf_noise_db and nf_sp_db read 3.0856 dB} -body {
    noise_misses [pad noise 27] 27
} -result {}

test lna_crosscheck-2.2 {the pad at 85 C: nf_noise_db and nf_sp_db read 3.4928 dB} -body {
    noise_misses [pad noise 85] 85
} -result {}

test lna_crosscheck-2.3 {the pad's two figures agree within 0.001 dB at both temperatures} -body {
    list [expr {[dict get [pad noise 27] nf_agreement_db] < 0.001}] [expr {[dict get [pad noise 85] nf_agreement_db] < 0.001}]
} -result {1 1}

test lna_crosscheck-2.4 {the source term added instead of subtracted fails nf_noise_db} -body {
    set changes {{inoise_spectrum^2 - source_power} {inoise_spectrum^2 + source_power}}
    list [noise_misses [noise pad_added pad.inc 27 $changes] 27] [noise_misses [noise pad_added_t85 pad.inc 85 $changes] 85]
} -result {nf_noise_db nf_noise_db}

test lna_crosscheck-2.5 {the source term taken at 290 K fails nf_noise_db at 27 and at 85 C} -body {
    set changes {{let source_power = 4*boltz*const.simulated_k*50} {let source_power = 4*boltz*290*50}}
    list [noise_misses [noise pad_source290 pad.inc 27 $changes] 27] [noise_misses [noise pad_source290_t85 pad.inc 85 $changes] 85]
} -result {nf_noise_db nf_noise_db}

test lna_crosscheck-2.6 {the reference taken at the simulation temperature fails nf_noise_db at 27 and at 85 C} -body {
    set changes {{let reference_power = 4*boltz*290*50} {let reference_power = 4*boltz*const.simulated_k*50}}
    list [noise_misses [noise pad_reference pad.inc 27 $changes] 27] [noise_misses [noise pad_reference_t85 pad.inc 85 $changes] 85]
} -result {nf_noise_db nf_noise_db}

test lna_crosscheck-2.7 {a noisy load fails nf_noise_db, so noisy=0 takes the load's noise out} -body {
    noise_misses [noise pad_noisy_load pad.inc 27 {{rload rfout 0 1e12 noisy=0} {rload rfout 0 1e12}}] 27
} -result nf_noise_db

test lna_crosscheck-2.8 {the ports left in for .noise fail nf_noise_db} -body {
    noise_misses [noise pad_ports_noise pad.inc 27 {{alter vport1 z0=1e12} {} {alter vport2 z0=1e12} {}}] 27
} -result nf_noise_db

# gain from .ac and from .sp
test lna_crosscheck-3.1 {the pad at 27 C: s21_ac_db and s21_sp_db read -3.0103 dB} -body {
    ac_misses [pad ac 27]
} -result {}

test lna_crosscheck-3.2 {the pad at 85 C: s21_ac_db and s21_sp_db read -3.0103 dB} -body {
    ac_misses [pad ac 85]
} -result {}

test lna_crosscheck-3.3 {the pad's two gains agree within 0.001 dB} -body {
    expr {[dict get [pad ac 27] s21_agreement_db] < 0.001}
} -result 1

test lna_crosscheck-3.4 {S21 taken as Vout/Vsource fails s21_ac_db} -body {
    ac_misses [ac pad_half pad.inc 27 {{db(2*v(rfout)/v(source))} {db(v(rfout)/v(source))}}]
} -result s21_ac_db

test lna_crosscheck-3.5 {the ports left in for .ac fail s21_ac_db} -body {
    ac_misses [ac pad_ports_ac pad.inc 27 {{alter vport1 z0=1e12} {} {alter vport2 z0=1e12} {}}]
} -result s21_ac_db

# runs that cannot be read
test lna_crosscheck-4.1 {a noise deck that no longer prints nf_noise_db is an error} -body {
    noise pad_silent pad.inc 27 [list "echo nf_noise_db = \$&nf_noise_db\n" ""]
} -returnCodes error -match glob -result {pad_silent printed no nf_noise_db *}

test lna_crosscheck-4.2 {an ac deck that no longer prints s21_ac_db is an error} -body {
    ac pad_ac_silent pad.inc 27 [list "echo s21_ac_db = \$&s21_ac_db\n" ""]
} -returnCodes error -match glob -result {pad_ac_silent printed no s21_ac_db *}

test lna_crosscheck-4.3 {an unclosed brace in the two-port is an error} -body {
    noise pad_unclosed pad_unclosed.inc 27
} -returnCodes error -match glob -result {ngspice failed on pad_unclosed: *fatal error*}

test lna_crosscheck-4.4 {a .noise input source that the deck lacks is an error} -body {
    noise pad_no_source pad.inc 27 {{noise v(rfout) vsource} {noise v(rfout) vmissing}}
} -returnCodes error -match glob -result {ngspice failed on pad_no_source: *noise simulation(s) aborted*}

cleanupTests
