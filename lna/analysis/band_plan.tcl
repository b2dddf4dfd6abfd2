namespace eval band_plan {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $band_plan::root checks sim.tcl]
source [file join $band_plan::root analysis mimcap.tcl]
source [file join $band_plan::root analysis spiral.tcl]

namespace eval band_plan {
    variable number $::common::number
    namespace import ::common::*
    variable schematic [file join $root lna lna.spice]
    variable bench_fixture [file join $root lna benches fixture.inc]
    variable corners {tt ss_hot ff_cold}
    variable pi 3.141592653589793
    variable low 1.85e9
    variable high 2.8e9
    variable bands 8
    variable limit_db -10.0
    variable reference_ohm 50.0

    # off-chip Lg grid in nH
    variable lg_first 6.0
    variable lg_last 9.5
    variable lg_step 0.1

    # study: Cex unit sides as offsets from the drawn side in um, designed shunts at RFIN in fF
    variable study_offsets {-1.0 -0.5 0.0 0.5 1.0}
    variable study_shunts {0 50 100}

    variable device_figures {cgs_ff cgd_ff cgb_ff gm1_ms gm2_ms}
    variable positive_figures {cgs_ff cgd_ff gm1_ms gm2_ms cd2_band0_ff cd2_band1_ff cd2_band2_ff cd2_band3_ff
        cd2_band4_ff cd2_band5_ff cd2_band6_ff cd2_band7_ff}
}

# sub-band edges and centres in Hz
proc band_plan::edges {} {
    variable low
    variable high
    variable bands
    return [lmap k [span 0 $bands] {expr {$low * ($high / $low) ** (double($k) / $bands)}}]
}

proc band_plan::span {first last} {
    set values {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend values $index
    }
    return $values
}

proc band_plan::centre {{band ""}} {
    variable low
    variable high
    if {$band eq ""} {
        return [expr {sqrt($low * $high)}]
    }
    set edges [edges]
    return [expr {sqrt([lindex $edges $band] * [lindex $edges $band+1])}]
}

# spice values
proc band_plan::spice_value {text {where ""}} {
    variable number
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpfa\])?\$" $text -> mantissa suffix]} {
        error "${where}'$text' is not a spice number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# subcircuits of a netlist: ports and instance lines, names in lower case
proc band_plan::subcircuits {path} {
    set text [read_text $path "LNA schematic"]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {![regexp {^\s*(\*.*)?$} $line]} {
            lappend lines [string trim $line]
        }
    }
    set found {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [continue] : $word}}]
            dict set found $current [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with found $current {
                lappend instances [instance $words]
            }
        }
    }
    return $found
}

proc band_plan::instance {words} {
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set parameters $name $value
        } else {
            lappend nodes $word
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] model [lindex $nodes end] \
        parameters $parameters]
}

proc band_plan::subcircuit {netlist name} {
    variable schematic
    if {![dict exists $netlist $name]} {
        error "$schematic has no subcircuit $name"
    }
    return [dict get $netlist $name]
}

proc band_plan::find {netlist within name} {
    variable schematic
    foreach item [dict get [subcircuit $netlist $within] instances] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "$schematic: $within has no instance $name"
}

proc band_plan::find_model {netlist within model} {
    variable schematic
    set found [lmap item [dict get [subcircuit $netlist $within] instances] {
        expr {[dict get $item model] eq $model ? $item : [continue]}
    }]
    if {[llength $found] != 1} {
        error "$schematic: $within holds [llength $found] instances of $model, not one"
    }
    return [lindex $found 0]
}

proc band_plan::side_um {item name} {
    variable schematic
    if {![dict exists $item parameters $name]} {
        error "$schematic: [dict get $item name] has no $name"
    }
    return [expr {[spice_value [dict get $item parameters $name] "$schematic: [dict get $item name] $name "] * 1e6}]
}

