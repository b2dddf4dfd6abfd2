# Every structure of lna_core drawn by the library alone: the parts of
# lna/lna_parts.tcl name every device of lna_core in lna/lna.spice once, and
# each part is clean in Magic's rules with the devices of its schematic
# instances (nets, finger width and length, finger count), its shorted dummies
# left out.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lna lna_parts.tcl]

# subcircuits of a netlist: name -> {ports lines}
proc subcircuits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text { }]
    set found {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set found $name [list [lrange $words 2 end] {}]
            }
            .ends {
                set name ""
            }
            x* {
                if {$name eq ""} continue
                set entry [dict get $found $name]
                lset entry 1 [list {*}[lindex $entry 1] $words]
                dict set found $name $entry
            }
        }
    }
    return $found
}

# value with a u suffix in um, with format %.4g
proc micro {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        error "size \"$value\" is not in um"
    }
    return [format %.4g $number]
}

# XPR1-4 -> XPR1 XPR2 XPR3 XPR4; XCEX.XC11-12 -> XCEX.XC11 XCEX.XC12
proc expand {names} {
    set out {}
    foreach name $names {
        if {[regexp {^(.*[A-Z])([0-9]+)-([0-9]+)$} $name -> stem first last]} {
            for {set i $first} {$i <= $last} {incr i} {
                lappend out $stem$i
            }
        } else {
            lappend out $name
        }
    }
    return $out
}

# Devices of one instance line in a subcircuit, flattened, as finger entries
# {model terminals... w l}. map gives the subcircuit's nets in the core's names;
# a net it lacks is internal and written mid.
proc flatten {circuits words map} {
    set model [lindex $words end]
    set at [lsearch -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|[a-z_]+)$}]
    set model [lindex $words $at]
    set nets [lmap net [lrange $words 1 $at-1] {expr {[dict exists $map $net] ? [dict get $map $net] : "mid"}}]
    if {[dict exists $circuits $model]} {
        lassign [dict get $circuits $model] ports lines
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        set out {}
        foreach line $lines {
            lappend out {*}[flatten $circuits $line $inner]
        }
        return $out
    }
    set w ""
    set l ""
    set ng 1
    foreach word [lrange $words $at+1 end] {
        regexp {^w=(.*)$} $word -> w
        regexp {^l=(.*)$} $word -> l
        regexp {^ng=(.*)$} $word -> ng
    }
    set finger [format %.4g [expr {[micro $w] / $ng}]]
    return [lrepeat $ng [list $model {*}$nets $finger [micro $l]]]
}

# an entry with drain and source, or the two ends, in one order
proc normal {entry} {
    set model [lindex $entry 0]
    if {$model in {sg13_lv_nmos sg13_lv_pmos} && [string compare [lindex $entry 1] [lindex $entry 3]] > 0} {
        set entry [lreplace $entry 1 3 [lindex $entry 3] [lindex $entry 2] [lindex $entry 1]]
    }
    if {$model eq "rppd" && [string compare [lindex $entry 1] [lindex $entry 2]] > 0} {
        set entry [lreplace $entry 1 2 [lindex $entry 2] [lindex $entry 1]]
    }
    return $entry
}

# a dummy: drain, gate and source on one net, or both resistor ends on one net
proc dummy {entry} {
    switch [lindex $entry 0] {
        sg13_lv_nmos - sg13_lv_pmos {
            return [expr {[lindex $entry 1] eq [lindex $entry 2] && [lindex $entry 2] eq [lindex $entry 3]}]
        }
        rppd {
            return [expr {[lindex $entry 1] eq [lindex $entry 2]}]
        }
    }
    return 0
}

proc tally {entries} {
    set counts {}
    foreach entry $entries {
        dict incr counts [normal $entry]
    }
    return [lsort -stride 2 -index 0 [lsort -stride 2 $counts]]
}

set circuits [subcircuits [file join $root lna lna.spice]]
lassign [dict get $circuits lna_core] core_ports core_lines
set core {}
foreach line $core_lines {
    dict set core [lindex $line 0] $line
}

# the schematic's finger entries of one part
proc expected {instances} {
    global circuits core core_ports
    set map {}
    foreach line [dict values $core] {
        foreach net [lrange $line 1 end] {
            dict set map $net $net
        }
    }
    set entries {}
    foreach name [expand $instances] {
        set path [split $name .]
        set line [dict get $core [lindex $path 0]]
        if {[llength $path] == 1} {
            lappend entries {*}[flatten $circuits $line $map]
            continue
        }
        # one device inside a subcircuit instance of the core
        set model [lindex $line end]
        lassign [dict get $circuits $model] ports lines
        set inner {}
        foreach port $ports net [lrange $line 1 end-1] {
            dict set inner $port $net
        }
        set found [lsearch -inline -index 0 $lines [lindex $path 1]]
        if {$found eq ""} {
            error "no instance [lindex $path 1] in $model"
        }
        lappend entries {*}[flatten $circuits $found $inner]
    }
    return [tally $entries]
}

set wanted {}
foreach {instance line} $core {
    set model [lindex $line end]
    if {$model in {lna_cex lna_cload}} {
        foreach inner [lindex [dict get $circuits $model] 1] {
            lappend wanted $instance.[lindex $inner 0]
        }
    } else {
        lappend wanted $instance
    }
}
test lna_parts-1.1 {the parts name every device of lna_core once, and devices inside its subcircuit instances once} -body {
    set named {}
    foreach {name instances call} $lna_parts {
        lappend named {*}[expand $instances]
    }
    list [lsort $named] [llength $named] [llength [lsort -unique $named]]
} -result [list [lsort $wanted] [llength $wanted] [llength $wanted]]

# one magic run draws every part
set folder [file join $root build tests lna_parts]
file delete -force $folder
file mkdir $folder
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic lna_parts.tcl]
set drawn {}
set extracted {}
set finished 0
catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output
foreach line [split $output \n] {
    if {[regexp {^part (\S+) (drc|error) (.*)$} $line -> name kind rest]} {
        dict set drawn $name $kind [lindex $rest 0]
    } elseif {[regexp {^device (\S+) (.*)$} $line -> name rest]} {
        dict lappend extracted $name [lindex $rest 0]
    } elseif {$line eq "parts done"} {
        set finished 1
    }
}

proc part {name instances} {
    global drawn extracted finished
    if {!$finished} {
        return "magic did not finish"
    }
    if {![dict exists $drawn $name]} {
        return "not drawn"
    }
    if {[dict exists $drawn $name error]} {
        return "error: [dict get $drawn $name error]"
    }
    set errors [dict get $drawn $name drc]
    if {$errors ne "0"} {
        return "$errors drc errors"
    }
    set devices {}
    if {[dict exists $extracted $name]} {
        set devices [dict get $extracted $name]
    }
    set found [tally [lsearch -all -inline -not [lmap entry $devices {expr {[dummy $entry] ? "" : $entry}}] {}]]
    set wanted [expected $instances]
    if {$found ne $wanted} {
        return "devices $found, schematic $wanted"
    }
    return ok
}

set number 0
foreach {name instances call} $lna_parts {
    incr number
    test lna_parts-2.$number "$name ($instances) drawn as in the schematic" -body [list part $name $instances] -result ok
}

cleanupTests
