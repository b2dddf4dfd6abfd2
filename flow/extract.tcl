source [file join [file dirname [file dirname [file normalize [info script]]]] checks common.tcl]

namespace eval extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number $::common::number
    namespace import ::common::*
    variable kit $::common::kit
    variable frequency 2.3e9
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # magic prints these when a cell cannot be read as written
    variable fatal_patterns {
        {couldn't be read} {contained format error} {has technology}
        {First line in file} {Unrecognized layer} {^Error}
    }

    # Each spiral's metal is one net to Magic, so its cell is extracted alone:
    # its resistance is the lumped value that Magic works out from each layer's
    # area and perimeter, and its TopVia2 cuts are listed for their contact
    # resistance. The rest of the cell is extracted flat without the spirals.
    variable magic_script {
addpath {%MAG%}
if {[catch {load {%CELL%} -silent} message]} {
    puts "extract-error $message"
    quit -noprompt
}
select top cell
expand

# spiral instances of the top cell
set spirals {}
foreach instance [instance list children] {
    set child [instance list celldef $instance]
    if {[cellname property $child primitive] eq "spiral_octagon"} {
        select cell $instance
        set bbox [select bbox]
        puts "extract-spiral [list $instance $child [cellname property $child nets] $bbox]"
        lappend spirals $instance $child $bbox
    }
}
select clear

proc extract_flat {name} {
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $name.spice
}

# each spiral cell alone
foreach child [lsort -unique [lmap {instance child bbox} $spirals {set child}]] {
    load $child -silent
    select top cell
    flatten ${child}_alone
    load ${child}_alone -silent
    extract_flat ${child}_alone

    box -10000um -10000um 10000um 10000um
    select area inductor
    if {[llength [lindex [what -list] 0]]} {
        puts "extract-keepout [list $child [select bbox]]"
    }
    select clear
    cif see VIA6
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        puts "extract-cut [list $child [box values]]"
    }
    feedback clear
}

# the rest of the cell, flat without its spirals
load {%CELL%} -silent
foreach {instance child bbox} $spirals {
    select cell $instance
    delete
}
select top cell
flatten {%CELL%_rest}
load {%CELL%_rest} -silent
extract_flat {%CELL%_rest}

# keep-out outside the spiral cells
box -10000um -10000um 10000um 10000um
select area inductor
if {[llength [lindex [what -list] 0]]} {
    puts "extract-stray [select bbox]"
}
select clear

# labels over each spiral's place, among them those on its lead ends
foreach {instance child bbox} $spirals {
    box values {*}[lmap value $bbox {format %sum $value}]
    select area
    puts "extract-labels [list $instance [lsort -unique [lmap label [lindex [what -list] 1] {lindex $label 0}]]]"
    select clear
}
puts "extract-done"
quit -noprompt
}
}