# A switched array: one base cap between the first two ports (or none), and units from
# the first port to middle nodes, each middle node switched by one bit port.
proc band_plan::array {netlist name} {
    variable schematic
    set cell [subcircuit $netlist $name]
    set ports [dict get $cell ports]
    set top [lindex $ports 0]
    set base {}
    set middles {}
    set unit {}
    set gates {}
    foreach item [dict get $cell instances] {
        set nodes [dict get $item nodes]
        if {[dict get $item model] eq "cap_cmim"} {
            set size [list [side_um $item w] [side_um $item l]]
            if {[lsort $nodes] eq [lsort [lrange $ports 0 1]]} {
                set base $size
                continue
            }
            if {[lindex $nodes 0] ne $top} {
                error "$schematic: $name unit [dict get $item name] does not hang from $top"
            }
            if {$unit eq ""} {
                set unit $size
            } elseif {$size ne $unit} {
                error "$schematic: $name units differ, $unit against $size um"
            }
            dict lappend middles [lindex $nodes 1] [dict get $item name]
        } elseif {[string match *nmos [dict get $item model]]} {
            dict set gates [lindex $nodes 0] [lindex $nodes 1]
        }
    }
    if {$unit eq ""} {
        error "$schematic: $name has no switched unit"
    }
    set counts {}
    foreach port [lrange $ports 1 end] {
        set count 0
        dict for {middle units} $middles {
            if {[dict exists $gates $middle] && [dict get $gates $middle] eq $port} {
                incr count [llength $units]
            }
        }
        if {$count} {
            lappend counts $count
        }
    }
    set switched [tcl::mathop::+ {*}$counts]
    if {$switched != [tcl::mathop::+ {*}[lmap {middle units} $middles {llength $units}]]} {
        error "$schematic: $name has units whose middle node no bit port switches"
    }
    return [dict create base $base unit $unit counts $counts]
}

# what the analysis reads from the schematic
proc band_plan::design {} {
    variable schematic
    set netlist [subcircuits $schematic]
    set top [subcircuit $netlist lna]
    set core [find_model $netlist lna lna_core]
    set device [find $netlist lna_core xm1]
    set units [lmap item [dict get [subcircuit $netlist lna_core] instances] {
        expr {[regexp {^xm2a[0-9]+$} [dict get $item name]] ? $item : [continue]}
    }]
    if {![llength $units]} {
        error "$schematic: lna_core has no cascode unit XM2A"
    }
    foreach item $units {
        if {[lindex [dict get $item nodes] 2] ne [lindex [dict get $device nodes] 0]} {
            error "$schematic: [dict get $item name] does not sit on the drain of xm1"
        }
    }
    set spiral [find $netlist lna xl2]
    set geometry {}
    foreach {key name} {width w spacing s inner d} {
        dict set geometry $key [side_um $spiral $name]
    }
    set turns [dict get $spiral parameters nr_r]
    if {![string is integer -strict $turns]} {
        error "$schematic: xl2 has nr_r=$turns, not a whole number"
    }
    dict set geometry turns $turns
    return [dict create netlist $netlist ports [dict get $top ports] core $core \
        core_ports [dict get [subcircuit $netlist lna_core] ports] device $device \
        units [lmap item $units {dict get $item name}] cex [find_model $netlist lna_core lna_cex] \
        cex_array [array $netlist lna_cex] load_array [array $netlist lna_cload] spiral $geometry]
}

# a node of lna_core as the deck around xdut names it
proc band_plan::top_node {design node} {
    set index [lsearch -exact [dict get $design core_ports] $node]
    if {$index < 0} {
        return "xdut.[dict get $design core name].$node"
    }
    set node [lindex [dict get $design core nodes] $index]
    if {[lsearch -exact [dict get $design ports] $node] < 0} {
        return "xdut.$node"
    }
    return $node
}

