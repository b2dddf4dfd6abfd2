namespace eval ::common {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable kit ihp-sg13g2
    namespace export is_number read_text tech options lib_param
}

proc ::common::is_number {value} {
    variable number
    return [regexp "^$number\$" $value]
}

proc ::common::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the kit's libs.tech folder, or a path below it
proc ::common::tech {args} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech {*}$args]
}

# a .param of one .lib section of a model file, or "" where that section does not set it
proc ::common::lib_param {text section name} {
    set inside 0
    set value ""
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*\$" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
        } elseif {$inside} {
            if {[regexp -nocase "^\\s*\\.param\\s+$name\\s*=(\[^\$;\]*)" $line -> found]} {
                set value [string trim $found]
            }
        }
    }
    return $value
}

# -key value pairs of a command line over their defaults, failing on an odd count, an unknown key or a missing one
proc ::common::options {argv known required {defaults {}}} {
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    set options $defaults
    foreach {key value} $argv {
        if {$key ni $known} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            error "option $key is missing"
        }
    }
    return $options
}
