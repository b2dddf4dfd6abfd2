package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests via]
file delete -force $folder
file mkdir $folder

# one magic run holds every case and writes the layouts for the kit's deck
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic via.tcl]
set results {}
set finished 0
if {![catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output]} {
    foreach line [split $output \n] {
        if {[regexp {^case (\S+): (ok|fail)(.*)$} $line -> name verdict rest]} {
            dict set results $name [list $verdict [string trimleft $rest ": "]]
        }
        if {$line eq "cases done"} {
            set finished 1
        }
    }
}

proc verdict {name} {
    global results finished
    if {!$finished} {
        return "magic did not finish"
    }
    if {![dict exists $results $name]} {
        return "no result"
    }
    lassign [dict get $results $name] verdict message
    return [expr {$verdict eq "ok" ? "ok" : "$verdict: $message"}]
}

# what a bad case said, once it stopped before drawing
proc said {name} {
    set verdict [verdict $name]
    if {$verdict ne "ok"} {
        return $verdict
    }
    return [lindex [dict get $::results $name] 1]
}

# parameter errors name the parameter and the value
set number 0
foreach {name message} {
    bottom_unknown  {via: bottom metal "metal9" does not exist in a stack (known: Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, or metal1 to metal6)}
    bottom_topmetal {via: bottom metal "TopMetal2" does not exist in a stack (known: Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, or metal1 to metal6)}
    top_unknown     {via: top metal "Metal7" does not exist in a stack (known: Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, or metal1 to metal6)}
    top_below       {via: bottom = metal4 is not below top = metal2}
    top_same        {via: bottom = metal3 is not below top = metal3}
    cuts_zero       {via: cuts = 0 is under the minimum of 1}
    cuts_negative   {via: cuts = -1 is under the minimum of 1}
    cuts_fraction   {via: cuts must be an integer, got "1.5"}
    cuts_three      {via: cuts must be N or {NX NY}, got "1 2 3"}
    x_off_grid      {via: x = 0.002 is off the 0.005 um grid}
    y_off_grid      {via: y = 1.0025 is off the 0.005 um grid}
    x_text          {via: x must be a number, got "left"}
    size_small      {via: size = 0.5 holds no TopVia1 cut, which needs 0.62 um}
    size_negative   {via: size = {1 -1} holds no Via1 cut, which needs 0.2 um}
    size_text       {via: size must be a number, got "wide"}
    size_and_cuts   {via: cuts = 2 and size = 1 both given, give one}
    unknown_option  {via: unknown option -count (known: -cuts, -size)}
    bare_name       {via: name must be a via layer from via1 to via6, got "metal2"}
} {
    incr number
    test via-1.$number "$name stops before drawing" -body [list said $name] -result $message
}

# every stack alone is clean in magic's rules, with its metals centred on the point
set number 0
foreach name {stack_metal1_metal2 stack_metal1_metal3 stack_metal1_metal4 stack_metal1_metal5 stack_metal1_metal6
              stack_metal2_metal3 stack_metal2_metal4 stack_metal2_metal5 stack_metal2_metal6
              stack_metal3_metal4 stack_metal3_metal5 stack_metal3_metal6
              stack_metal4_metal5 stack_metal4_metal6 stack_metal5_metal6
              cuts_two cuts_row cuts_array cuts_kit size_square size_wide} {
    incr number
    test via-2.$number "$name is drawn" -body [list verdict $name] -result ok
}

test via-2.22 {a stack of two by two cuts from Metal1 to TopMetal1 spans the TopMetal1 pad} -body {
    said cuts_two
} -result {6.525 -4.8 8.625 -2.7}

test via-2.23 {a size of 1.5 um takes three cuts a side, 1.02 um of via area in 1.11 um of metal} -body {
    said size_square
} -result {9.04 -5.305 10.15 -4.195}

# the kit's deck, run by signoff as its drc check runs it
set deck_log ""
proc deck {} {
    global deck_log root
    if {$deck_log eq ""} {
        catch {exec -ignorestderr sh -c "cd '$root' && signoff run tests/cases/via/stacks.toml --only drc -v 2>&1"} deck_log
    }
    return $deck_log
}

proc failed_rules {cell} {
    set rules {}
    foreach line [split [deck] \n] {
        if {[regexp "^\\s*fail $cell/(\\S+):" $line -> rule]} {
            lappend rules $rule
        }
    }
    return [lsort $rules]
}

proc clean {cell} {
    regexp -line "^\\s*pass $cell: no violation\$" [deck]
}

test via-3.1 {the user's stack in the old single-via form fails the kit's deck on area and end caps} -body {
    failed_rules user_old
} -result {M2.c1 M2.d M3.c1 M3.d M4.c1 V2.c1 V3.c1}

test via-3.2 {the same stack drawn as one via stack passes} -body {
    list [clean user_new] [failed_rules user_new]
} -result {1 {}}

test via-3.3 {every stack and cut count passes alone} -body {
    list [clean stacks] [failed_rules stacks]
} -result {1 {}}

cleanupTests