# bench fixture
proc band_plan::fixture {{path ""}} {
    variable bench_fixture
    variable number
    if {$path eq ""} {
        set path $bench_fixture
    }
    set text [read_text $path "bench fixture"]
    set found {}
    foreach {key element} {block_f cdc block_ohm rdc pad_in_f cpadin pad_ls_f cpadls ls_h ls ls_ohm rls
                           pad_out_f cpadout iref_a iref} {
        if {![regexp -nocase -line "^\\s*$element\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*\$" $text -> value]} {
            error "$path has no element $element of one value"
        }
        dict set found $key [spice_value $value "$path: $element "]
    }
    if {![regexp -nocase -line "^\\s*\\.param\\s+rlg\\s*=\\s*\\{2\\*($number)\\*($number)\\*lg/($number)\\}\\s*\$" \
            $text -> pi frequency q]} {
        error "$path has no .param rlg={2*pi*F*lg/Q} for the Q of lg"
    }
    dict set found q $q
    dict set found q_hz $frequency
    return $found
}

# mim values at a corner in fF, code 0 first
proc band_plan::code_values {array cap {unit ""}} {
    set terms [mimcap::model "" "" $cap]
    set limits [mimcap::generator]
    if {$unit eq ""} {
        set unit [dict get $array unit]
    }
    set counts [dict get $array counts]
    return [lmap code [span 0 [expr {(1 << [llength $counts]) - 1}]] {
        mimcap::code_ff $terms $limits $unit [dict get $array base] $counts $code
    }]
}

proc band_plan::codes {design} {
    return [span 0 [expr {(1 << [llength [dict get $design cex_array counts]]) - 1}]]
}

proc band_plan::figure_names {design} {
    variable device_figures
    variable bands
    set names $device_figures
    foreach band [span 0 [expr {$bands - 1}]] {
        lappend names cd2_band${band}_ff
    }
    foreach code [codes $design] {
        lappend names ron${code}_ohm shunt${code}_ff
    }
    return $names
}

