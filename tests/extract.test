package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases extract]
set folder [file join $root build tests extract]
file delete -force $folder
file mkdir $folder
source [file join $root flow extract.tcl]

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# schematic
test extract-1.1 {the test cell's spiral is read with its nets and sizes in metres} -body {
    set found [extract::schematic [file join $root cells spiral_test.spice] spiral_test]
    set spiral [lindex [dict get $found spirals] 0]
    list [dict get $found ports] [dict get $spiral name] [dict get $spiral nets] \
        [lmap key {w s d nr_r} {format %.4g [dict get $spiral sizes $key]}]
} -result {{LA LB VSS} XL1 {LA LB VSS} {1.5e-05 2.1e-06 0.000216 3}}

test extract-1.2 {an instance continued on a second line is read whole} -body {
    set sizes [dict get [lindex [dict get [extract::schematic [case continued.spice] continued] spirals] 0] sizes]
    lmap key {w s d nr_r} {format %.4g [dict get $sizes $key]}
} -result {1e-05 2.1e-06 0.00018 3}

test extract-1.3 {a cell without a spiral fails} -body {
    failure {extract::schematic [case none.spice] none}
} -result "[case none.spice]: none holds no inductor2 instance"

test extract-1.4 {a cell with two spirals gives both, each with its nets} -body {
    lmap spiral [dict get [extract::schematic [case two.spice] two] spirals] {
        list [dict get $spiral name] [dict get $spiral nets]
    }
} -result {{XL1 {LA M VSS}} {XL2 {M LB VSS}}}

test extract-1.5 {a spiral without its substrate net fails} -body {
    failure {extract::schematic [case nets.spice] nets}
} -result "[case nets.spice]: XL1 has 2 nets, and inductor2 takes LA, LB and the substrate"

test extract-1.6 {a width that is no number fails} -body {
    failure {extract::schematic [case sizes.spice] sizes}
} -result "[case sizes.spice]: XL1 has w = wide, which 'wide' is not a number"

test extract-1.7 {a spiral without nr_r fails} -body {
    failure {extract::schematic [case turns.spice] turns}
} -result "[case turns.spice]: XL1 has no nr_r"

test extract-1.8 {a fraction of a turn fails} -body {
    failure {extract::schematic [case fraction.spice] fraction}
} -result "[case fraction.spice]: XL1 has nr_r = 2.5, not a whole number of turns"

test extract-1.9 {a file without the cell fails} -body {
    failure {extract::schematic [case other.spice] other}
} -result "[case other.spice] holds no .subckt other with ports"

test extract-1.10 {a missing schematic fails} -body {
    failure {extract::schematic [case no_such.spice] no_such}
} -result "schematic [case no_such.spice] is missing"

# model figures
set sizes {w 15e-6 s 2.1e-6 d 216e-6 nr_r 3}

test extract-2.1 {the project's model gives the skin factor and one side's substrate branch} -body {
    set figures [extract::model [file join $root analysis spiral.tcl] $sizes 2.3e9]
    lmap name {skin_factor r_sub_ohm c_sub_ff} {expr {[dict get $figures $name] > 0}}
} -result {1 1 1}

test extract-2.2 {a model that leaves out a figure fails} -body {
    failure {extract::model [case model_partial.tcl] $sizes 2.3e9}
} -result "the spiral model printed no r_sub_ohm"

test extract-2.3 {a model that prints a word for a figure fails} -body {
    failure {extract::model [case model_garbled.tcl] $sizes 2.3e9}
} -result "the spiral model printed skin_factor = lots, not a positive number"

test extract-2.4 {a skin factor just under 1 fails} -body {
    failure {extract::model [case model_under.tcl] $sizes 2.3e9}
} -result "the spiral model printed skin_factor = 0.95, under 1"

test extract-2.5 {a model that refuses the geometry fails with its own message} -body {
    failure {extract::model [case model_fails.tcl] $sizes 2.3e9}
} -result "the spiral model failed (inner diameter = 180 um is under 202.38 um)"

