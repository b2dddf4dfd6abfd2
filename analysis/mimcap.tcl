source [file join [file dirname [file dirname [file normalize [info script]]]] checks common.tcl]

namespace eval mimcap {
    variable number $::common::number
    namespace import ::common::*
    variable frequency 2.3e9
}

# area and perimeter terms and size limits that the kit's magic generator uses
proc mimcap::generator {{path ""}} {
    if {$path eq ""} {
        set path [tech magic ihp-sg13g2-cap.tcl]
    }
    set text [read_text $path "cap generator"]
    if {![regexp {proc\s+sg13g2::cap_cmim_defaults\s*\{\}\s*\{\s*return\s*\{([^\}]*(?:\{[^\}]*\}[^\}]*)*)\}} \
            $text -> body]} {
        error "$path holds no cap_cmim_defaults"
    }
    set body [string map [list "\\\n" " "] $body]
    if {[catch {dict size $body}]} {
        error "$path: cap_cmim_defaults is not a list of names and values"
    }
    set values {}
    foreach name {carea cperi wmin lmin wmax lmax} {
        if {![dict exists $body $name]} {
            error "$path: cap_cmim_defaults has no $name"
        }
        set value [dict get $body $name]
        if {![is_number $value] || $value <= 0} {
            error "$path: cap_cmim_defaults $name reads '$value', not a positive number"
        }
        dict set values $name $value
    }
    return $values
}

# Area and perimeter terms of the model cmim_core at a cap corner (typ, bcs or wcs),
# in fF/um^2 and fF/um. The cap_cmim subcircuit hands the model w and l in um.
proc mimcap::model {{corners ""} {library ""} {corner typ}} {
    if {$corners eq ""} {
        set corners [tech ngspice models cornerCAP.lib]
    }
    if {$library eq ""} {
        set library [tech ngspice models capacitors_mod.lib]
    }
    set text [read_text $library "cap model library"]
    if {![regexp -nocase -line {^\s*\.model\s+cmim_core\s+C\s*\((.*)\)\s*$} $text -> card]} {
        error "$library holds no cmim_core model"
    }
    set terms {}
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^\s)]+)} $card] {
        dict set terms [string tolower $name] $value
    }
    foreach name {cj cjsw} {
        if {![dict exists $terms $name]} {
            error "$library: cmim_core has no [string toupper $name]"
        }
    }
    if {![is_number [dict get $terms cjsw]] || [dict get $terms cjsw] < 0} {
        error "$library: cmim_core CJSW reads '[dict get $terms cjsw]', not a number of zero or more"
    }

    set area [dict get $terms cj]
    if {![is_number $area]} {
        set found [lib_param [read_text $corners "cap corner file"] cap_$corner $area]
        if {$found eq ""} {
            error "$corners: cap_$corner sets no $area"
        }
        set area [product $found]
    }
    if {![is_number $area] || $area <= 0} {
        error "cmim_core area term reads '$area', not a positive number"
    }
    return [dict create carea [expr {$area * 1e15}] cperi [expr {[dict get $terms cjsw] * 1e15}]]
}

# a corner value such as 0.9*1.5E-15, or the text unchanged
proc mimcap::product {text} {
    set factors [split [string map {" " ""} $text] *]
    foreach factor $factors {
        if {![is_number $factor]} {
            return $text
        }
    }
    return [tcl::mathop::* {*}$factors]
}

proc mimcap::check_side {limits name value} {
    if {![is_number $value]} {
        error "$name must be a number of micrometres, not '$value'"
    }
    set low [dict get $limits ${name}min]
    set high [dict get $limits ${name}max]
    if {$value < $low - 1e-9} {
        error "$name = $value um is under the cap_cmim minimum of $low um"
    }
    if {$value > $high + 1e-9} {
        error "$name = $value um is over the cap_cmim maximum of $high um"
    }
}

# one drawn unit in fF
proc mimcap::unit_ff {terms limits w l} {
    check_side $limits w $w
    check_side $limits l $l
    return [expr {[dict get $terms carea] * $w * $l + 2.0 * [dict get $terms cperi] * ($w + $l)}]
}