# analysis deck
proc band_plan::deck {design corner} {
    variable schematic
    variable bench_fixture
    set frequency [centre]
    set offchip [fixture]
    set device [dict get $design device]
    set core [dict get $design core_ports]
    set lines [list "band plan figures of lna at $corner" \
        ".param lg=1n cex_code=0 cl_code=0 band=0 mode=0" \
        ".include $bench_fixture" ".include $schematic" ""]

    # lna in normal mode
    lappend lines "* lna at its drawn bias" \
        "xdut [dict get $design ports] lna" "vsource rf 0 0" "rload rfout 0 50" ""

    # The gate current follows the gate charge, and in saturation the gate sees far less of
    # the drain (Cgd) than the drain sees of the gate (Cdg), so each copy of m1 drives one terminal.
    lappend lines "* copies of m1 at the lna's own terminal voltages, one per driven terminal"
    foreach node [dict get $device nodes] role {drain gate source bulk} {
        lappend lines "emeter$role ${role}dc 0 [top_node $design $node] 0 1"
    }
    set settings [join [lmap {name value} [dict get $device parameters] {string cat $name = $value}]]
    foreach driven {gate drain source} {
        foreach role {drain gate source bulk} {
            set stimulus [expr {$role eq $driven ? "dc 0 ac 1" : "0"}]
            lappend lines "v$driven$role $driven$role ${role}dc $stimulus"
        }
        lappend lines "x$driven ${driven}drain ${driven}gate ${driven}source ${driven}bulk [dict get $device model] $settings"
    }
    lappend lines ""

    # cex array
    lappend lines "* cex array alone at every code"
    set cex [dict get $design cex]
    lassign [dict get $cex nodes] plate return
    set bits [llength [dict get $design cex_array counts]]
    lappend lines "earrayg arraygdc 0 [top_node $design $plate] 0 1" "earrays arraysdc 0 [top_node $design $return] 0 1"
    foreach code [codes $design] {
        set nodes [list arrayg$code arrays$code]
        foreach index [span 0 [expr {$bits - 1}]] {
            lappend nodes [expr {$code >> $index & 1 ? "vdd" : "vss"}]
        }
        foreach node [lrange [dict get $cex nodes] [expr {2 + $bits}] end] {
            lappend nodes [top_node $design $node]
        }
        lappend lines "varrayg$code arrayg$code arraygdc dc 0 ac 1" "varrays$code arrays$code arraysdc 0" \
            "xarray$code $nodes lna_cex"
    }
    lappend lines ""

    # second core for the admittance at d2
    lappend lines "* core alone with d1 and d2 held at vdd by ideal inductors, 1 A into d2"
    set nodes {}
    foreach port $core {
        if {$port in {vdd vss}} {
            lappend nodes $port
        } elseif {[regexp {^(cex|cl|byp)[0-9]*$} $port]} {
            lappend nodes vss
        } else {
            lappend nodes ${port}load
        }
    }
    lappend lines "xload $nodes lna_core" \
        "cblockload rfinload rfaload [dict get $offchip block_f]" "rsourceload rfaload 0 50" \
        "cpadinload rfinload 0 [dict get $offchip pad_in_f]" \
        "cpadlsload lsload 0 [dict get $offchip pad_ls_f]" "lsload lsload lsbload [dict get $offchip ls_h]" \
        "rlsload lsbload 0 [dict get $offchip ls_ohm]" \
        "cpadoutload rfoutload 0 [dict get $offchip pad_out_f]" "rloadload rfoutload 0 50" \
        "irefload vdd irefload [dict get $offchip iref_a]" \
        "l1load vdd d1load 1" "l2load vdd d2load 1" "iload 0 d2load dc 0 ac 1" ""

    # The kit wraps each device in a subcircuit whose one instance is N followed by the model
    # name, so the op path of a cascode unit ends in that instance.
    set inner n[dict get $device model]
    set terms [lmap unit [dict get $design units] {string cat "@n.[top_node $design $unit].$inner\[gm\]"}]
    lappend lines ".control" "op" "let gm2_ms = 1e3*([join $terms { + }])" "echo gm2_ms = \$&gm2_ms" \
        "ac lin 1 $frequency $frequency" "let omega = 2*pi*$frequency" \
        "let cgs_ff = 1e15*imag(i(vsourcegate))/omega" \
        "let cgd_ff = 1e15*imag(i(vdraingate))/omega" \
        "let cgb_ff = 1e15*imag(-i(vgategate))/omega - cgs_ff - cgd_ff" \
        "let gm1_ms = -1e3*real(i(vgatedrain))"
    foreach name {cgs_ff cgd_ff cgb_ff gm1_ms} {
        lappend lines "echo $name = \$&$name"
    }
    foreach code [codes $design] {
        lappend lines "let ron${code}_ohm = real(1/i(varrays$code))" \
            "let shunt${code}_ff = 1e15*imag(-i(varrayg$code) - i(varrays$code))/omega" \
            "echo ron${code}_ohm = \$&ron${code}_ohm" "echo shunt${code}_ff = \$&shunt${code}_ff"
    }

    # The tap's share of the d2 capacitance falls with frequency, so it is taken at every band centre.
    variable bands
    foreach band [span 0 [expr {$bands - 1}]] {
        set at [centre $band]
        lappend lines "ac lin 1 $at $at" "let cd2_band${band}_ff = 1e15*imag(1/v(d2load))/(2*pi*$at)" \
            "echo cd2_band${band}_ff = \$&cd2_band${band}_ff"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc band_plan::measure {design corner {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root build band_plan $corner]
    }
    file mkdir $folder
    set path [file join $folder plan.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck $design $corner]
    close $channel
    set figures [sim::run $path -corner $corner -dir $folder]
    set found {}
    foreach name [figure_names $design] {
        if {![dict exists $figures $name]} {
            error "the $corner run printed no $name (see $folder)"
        }
        dict set found $name [dict get $figures $name]
    }
    check_figures $found "the $corner run"
    return $found
}

proc band_plan::measure_all {design {folder ""}} {
    variable root
    variable corners
    if {$folder eq ""} {
        set folder [file join $root build band_plan]
    }
    set figures {}
    foreach corner $corners {
        dict set figures $corner [measure $design $corner [file join $folder $corner]]
    }
    return $figures
}

proc band_plan::check_figures {found where} {
    variable positive_figures
    foreach name $positive_figures {
        if {[dict exists $found $name] && [dict get $found $name] <= 0} {
            error "$where: $name reads [dict get $found $name], not a positive number"
        }
    }
}

# figures file: a [corner] line, then name = value lines
proc band_plan::read_figures {path design} {
    variable corners
    variable number
    set text [read_text $path "figures file"]
    set names [figure_names $design]
    set figures {}
    set corner ""
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> corner]} {
            if {$corner ni $corners} {
                error "$path:$row: no corner $corner; the plan runs at [join $corners {, }]"
            }
            if {[dict exists $figures $corner]} {
                error "$path:$row: corner $corner comes twice"
            }
            dict set figures $corner {}
            continue
        }
        if {![regexp "^(\\w+)\\s*=\\s*($number)\$" $line -> name value] || $corner eq ""} {
            error "$path:$row: cannot read '$line'"
        }
        if {$name ni $names} {
            error "$path:$row: no figure $name"
        }
        if {[dict exists $figures $corner $name]} {
            error "$path:$row: $name comes twice at $corner"
        }
        dict set figures $corner $name $value
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "$path has no corner $corner"
        }
        foreach name $names {
            if {![dict exists $figures $corner $name]} {
                error "$path: $corner has no $name"
            }
        }
        check_figures [dict get $figures $corner] "$path: $corner"
    }
    return $figures
}