test extract-2.6 {a missing model fails} -body {
    failure {extract::model [case no_such.tcl] $sizes 2.3e9}
} -result "spiral model [case no_such.tcl] is missing"

# kit values
test extract-3.1 {the kit gives 1.1 ohm for each TopVia2 cut and 3530 ppm/K for extracted wiring} -body {
    list [extract::contact [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]] \
        [extract::wire_tc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]]
} -result {1.1 0.00353}

test extract-3.2 {an extraction file without via6 fails} -body {
    failure {extract::contact [case novia6.tech]}
} -result "[case novia6.tech] gives no contact resistance for via6"

test extract-3.3 {a resistor file without TC1 for Rparasitic fails} -body {
    failure {extract::wire_tc [case notc.lib]}
} -result "[case notc.lib] gives no TC1 for Rparasitic"

# Magic's output
test extract-4.1 {a strip of 100 by 10 has 10 squares, a square has one} -body {
    list [extract::squares 1000 220] [extract::squares 100 40] [extract::squares 0 0]
} -result {10.0 1.0 0.0}

test extract-4.2 {the areas of a 3-turn spiral give 2.701 ohm, which Magic writes as 3} -body {
    set ext [extract::read_ext [case spiral_ext.txt]]
    list [extract::node_of $ext LB] [format %.3f [extract::metal $ext LA]] [extract::aliases $ext LA] [dict get $ext substrate]
} -result {LA 2.701 {LA LB} VSS}

test extract-4.3 {a lumped value far from the areas fails, as a misread column would} -body {
    failure {extract::metal [extract::read_ext [case lumped_ext.txt]] LA}
} -result "the areas of node LA give 2.701 ohm, where Magic writes 9 ohm"

test extract-4.4 {a node before the resistance classes fails} -body {
    failure {extract::read_ext [case noclasses_ext.txt]}
} -result "[case noclasses_ext.txt]:4: a node comes before the resistance classes"

test extract-4.5 {a node short of fields fails} -body {
    failure {extract::read_ext [case short_ext.txt]}
} -result "[case short_ext.txt]:5: node LA has 8 fields, under the 9 that 2 classes need"

test extract-4.6 {a word among a node's sizes fails} -body {
    failure {extract::read_ext [case garbled_ext.txt]}
} -result "[case garbled_ext.txt]:5: node LA holds 'many', not a number"

test extract-4.7 {cuts group into arrays, and cuts outside the keep-out are left out} -body {
    set cuts {}
    foreach x {0 1.96} {
        foreach y {0 1.96} {
            lappend cuts [list $x $y [expr {$x + 0.9}] [expr {$y + 0.9}]]
        }
    }
    lappend cuts {10 0 10.9 0.9} {60 0 60.9 0.9}
    lsort -integer [extract::arrays $cuts {-5 -5 50 50}]
} -result {1 4}

test extract-4.8 {a cut box that is not four numbers fails} -body {
    failure {extract::arrays {{0 0 1}} {-5 -5 50 50}}
} -result "cut box '0 0 1' is not four numbers"

test extract-4.9 {the rest's cards are joined, stripped of Magic's comments and moved off its substrate node} -body {
    set rest [extract::rest [case rest.spice] sub! VSS]
    list [dict get $rest lines] [lsort [dict get $rest nodes]] [format %.5f [expr {[dict get $rest farads] * 1e15}]]
} -result {{{X0 DN GN SN VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u} {C0 GN DN 0.87507f}\
 {C1 DN VSS 0.11175f}} {dn gn sn vss} 0.98682}

test extract-4.12 {capacitors on a node that no device reaches go, those on a spiral's lead stay} -body {
    set rest [extract::rest [case rest_floating.spice] sub! VSS {LA LB}]
    list [dict get $rest lines] [format %.4f [expr {[dict get $rest farads] * 1e15}]] \
        [format %.4f [expr {[dict get $rest floating] * 1e15}]]
} -result {{{X0 T B VSS rppd l=2u w=1u} {C2 T VSS 1.25f} {C3 LA VSS 0.75f}} 2.0000 3.2500}

