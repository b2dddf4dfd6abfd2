namespace eval noise_budget {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $noise_budget::root checks sim.tcl]

namespace eval noise_budget {
    variable number $::common::number
    namespace import ::common::*
    variable bench [file join $root lna benches noise.sp]

    # groups in the order of the signal path; the first pattern that matches a source's name wins
    variable groups {
        source {^rsource$}
        offchip {^(rlg|rdc|rls)$}
        m1 {\.xcore\.xm1\.}
        cex {\.xcore\.(xcex|xbc[0-9])\.}
        input_bias {\.xcore\.(xrb1|xm1r|xm2r|xcx1|xpa[0-9]+|xpr[0-9]+|xnr|xno)\.}
        cascode1 {\.xcore\.(xm2a|xm2d)[0-9]+\.}
        gate_lines {\.xcore\.(xi1a|xi1d|xi2a|xi2d|xib1|xib2|xcs1a|xcs1d|xcs2a|xcs2d|xcvc|xnc1|xnc2|xpc1)\.}
        load1 {\.(xcore\.xr1|xl1)\.}
        stage2 {\.(xcore\.(xcc|xrb3|xm3|xm3r|xm4r|xcx3|xpb[0-9]+|xm4a[0-9]+|xm4d[0-9]+|xcl|xbl[0-9]|xco)|xl2)\.}
    }
}

# noise.sp with the per-source output noise printed after its own figures
proc noise_budget::deck {path {band 3}} {
    set text [read_text $path "noise bench"]
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {
        error "band must be a whole number from 0 to 7, not '$band'"
    }
    if {![regsub -line {^\.param band=\d+} $text ".param band=$band" text]} {
        error "$path sets no .param band"
    }
    set analysis {noise v(rfout) vsource lin 1 $&centre $&centre}
    if {[string first $analysis $text] < 0} {
        error "$path has no line '$analysis'"
    }
    set text [string map [list $analysis "$analysis 1"] $text]
    if {![regsub {\n\.endc} $text "\nsetplot noise1\nprint all\n.endc" text]} {
        error "$path has no .endc"
    }

    # includes from the bench's own folder
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> card target]} {
            set line $card[file normalize [file join $folder $target]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# output noise density of every source, summed over its parts by the totals that ngspice prints
proc noise_budget::sources {log} {
    variable number
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^onoise_(.+?) = ($number)\\s*\$" $line -> name value]} {
            dict set values $name $value
        }
    }
    if {![dict exists $values spectrum]} {
        error "the log holds no onoise_spectrum"
    }
    set total [dict get $values spectrum]
    dict unset values spectrum

    # a part is named after its source and an underscore
    set names [dict keys $values]
    set found {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first ${other}_ $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set found $name [dict get $values $name]
        }
    }
    set sum 0.0
    dict for {name value} $found {
        set sum [expr {$sum + $value * $value}]
    }
    if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
        error "the sources add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz, not the printed $total"
    }
    return $found
}

# share of F - 1 of each group, referred to a 290 K source
proc noise_budget::budget {sources kelvin} {
    variable groups
    if {![dict exists $sources rsource]} {
        error "no noise of the source resistor rsource"
    }
    set reference [expr {[dict get $sources rsource] ** 2 * 290.0 / $kelvin}]
    set shares [dict create]
    foreach {group pattern} $groups {
        dict set shares $group 0.0
    }
    dict set shares other 0.0
    dict for {name value} $sources {
        set into other
        foreach {group pattern} $groups {
            if {[regexp $pattern $name]} {
                set into $group
                break
            }
        }
        if {$into eq "source"} {
            continue
        }
        dict set shares $into [expr {[dict get $shares $into] + $value * $value / $reference}]
    }
    dict unset shares source
    return $shares
}

proc noise_budget::main {argv} {
    variable bench
    variable root
    set usage "usage: tclsh lna/analysis/noise_budget.tcl \[-corner ss_hot\] \[-band 3\]"
    if {[catch {options $argv {-corner -band} {} {-corner ss_hot -band 3}} options]} {
        puts stderr $usage
        return 2
    }
    set corner [dict get $options -corner]
    if {[catch {
        set folder [file join $root build noise_budget $corner]
        set text [deck $bench [dict get $options -band]]
        file mkdir $folder
        set path [file join $folder budget.sp]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set figures [sim::run $path -corner $corner -dir $folder]
        set log [read_text [file join $folder run.log] "ngspice log"]
        set kelvin [expr {[dict get [sim::corner $corner] temp] + 273.15}]
        set shares [budget [sources $log] $kelvin]
    } message]} {
        puts stderr $message
        return 1
    }
    set total 0.0
    dict for {group share} $shares {
        puts [format "%-11s %8.4f" $group $share]
        set total [expr {$total + $share}]
    }
    puts [format "f_minus_1 = %.4f" $total]
    puts [format "nf_db = %.3f" [expr {10 * log10(1 + $total)}]]
    puts [format "nf_noise_db = %.3f" [dict get $figures nf_noise_db]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [noise_budget::main $::argv]
}