proc band_plan::format_figures {figures heading} {
    set lines [list "# $heading"]
    dict for {corner found} $figures {
        lappend lines "" "\[$corner\]"
        dict for {name value} $found {
            lappend lines "$name = $value"
        }
    }
    return "[join $lines \n]\n"
}

# complex numbers as {re im}
proc band_plan::plus {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc band_plan::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc band_plan::scale {factor a} {
    return [list [expr {$factor * [lindex $a 0]}] [expr {$factor * [lindex $a 1]}]]
}

proc band_plan::inverse {a} {
    lassign $a re im
    set size [expr {$re ** 2 + $im ** 2}]
    return [list [expr {$re / $size}] [expr {-$im / $size}]]
}

proc band_plan::parallel {a b} {
    return [inverse [plus [inverse $a] [inverse $b]]]
}

proc band_plan::capacitor {farad omega} {
    return [list 0.0 [expr {-1.0 / ($omega * $farad)}]]
}

# small-signal parts of one corner and code, in fF, mS and ohm
proc band_plan::parts {measured cex_values code {wiring_ff 0} {shunt_ff 0}} {
    return [dict create cgs [dict get $measured cgs_ff] cgd [dict get $measured cgd_ff] \
        cgb [dict get $measured cgb_ff] gm1 [dict get $measured gm1_ms] gm2 [dict get $measured gm2_ms] \
        cex [lindex $cex_values $code] switch [dict get $measured ron${code}_ohm] \
        off [dict get $measured shunt${code}_ff] wiring $wiring_ff shunt $shunt_ff]
}

# Impedance at RFIN: equation (1)'s gate-source branch beside the shunt to ground and Cgd.
# The drain voltage is solved with gm2 as its load rather than taken as -gm1/gm2 times the
# gate, because vgs lags the gate by about 30 degrees and the Miller current has a real part.
proc band_plan::chip {parts fixture frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    dict with parts {}
    set gm [list [expr {$gm1 * 1e-3}] 0.0]
    set source [parallel [list [dict get $fixture ls_ohm] [expr {$omega * [dict get $fixture ls_h]}]] \
        [capacitor [dict get $fixture pad_ls_f] $omega]]
    set gate [plus [list 0.0 [expr {$omega * $cgs * 1e-15}]] \
        [inverse [plus [list $switch 0.0] [capacitor [expr {$cex * 1e-15}] $omega]]]]
    set branch [plus [plus [inverse $gate] $source] [times $source [times $gm [inverse $gate]]]]

    # vg = 1, vgs from the branch current, vd from the drain node
    set current [inverse $branch]
    set overlap [list 0.0 [expr {$omega * $cgd * 1e-15}]]
    set drain [times [plus $overlap [scale -1 [times $gm [times $current [inverse $gate]]]]] \
        [inverse [plus [list [expr {$gm2 * 1e-3}] 0.0] $overlap]]]
    set miller [times $overlap [plus {1.0 0.0} [scale -1 $drain]]]

    set shunt [expr {$cgb + $wiring + $off + $shunt + [dict get $fixture pad_in_f] * 1e15}]
    return [inverse [plus [plus $current $miller] [list 0.0 [expr {$omega * $shunt * 1e-15}]]]]
}

# Lg with its Q and the dc block in series
proc band_plan::port {chip fixture frequency lg_nh} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set inductance [expr {$lg_nh * 1e-9}]
    set loss [expr {2 * $pi * [dict get $fixture q_hz] * $inductance / [dict get $fixture q]}]
    set series [list [expr {$loss + [dict get $fixture block_ohm]}] \
        [expr {$omega * $inductance - 1.0 / ($omega * [dict get $fixture block_f])}]]
    return [plus $chip $series]
}