test extract-4.10 {a card that is no device or capacitor fails} -body {
    failure {extract::rest [case rest_source.spice] sub! VSS}
} -result "[case rest_source.spice]:5: 'V1 DN 0 1.2' is no device or capacitor card"

test extract-4.11 {a spiral's own node takes a suffix where the rest has its name} -body {
    set taken {xl1_series 1}
    list [extract::fresh XL1_series taken] [extract::fresh XL1_a taken] [lsort [dict keys $taken]]
} -result {XL1_series_ XL1_a {xl1_a xl1_series xl1_series_}}

# layouts that make extract must refuse
proc run_case {name} {
    extract::cell $name [dict create -mag $::cases -schematics $::cases -to $::folder \
        -model [file join $::root analysis spiral.tcl] -tech "" -resistors "" -freq 2.3e9]
}

test extract-5.1 {LA and LB on separate metal fail} -body {
    failure {run_case apart}
} -result "Magic finds the metal of spiral xl1 of apart in 2 pieces, so the spiral is open"

test extract-5.2 {a spiral without TopVia2 fails} -body {
    failure {run_case novia}
} -result "spiral xl1 of novia has no TopVia2 inside its inductor keep-out"

test extract-5.3 {a spiral cell without a keep-out fails} -body {
    failure {run_case nokeepout}
} -result "spiral xl1 of nokeepout has no inductor keep-out in its layout"

test extract-5.4 {a garbled layout fails} -body {
    failure {run_case garbled}
} -result "magic could not read garbled (File garbled contained format error)"

test extract-5.5 {a missing layout fails} -body {
    failure {extract::cell apart [dict create -mag [file join $cases no_such] -schematics $cases -to $folder \
        -model [file join $root analysis spiral.tcl] -tech "" -resistors "" -freq 2.3e9]}
} -result "layout [file join $cases no_such apart.mag] is missing; run make layout"

test extract-5.6 {a bad frequency fails} -body {
    failure {extract::cell apart [dict create -mag $cases -schematics $cases -to $folder \
        -model [file join $root analysis spiral.tcl] -tech "" -resistors "" -freq fast]}
} -result "-freq must be a positive number of hertz, not 'fast'"

test extract-5.7 {a failed cell leaves no netlist and the command fails} -body {
    set path [file join $folder apart.spice]
    set channel [open $path w]
    puts $channel stale
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $root flow extract.tcl] apart -mag $cases -schematics $cases -to $folder 2>@1}]
    list $code [file exists $path]
} -result {1 0}

test extract-5.8 {no cell named is a usage error} -body {
    catch {exec [info nameofexecutable] [file join $root flow extract.tcl] 2>@1}
    lindex $::errorCode 2
} -result 2

test extract-5.9 {a spiral whose nets match no schematic instance fails} -body {
    failure {run_case unmatched}
} -result "spiral xl1 of unmatched joins LA and LX, and no inductor2 of its schematic does"

test extract-5.10 {a schematic instance without a layout spiral fails} -body {
    failure {run_case lonely}
} -result "XL2 of the schematic joins LB and LC, and no spiral of the layout of lonely does"

test extract-5.11 {spiral metal drawn in the top cell itself fails} -body {
    failure {run_case flat}
} -match glob -result "flat holds an inductor keep-out outside its spiral cells, within *"

test extract-5.12 {a lead end without its net's label in the top cell fails} -body {
    failure {run_case unlabelled}
} -result "spiral xl1 of unlabelled has no label LB in the top cell over its lead ends"

# the built test cell
set real [file join $folder real]
file mkdir $real
set built [catch {extract::cell spiral_test [dict create -mag [file join $root build mag] \
    -schematics [file join $root cells] -to $real -model [file join $root analysis spiral.tcl] -tech "" -resistors "" \
    -freq 2.3e9]} summary]