# a SPICE number such as 13u or 2.1e-6
proc extract::spice_number {text} {
    variable number
    variable scales
    set text [string tolower [string trim $text]]
    if {![regexp "^($number)(meg|\[tgkmunpfa\])?\[a-z\]*\$" $text -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return [expr {double($value)}]
}

# ports of the cell and its inductor2 instances
proc extract::schematic {path cell} {
    set text [read_text $path "schematic"]
    set lines {}
    foreach line [split $text \n] {
        # continuation lines join the card above
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set plain [lsearch -all -inline -not -glob $words *=*]
            if {[string tolower [lindex $plain end]] eq "inductor2"} {
                lappend found [list [lindex $words 0] [lrange $plain 1 end-1] [lsearch -all -inline -glob $words *=*]]
            }
        }
    }
    if {![llength $ports]} {
        error "$path holds no .subckt $cell with ports"
    }
    if {![llength $found]} {
        error "$path: $cell holds no inductor2 instance"
    }
    set spirals {}
    foreach entry $found {
        lassign $entry name nets assignments
        if {[llength $nets] != 3} {
            error "$path: $name has [llength $nets] nets, and inductor2 takes LA, LB and the substrate"
        }
        set values {}
        foreach assignment $assignments {
            lassign [split $assignment =] key value
            dict set values [string tolower $key] $value
        }
        set sizes {}
        foreach key {w s d nr_r} {
            if {![dict exists $values $key]} {
                error "$path: $name has no $key"
            }
            if {[catch {spice_number [dict get $values $key]} value]} {
                error "$path: $name has $key = [dict get $values $key], which $value"
            }
            dict set sizes $key $value
        }
        if {[dict get $sizes nr_r] != round([dict get $sizes nr_r]) || [dict get $sizes nr_r] < 1} {
            error "$path: $name has nr_r = [dict get $values nr_r], not a whole number of turns"
        }
        lappend spirals [dict create name $name nets $nets values $values sizes $sizes]
    }
    return [dict create ports $ports spirals $spirals]
}

# skin factor and the substrate branch of one side from the spiral model
proc extract::model {script sizes frequency} {
    set arguments [list -turns [expr {round([dict get $sizes nr_r])}]]
    foreach option {-width -spacing -inner} key {w s d} {
        lappend arguments $option [format %.6g [expr {[dict get $sizes $key] * 1e6}]]
    }
    lappend arguments -freq $frequency
    if {![file isfile $script]} {
        error "spiral model $script is missing"
    }
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]} {
        error "the spiral model failed ([string trim [lindex [split $output \n] 0]])"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {skin_factor r_sub_ohm c_sub_ff l_nh} {
        if {![dict exists $figures $name]} {
            error "the spiral model printed no $name"
        }
        if {[catch {spice_number [dict get $figures $name]} value] || $value <= 0} {
            error "the spiral model printed $name = [dict get $figures $name], not a positive number"
        }
        dict set figures $name $value
    }
    if {[dict get $figures skin_factor] < 1} {
        error "the spiral model printed skin_factor = [dict get $figures skin_factor], under 1"
    }
    return $figures
}

# temperature coefficient of extracted aluminium wiring, from the kit's Rparasitic model
proc extract::wire_tc {path} {
    set text [read_text $path "kit resistor models"]
    if {![regexp -nocase {\.subckt\s+Rparasitic\s[^\n]*\n\.param[^\n]*\mTC1=(\S+)} $text -> value]
        || ![string is double -strict $value]} {
        error "$path gives no TC1 for Rparasitic"
    }
    return $value
}

# nominal TopVia2 contact resistance in ohms per cut
proc extract::contact {path} {
    set text [read_text $path "Magic extraction file"]
    if {![regexp -line {^\s*contact\s+via6\s+(\S+)\s*$} $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "$path gives no contact resistance for via6"
    }
    return [expr {$value / 1000.0}]
}

proc extract::run_magic {mag cell folder} {
    variable magic_script
    variable fatal_patterns
    variable kit
    set rc [tech magic $kit.magicrc]
    if {![file isfile [file join $mag $cell.mag]]} {
        error "layout [file join $mag $cell.mag] is missing; run make layout"
    }
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts -nonewline $channel [string map [list %MAG% [file normalize $mag] %CELL% $cell] $magic_script]
    close $channel

    # the shell may name another kit in PDK, and magic must see this one
    set saved [array get ::env PDK]
    set ::env(PDK) $kit
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > magic.out 2> magic.err} message]
    cd $here
    unset ::env(PDK)
    array set ::env $saved

    set out [file join $folder magic.out]
    if {$failed && ![file exists $out]} {
        error "magic did not run: $message"
    }
    set text [read_text $out "magic log"]
    set problems [split [read_text [file join $folder magic.err] "magic messages"] \n]
    foreach line [concat [split $text \n] $problems] {
        if {[regexp {^extract-error (.*)$} $line -> why]} {
            error "magic cannot load $cell ($why)"
        }
        foreach pattern $fatal_patterns {
            if {[regexp -- $pattern $line]} {
                error "magic could not read $cell ([string trim $line])"
            }
        }
    }
    if {[lsearch -exact [split $text \n] extract-done] < 0} {
        error "magic stopped before the end (see [file join $folder magic.out])"
    }
    set spirals {}
    set cells {}
    set stray {}
    set labels {}
    foreach line [split $text \n] {
        if {![regexp {^extract-(spiral|keepout|cut|stray|labels) (.*)$} $line -> kind fields]} {
            continue
        }
        switch -- $kind {
            spiral {
                lassign $fields instance child nets bbox
                lappend spirals [dict create instance $instance cell $child nets $nets bbox $bbox]
                dict set cells $child [dict create ext [file join $folder ${child}_alone.ext] \
                    spice [file join $folder ${child}_alone.spice] keepout {} cuts {}]
            }
            keepout - cut {
                lassign $fields child box
                if {![dict exists $cells $child]} {
                    error "magic reports a $kind of $child, which is no spiral cell of $cell"
                }
                if {$kind eq "keepout"} {
                    dict set cells $child keepout $box
                } else {
                    set cuts [dict get $cells $child cuts]
                    dict set cells $child cuts [lappend cuts $box]
                }
            }
            stray {
                set stray $fields
            }
            labels {
                lassign $fields instance names
                dict set labels $instance $names
            }
        }
    }
    return [dict create spirals $spirals cells $cells stray $stray labels $labels \
        rest [dict create ext [file join $folder ${cell}_rest.ext] spice [file join $folder ${cell}_rest.spice]]]
}

