namespace eval primitives {}

# option parsing

proc primitives::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs, got \"$arguments\""
    }
    set values $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "$caller: unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set values $name $value
    }
    return $values
}

proc primitives::require_number {caller name value {minimum ""}} {
    if {![string is double -strict $value]} {
        error "$caller: $name must be a number, got \"$value\""
    }
    if {$minimum ne "" && $value < $minimum - 1e-9} {
        error "$caller: $name = $value is under the minimum of $minimum"
    }
}

proc primitives::require_integer {caller name value minimum} {
    if {![string is integer -strict $value]} {
        error "$caller: $name must be an integer, got \"$value\""
    }
    if {$value < $minimum} {
        error "$caller: $name = $value is under the minimum of $minimum"
    }
}

proc primitives::require_origin {caller origin} {
    if {[llength $origin] != 2 || ![string is double -strict [lindex $origin 0]] || ![string is double -strict [lindex $origin 1]]} {
        error "$caller: origin must be {x y}, got \"$origin\""
    }
    require_grid $caller origin $origin
}

# every value of a parameter on the drawing grid, or an error naming it
proc primitives::require_grid {caller name value} {
    variable grid
    foreach number $value {
        if {![on_grid $number]} {
            error "$caller: $name = [list $value] is off the $grid um grid"
        }
    }
}

proc primitives::require_ratios {caller ratios} {
    foreach count $ratios {
        if {![string is integer -strict $count] || $count < 1} {
            error "$caller: ratios must be whole unit counts of 1 or more, got \"$count\" in \"$ratios\""
        }
    }
}

# w or l of one unit within the limits that the kit's generator gives
proc primitives::require_kit_size {caller kit name value} {
    require_number $caller $name $value [dict get $kit ${name}min]
    if {[dict exists $kit ${name}max] && $value > [dict get $kit ${name}max] + 1e-9} {
        error "$caller: $name = $value is over the kit maximum of [dict get $kit ${name}max]"
    }
    # the generator centres each unit on the origin, so half of w and l must stay on the grid
    if {![on_grid [expr {$value / 2.0}]]} {
        error "$caller: $name = $value must be a multiple of 0.01 um"
    }
}

# device, sizes and ring spacing of a pair or a mirror
proc primitives::require_mos {caller o} {
    dict with o {}
    set info [device_info $caller $device]
    require_number $caller w $w
    require_number $caller l $l [dict get $info lmin]
    require_integer $caller fingers $fingers 1
    require_integer $caller dummies $dummies 0
    require_number $caller ring_spacing $ring_spacing 0.3
    require_grid $caller l $l
    require_grid $caller ring_spacing $ring_spacing
    return $info
}

# width of one finger in um, on the grid and above the kit minimum
proc primitives::finger_width {caller info w fingers} {
    set finger [expr {double($w) / $fingers}]
    if {$finger < [dict get $info wmin] - 1e-9} {
        error "$caller: w = $w over $fingers fingers gives [format %.4g $finger] um, under the minimum of [dict get $info wmin]"
    }
    if {![on_grid $finger]} {
        error "$caller: w = $w over $fingers fingers gives [format %.6g $finger] um, off the 0.005 um grid"
    }
    return $finger
}

# a finger wide enough for straps metal2 straps across it
proc primitives::require_straps {caller w fingers finger straps} {
    variable strap_width
    variable strap_space
    set needed [expr {$straps * $strap_width + ($straps - 1) * $strap_space + 0.14}]
    if {$finger < $needed - 1e-9} {
        error "$caller: w = $w over $fingers fingers gives [format %.4g $finger] um, too narrow for $straps metal2 straps\
            ([format %.4g $needed] um); use fewer fingers"
    }
}

