package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root checks sim.tcl]
source [file join $root analysis pelgrom.tcl]
source [file join $root analysis capmatch.tcl]
set benches [file join $root lna benches]
set mirror [file join $benches mirror.sp]
set cex [file join $benches cex.sp]
set netlist [file join $root lna lna.spice]
set cases [file join $root tests cases lna_matching]
set folder [file join $root build tests lna_matching]
set samples 30
set band 1.35
file delete -force $folder
file mkdir $folder

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc edit {text changes what} {
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "$what has no '$old' to change"
        }
    }
    string map $changes $text
}

# A bench copy in the run folder whose lna include names a copy of another
# netlist. Both copies take their own string-map changes, and the other
# includes of the bench are made absolute.
proc derive {name bench lna {changes {}} {lna_changes {}}} {
    global folder
    set copy [file join $folder $name.lna]
    write $copy [edit [common::read_text $lna "netlist"] $lna_changes [file tail $lna]]
    set text [edit [common::read_text $bench "bench"] $changes [file tail $bench]]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> target]} {
            if {$target eq "../lna.spice"} {
                set line ".include $copy"
                incr found
            } else {
                set line ".include [file join [file dirname $bench] $target]"
            }
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "[file tail $bench] includes ../lna.spice $found times, not once"
    }
    set path [file join $folder $name.sp]
    write $path [join $lines \n]
    return $path
}

# Named figures of one run at tt. An ngspice error, a figure that is not a
# number, a missing figure or one printed twice is an error.
proc figures {name deck names args} {
    set printed [sim::run $deck -corner tt -dir [file join $::folder $name] {*}$args]
    set found {}
    foreach figure $names {
        set values {}
        foreach {key value} $printed {
            if {$key eq $figure} {
                lappend values $value
            }
        }
        if {![llength $values]} {
            error "$name printed no $figure"
        }
        if {[llength $values] > 1} {
            error "$name printed $figure [llength $values] times"
        }
        dict set found $figure [lindex $values 0]
    }
    return $found
}

proc figure {name deck figure args} {
    dict get [figures $name $deck [list $figure] {*}$args] $figure
}

# one run for each seed from 1, in turn
proc spread {bench name} {
    set values {}
    for {set seed 1} {$seed <= $::samples} {incr seed} {
        set run [file rootname [file tail $bench]]_seed$seed
        lappend values [figure $run $bench $name -seed $seed]
    }
    return $values
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample sigma within a factor of band of the estimate, either way
proc agrees {simulated estimate} {
    foreach value [list $simulated $estimate] {
        if {![common::is_number $value] || $value <= 0} {
            error "a sigma of '$value' cannot be compared"
        }
    }
    set ratio [expr {double($simulated) / $estimate}]
    expr {$ratio >= 1.0 / $::band && $ratio <= $::band}
}

# a unit within 0.05 % of the mean unit
proc equal_units {value} {
    expr {abs($value) < 0.05}
}

# Vt and beta sigma, as a fraction of the current, of one device instance at its own id/gm
proc instance_sigma {values width length id_gm} {
    set vt [expr {[dict get $values delvto] / sqrt($width * $length) / $id_gm}]
    expr {sqrt($vt ** 2 + [pelgrom::beta $values $width $length] ** 2)}
}

# id/gm in volts of the devices in the estimate, probed on the schematic at tt
proc id_gm {} {
    global mirror netlist made
    if {![info exists made(id_gm)]} {
        set devices {m1 {xm1 nmos} nmos {xnr nmos} pmos {xpr1 pmos}}
        set probes {}
        dict for {name device} $devices {
            set probe "@n.xdut.xcore.[lindex $device 0].nsg13_lv_[lindex $device 1]"
            lappend probes "let ${name}_id_gm_mv = 1e3*abs($probe\[ids\]/$probe\[gm\])" \
                "echo ${name}_id_gm_mv = \$&${name}_id_gm_mv"
        }
        set deck [derive mirror_probed $mirror $netlist [list .endc "[join $probes \n]\n.endc"]]
        set found [figures mirror_probed $deck [lmap name [dict keys $devices] {string cat $name _id_gm_mv}]]
        set made(id_gm) [dict map {name device} $devices {expr {[dict get $found ${name}_id_gm_mv] * 1e-3}}]
    }
    return $made(id_gm)
}

# The mirror estimate holds three terms: the M1 replica against M1, each one
# instance with its own dl and dw draw (which mirror_sigma would share out
# over M1's 45 fingers), the nmos 1:1 mirror and the pmos 4:4 ratio array.
# The replica's cascode, the cascode gate stack and RB1 are left out.
proc mirror_terms {} {
    set kit [pelgrom::parameters]
    set nmos [pelgrom::device $kit sg13_lv_nmos]
    set pmos [pelgrom::device $kit sg13_lv_pmos]
    set id_gm [id_gm]
    dict create \
        replica [expr {100 * [instance_sigma $nmos 4.44 0.13 [dict get $id_gm m1]]}] \
        m1 [expr {100 * [instance_sigma $nmos 199.8 0.13 [dict get $id_gm m1]]}] \
        nmos [expr {100 * [pelgrom::mirror_sigma $nmos 20 4 [dict get $id_gm nmos] 1 1]}] \
        pmos [expr {100 * [pelgrom::mirror_sigma $pmos 10 1 [dict get $id_gm pmos] 4 4]}]
}

proc total {terms} {
    set sum 0.0
    dict for {name value} $terms {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum)}
}