# nodes of a Magic .ext file with their lumped resistance, capacitance and
# area and perimeter in each resistance class
proc extract::read_ext {path} {
    set text [read_text $path "Magic extraction"]
    set classes {}
    set nodes {}
    set equivs {}
    set substrate ""
    set row 0
    foreach line [split $text \n] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            resistclasses {
                set classes [lrange $words 1 end]
                foreach value $classes {
                    if {![string is double -strict $value]} {
                        error "$path:$row: resistance class '$value' is not a number"
                    }
                }
            }
            node {
                set name [string trim [lindex $words 1] \"]
                set fields [lrange $words 2 end]
                set count [llength $classes]
                if {!$count} {
                    error "$path:$row: a node comes before the resistance classes"
                }
                # resistance, capacitance, x, y and type come before the classes
                if {[llength $fields] < 5 + 2 * $count} {
                    error "$path:$row: node $name has [llength $fields] fields, under the [expr {5 + 2 * $count}] that $count classes need"
                }
                set sizes [lrange $fields 5 [expr {4 + 2 * $count}]]
                foreach value [concat [lrange $fields 0 3] $sizes] {
                    if {![string is double -strict $value]} {
                        error "$path:$row: node $name holds '$value', not a number"
                    }
                }
                dict set nodes $name [dict create lumped [lindex $fields 0] sizes $sizes]
            }
            equiv {
                lappend equivs [lmap word [lrange $words 1 2] {string trim $word \"}]
            }
            substrate {
                set substrate [string trim [lindex $words 1] \"]
            }
        }
    }
    if {![llength $classes]} {
        error "$path has no resistance classes"
    }
    if {![dict size $nodes]} {
        error "$path has no node"
    }
    return [dict create classes $classes nodes $nodes equivs $equivs substrate $substrate]
}

# The lumped resistance that Magic writes for a node, in squares of one
# class: a strip of area A and perimeter P has (P + r) / (P - r) squares,
# with r = sqrt(P^2 - 16 A).
proc extract::squares {area perimeter} {
    if {$area <= 0} {
        return 0.0
    }
    set root [expr {$perimeter ** 2 - 16.0 * $area}]
    if {$root <= 0} {
        return 1.0
    }
    set root [expr {sqrt($root)}]
    return [expr {($perimeter + $root) / ($perimeter - $root)}]
}

# the node that a label names, through Magic's equivalences
proc extract::node_of {ext name} {
    set nodes [dict get $ext nodes]
    if {[dict exists $nodes $name]} {
        return $name
    }
    foreach pair [dict get $ext equivs] {
        lassign $pair a b
        if {$a eq $name && [dict exists $nodes $b]} {
            return $b
        }
        if {$b eq $name && [dict exists $nodes $a]} {
            return $a
        }
    }
    return ""
}

# names that Magic gives each node, the node's own first
proc extract::aliases {ext node} {
    set names [list $node]
    foreach pair [dict get $ext equivs] {
        if {$node in $pair} {
            lappend names {*}$pair
        }
    }
    return [lsort -unique $names]
}

# resistance of the spiral's metal in ohms from one node
proc extract::metal {ext node} {
    set total 0.0
    foreach {area perimeter} [dict get $ext nodes $node sizes] sheet [dict get $ext classes] {
        set total [expr {$total + $sheet / 1000.0 * [squares $area $perimeter]}]
    }

    # Magic writes its lumped value rounded to whole ohms, so a misread column shows as a larger gap
    set lumped [dict get $ext nodes $node lumped]
    if {abs($total - $lumped) > 0.75 + 0.02 * $total} {
        error "the areas of node $node give [format %.3f $total] ohm, where Magic writes $lumped ohm"
    }
    return $total
}

# TopVia2 cuts grouped into arrays: cuts closer than one cut pitch belong together
proc extract::arrays {cuts keepout} {
    set inside {}
    lassign $keepout kx1 ky1 kx2 ky2
    foreach box $cuts {
        if {[llength $box] != 4} {
            error "cut box '$box' is not four numbers"
        }
        lassign $box x1 y1 x2 y2
        if {$x1 >= $kx1 && $x2 <= $kx2 && $y1 >= $ky1 && $y2 <= $ky2} {
            lappend inside $box
        }
    }
    set count [llength $inside]
    set group {}
    for {set i 0} {$i < $count} {incr i} {
        lappend group $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $inside $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $inside $j] bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {max($dx, $dy) < 1.5 * ($ax2 - $ax1)} {
                lset group [leader $group $i] [leader $group $j]
            }
        }
    }
    set sizes {}
    for {set i 0} {$i < $count} {incr i} {
        dict incr sizes [leader $group $i]
    }
    return [dict values $sizes]
}

