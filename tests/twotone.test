package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks sim.tcl]
source [file join $root checks twotone.tcl]
set script [file join $root checks twotone.tcl]
set cases [file join $root tests cases twotone]
set folder [file join $root build tests twotone]
file delete -force $folder
file mkdir $folder

# the cubic, its tones and its hand intercept in dBm per tone
set a1 10.0
set a3 -200.0
set f1 2.21e9
set f2 2.22e9
set hand [expr {10 * log10(4 * $a1 / (3 * abs($a3)) / (2 * 50.0) / 1e-3)}]

proc amplitude {pin} {
    expr {sqrt(2 * 50.0 * 1e-3 * pow(10, $pin / 10.0))}
}

# either third-order product at the output, with the sign of a3
proc product {pin} {
    expr {0.75 * $::a3 * [amplitude $pin] ** 3}
}

proc near {value target tolerance} {
    expr {abs($value - $target) < $tolerance}
}

# The cubic's output over 100 ns from 40 ns as times and values. The extras
# are frequency and amplitude pairs of cosines added at the output, in phase
# with the products.
proc cubic {pin args} {
    set options [dict merge [dict create -count 1024 -f1 $::f1 -f2 $::f2 -a3 $::a3 -extras {}] $args]
    set count [dict get $options -count]
    set f1 [dict get $options -f1]
    set f2 [dict get $options -f2]
    set a3 [dict get $options -a3]
    set step [expr {100e-9 / $count}]
    set amplitude [amplitude $pin]
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {40e-9 + $index * $step}]
        set x [expr {$amplitude * (cos(2 * $pi * $f1 * $time) + cos(2 * $pi * $f2 * $time))}]
        set y [expr {$::a1 * $x + $a3 * $x ** 3}]
        foreach {frequency size} [dict get $options -extras] {
            set y [expr {$y + $size * cos(2 * $pi * $frequency * $time)}]
        }
        lappend times $time
        lappend values $y
    }
    list $times $values
}

# one record through twotone::analyse, with the tones handed to it shifted in Hz
proc analyse {record pin {shift1 0.0} {shift2 0.0}} {
    lassign $record times values
    twotone::analyse $times $values [expr {$::f1 + $shift1}] [expr {$::f2 + $shift2}] $pin
}

# a waveform laid out as wrdata writes it
proc wave {path record} {
    lassign $record times values
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel [format " %.12e %.12e " $time $value]
    }
    close $channel
}

proc tones {records} {
    set lines [list "f1_hz = $::f1" "f2_hz = $::f2"]
    foreach {file pin} $records {
        lappend lines "record = $file $pin"
    }
    return $lines
}

# a run folder with a tones file and waveforms, given as file name and record
proc run_folder {name lines {waves {}}} {
    set run [file join $::folder $name]
    file mkdir $run
    set channel [open [file join $run twotone.tones] w]
    puts $channel [join $lines \n]
    close $channel
    dict for {file record} $waves {
        wave [file join $run $file] $record
    }
    return $run
}