proc cex_estimate {side} {
    capmatch::mismatch_sigma_pct [capmatch::parameters] $side $side {1 2 4}
}

# sample runs, each made once
proc samples {bench name} {
    global made
    if {![info exists made($name)]} {
        set made($name) [spread $bench $name]
    }
    return $made($name)
}

# bench arithmetic on ideal blocks
test lna_matching-1.1 {the mirror bench reads 2.000 % on an ideal block with 45.9 times IREF out of LS} -body {
    set deck [derive mirror_ideal $mirror [file join $cases ideal_mirror.inc]]
    format %.3f [figure mirror_ideal $deck ratio_error_pct]
} -result 2.000

# bit 0 at 101 fF against 701 fF over seven units: 100 (101/(701/7) - 1) = 0.8559 %
test lna_matching-1.2 {the cex bench reads 0.8559 % on an ideal array with bit 0 one percent high} -body {
    set deck [derive cex_ideal $cex [file join $cases ideal_cex.inc]]
    format %.4f [figure cex_ideal $deck unit_mismatch_pct]
} -result 0.8559

test lna_matching-1.3 {an array that no code moves is an error} -body {
    set deck [derive cex_stuck $cex [file join $cases stuck_cex.inc]]
    figure cex_stuck $deck unit_mismatch_pct
} -returnCodes error -match glob -result {ngspice failed on *cex_stuck.sp: *divide*}

test lna_matching-1.4 {a cex run that prints no unit_mismatch_pct is an error} -body {
    set deck [derive cex_silent $cex [file join $cases ideal_cex.inc] \
        [list "echo unit_mismatch_pct = \$&unit_mismatch_pct\n" ""]]
    figure cex_silent $deck unit_mismatch_pct
} -returnCodes error -result {cex_silent printed no unit_mismatch_pct}

test lna_matching-1.5 {a unit after the figure is an error} -body {
    set deck [derive cex_unit $cex [file join $cases ideal_cex.inc] \
        [list "echo unit_mismatch_pct = \$&unit_mismatch_pct" "echo unit_mismatch_pct = \$&unit_mismatch_pct%"]]
    figure cex_unit $deck unit_mismatch_pct
} -returnCodes error -match glob -result {figure unit_mismatch_pct reads '*%', not a number}

test lna_matching-1.6 {a mirror run that prints no ratio_error_pct is an error} -body {
    set deck [derive mirror_silent $mirror [file join $cases ideal_mirror.inc] \
        [list "echo ratio_error_pct = \$&ratio_error_pct\n" ""]]
    figure mirror_silent $deck ratio_error_pct
} -returnCodes error -match glob -result {*printed no figure*}