proc extract::leader {groups index} {
    while {[lindex $groups $index] != $index} {
        set index [lindex $groups $index]
    }
    return $index
}

# capacitors of Magic's netlist as {a b farads}
proc extract::capacitors {path} {
    set found {}
    set row 0
    foreach line [split [read_text $path "Magic netlist"] \n] {
        incr row
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {[catch {spice_number $value} farads]} {
            error "$path:$row: capacitor value '$value' is not a number"
        }
        lappend found [list $a $b $farads]
    }
    return $found
}

# name of the substrate node in a Magic .ext file
proc extract::substrate {path} {
    set text [read_text $path "Magic extraction"]
    if {![regexp -line {^substrate "([^"]+)"} $text -> name]} {
        error "$path names no substrate node"
    }
    return $name
}

# the one node of a spiral cell extracted alone
proc extract::spiral_node {ext where} {
    set pieces [lsearch -all -inline -not -exact [dict keys [dict get $ext nodes]] [dict get $ext substrate]]
    if {![llength $pieces]} {
        error "Magic finds no metal in $where"
    }
    if {[llength $pieces] > 1} {
        error "Magic finds the metal of $where in [llength $pieces] pieces, so the spiral is open"
    }
    return [lindex $pieces 0]
}

# each layout spiral with the schematic instance on the same LA and LB, in the schematic's order
proc extract::match {cell spirals drawn} {
    set used {}
    foreach layout $drawn {
        set nets [dict get $layout nets]
        set instance [dict get $layout instance]
        if {[llength $nets] != 2} {
            error "spiral $instance of $cell has the nets property '$nets', not LA and LB"
        }
        set hit -1
        set index 0
        foreach spiral $spirals {
            set ends [lrange [dict get $spiral nets] 0 1]
            if {![dict exists $used $index] && [string equal -nocase $ends [join $nets]]} {
                set hit $index
                break
            }
            incr index
        }
        if {$hit < 0} {
            error "spiral $instance of $cell joins [join $nets { and }], and no inductor2 of its schematic does"
        }
        dict set used $hit $layout
    }
    set pairs {}
    set index 0
    foreach spiral $spirals {
        if {![dict exists $used $index]} {
            set ends [lrange [dict get $spiral nets] 0 1]
            error "[dict get $spiral name] of the schematic joins [join $ends { and }], and no spiral of the layout of $cell does"
        }
        lappend pairs [list $spiral [dict get $used $index]]
        incr index
    }
    return $pairs
}