proc band_plan::gamma {impedance} {
    variable reference_ohm
    lassign $impedance re im
    return [expr {hypot($re - $reference_ohm, $im) / hypot($re + $reference_ohm, $im)}]
}

proc band_plan::decibels {magnitude} {
    return [expr {20 * log10($magnitude)}]
}

# judging
proc band_plan::met {s11_db} {
    variable limit_db
    return [expr {$s11_db <= $limit_db}]
}

# the {label value} pair with the highest value, and with the lowest
proc band_plan::worst {cases} {
    if {![llength $cases]} {
        error "no case to judge"
    }
    set found [lindex $cases 0]
    foreach item $cases {
        if {[lindex $item 1] > [lindex $found 1]} {
            set found $item
        }
    }
    return $found
}

proc band_plan::best {cases} {
    if {![llength $cases]} {
        error "no case to judge"
    }
    set found [lindex $cases 0]
    foreach item $cases {
        if {[lindex $item 1] < [lindex $found 1]} {
            set found $item
        }
    }
    return $found
}

proc band_plan::lg_grid {} {
    variable lg_first
    variable lg_last
    variable lg_step
    set steps [expr {round(($lg_last - $lg_first) / $lg_step)}]
    return [lmap step [span 0 $steps] {expr {round(($lg_first + $step * $lg_step) * 1000) / 1000.0}}]
}

# Lg and the Cex code of each band, judged at the band edges over every corner
proc band_plan::place {figures design fixture {unit ""} {wiring_ff 0} {shunt_ff 0}} {
    variable corners
    variable bands
    set edges [edges]
    set codes [codes $design]

    # chip impedance at each corner, code and edge
    set chips {}
    foreach corner $corners {
        set cap [dict get [sim::corner $corner] cap]
        set values [code_values [dict get $design cex_array] $cap $unit]
        foreach code $codes {
            set parts [parts [dict get $figures $corner] $values $code $wiring_ff $shunt_ff]
            foreach frequency $edges edge [span 0 $bands] {
                dict set chips $corner $code $edge [chip $parts $fixture $frequency]
            }
        }
    }

    set chosen ""
    foreach lg_nh [lg_grid] {
        set s11 {}
        foreach corner $corners {
            foreach code $codes {
                foreach frequency $edges edge [span 0 $bands] {
                    set impedance [port [dict get $chips $corner $code $edge] $fixture $frequency $lg_nh]
                    dict set s11 $corner $code $edge [decibels [gamma $impedance]]
                }
            }
        }
        set rows {}
        foreach band [span 0 [expr {$bands - 1}]] {
            set choices {}
            foreach code $codes {
                set cases {}
                foreach side {low high} edge [list $band [expr {$band + 1}]] {
                    foreach corner $corners {
                        lappend cases [list [list $side $corner] [dict get $s11 $corner $code $edge]]
                    }
                }
                lappend choices [list $code [lindex [worst $cases] 1] $cases]
            }
            lassign [best $choices] code value cases
            set row [dict create band $band code $code worst $value]
            foreach side {low high} {
                set edge_cases [lmap item $cases {expr {[lindex $item 0 0] eq $side ? $item : [continue]}}]
                lassign [worst $edge_cases] label edge_value
                dict set row $side [list [lindex $label 1] $edge_value]
            }
            lappend rows $row
        }
        set value [lindex [worst [lmap row $rows {list [dict get $row band] [dict get $row worst]}]] 1]
        if {$chosen eq "" || $value < [dict get $chosen worst]} {
            set chosen [dict create lg_nh $lg_nh worst $value rows $rows]
        }
    }
    return $chosen
}