# figures without mismatch
test lna_matching-2.1 {the mirror reads 1 to 3 % high at tt without mismatch, from the replica's edge finger} -body {
    set value [figure mirror_tt $mirror ratio_error_pct]
    puts [format "mirror at tt without mismatch: %.3f %%" $value]
    expr {$value > 1 && $value < 3}
} -result 1

# The code buffers leave the switch gates of each bit free to follow its
# channel at 2.3 GHz, which takes more from a bit the more switches it drives.
test lna_matching-2.2 {with its gate lines at AC ground the Cex reads within 0.05 % of zero at tt} -body {
    set line "XBC2 CEX2 B2 VDD VSS lna_buf"
    set held [derive cex_held $cex $netlist {} \
        [list $line "$line\nCHOLD0 B0 VSS 100p\nCHOLD1 B1 VSS 100p\nCHOLD2 B2 VSS 100p"]]
    set value [figure cex_held $held unit_mismatch_pct]
    puts [format "cex at tt without mismatch, gate lines held: %.4f %%" $value]
    equal_units $value
} -result 1

test lna_matching-2.3 {as drawn the Cex reads within 1.5 % of zero at tt without mismatch} -body {
    set value [figure cex_tt $cex unit_mismatch_pct]
    puts [format "cex at tt without mismatch: %.4f %%" $value]
    expr {abs($value) < 1.5}
} -result 1

# 100.05 and 100.06 fF read 0.0428 and 0.0514 %
test lna_matching-2.4 {the 0.05 % check passes bit 0 at 100.05 fF and fails it at 100.06 fF} -body {
    lmap unit {100.05 100.06} {
        set deck [derive cex_bit0_$unit $cex [file join $cases ideal_cex.inc] {} \
            [list ".param bit0_unit=101f" ".param bit0_unit=${unit}f"]]
        equal_units [figure cex_bit0_$unit $deck unit_mismatch_pct]
    }
} -result {1 0}

# spread against the hand estimate
test lna_matching-3.1 "the mirror's sigma over $samples seeds agrees with the Pelgrom estimate within $band" -body {
    set values [samples $mirror ratio_error_pct]
    set simulated [pelgrom::sample_sigma $values]
    set terms [mirror_terms]
    set estimate [total $terms]
    puts [format "mirror over %d seeds: mean %.3f %%, sigma %.3f %%, estimate %.3f %% (%s)" $samples \
        [mean $values] $simulated $estimate [join [lmap {name value} $terms {format "%s %.3f" $name $value}] ", "]]
    agrees $simulated $estimate
} -result 1

test lna_matching-3.2 "the cex sigma over $samples seeds agrees with the MIM estimate within $band" -body {
    set values [samples $cex unit_mismatch_pct]
    set simulated [pelgrom::sample_sigma $values]
    set estimate [cex_estimate 6.65]
    puts [format "cex over %d seeds: mean %.4f %%, sigma %.4f %%, estimate %.4f %%" $samples \
        [mean $values] $simulated $estimate]
    agrees $simulated $estimate
} -result 1

test lna_matching-3.3 {the agreement passes 1.34 and fails 1.36 either way, and fails a factor 2} -body {
    lmap ratio {1.34 1.36 0.7463 0.7353 2.0 0.5} {
        agrees $ratio 1.0
    }
} -result {1 0 1 0 0 0}

test lna_matching-3.4 {the samples fail an estimate without the replica term, and one for a quarter-area unit} -body {
    set terms [mirror_terms]
    dict unset terms replica
    list [agrees [pelgrom::sample_sigma [samples $mirror ratio_error_pct]] [total $terms]] \
        [agrees [pelgrom::sample_sigma [samples $cex unit_mismatch_pct]] [cex_estimate 3.325]]
} -result {0 0}

test lna_matching-3.5 {a sigma of zero cannot be compared} -body {
    agrees 0 1.0
} -returnCodes error -result {a sigma of '0' cannot be compared}

cleanupTests