# device and capacitor lines of Magic's flat netlist, the substrate node under the name sub
proc extract::rest {path substrate sub {leads {}}} {
    # each card with the file's line that it starts on
    set lines {}
    set row 0
    foreach line [split [read_text $path "Magic netlist"] \n] {
        incr row
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $row $line]
        }
    }
    set substrates [list $substrate [string trimright $substrate !]]
    set kept {}
    set nodes {}
    set devices {}
    set farads 0.0
    foreach card $lines {
        lassign $card row line
        # Magic marks a floating node in a comment after the card
        set words [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
        set first [string tolower [lindex $words 0]]
        if {![llength $words] || [string index $first 0] eq "*" || $first in {.subckt .ends .end}} {
            continue
        }
        set plain [lsearch -all -inline -not -glob $words *=*]
        set assigned [lsearch -glob $words *=*]
        set ordered [expr {$assigned < 0 || $assigned == [llength $plain]}]
        if {![regexp {^[crlxmdq]} $first] || [llength $plain] < 4 || !$ordered} {
            error "$path:$row: '[string trim $line]' is no device or capacitor card"
        }
        # nodes lie between the name and the value or model
        for {set index 1} {$index < [llength $plain] - 1} {incr index} {
            set node [lindex $words $index]
            if {$node in $substrates} {
                lset words $index $sub
            }
            dict set nodes [string tolower [lindex $words $index]] 1
        }
        if {[string index $first 0] eq "c"} {
            if {[catch {spice_number [lindex $plain end]} value]} {
                error "$path:$row: capacitor value '[lindex $plain end]' is not a number"
            }
            set farads [expr {$farads + $value}]
        }
        lappend devices $first
        lappend kept [join $words]
    }

    # A node that only capacitors reach, such as an rppd body, has no dc path
    # and leaves ngspice's operating point singular, so its capacitors go. The
    # spirals' lead nets count as reached, since the spiral lines join them.
    set wired [dict create [string tolower $sub] 1]
    foreach lead $leads {
        dict set wired [string tolower $lead] 1
    }
    foreach line $kept {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]]} continue
        foreach node [lrange [lsearch -all -inline -not -glob $words *=*] 1 end-1] {
            dict set wired [string tolower $node] 1
        }
    }
    set connected {}
    set floating 0.0
    foreach line $kept {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]]
            && (![dict exists $wired [string tolower [lindex $words 1]]] || ![dict exists $wired [string tolower [lindex $words 2]]])} {
            set value [spice_number [lindex [lsearch -all -inline -not -glob $words *=*] end]]
            set floating [expr {$floating + $value}]
            set farads [expr {$farads - $value}]
            continue
        }
        lappend connected $line
    }
    return [dict create lines $connected nodes [dict keys $nodes] devices $devices farads $farads floating $floating]
}

# a node name that no other node of the netlist has
proc extract::fresh {name registry} {
    upvar 1 $registry taken
    while {[dict exists $taken [string tolower $name]]} {
        append name _
    }
    dict set taken [string tolower $name] 1
    return $name
}

proc extract::spiral_lines {part} {
    dict with part {}
    set name [dict get $spiral name]
    lassign [dict get $spiral nets] la lb sub
    set assignments {}
    dict for {key value} [dict get $spiral values] {
        if {$key ne "parasitics"} {
            lappend assignments $key=$value
        }
    }
    set lines [list "$name $la $series $sub inductor2 [join $assignments] parasitics=0" \
        "R${name} $series $lb [format %.6g $resistance] tc1=$tc"]

    # each end takes half of every capacitance, the substrate's through the model's substrate branch
    set index 0
    foreach {other farads} $couplings {
        incr index
        foreach end [list $la $lb] side {a b} {
            set value [format %.6g [expr {$farads / 2}]]
            if {$other eq $sub} {
                set node [dict get $branches $side]
                lappend lines "C${name}${side}$index $end $node $value" \
                    "R${name}${side}$index $node $sub [format %.6g [dict get $figures r_sub_ohm]]" \
                    "C${name}${side}${index}s $node $sub [format %.6g [expr {[dict get $figures c_sub_ff] * 1e-15}]]"
            } else {
                lappend lines "C${name}${side}$index $end $other $value"
            }
        }
    }
    return $lines
}