# The script as a command on a run folder. It returns the printed figures,
# and anything on stderr is an error that carries the exit code.
proc signoff {run} {
    set messages [file join $run check.err]
    set status [catch {exec [info nameofexecutable] $::script -dir $run 2> $messages} output]
    set text [string trim [common::read_text $messages "check messages"]]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        error "exit $code: $text"
    }
    if {$text ne ""} {
        error "exit 0: $text"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A deck in its own run folder with the kit's start-up file and one thread.
# An ngspice error or a failed run is an error.
proc spice {name deck} {
    set run [file join $::folder $name]
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts -nonewline $channel [common::read_text [file join [sim::kit] .spiceinit] "kit start-up file"]
    puts $channel "\nset num_threads=1"
    close $channel
    file copy -force $deck [file join $run deck.sp]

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
    set errors [common::read_text [file join $run run.err] "ngspice messages"]
    set found [sim::errors "$log\n$errors"]
    if {$status && ![llength $found]} {
        lappend found $message
    }
    if {[llength $found]} {
        error "ngspice failed on $name: [join [lrange $found 0 2] {; }] (see $run)"
    }
    return $run
}

# the cubic deck, run once
proc deck_run {} {
    global deck_run
    if {![info exists deck_run]} {
        set deck_run [spice cubic [file join $::cases cubic.sp]]
    }
    return $deck_run
}

# the run lines that write the waveform and the tones file
proc writer_lines {path} {
    set found {}
    foreach line [split [common::read_text $path "deck"] \n] {
        set line [string trim $line]
        if {[regexp {^(tran|linearize|wrdata)\M} $line] || [regexp {^echo .*twotone\.tones$} $line]} {
            lappend found $line
        }
    }
    return $found
}

# a tone at the output that many dB under either product
proc floor_case {margin frequency} {
    set size [expr {abs([product -40]) * pow(10, -$margin / 20.0)}]
    analyse [cubic -40 -extras [list $frequency $size]] -40
}

# cubic sampled in tclsh
test twotone-1.1 {the hand intercept of the cubic reads -1.7609 dBm per tone} -body {
    format %.4f $hand
} -result -1.7609

test twotone-1.2 {at -40 dBm per tone the cubic's IIP3 is within 0.2 dB of the hand value} -body {
    near [dict get [analyse [cubic -40] -40] iip3_dbm] $hand 0.2
} -result 1

test twotone-1.3 {at -30 dBm per tone the cubic's IIP3 is within 0.2 dB of the hand value} -body {
    near [dict get [analyse [cubic -30] -30] iip3_dbm] $hand 0.2
} -result 1

test twotone-1.4 {the fundamental reads a1 as 20 dB of gain into 50 ohm} -body {
    set result [analyse [cubic -40] -40]
    list [near [dict get $result fund_dbm] -20.0 0.01] [near [dict get $result im3_low_dbm] [dict get $result im3_high_dbm] 1e-6]
} -result {1 1}

# cubic in ngspice
test twotone-2.1 {the cubic deck writes its record with the bench's own lines} -body {
    set bench [writer_lines [file join $root lna benches twotone.sp]]
    list [llength $bench] [expr {[writer_lines [file join $cases cubic.sp]] eq $bench}]
} -result {6 1}

test twotone-2.2 {the deck's record holds 8192 points over exactly 100 ns at the tones it names} -body {
    set run [deck_run]
    set tones [twotone::read_tones [file join $run twotone.tones]]
    lassign [twotone::read_wave [file join $run twotone_1.txt]] times values
    set span [expr {[twotone::step $times] * [llength $times]}]
    list [expr {[dict get $tones f1_hz] == $f1}] [expr {[dict get $tones f2_hz] == $f2}] \
        [dict get $tones records] [llength $times] [near $span 100e-9 1e-15]
} -result {1 1 {{twotone_1.txt -40}} 8192 1}

test twotone-2.3 {the script reads the deck's IIP3 within 0.5 dB of the hand value} -body {
    set figures [signoff [deck_run]]
    list [dict get $figures pin_dbm] [near [dict get $figures iip3_dbm] $hand 0.5]
} -result {-40.0000 1}

# tones on their bins
test twotone-3.1 {a tone 1 MHz off its bin fails} -body {
    analyse [cubic -40 -f1 2.211e9] -40 1e6
} -returnCodes error -result {2.211e+09 Hz falls 0.1 bins off an exact bin}

test twotone-3.2 {f1 handed 1.001e-3 bins high fails} -body {
    analyse [cubic -40] -40 [expr {1.001e-3 / 100e-9}]
} -returnCodes error -result {2.21001e+09 Hz falls 0.001001 bins off an exact bin}

test twotone-3.3 {f2 handed 1.001e-3 bins low fails} -body {
    analyse [cubic -40] -40 0.0 [expr {-1.001e-3 / 100e-9}]
} -returnCodes error -result {2.21999e+09 Hz falls -0.001001 bins off an exact bin}

test twotone-3.4 {tones handed 0.999e-3 bins off pass with the hand IIP3} -body {
    set record [cubic -40]
    list [near [dict get [analyse $record -40 [expr {0.999e-3 / 100e-9}]] iip3_dbm] $hand 0.2] \
        [near [dict get [analyse $record -40 0.0 [expr {-0.999e-3 / 100e-9}]] iip3_dbm] $hand 0.2]
} -result {1 1}

test twotone-3.5 {tones handed in falling order fail} -body {
    lassign [cubic -40] times values
    twotone::analyse $times $values $f2 $f1 -40
} -returnCodes error -result {the tones must rise, not 2.22e9 and 2.21e9 Hz}

# unequal products
test twotone-4.1 {a stronger lower product sets iip3_dbm} -body {
    set result [analyse [cubic -40 -extras [list 2.20e9 [expr {0.5 * [product -40]}]]] -40]
    dict with result {}
    list [expr {$im3_low_dbm > $im3_high_dbm + 3}] [near $iip3_dbm [expr {$hand - 10 * log10(1.5)}] 0.2] \
        [near $iip3_dbm [expr {-40 + ($fund_dbm - $im3_low_dbm) / 2}] 1e-9]
} -result {1 1 1}

test twotone-4.2 {a stronger upper product sets iip3_dbm} -body {
    set result [analyse [cubic -40 -extras [list 2.23e9 [expr {0.5 * [product -40]}]]] -40]
    dict with result {}
    list [expr {$im3_high_dbm > $im3_low_dbm + 3}] [near $iip3_dbm [expr {$hand - 10 * log10(1.5)}] 0.2] \
        [near $iip3_dbm [expr {-40 + ($fund_dbm - $im3_high_dbm) / 2}] 1e-9]
} -result {1 1 1}

test twotone-4.3 {a weaker lower product leaves the upper one setting iip3_dbm} -body {
    set result [analyse [cubic -40 -extras [list 2.20e9 [expr {-0.5 * [product -40]}]]] -40]
    dict with result {}
    list [expr {$im3_high_dbm > $im3_low_dbm + 3}] [near $iip3_dbm $hand 0.2]
} -result {1 1}

test twotone-4.4 {a weaker upper product leaves the lower one setting iip3_dbm} -body {
    set result [analyse [cubic -40 -extras [list 2.23e9 [expr {-0.5 * [product -40]}]]] -40]
    dict with result {}
    list [expr {$im3_low_dbm > $im3_high_dbm + 3}] [near $iip3_dbm $hand 0.2]
} -result {1 1}

# waveform files
test twotone-5.1 {a missing waveform fails} -body {
    signoff [run_folder missing [tones {twotone_1.txt -40}]]
} -returnCodes error -match glob -result {exit 1: twotone: waveform */missing/twotone_1.txt is missing}

test twotone-5.2 {an empty waveform fails} -body {
    signoff [run_folder empty [tones [list [file join $cases empty.txt] -40]]]
} -returnCodes error -match glob -result {exit 1: twotone: waveform */tests/cases/twotone/empty.txt is empty}

test twotone-5.3 {a garbled line in a waveform fails} -body {
    signoff [run_folder garbled [tones [list [file join $cases garbled.txt] -40]]]
} -returnCodes error -match glob -result {exit 1: twotone: */tests/cases/twotone/garbled.txt:3: cannot read '4.00244141e-08 nan'}

test twotone-5.4 {a record of 1000 points fails} -body {
    signoff [run_folder thousand [tones {twotone_1.txt -40}] [dict create twotone_1.txt [cubic -40 -count 1000]]]
} -returnCodes error -result {exit 1: twotone: the record holds 1000 points, not a power of two}

test twotone-5.5 {a time 2e-4 of a step off the grid fails} -body {
    lassign [cubic -40] times values
    lset times 500 [expr {[lindex $times 500] + 2e-4 * 100e-9 / 1024}]
    signoff [run_folder uneven [tones {twotone_1.txt -40}] [dict create twotone_1.txt [list $times $values]]]
} -returnCodes error -result {exit 1: twotone: the record is not uniformly sampled near 8.88281e-08 s}

test twotone-5.6 {a time 0.5e-4 of a step off the grid passes} -body {
    lassign [cubic -40] times values
    lset times 500 [expr {[lindex $times 500] + 0.5e-4 * 100e-9 / 1024}]
    set figures [signoff [run_folder jitter [tones {twotone_1.txt -40}] [dict create twotone_1.txt [list $times $values]]]]
    near [dict get $figures iip3_dbm] $hand 0.2
} -result 1

# numerical floor
test twotone-6.1 {a linear record with no IM3 fails} -body {
    analyse [cubic -40 -a3 0.0] -40
} -returnCodes error -match glob -result {IM3 at * dBm is within 10.0 dB of the numerical floor at * dBm}

test twotone-6.5 {a record of zeros fails on the floor with a readable message} -body {
    lassign [cubic -40] times values
    analyse [list $times [lmap value $values {expr {0.0}}]] -40
} -returnCodes error -result {IM3 at -inf dBm is within 10.0 dB of the numerical floor at -inf dBm}

test twotone-6.2 {IM3 9.9 dB above a floor tone fails} -body {
    floor_case 9.9 2.10e9
} -returnCodes error -match glob -result {IM3 at -96.48 dBm is within 10.0 dB of the numerical floor at -106.38 dBm}

test twotone-6.3 {IM3 10.1 dB above a floor tone passes with that tone as the floor} -body {
    set result [floor_case 10.1 2.10e9]
    list [near [dict get $result floor_dbm] [expr {[dict get $result im3_low_dbm] - 10.1}] 0.01] \
        [near [dict get $result iip3_dbm] $hand 0.2]
} -result {1 1}

test twotone-6.4 {the floor takes the 40 bins on either side of the ninth-order products and no more} -body {
    lmap frequency {1.77e9 2.66e9 1.76e9 2.67e9} {
        catch {floor_case 9.9 $frequency}
    }
} -result {1 1 0 0}

# slope fit
test twotone-7.1 {records at -45 and -40 dBm meet within 0.1 dB of the single-power figure} -body {
    set single [analyse [cubic -40] -40]
    set fitted [twotone::intercept [list [analyse [cubic -45] -45] $single]]
    list [near $fitted [dict get $single iip3_dbm] 0.1] [near $fitted $hand 0.2]
} -result {1 1}

test twotone-7.2 {a single record fails the fit} -body {
    twotone::intercept [list [analyse [cubic -40] -40]]
} -returnCodes error -result {the slope fit needs at least two input powers}

test twotone-7.3 {two records at one power fail the fit} -body {
    set record [analyse [cubic -40] -40]
    twotone::intercept [list $record $record]
} -returnCodes error -result {the slope fit needs two different input powers, not -40 dBm twice}

test twotone-7.4 {records at -40 and -40.0 dBm are one power and fail the fit} -body {
    twotone::intercept [list [analyse [cubic -40] -40] [analyse [cubic -40] -40.0]]
} -returnCodes error -match glob -result {the slope fit needs two different input powers*}

test twotone-7.5 {the script prints the fit and its agreement for two records} -body {
    set waves [dict create low.txt [cubic -45] high.txt [cubic -40]]
    set figures [signoff [run_folder two [tones {low.txt -45 high.txt -40}] $waves]]
    dict with figures {}
    list $pin_dbm [near $iip3_fit_dbm $hand 0.2] [expr {$iip3_agreement_db < 0.1}] \
        [near $iip3_agreement_db [expr {abs($iip3_fit_dbm - $iip3_dbm)}] 2e-4]
} -result {-40.0000 1 1 1}

test twotone-7.6 {the script prints no fit for one record} -body {
    lsort [dict keys [signoff [run_folder one [tones {twotone_1.txt -40}] [dict create twotone_1.txt [cubic -40]]]]]
} -result {floor_dbm fund_dbm iip3_dbm im3_high_dbm im3_low_dbm pin_dbm}

test twotone-7.7 {the script fails two records at one power} -body {
    set waves [dict create first.txt [cubic -40] second.txt [cubic -40]]
    signoff [run_folder same [tones {first.txt -40 second.txt -40}] $waves]
} -returnCodes error -result {exit 1: twotone: the slope fit needs two different input powers, not -40 dBm twice}

# tones file
test twotone-8.1 {a tones file without f2_hz fails} -body {
    twotone::read_tones [file join $cases no_f2.tones]
} -returnCodes error -match glob -result {*/tests/cases/twotone/no_f2.tones gives no f2_hz}

test twotone-8.2 {a tones file that names no record fails} -body {
    twotone::read_tones [file join $cases no_record.tones]
} -returnCodes error -match glob -result {*/tests/cases/twotone/no_record.tones names no record}

test twotone-8.3 {a garbled line in a tones file fails} -body {
    twotone::read_tones [file join $cases garbled.tones]
} -returnCodes error -match glob -result {*/tests/cases/twotone/garbled.tones:2: cannot read 'f2_hz = 2.22 GHz'}

test twotone-8.4 {the script fails a garbled tones file} -body {
    set run [run_folder garbled_tones {}]
    file copy -force [file join $cases garbled.tones] [file join $run twotone.tones]
    signoff $run
} -returnCodes error -match glob -result {exit 1: twotone: */garbled_tones/twotone.tones:2: cannot read 'f2_hz = 2.22 GHz'}

test twotone-8.5 {the script fails a folder without a tones file} -body {
    set run [file join $folder bare]
    file mkdir $run
    signoff $run
} -returnCodes error -match glob -result {exit 1: twotone: tones file */bare/twotone.tones is missing}

cleanupTests
