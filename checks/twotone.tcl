source [file join [file dirname [file normalize [info script]]] common.tcl]
package require math::fourier

namespace eval twotone {
    variable number $::common::number
    namespace import ::common::*
    variable load_ohm 50.0

    # a tone must sit within this many bins of an exact bin
    variable bin_tolerance 1e-3

    # sample times may stray this far from a uniform step, as a share of the step
    variable step_tolerance 1e-4

    # IM3 must stand this many dB above the largest bin near the tones that holds no product
    variable floor_margin_db 10.0

    # bins on either side of the product cluster that give the floor
    variable floor_bins 40
}

# waveform of wrdata: time and value on every line
proc twotone::read_wave {path} {
    variable number
    set text [read_text $path "waveform"]
    set times {}
    set values {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![is_number [lindex $words 0]] || ![is_number [lindex $words 1]]} {
            error "$path:$row: cannot read '[string trim $line]'"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    if {![llength $times]} {
        error "waveform $path is empty"
    }
    return [list $times $values]
}

# the uniform step of a record whose count is a power of two
proc twotone::step {times} {
    variable step_tolerance
    set count [llength $times]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "the record holds $count points, not a power of two"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "the record's times do not rise"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > $step_tolerance * $step} {
            error "the record is not uniformly sampled near [format %.6g $time] s"
        }
        set previous $time
    }
    return $step
}

# exact bin of a frequency in a record of span seconds
proc twotone::bin {frequency span} {
    variable bin_tolerance
    set position [expr {$frequency * $span}]
    set bin [expr {round($position)}]
    if {abs($position - $bin) > $bin_tolerance} {
        error "[format %.6g $frequency] Hz falls [format %.4g [expr {$position - $bin}]] bins off an exact bin"
    }
    return $bin
}

# amplitude of every bin up to half the count
proc twotone::amplitudes {values} {
    set count [llength $values]
    set data {}
    foreach value $values {
        lappend data [list $value 0.0]
    }
    set spectrum [math::fourier::dft $data]
    set found {}
    foreach item [lrange $spectrum 0 [expr {$count / 2}]] {
        lassign $item re im
        lappend found [expr {2.0 * hypot($re, $im) / $count}]
    }
    lset found 0 [expr {[lindex $found 0] / 2.0}]
    return $found
}

proc twotone::dbm {amplitude} {
    variable load_ohm
    if {$amplitude <= 0} {
        return -inf
    }
    return [expr {10 * log10($amplitude * $amplitude / (2.0 * $load_ohm) / 1e-3)}]
}

# IIP3 of one record at pin_dbm per tone, with the worse of the two third-order products
proc twotone::analyse {times values f1 f2 pin_dbm} {
    variable floor_bins
    variable floor_margin_db
    if {$f2 <= $f1 || $f1 <= 0} {
        error "the tones must rise, not $f1 and $f2 Hz"
    }
    set step [step $times]
    set count [llength $times]
    set span [expr {$step * $count}]
    set low [bin $f1 $span]
    set high [bin $f2 $span]
    set spacing [expr {$high - $low}]
    set lower [expr {$low - $spacing}]
    set upper [expr {$high + $spacing}]
    if {$lower - $floor_bins - 3 * $spacing < 1 || $upper + $floor_bins + 3 * $spacing > $count / 2} {
        error "the tones and their products do not fit between dc and half the sample rate"
    }

    set amplitudes [amplitudes $values]
    set fund_low [dbm [lindex $amplitudes $low]]
    set fund_high [dbm [lindex $amplitudes $high]]
    set im3_low [dbm [lindex $amplitudes $lower]]
    set im3_high [dbm [lindex $amplitudes $upper]]

    # floor from the bins beside the cluster of products up to the ninth order
    set first [expr {$lower - 3 * $spacing}]
    set last [expr {$upper + 3 * $spacing}]
    set floor 0.0
    for {set bin [expr {$first - $floor_bins}]} {$bin < $first} {incr bin} {
        set floor [expr {max($floor, [lindex $amplitudes $bin])}]
    }
    for {set bin [expr {$last + 1}]} {$bin <= $last + $floor_bins} {incr bin} {
        set floor [expr {max($floor, [lindex $amplitudes $bin])}]
    }
    set floor_dbm [dbm $floor]

    # compared as amplitudes, so that an empty record fails here and not in a logarithm
    set im3 [expr {max($im3_low, $im3_high)}]
    set product [expr {max([lindex $amplitudes $lower], [lindex $amplitudes $upper])}]
    if {$product <= $floor * 10 ** ($floor_margin_db / 20.0)} {
        error "IM3 at [format %.2f $im3] dBm is within $floor_margin_db dB of the numerical floor\
            at [format %.2f $floor_dbm] dBm"
    }
    if {min([lindex $amplitudes $low], [lindex $amplitudes $high]) <= $product} {
        error "a fundamental at [format %.2f [expr {min($fund_low, $fund_high)}]] dBm is no larger than IM3"
    }
    set fund [expr {($fund_low + $fund_high) / 2.0}]
    return [dict create pin_dbm $pin_dbm fund_dbm $fund im3_low_dbm $im3_low im3_high_dbm $im3_high \
        floor_dbm $floor_dbm iip3_dbm [expr {$pin_dbm + ($fund - $im3) / 2.0}]]
}