proc netlist {} {
    set channel [open [file join $::real spiral_test.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test extract-6.1 {the built spiral_test is extracted} -body {
    list $built [file exists [file join $real spiral_test.spice]]
} -result {0 1}

test extract-6.2 {the netlist holds the schematic's inductor2 with L alone, its series R and two substrate branches} -body {
    set shape {}
    foreach line [split [netlist] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[string match -nocase .* $name] || [string match *XL1* $name]} {
            lappend shape $name
        }
    }
    list $shape [regexp -line {^XL1 LA XL1_series VSS inductor2 w=15u s=2.1u d=216u nr_r=3 parasitics=0$} [netlist]]
} -result {{.subckt XL1 RXL1 CXL1a1 RXL1a1 CXL1a1s CXL1b1 RXL1b1 CXL1b1s .ends} 1}

test extract-6.2a {the rest of spiral_test is its ring and lead-end pads, capacitance to VSS alone} -body {
    set others {}
    foreach line [split [netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name ne "" && ![string match {[*.]*} $name] && ![string match *XL1* $name]} {
            lappend others [lrange $words 0 2]
        }
    }
    lsort -unique [lmap entry $others {list [string index [lindex $entry 0] 0] [lsort [lrange $entry 1 2]]}]
} -result {{C {LA VSS}} {C {LB VSS}}}

# hand figures from the same geometry: the model's TopMetal2 length over the width
# at 11 mOhm/sq, and five arrays of 7 x 7 cuts at 1.1 ohm each
test extract-6.3 {Magic's TopMetal2 resistance is within 5 % of the centre-line length over the width} -body {
    set ext [extract::read_ext [file join $real spiral_test spiral_test_xind_alone.ext]]
    set sizes [dict get $ext nodes [extract::spiral_node $ext xind] sizes]
    set index [lsearch -exact [dict get $ext classes] 11]
    set squares [extract::squares [lindex $sizes [expr {2 * $index}]] [lindex $sizes [expr {2 * $index + 1}]]]
    set hand [expr {3.313708499 * (3 * (216 + 15) + 3 * 2 * (15 + 2.1)) / 15}]
    expr {abs($squares / $hand - 1) < 0.05}
} -result 1

test extract-6.4 {the TopVia2 arrays add 5 x 1.1 / 49 ohm} -body {
    regexp {(\d+) TopVia2 arrays (\S+) ohm} [netlist] -> arrays ohms
    list $arrays [expr {abs($ohms - 5 * 1.1 / 49) < 1e-4}]
} -result {5 1}

test extract-6.5 {the series R is the dc value times the skin factor, and rises with the kit's TC1} -body {
    regexp {metal (\S+) ohm and \d+ TopVia2 arrays (\S+) ohm at dc, skin factor (\S+) at} [netlist] -> metal via skin
    regexp -line {^RXL1 XL1_series LB (\S+) tc1=(\S+)$} [netlist] -> value tc
    list [expr {abs($value / (($metal + $via) * $skin) - 1) < 1e-3}] $tc
} -result {1 0.00353}

test extract-6.6 {the capacitance lies between the area term alone and the area plus every edge's fringe} -body {
    set ext [extract::read_ext [file join $real spiral_test spiral_test_xind_alone.ext]]
    set sizes [dict get $ext nodes [extract::spiral_node $ext xind] sizes]
    set classes [dict get $ext classes]
    set m6 [expr {2 * [lsearch -exact $classes 18]}]
    set m7 [expr {2 * [lsearch -exact $classes 11]}]

    # Magic's defaultareacap and defaultperimeter of TopMetal1 and TopMetal2 in aF, sizes in 5 nm steps
    set area [expr {(5.649 * [lindex $sizes $m6] + 3.233 * [lindex $sizes $m7]) * 25e-6 * 1e-18}]
    set fringe [expr {(37.383 * [lindex $sizes [expr {$m6 + 1}]] + 31.175 * [lindex $sizes [expr {$m7 + 1}]]) * 5e-3 * 1e-18}]
    set total 0.0
    foreach line [split [netlist] \n] {
        if {[regexp {^CXL1[ab]1 \S+ \S+ (\S+)$} $line -> value]} {
            set total [expr {$total + $value}]
        }
    }
    list [expr {$total > $area}] [expr {$total < $area + $fringe}]
} -result {1 1}

# a drawn cell with two spirals and an nmos device, drawn here by the library
set drawn [file join $folder drawn]
file mkdir $drawn
set script [file join $drawn draw.tcl]
set channel [open $script w]
puts $channel [list lappend auto_path [file join $root lib]]
puts $channel "package require primitives"
puts $channel "load two_spirals -silent"
puts $channel "box 0 0 0 0"
puts $channel [list if "\[catch {source [list [case two_spirals.tcl]]} message\]" {puts "failed: $message"; quit -noprompt}]
puts $channel "load two_spirals -silent\nselect top cell\nwriteall force\nputs drawn\nquit -noprompt"
close $channel
set saved [array get env PDK]
set env(PDK) ihp-sg13g2
set here [pwd]
cd $drawn
catch {exec magic -dnull -noconsole -rcfile [extract::tech magic ihp-sg13g2.magicrc] $script < /dev/null 2>@1} log
cd $here
unset env(PDK)
array set env $saved
set pair [file join $folder pair]
file mkdir $pair
set paired [catch {extract::cell two_spirals [dict create -mag $drawn -schematics $cases -to $pair \
    -model [file join $root analysis spiral.tcl] -tech "" -resistors "" -freq 2.3e9]} summary]

proc pair_netlist {} {
    set channel [open [file join $::pair two_spirals.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test extract-7.1 {two spirals beside an nmos device are drawn and extracted} -body {
    list [regexp -line {^drawn$} $log] $paired [file exists [file join $pair two_spirals.spice]]
} -result {1 0 1}

test extract-7.2 {each spiral stands as its schematic instance, on the nets that its cell carries} -body {
    list [regexp -line {^XL1 A XL1_series VSS inductor2 w=5u s=2.1u d=80u nr_r=2 parasitics=0$} [pair_netlist]] \
        [regexp -line {^XL2 C XL2_series VSS inductor2 w=5u s=2.1u d=80u nr_r=2 parasitics=0$} [pair_netlist]] \
        [regexp -line {^RXL1 XL1_series B \S+ tc1=0.00353$} [pair_netlist]] \
        [regexp -line {^RXL2 XL2_series D \S+ tc1=0.00353$} [pair_netlist]]
} -result {1 1 1 1}

test extract-7.3 {the rest holds the nmos device on its labelled nets, and one .subckt stands in the netlist} -body {
    set devices {}
    foreach line [split [pair_netlist] \n] {
        if {[regexp {^X\S*\s+(\S+ \S+ \S+ \S+) sg13_lv_nmos } $line -> nets]} {
            lappend devices [lsort [lrange $nets 0 2]] [lindex $nets 3]
        }
    }
    list [lsort -unique $devices] [regexp -all -line {^\.subckt } [pair_netlist]] [regexp -all -line {^\.ends} [pair_netlist]]
} -result {{{DN GN SN} VSS} 1 1}

test extract-7.4 {each spiral carries its own capacitance to the substrate} -body {
    set ends {}
    foreach line [split [pair_netlist] \n] {
        if {[regexp {^C(XL\d)[ab]1 (\S+) \S+ (\S+)$} $line -> name end value] && $value > 1e-15} {
            lappend ends $name $end
        }
    }
    set ends
} -result {XL1 A XL1 B XL2 C XL2 D}

test extract-7.5 {a spiral whose nets no schematic instance has fails} -body {
    failure {extract::cell two_spirals [dict create -mag $drawn -schematics [case renamed] -to $pair \
        -model [file join $root analysis spiral.tcl] -tech "" -resistors "" -freq 2.3e9]}
} -result "spiral xl2 of two_spirals joins C and D, and no inductor2 of its schematic does"

cleanupTests