proc mimcap::check_counts {counts} {
    if {![llength $counts]} {
        error "counts must give the units of every bit, not '$counts'"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "a unit count must be a whole number of 1 or more, not '$count'"
        }
    }
}

# Code in fF of a base of one unit of its own size (none when base is empty)
# and bits of counts units each, bit 0 first. Off bits count for nothing.
proc mimcap::code_ff {terms limits unit base counts code} {
    check_counts $counts
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << [llength $counts])} {
        error "code must be a whole number from 0 to [expr {(1 << [llength $counts]) - 1}], not '$code'"
    }
    if {[llength $unit] != 2} {
        error "unit must be {w l}, not '$unit'"
    }
    set total 0.0
    if {[llength $base]} {
        if {[llength $base] != 2} {
            error "base must be {w l} or empty, not '$base'"
        }
        set total [unit_ff $terms $limits {*}$base]
    }
    set each [unit_ff $terms $limits {*}$unit]
    set bit 0
    foreach count $counts {
        if {$code >> $bit & 1} {
            set total [expr {$total + $count * $each}]
        }
        incr bit
    }
    return $total
}

# Q of a code whose on units each see the switch resistance ron in series:
# every on unit loses (w Cu)^2 ron, against the susceptance of the whole code.
proc mimcap::q_estimate {code_ff unit_ff ron on_units} {
    variable frequency
    foreach {name value} [list code_ff $code_ff unit_ff $unit_ff ron $ron] {
        if {![is_number $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
    }
    if {![string is integer -strict $on_units] || $on_units < 1} {
        error "on_units must be a whole number of 1 or more, not '$on_units'"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {$code_ff * 1e-15 / ($omega * ($unit_ff * 1e-15) ** 2 * $ron * $on_units)}]
}

# Gate shunt in fF with every bit off: each bit's caps in series with what its
# middle node sees to ground, the off switches and the pull-up.
proc mimcap::shunt_ff {unit_ff coff_ff cpull_ff counts} {
    check_counts $counts
    foreach {name value} [list unit_ff $unit_ff coff_ff $coff_ff cpull_ff $cpull_ff] {
        if {![is_number $value] || $value < 0} {
            error "$name must be a number of zero or more, not '$value'"
        }
    }
    set total 0.0
    foreach count $counts {
        set series [expr {$count * $unit_ff}]
        set middle [expr {$count * $coff_ff + $cpull_ff}]
        if {$series + $middle > 0} {
            set total [expr {$total + $series * $middle / ($series + $middle)}]
        }
    }
    return $total
}

proc mimcap::main {argv} {
    set usage "usage: tclsh analysis/mimcap.tcl -w UM -l UM \[-base {W L}\] \[-counts {1 2 4}\] \[-terms model|generator\]"
    if {[catch {options $argv {-w -l -base -counts -terms} {-w -l} {-base {} -counts {1 2 4} -terms model}} options]} {
        puts stderr $usage
        return 2
    }
    if {[dict get $options -terms] ni {model generator}} {
        puts stderr $usage
        return 2
    }
    set failed [catch {
        set limits [generator]
        set terms [expr {[dict get $options -terms] eq "model" ? [model] : $limits}]
        set unit [list [dict get $options -w] [dict get $options -l]]
        set base [dict get $options -base]
        set counts [dict get $options -counts]
        set lines [list [format "unit_ff = %.4g" [unit_ff $terms $limits {*}$unit]]]
        if {[llength $base]} {
            lappend lines [format "base_ff = %.4g" [code_ff $terms $limits $unit $base $counts 0]]
        }
        check_counts $counts
        for {set code 0} {$code < (1 << [llength $counts])} {incr code} {
            lappend lines [format "c${code}_ff = %.4g" [code_ff $terms $limits $unit $base $counts $code]]
        }
    } message]
    if {$failed} {
        puts stderr $message
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [mimcap::main $::argv]
}