proc primitives::device_info {caller device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "$caller: device \"$device\" is not served (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

# geometry in microns on the 5 nm grid

# x span of a gate bar: one finger's pad is under the metal1 minimum area,
# so a bar narrower than 0.32 um is widened about its middle
proc primitives::bar_span {x1 x2} {
    if {$x2 - $x1 < 0.32} {
        set middle [expr {($x1 + $x2) / 2.0}]
        return [list [expr {$middle - 0.16}] [expr {$middle + 0.16}]]
    }
    return [list $x1 $x2]
}

proc primitives::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc primitives::on_grid {value} {
    variable grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc primitives::rect {llx lly urx ury} {
    box [snap $llx]um [snap $lly]um [snap $urx]um [snap $ury]um
}

proc primitives::paint_rect {layers llx lly urx ury} {
    rect $llx $lly $urx $ury
    foreach layer $layers {
        paint $layer
    }
}

proc primitives::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc primitives::grow {bbox amount} {
    lassign $bbox llx lly urx ury
    return [list [expr {$llx - $amount}] [expr {$lly - $amount}] [expr {$urx + $amount}] [expr {$ury + $amount}]]
}

proc primitives::union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# bounding box of the given types inside a search box, or "" when there are none
proc primitives::find {types bbox} {
    select clear
    rect {*}$bbox
    select area [join $types ,]
    # an empty selection still reports a box of one grid step at the origin
    set painted [lindex [what -list] 0]
    set found [select bbox]
    select clear
    if {![llength $painted] || [llength $found] != 4} {
        return ""
    }
    lassign $found llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        return ""
    }
    return $found
}

# via stacks

namespace eval primitives {
    # metals that a stack joins, with the kit's names and minimum areas in um2
    variable stack_metals {
        metal1 {name Metal1 area 0.09}
        metal2 {name Metal2 area 0.144}
        metal3 {name Metal3 area 0.144}
        metal4 {name Metal4 area 0.144}
        metal5 {name Metal5 area 0.144}
        metal6 {name TopMetal1 area 0}
    }

    # cut size, space, space in arrays over 3 and border of each via level, as the kit's generator takes them
    variable stack_cuts {
        via1 {name Via1 rule {0.19 0.22 0.29 0.005}}
        via2 {name Via2 rule {0.19 0.22 0.29 0.005}}
        via3 {name Via3 rule {0.19 0.22 0.29 0.005}}
        via4 {name Via4 rule {0.19 0.22 0.29 0.005}}
        via5 {name TopVia1 rule {0.42 0.42 0.42 0.10}}
    }
}

# VIA X Y paints a bare 0.2 um via square on a point, for wires that already
# enclose it; BOTTOM TOP X Y ?options? draws the kit's via stack between two metals
proc primitives::via {args} {
    if {[llength $args] == 3} {
        lassign $args name x y
        if {$name ni {via1 via2 via3 via4 via5 via6}} {
            error "via: name must be a via layer from via1 to via6, got \"$name\""
        }
        paint_rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        return
    }
    if {[llength $args] < 4} {
        error "via: expected NAME X Y or BOTTOM TOP X Y ?options?, got \"$args\""
    }
    return [via_stack {*}$args]
}

# magic's name of a served metal, given either name
proc primitives::stack_metal {caller parameter value} {
    variable stack_metals
    dict for {metal info} $stack_metals {
        if {$value eq $metal || $value eq [dict get $info name]} {
            return $metal
        }
    }
    set known [join [lmap {metal info} $stack_metals {dict get $info name}] {, }]
    error "$caller: $parameter metal \"$value\" does not exist in a stack (known: $known, or metal1 to metal6)"
}

# most cuts of one via level across a length of via area
proc primitives::cuts_across {length rule} {
    lassign $rule cut space wide border
    set count [expr {int(floor(($length - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    if {$count > 3} {
        set count [expr {max(3, int(floor(($length - 2 * $border + $wide) / ($cut + $wide) + 1e-6)))}]
    }
    return $count
}

proc primitives::via_stack {bottom top x y args} {
    variable stack_metals
    variable stack_cuts
    set caller via
    set o [options $caller {cuts 1 size ""} $args]
    dict with o {}

    # metals and point
    set bottom [stack_metal $caller bottom $bottom]
    set top [stack_metal $caller top $top]
    set metals [dict keys $stack_metals]
    set low [lsearch $metals $bottom]
    set high [lsearch $metals $top]
    if {$low >= $high} {
        error "$caller: bottom = $bottom is not below top = $top"
    }
    foreach name {x y} value [list $x $y] {
        require_number $caller $name $value
        require_grid $caller $name $value
    }

    # cuts of each via level
    set levels [lrange [dict keys $stack_cuts] $low [expr {$high - 1}]]
    if {$size ne "" && [dict exists $args -cuts]} {
        error "$caller: cuts = [list $cuts] and size = [list $size] both given, give one"
    }
    set columns {}
    set rows {}
    if {$size eq ""} {
        if {[llength $cuts] ni {1 2}} {
            error "$caller: cuts must be N or {NX NY}, got \"$cuts\""
        }
        foreach count $cuts {
            require_integer $caller cuts $count 1
        }
        foreach level $levels {
            lappend columns [lindex $cuts 0]
            lappend rows [lindex $cuts end]
        }
    } else {
        if {[llength $size] ni {1 2}} {
            error "$caller: size must be W or {W H} in um, got \"$size\""
        }
        foreach length $size {
            require_number $caller size $length
        }
        foreach level $levels {
            set rule [dict get $stack_cuts $level rule]
            set across [cuts_across [lindex $size 0] $rule]
            set down [cuts_across [lindex $size end] $rule]
            if {$across < 1 || $down < 1} {
                lassign $rule cut - - border
                error "$caller: size = [list $size] holds no [dict get $stack_cuts $level name] cut, which needs [expr {$cut + 2 * $border}] um"
            }
            lappend columns $across
            lappend rows $down
        }
    }

    # the kit's generated via in a scratch cell
    select clear
    set parent [cellname list self]
    if {$parent eq ""} {
        error "$caller: no cell is being edited"
    }
    set scratch ${parent}_via_scratch
    if {[lsearch -exact [cellname list allcells] $scratch] >= 0} {
        error "$caller: cell $scratch exists already"
    }

    # Magic crashes in a later drc run if a cell is deleted with checks still
    # queued on it, so the scratch cell is drawn with drc off.
    set checking [drc status]
    drc off
    load $scratch -silent
    sg13g2::via_draw [list metalbot $bottom metaltop $top nxcuts $columns nycuts $rows orient default pattern none]
    select top cell
    set extent [select bbox]
    select clear

    # each metal with the cuts in it, grown to its minimum area
    set shapes {}
    set grown {}
    for {set index $low} {$index <= $high} {incr index} {
        set metal [lindex $metals $index]
        set types [list $metal]
        if {$index > $low} {
            lappend types via$index
        }
        if {$index < $high} {
            lappend types via[expr {$index + 1}]
        }
        lassign [find $types $extent] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set area [dict get $stack_metals $metal area]

        # the generator leaves the end metals under their minimum area, because it
        # expects wires on them, so extend them along their long side
        if {$width * $height < $area - 1e-9} {
            if {$width >= $height} {
                set half [expr {ceil($area / $height / 0.01 - 1e-6) * 0.005}]
                set x1 [expr {($x1 + $x2) / 2.0 - $half}]
                set x2 [expr {$x1 + 2 * $half}]
            } else {
                set half [expr {ceil($area / $width / 0.01 - 1e-6) * 0.005}]
                set y1 [expr {($y1 + $y2) / 2.0 - $half}]
                set y2 [expr {$y1 + 2 * $half}]
            }
            lappend grown $metal
        }
        dict set shapes $metal [lmap value [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]] {snap $value}]
    }

    # place it flat on the point
    load $parent -silent
    if {$checking} {
        drc on
    }
    rect $x $y $x $y
    getcell $scratch child 0 0
    identify via_scratch
    select cell via_scratch
    flatten -doinplace
    select clear
    cellname delete $scratch -noprompt
    foreach metal $grown {
        paint_rect $metal {*}[dict get $shapes $metal]
    }

    set bbox ""
    dict for {metal shape} $shapes {
        set bbox [union $bbox $shape]
    }
    return [dict create bbox $bbox metals $shapes]
}

# a pin: a metal patch in the current cell with its label on it
proc primitives::pin {name layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    return [list $x $y $layer]
}

# A pin labelled at a point of its rectangle, by default the middle, and
# returned as the rectangle with its layer.
proc primitives::pin_rect {name layer rect {point ""}} {
    lassign [lmap value $rect {snap $value}] x1 y1 x2 y2
    if {$point eq ""} {
        set point [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    lassign $point x y
    pin $name $layer [snap $x] [snap $y]
    return [list $x1 $y1 $x2 $y2 $layer]
}

namespace eval primitives {
    # how far the kit's GDS output reaches past these types (pSD around taps,
    # diffusion and gates, SalBlock around rppd bodies)
    variable written_margins {
        {psd psc} 0.03
        {pdiff pdc} 0.18
        pfet 0.3
        pres 0.2
    }
}

# box of everything the cell being edited writes to GDS
proc primitives::written_box {} {
    variable written_margins
    select top cell
    set box [select bbox]
    select clear
    foreach {types margin} $written_margins {
        set found [find $types $box]
        if {$found ne ""} {
            set box [union $box [grow $found $margin]]
        }
    }
    return [lmap value $box {snap $value}]
}

# child cell for one structure, placed in the current cell
proc primitives::open_child {caller name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$caller: instance name \"$name\" must be a plain identifier"
    }
    # a leftover selection makes cellname name the selected cell, not the one being edited
    select clear
    set parent [cellname list self]
    if {$parent eq ""} {
        error "$caller: no cell is being edited"
    }
    set child ${parent}_$name
    if {[lsearch -exact [cellname list allcells] $child] >= 0} {
        error "$caller: cell $child exists already, so instance $name is not unique"
    }
    load $child -silent
    return [list $parent $child]
}

# Place the child being edited so that the lower left corner of all it writes
# to GDS lands on origin. Returns that box in the parent and the offset of the
# child's own coordinates.
proc primitives::place_child {parent child name primitive origin} {
    property primitive $primitive

    # the kit generators leave their own abutment box, which would be written as prBoundary
    property FIXED_BBOX {}
    lassign [written_box] x1 y1 x2 y2

    load $parent -silent
    lassign $origin ox oy
    set dx [snap [expr {$ox - $x1}]]
    set dy [snap [expr {$oy - $y1}]]
    rect $dx $dy $dx $dy
    getcell $child child 0 0
    identify $name
    select clear
    set bbox [lmap value [list $ox $oy [expr {$ox + $x2 - $x1}] [expr {$oy + $y2 - $y1}]] {snap $value}]
    return [dict create bbox $bbox offset [list $dx $dy]]
}