# load code whose tank resonance at tt is nearest each band's centre
proc band_plan::load_codes {figures design {tank_ff 0}} {
    variable pi
    variable bands
    set geometry [dict get $design spiral]
    set inductance [expr {[dict get [spiral::figures [spiral::kit] [dict get $geometry turns] \
        [dict get $geometry width] [dict get $geometry spacing] [dict get $geometry inner]] l_nh] * 1e-9}]
    set values [code_values [dict get $design load_array] [dict get [sim::corner tt] cap]]
    set picks {}
    set fixed {}
    foreach band [span 0 [expr {$bands - 1}]] {
        set centre [centre $band]
        lappend fixed [expr {[dict get $figures tt cd2_band${band}_ff] + $tank_ff}]
        set tanks [lmap value $values {
            expr {1.0 / (2 * $pi * sqrt($inductance * ($value + [lindex $fixed end]) * 1e-15))}
        }]
        set cases {}
        foreach tank $tanks code [span 0 [expr {[llength $values] - 1}]] {
            lappend cases [list $code [expr {abs(log($tank / $centre))}]]
        }
        set code [lindex [best $cases] 0]
        lappend picks [dict create code $code tank_hz [lindex $tanks $code]]
    }
    return [dict create l2_nh [expr {$inductance * 1e9}] fixed_ff $fixed picks $picks]
}

proc band_plan::build {figures {wiring_ff 0} {shunt_ff 0} {tank_ff 0}} {
    set design [design]
    set fixture [fixture]
    set placed [place $figures $design $fixture "" $wiring_ff $shunt_ff]
    set loads [load_codes $figures $design $tank_ff]
    set rows [lmap row [dict get $placed rows] pick [dict get $loads picks] {
        dict merge $row [dict create load [dict get $pick code] tank_hz [dict get $pick tank_hz]]
    }]
    dict set placed rows $rows
    dict set placed l2_nh [dict get $loads l2_nh]
    dict set placed fixed_ff [dict get $loads fixed_ff]
    return $placed
}

# codes file for the benches
proc band_plan::selector {values} {
    set terms {}
    foreach value [lrange $values 0 end-1] band [span 0 [expr {[llength $values] - 2}]] {
        lappend terms "band == $band ? $value :"
    }
    return "\{[join $terms] [lindex $values end]\}"
}

proc band_plan::codes_text {placed path} {
    set rows [dict get $placed rows]
    set given [expr {[dict exists $placed given] ? " [dict get $placed given]" : ""}]
    set lines [list "* sub-band codes and Lg, written by tclsh lna/analysis/band_plan.tcl$given -write $path" \
        ".param lg=[format %g [dict get $placed lg_nh]]n" \
        ".param cex_code=[selector [lmap row $rows {dict get $row code}]]" \
        ".param cl_code=[selector [lmap row $rows {dict get $row load}]]"]
    return "[join $lines \n]\n"
}

proc band_plan::table {placed} {
    set edges [edges]
    set lines [list [format "%-4s  %-8s  %-8s  %-8s  %-10s  %-7s  %-11s  %-7s  %-7s  %-7s  %s" \
        band low_ghz high_ghz cex_code s11_low_db corner s11_high_db corner verdict cl_code tank_ghz]]
    foreach row [dict get $placed rows] {
        set band [dict get $row band]
        lassign [dict get $row low] low_corner low_value
        lassign [dict get $row high] high_corner high_value
        lappend lines [format "%-4d  %-8.3f  %-8.3f  %-8d  %-10.2f  %-7s  %-11.2f  %-7s  %-7s  %-7d  %.3f" \
            $band [expr {[lindex $edges $band] * 1e-9}] [expr {[lindex $edges $band+1] * 1e-9}] \
            [dict get $row code] $low_value $low_corner $high_value $high_corner \
            [expr {[met [dict get $row worst]] ? "met" : "miss"}] [dict get $row load] \
            [expr {[dict get $row tank_hz] * 1e-9}]]
    }
    lappend lines "" [format "lg_nh = %g" [dict get $placed lg_nh]] \
        [format "worst_s11_db = %.2f" [dict get $placed worst]] \
        [format "l2_nh = %.3f" [dict get $placed l2_nh]] "d2_fixed_ff = [join [lmap value [dict get $placed fixed_ff] {format %.1f $value}]]"
    return [join $lines \n]
}