# IIP3 where the slope-1 line through the fundamentals meets the slope-3 line through IM3
proc twotone::intercept {records} {
    if {[llength $records] < 2} {
        error "the slope fit needs at least two input powers"
    }
    set gain 0.0
    set offset 0.0
    set powers {}
    foreach record $records {
        set pin [dict get $record pin_dbm]
        if {[lsearch -exact -real $powers $pin] >= 0} {
            error "the slope fit needs two different input powers, not $pin dBm twice"
        }
        lappend powers $pin
        set im3 [expr {max([dict get $record im3_low_dbm], [dict get $record im3_high_dbm])}]
        set gain [expr {$gain + [dict get $record fund_dbm] - $pin}]
        set offset [expr {$offset + $im3 - 3 * $pin}]
    }
    set count [llength $records]
    return [expr {($gain - $offset) / (2.0 * $count)}]
}

# tones file of the bench: f1_hz, f2_hz, and a record = FILE PIN_DBM line for each waveform
proc twotone::read_tones {path} {
    variable number
    set text [read_text $path "tones file"]
    set found {records {}}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp "^(f1_hz|f2_hz)\\s*=\\s*($number)\$" $line -> name value]} {
            dict set found $name $value
        } elseif {[regexp "^record\\s*=\\s*(\\S+)\\s+($number)\$" $line -> file pin]} {
            dict lappend found records [list $file $pin]
        } else {
            error "$path:$row: cannot read '$line'"
        }
    }
    foreach name {f1_hz f2_hz} {
        if {![dict exists $found $name]} {
            error "$path gives no $name"
        }
    }
    if {![llength [dict get $found records]]} {
        error "$path names no record"
    }
    return $found
}

proc twotone::main {argv} {
    set usage "usage: tclsh checks/twotone.tcl \[-dir RUN_FOLDER\]"
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {[catch {options $argv {-dir} {} [list -dir $folder]} options] || [dict get $options -dir] eq ""} {
        puts stderr $usage
        return 2
    }
    set folder [dict get $options -dir]
    if {[catch {
        set tones [read_tones [file join $folder twotone.tones]]
        set results {}
        foreach record [dict get $tones records] {
            lassign $record file pin
            lassign [read_wave [file join $folder $file]] times values
            lappend results [analyse $times $values [dict get $tones f1_hz] [dict get $tones f2_hz] $pin]
        }
    } message]} {
        puts stderr "twotone: $message"
        return 1
    }

    # the last record is the single-power figure
    set last [lindex $results end]
    foreach name {pin_dbm fund_dbm im3_low_dbm im3_high_dbm floor_dbm iip3_dbm} {
        puts [format "%s = %.4f" $name [dict get $last $name]]
    }
    if {[llength $results] > 1} {
        if {[catch {intercept $results} fitted]} {
            puts stderr "twotone: $fitted"
            return 1
        }
        puts [format "iip3_fit_dbm = %.4f" $fitted]
        puts [format "iip3_agreement_db = %.4f" [expr {abs($fitted - [dict get $last iip3_dbm])}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [twotone::main $::argv]
}