proc extract::netlist {cell ports parts rest source} {
    set lines [list "* $cell, extracted by the project from $source"]
    foreach part $parts {
        dict with part {}
        lappend lines "* [dict get $spiral name]: Magic's metal [format %.4g $metal] ohm and [llength $vias] TopVia2 arrays\
[format %.4g $via] ohm at dc, skin factor [format %.4g [dict get $figures skin_factor]] at [format %.4g $frequency] Hz"
    }
    lappend lines ".subckt $cell [join $ports]" {*}[dict get $rest lines]
    foreach part $parts {
        lappend lines {*}[spiral_lines $part]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# one spiral cell extracted alone, with the schematic's instance that it stands for
proc extract::spiral_part {cell spiral layout found figures per_cut tc frequency} {
    set instance [dict get $layout instance]
    set where "spiral $instance of $cell"
    set alone [dict get $found cells [dict get $layout cell]]
    if {[dict get $alone keepout] eq ""} {
        error "$where has no inductor keep-out in its layout"
    }

    # the lead ends carry the nets in the top cell, so that the rest reaches them by name
    set labels [expr {[dict exists $found labels $instance] ? [dict get $found labels $instance] : {}}]
    foreach net [dict get $layout nets] {
        if {$net ni $labels} {
            error "$where has no label $net in the top cell over its lead ends"
        }
    }

    set ext [read_ext [dict get $alone ext]]
    set node [spiral_node $ext $where]
    set metal [metal $ext $node]
    set vias [arrays [dict get $alone cuts] [dict get $alone keepout]]
    if {![llength $vias]} {
        error "$where has no TopVia2 inside its inductor keep-out"
    }
    set via 0.0
    foreach count $vias {
        set via [expr {$via + $per_cut / $count}]
    }

    # capacitance of the spiral's net to each other net, the substrate's under the schematic's name
    set sub [lindex [dict get $spiral nets] 2]
    set names [aliases $ext $node]
    set substrate [dict get $ext substrate]
    set substrates [list $sub $substrate [string trimright $substrate !]]
    set couplings {}
    foreach entry [capacitors [dict get $alone spice]] {
        lassign $entry a b farads
        if {$a in $names} {
            set other $b
        } elseif {$b in $names} {
            set other $a
        } else {
            continue
        }
        if {$other in $names} continue
        if {$other in $substrates} {
            set other $sub
        }
        dict set couplings $other [expr {([dict exists $couplings $other] ? [dict get $couplings $other] : 0.0) + $farads}]
    }
    set total [tcl::mathop::+ 0.0 {*}[dict values $couplings]]
    if {$total <= 0} {
        error "Magic finds no capacitance on $where"
    }
    set resistance [expr {($metal + $via) * [dict get $figures skin_factor]}]
    return [dict create spiral $spiral layout $layout figures $figures metal $metal via $via vias $vias \
        resistance $resistance tc $tc couplings $couplings total $total frequency $frequency]
}

proc extract::cell {cell options} {
    set mag [dict get $options -mag]
    set schematic [file join [dict get $options -schematics] $cell.spice]
    set folder [file normalize [file join [dict get $options -to] $cell]]
    set frequency [dict get $options -freq]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "-freq must be a positive number of hertz, not '$frequency'"
    }

    set spice [schematic $schematic $cell]
    set spirals [dict get $spice spirals]
    set substrates [lsort -unique [lmap spiral $spirals {lindex [dict get $spiral nets] 2}]]
    if {[llength $substrates] != 1} {
        error "the spirals of $cell sit on the substrate nets [join $substrates { and }], and Magic's substrate maps to one net"
    }
    set sub [lindex $substrates 0]
    set figures {}
    foreach spiral $spirals {
        dict set figures [dict get $spiral name] [model [dict get $options -model] [dict get $spiral sizes] $frequency]
    }
    set tech [dict get $options -tech]
    if {$tech eq ""} {
        set tech [tech magic ihp-sg13g2-extract.tech]
    }
    set per_cut [contact $tech]
    set models [dict get $options -resistors]
    if {$models eq ""} {
        set models [tech ngspice models resistors_mod.lib]
    }
    set tc [wire_tc $models]

    file delete -force $folder
    file mkdir $folder
    set found [run_magic $mag $cell $folder]
    if {[dict get $found stray] ne ""} {
        error "$cell holds an inductor keep-out outside its spiral cells, within [dict get $found stray]"
    }
    set parts {}
    foreach pair [match $cell $spirals [dict get $found spirals]] {
        lassign $pair spiral layout
        lappend parts [spiral_part $cell $spiral $layout $found [dict get $figures [dict get $spiral name]] $per_cut $tc $frequency]
    }

    # the rest of the cell, and node names of the spirals' own that it does not use
    set leads {}
    foreach spiral $spirals {
        lappend leads {*}[lrange [dict get $spiral nets] 0 1]
    }
    set rest [rest [dict get $found rest spice] [substrate [dict get $found rest ext]] $sub $leads]
    set named {}
    foreach node [dict get $rest nodes] {
        dict set named $node 1
    }
    set taken $named
    foreach port [dict get $spice ports] {
        dict set taken [string tolower $port] 1
    }
    set devices [dict get $rest devices]
    set index 0
    foreach part $parts {
        set name [dict get $part spiral name]
        foreach net [dict get $part spiral nets] {
            dict set named [string tolower $net] 1
        }
        dict set part series [fresh ${name}_series taken]
        dict set part branches [dict create a [fresh ${name}_a taken] b [fresh ${name}_b taken]]
        foreach line [spiral_lines $part] {
            set device [string tolower [lindex $line 0]]
            if {$device in $devices} {
                error "the rest of $cell holds a device named [lindex $line 0], as does the netlist of $name"
            }
            lappend devices $device
        }
        lset parts $index $part
        incr index
    }
    foreach port [dict get $spice ports] {
        if {![dict exists $named [string tolower $port]]} {
            error "the port $port of $cell is on no net that Magic or a spiral names"
        }
    }

    set source [file join [file tail [file dirname [file normalize $mag]]] [file tail $mag] $cell.mag]
    set text [netlist $cell [dict get $spice ports] $parts $rest $source]
    set path [file join [dict get $options -to] $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set summary {}
    foreach part $parts {
        dict with part {}
        lappend summary [format "%s %.4g ohm (%.4g ohm dc), %.4g fF" [dict get $spiral name] $resistance \
            [expr {$metal + $via}] [expr {$total * 1e15}]]
    }
    return [format "extract %s: %s, %s; rest %d cards, %.4g fF, %.4g fF on floating nodes left out" $cell $path \
        [join $summary "; "] [llength [dict get $rest lines]] [expr {[dict get $rest farads] * 1e15}] \
        [expr {[dict get $rest floating] * 1e15}]]
}

proc extract::main {argv} {
    variable root
    variable frequency
    set usage "usage: tclsh flow/extract.tcl CELL ... \[-mag DIR\] \[-schematics DIR\] \[-to DIR\] \[-model SCRIPT\] \[-tech FILE\] \[-resistors FILE\] \[-freq HZ\]"
    set options [dict create -mag [file join $root build mag] -schematics [file join $root cells] \
        -to [file join $root build extract] -model [file join $root analysis spiral.tcl] -tech "" -resistors "" -freq $frequency]
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || $index + 1 >= [llength $argv]} {
                puts stderr $usage
                return 2
            }
            dict set options $word [lindex $argv [incr index]]
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        puts stderr $usage
        return 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "extract: PDK_ROOT is not set"
        return 1
    }
    file mkdir [dict get $options -to]
    set status 0
    foreach cell $cells {
        # a failed cell leaves no netlist behind, so signoff never reads a stale one
        file delete [file join [dict get $options -to] $cell.spice]
        if {[catch {cell $cell $options} message]} {
            puts stderr "extract $cell: $message"
            set status 1
        } else {
            puts $message
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [extract::main $::argv]
}