# worst case of a full placement for other Cex units and designed shunts at RFIN
proc band_plan::study {figures {wiring_ff 0}} {
    variable study_offsets
    variable study_shunts
    set design [design]
    set fixture [fixture]
    set limits [mimcap::generator]
    lassign [dict get $design cex_array unit] width length
    set lines [list [format "%-7s  %-8s  %-6s  %-8s  %s" unit_um shunt_ff lg_nh worst_db codes]]
    foreach offset $study_offsets {
        set unit [list [expr {$width + $offset}] [expr {$length + $offset}]]
        if {[catch {mimcap::check_side $limits w [lindex $unit 0]; mimcap::check_side $limits l [lindex $unit 1]}]} {
            continue
        }
        foreach shunt $study_shunts {
            set placed [place $figures $design $fixture $unit $wiring_ff $shunt]
            set line [format "%-7.2f  %-8g  %-6g  %-8.2f  %-8s" [lindex $unit 0] $shunt [dict get $placed lg_nh] \
                [dict get $placed worst] [join [lmap row [dict get $placed rows] {dict get $row code}] ""]]
            lappend lines [string trimright "$line  [expr {$offset == 0 ? "drawn" : ""}]"]
        }
    }
    return [join $lines \n]
}

proc band_plan::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc band_plan::main {argv} {
    set usage "usage: tclsh lna/analysis/band_plan.tcl \[-figures FILE\] \[-save FILE\] \[-write CODES_FILE\] \[-wiring FF\] \[-shunt FF\] \[-tank FF\] \[-study 0|1\]"
    if {[catch {options $argv {-figures -save -write -wiring -shunt -tank -study} {} \
            {-figures "" -save "" -write "" -wiring 0 -shunt 0 -tank 0 -study 1}} options]} {
        puts stderr "$options\n$usage"
        return 2
    }
    foreach key {-wiring -shunt -tank} {
        if {![is_number [dict get $options $key]] || [dict get $options $key] < 0} {
            puts stderr "$key takes a capacitance of zero or more in fF, not '[dict get $options $key]'\n$usage"
            return 2
        }
    }
    if {[dict get $options -study] ni {0 1}} {
        puts stderr "-study takes 0 or 1\n$usage"
        return 2
    }
    set failed [catch {
        set design [design]
        if {[dict get $options -figures] ne ""} {
            set figures [read_figures [dict get $options -figures] $design]
        } else {
            set figures [measure_all $design]
        }
        if {[dict get $options -save] ne ""} {
            set path [dict get $options -save]
            write_file $path [format_figures $figures \
                "band plan figures, written by tclsh lna/analysis/band_plan.tcl -save $path"]
        }
        set wiring [dict get $options -wiring]
        set shunt [dict get $options -shunt]
        set placed [build $figures $wiring $shunt [dict get $options -tank]]
        set given {}
        foreach key {-wiring -shunt -tank} {
            if {[dict get $options $key] != 0} {
                lappend given $key [dict get $options $key]
            }
        }
        dict set placed given [join $given]
        puts [table $placed]
        if {[dict get $options -study]} {
            puts "\n[study $figures $wiring]"
        }
        if {[dict get $options -write] ne ""} {
            write_file [dict get $options -write] [codes_text $placed [dict get $options -write]]
        }
    } message]
    if {$failed} {
        puts stderr $message
        return 1
    }
    return [expr {[met [dict get $placed worst]] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [band_plan::main $::argv]
}
